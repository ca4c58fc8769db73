# Sense leaves of the clamp: detector, trigger, output diode and reverse diode. Drawn by
# layout/build.py beside the array, each into a GDS of its own.

import pya
from drawing import (ACTIV, CONT, CONT_SIZE, CONT_SPACE, METAL, PIN, VIA, VIA_SIZE, VIA_SPACE, bent_segment, box,
                     check_sizes, grid, layout, npn_parts, pcell, port, rect, ring_ties, shapes_of, snap, vias)

# device sizes
RDET_W = 0.5
RDET_L = 1700.0
RDET_BENDS = 43
RDET_SPACE = 0.18
MP_W = "1.3u"
MP_L = "0.2u"
MP_COUNT = 11
MN_W = "0.15u"
MN_L = "10u"
MN_COUNT = 2
BOOST_W = 14.1
BOOST_L = 14.1

GATPOLY = (5, 0)
NWELL = (31, 0)

# pins
PIN_SIZE = 0.8
PIN_DEPTH = 1.0
PIN_GAP = 1.05


def rdet_segment():
    return bent_segment(RDET_L, RDET_W, RDET_BENDS, RDET_SPACE)


def edge_pin(cell, pins, name, area):
    port(cell, 2, name, area)
    pins[name] = area


def left_pin(cell, pins, name, middle, reach):
    line = rect(cell, METAL[2], box(0, middle - PIN_SIZE / 2, max(reach, PIN_DEPTH), middle + PIN_SIZE / 2))
    edge_pin(cell, pins, name, box(0, line.bottom, PIN_DEPTH, line.top))
    return line


def right_pin(cell, pins, name, middle, start, edge):
    line = rect(cell, METAL[2], box(start, middle - PIN_SIZE / 2, edge, middle + PIN_SIZE / 2))
    edge_pin(cell, pins, name, box(edge - PIN_DEPTH, line.bottom, edge, line.top))
    return line


def landing(cell, area):
    rect(cell, METAL[1], area)
    vias(cell, 1, area)
    return rect(cell, METAL[2], area)


def place_npn(cell, npn, x, y):
    """An npn13G2 with its frame's corner at (x, y), its ring tied, and base and collector joined."""
    frame = npn.dbbox()
    trans = pya.DTrans(snap(x - frame.left), snap(y - frame.bottom))
    cell.insert(pya.DCellInstArray(npn.cell_index(), trans))
    parts = npn_parts(npn, trans)
    ring_ties(cell, parts["outer"], parts["inner"], None)

    # base bar round the emitter's right side to the collector bar
    base, collector = parts["base"], parts["collector"]
    left = max(base.right, collector.right) + 0.225
    strip = rect(cell, METAL[1], box(left, base.bottom, left + 0.4, collector.top))
    rect(cell, METAL[1], box(base.left, base.bottom, strip.right, base.top))
    rect(cell, METAL[1], box(collector.left, collector.bottom, strip.right, collector.top))
    parts.update(tie=strip, middle=snap(parts["emitter"].center().y))
    return parts


def draw_detector():
    cell = layout.create_cell("katydid_detector")
    pins = {}

    # junction string, XQS3 on the left so that its emitter meets VSS at the left edge
    npn = pcell("npn13G2", {"Nx": 1})
    step = npn.dbbox().width()
    low, middle, high = (place_npn(cell, npn, index * step, 0) for index in range(3))
    level = low["middle"]
    for left, right in ((low, middle), (middle, high)):
        rect(cell, METAL[1], box(left["outer"].right, left["outer"].bottom, right["outer"].left, left["outer"].top))

    # R_det above the string, folded, both ends down
    segment = rdet_segment()
    resistor = pcell("rhigh", {"w": f"{RDET_W}u", "l": f"{segment:.3f}u", "b": RDET_BENDS, "ps": f"{RDET_SPACE}u"})
    frame = resistor.dbbox()
    channel = high["outer"].top + 0.6 + PIN_SIZE / 2
    place = pya.DTrans(snap(-frame.left), snap(channel + PIN_SIZE / 2 + 0.5 - frame.bottom))
    cell.insert(pya.DCellInstArray(resistor.cell_index(), place))
    supply_end, gate_end = sorted((place * end.bbox() for end in shapes_of(resistor, PIN[1])),
                                  key=lambda end: end.left)
    width = (place * frame).right

    # supply end
    head = landing(cell, supply_end.enlarged(0.05, 0.1))
    line = left_pin(cell, pins, "VDD", channel, head.right)
    rect(cell, METAL[2], box(head.left, line.top - 0.1, head.right, head.top))

    # gate end, down to XQS1's base and collector
    head = landing(cell, gate_end.enlarged(0.05, 0.1))
    tie = high["tie"]
    line = right_pin(cell, pins, "GATE", channel, tie.left, width)
    rect(cell, METAL[2], box(head.left, line.top - 0.1, head.right, head.top))
    foot = landing(cell, box(tie.left, level - 0.45, tie.right, level + 0.45))
    rect(cell, METAL[2], box(foot.left, foot.bottom, foot.right, line.top))

    # S1 and TAP, each emitter over to the next junction's base and collector
    for upper, lower in ((high, middle), (middle, low)):
        foot = landing(cell, box(lower["tie"].left, level - 0.45, lower["tie"].right, level + 0.45))
        rect(cell, METAL[2], box(foot.left, level - PIN_SIZE / 2, upper["emitter"].left + 0.1, level + PIN_SIZE / 2))

    # TAP down between XQS3 and XQS2, then along the bottom
    gap = (low["outer"].right + middle["outer"].left) / 2
    line = right_pin(cell, pins, "TAP", 0.2 + PIN_SIZE / 2, gap - 0.4, width)
    rect(cell, METAL[2], box(gap - 0.4, line.bottom, gap + 0.4, level + PIN_SIZE / 2))

    # XQS3's emitter and the rings
    line = left_pin(cell, pins, "VSS", level, low["emitter"].left + 0.1)
    vias(cell, 1, box(low["outer"].left, line.bottom, low["inner"].left, line.top))
    return cell, {"pins": pins, "bends": RDET_BENDS, "segment": segment}


def draw_trigger():
    cell = layout.create_cell("katydid_trigger")
    pins = {}

    # keeper: its two devices in a row on one diffusion, over a substrate tie of the row's length
    keeper = pcell("nmos", {"model": "sg13_lv_nmos", "w": MN_W, "l": MN_L, "ng": "1"})
    keeper_ends = sorted((end.bbox() for end in shapes_of(keeper, METAL[1])), key=lambda end: end.left)
    keeper_pitch = keeper_ends[1].left - keeper_ends[0].left
    active = shapes_of(keeper, ACTIV)[0].bbox()
    length = active.width() + (MN_COUNT - 1) * keeper_pitch
    tie = pcell("ptap1", {"w": f"{length:.2f}u", "l": "0.5u"})
    tie_place = pya.DTrans(0.6, 0.4)
    cell.insert(pya.DCellInstArray(tie.cell_index(), tie_place))
    tie_metal = tie_place * shapes_of(tie, METAL[1])[0].bbox()
    keeper_x = snap(tie_place.disp.x - keeper.dbbox().left)
    keeper_y = snap(tie_metal.top + 0.8 - keeper.dbbox().bottom)
    keeper_places = [pya.DTrans(keeper_x + index * keeper_pitch, keeper_y) for index in range(MN_COUNT)]
    for place in keeper_places:
        cell.insert(pya.DCellInstArray(keeper.cell_index(), place))
    source, drain = keeper_places[0] * keeper_ends[0], keeper_places[-1] * keeper_ends[1]
    gates = [place * shapes_of(keeper, GATPOLY)[0].bbox() for place in keeper_places]
    width = drain.right + 1.6

    # source and tie; ptap1's Metal1 is too narrow for Via1, so a wider foot takes it
    rect(cell, METAL[1], box(source.left, tie_metal.bottom, source.right, source.top))
    foot = landing(cell, box(tie_metal.left, tie_metal.bottom - 0.1, tie_metal.left + 1.2, tie_metal.top + 0.1))
    left_pin(cell, pins, "VSS", foot.center().y, foot.right)

    # The PCell's Metal1 over a shared contact is under Metal1's least area (M1.d), so it gets a pad.
    for place in keeper_places[1:]:
        middle = (place * keeper_ends[0]).center()
        rect(cell, METAL[1], box(middle.x - 0.15, middle.y - 0.2, middle.x + 0.15, middle.y + 0.2))

    # drain
    pad = landing(cell, box(drain.left - 0.05, drain.bottom - 0.1, drain.right + 0.35, drain.top + 0.3))
    right_pin(cell, pins, "BASE", pad.center().y, pad.left, width)

    # keeper gates, each through a poly tab up from its right end, joined on Metal1
    tabs = []
    for gate in gates:
        tab = rect(cell, GATPOLY, box(gate.right - 1.2, gate.top - 0.05, gate.right - 0.4, gate.top + 0.55))
        grid(cell, CONT, box(tab.left, tab.top - 0.3, tab.right, tab.top).enlarged(-0.07, -0.07), CONT_SIZE,
             CONT_SPACE)
        tabs.append(rect(cell, METAL[1], box(tab.left, tab.top - 0.4, tab.right, tab.top + 0.35)))
    top_end = box(tabs[-1].left, tabs[-1].top - 0.45, tabs[-1].right, tabs[-1].top)
    rect(cell, METAL[1], box(tabs[0].left, top_end.bottom, top_end.right, top_end.top))
    vias(cell, 1, top_end)
    level = pins["BASE"].top + PIN_GAP + PIN_SIZE / 2
    rect(cell, METAL[2], box(top_end.left, top_end.bottom, top_end.right, level))
    right_pin(cell, pins, "TAP", level, top_end.left, width)

    # driver: the pMOS stack in a row on one diffusion, VDD on the left and DRIVE on the right
    driver = pcell("pmos", {"model": "sg13_lv_pmos", "w": MP_W, "l": MP_L, "ng": "1"})
    ends = sorted((end.bbox() for end in shapes_of(driver, METAL[1])), key=lambda end: end.left)
    pitch = ends[1].left - ends[0].left
    outline = driver.dbbox()
    stack_x, stack_y = 2.4, pins["TAP"].top + PIN_GAP + 1.0
    places = [pya.DTrans(stack_x + index * pitch, stack_y) for index in range(MP_COUNT)]
    for place in places:
        cell.insert(pya.DCellInstArray(driver.cell_index(), place))
    supply, drive = places[0] * ends[0], places[-1] * ends[1]
    gates = [place * shapes_of(driver, GATPOLY)[0].bbox() for place in places]

    # well tie on VDD, left of the row
    well_tie = pcell("ntap1", {"w": "1u", "l": "0.78u"})
    active = shapes_of(well_tie, ACTIV)[0].bbox()
    well_place = pya.DTrans(snap(supply.left - 0.57 - active.right), snap(supply.center().y - active.center().y))
    cell.insert(pya.DCellInstArray(well_tie.cell_index(), well_place))
    rect(cell, NWELL, box((well_place * well_tie.dbbox()).left, (places[0] * outline).bottom,
                          (places[-1] * outline).right, (places[0] * outline).top))
    well_metal = well_place * shapes_of(well_tie, METAL[1])[0].bbox()
    rect(cell, METAL[1], box(well_metal.right - 0.1, well_metal.bottom, supply.right, well_metal.top))
    landing(cell, well_metal)
    left_pin(cell, pins, "VDD", well_metal.center().y, well_metal.right)

    # DRIVE, down below the diffusion
    drive_metal = rect(cell, METAL[1], box(drive.left - 0.12, stack_y - 0.9, drive.right + 0.12, drive.top - 0.2))
    landing(cell, box(drive_metal.left, drive_metal.bottom, drive_metal.right, drive_metal.bottom + 0.5))
    right_pin(cell, pins, "DRIVE", drive_metal.bottom + PIN_SIZE / 2, drive_metal.left, width)

    # gates, joined by a poly bar above the diffusion
    bar = rect(cell, GATPOLY, box(gates[0].left, gates[0].top - 0.05, drive.right + 0.6, gates[0].top + 0.5))
    contacts = box(drive.right - 0.1, bar.top - 0.3, bar.right, bar.top).enlarged(-0.07, -0.07)
    grid(cell, CONT, contacts, CONT_SIZE, CONT_SPACE)
    gate_metal = landing(cell, box(contacts.left - 0.05, bar.top - 0.3, bar.right + 0.2, bar.top + 0.05))
    level = max(pins["DRIVE"].top + PIN_GAP + PIN_SIZE / 2, gate_metal.center().y)
    rect(cell, METAL[2], box(gate_metal.left, gate_metal.bottom, gate_metal.right, level + PIN_SIZE / 2))
    right_pin(cell, pins, "GATE", level, gate_metal.left, width)

    draw_boost(cell, pins, width)
    return cell, {"pins": pins}


def draw_boost(cell, pins, width):
    """The rail-to-BASE capacitor above the driver: its lower plate down to BASE on Metal4 along the
    right side, its upper plate out to a Metal5 island on the left and down to VDD on Metal3."""
    cap = pcell("cmim", {"w": f"{BOOST_W}u", "l": f"{BOOST_L}u"})
    frame = cap.dbbox()
    lower_y = cell.dbbox().top + 1.0
    place = pya.DTrans(snap(width - 0.1 - frame.right), snap(lower_y - frame.bottom))
    cell.insert(pya.DCellInstArray(cap.cell_index(), place))
    lower = place * shapes_of(cap, METAL[5])[0].bbox()
    upper = place * shapes_of(cap, METAL[6])[0].bbox()

    # lower plate to BASE: Via4 in the plate's right margin, Metal4 down to the BASE line
    drop = box(lower.right - 1.2, pins["BASE"].bottom, lower.right - 0.2, lower.top - 0.2)
    rect(cell, METAL[4], drop)
    vias(cell, 4, box(drop.left, lower.bottom + 0.2, drop.right, drop.top))
    foot = box(drop.left, pins["BASE"].bottom, drop.right, pins["BASE"].top)
    for level in (2, 3):
        rect(cell, METAL[level + 1], foot)
        vias(cell, level, foot)

    # upper plate to VDD: TopMetal1 over a Metal5 island left of the lower plate, then down the left side
    # clear of the pin, where the top cell's own Via2 land
    island = box(PIN_DEPTH + 0.5, lower.bottom + 2.0, lower.left - 0.6, lower.bottom + 6.0)
    if island.width() < 1.3:
        raise RuntimeError("no room for the capacitor's VDD island")
    rect(cell, METAL[5], island)
    rect(cell, METAL[6], box(island.left, island.bottom, upper.left + 2.0, island.top))
    grid(cell, VIA[5], island.enlarged(-0.42, -0.42), VIA_SIZE[5], VIA_SPACE[5])
    riser = box(island.left, pins["VDD"].bottom, island.left + 1.0, island.top)
    for level in (3, 4):
        rect(cell, METAL[level], box(riser.left, island.bottom if level == 4 else riser.bottom, riser.right,
                                     riser.top))
    vias(cell, 4, box(riser.left, island.bottom, riser.right, island.top))
    vias(cell, 3, box(riser.left, island.bottom, riser.right, island.top))
    vias(cell, 2, box(riser.left, pins["VDD"].bottom, riser.right, pins["VDD"].top))
    if pins["VDD"].right < riser.right:
        rect(cell, METAL[2], box(pins["VDD"].left, pins["VDD"].bottom, riser.right, pins["VDD"].top))


def draw_outdiode():
    cell = layout.create_cell("katydid_outdiode")
    pins = {}
    npn = pcell("npn13G2", {"Nx": 1})
    parts = place_npn(cell, npn, 0, 0)
    width = npn.dbbox().width()
    level = parts["middle"]

    # emitter
    right_pin(cell, pins, "BASE", level, parts["emitter"].right - 0.1, width)

    # base and collector, up past the collector bar
    tie = parts["tie"]
    drive_level = level + PIN_SIZE + PIN_GAP
    rect(cell, METAL[1], box(tie.left, tie.bottom, tie.right, drive_level + 0.45))
    foot = landing(cell, box(tie.left, drive_level - 0.45, tie.right, drive_level + 0.45))
    right_pin(cell, pins, "DRIVE", drive_level, foot.left, width)

    # substrate ring
    line = left_pin(cell, pins, "VSS", level, parts["inner"].left)
    vias(cell, 1, box(parts["outer"].left, line.bottom, parts["inner"].left, line.top))
    return cell, {"pins": pins}


def draw_reverse():
    cell = layout.create_cell("katydid_reverse")
    pins = {}
    diode = pcell("esd", {"model": "diodevss_2kv"})
    frame = diode.dbbox()
    place = pya.DTrans(snap(-frame.left), snap(-frame.bottom))
    cell.insert(pya.DCellInstArray(diode.cell_index(), place))

    # the PCell's Metal2 bars: PAD on the left, VSS on the right
    bars = sorted((place * shape.bbox() for shape in shapes_of(diode, PIN[2])), key=lambda bar: bar.left)
    pad, ground = bars[0], bars[-1]

    # PAD onto VDD, which is the PCell's outer Metal1 ring, through its left side under the PAD bar
    rings = [place * shape for shape in shapes_of(diode, METAL[1]) if shape.holes()]
    ring = max(rings, key=lambda shape: shape.bbox().width())
    hole = pya.DPolygon(list(ring.each_point_hole(0))).bbox()
    joint = box(ring.bbox().left, pad.bottom, hole.left, pad.top) & pad
    taken = pya.Region(diode.begin_shapes_rec(layout.layer(*VIA[1]))).transformed(place.to_itype(layout.dbu))
    if not (taken & pya.Region(joint.to_itype(layout.dbu))).is_empty():
        raise RuntimeError("the esd PCell has Via1 of its own where PAD meets the VDD ring")
    cuts = vias(cell, 1, joint)

    edge_pin(cell, pins, "VDD", pad)
    edge_pin(cell, pins, "VSS", ground)
    return cell, {"pins": pins, "joint_via1": cuts}


def check_schematics():
    keeper = {"w": float(MN_W.rstrip("u")), "l": float(MN_L.rstrip("u"))}
    check_sizes({("katydid_detector", "XRDET"): {"w": RDET_W, "l": rdet_segment(), "b": RDET_BENDS,
                                                  "ps": RDET_SPACE},
                 **{("katydid_trigger", f"XMN{index + 1}"): keeper for index in range(MN_COUNT)},
                 ("katydid_trigger", "XCB"): {"w": BOOST_W, "l": BOOST_L}})


def draw():
    """Draws the four leaves; returns them and, for each, its pins and size in its own coordinates."""
    check_schematics()
    cells, found = [], {}
    for drawer in (draw_detector, draw_trigger, draw_outdiode, draw_reverse):
        cell, facts = drawer()

        # frame from the origin
        frame = cell.dbbox()
        shift = pya.DTrans(-frame.left, -frame.bottom)
        cell.transform(shift)
        facts["pins"] = {name: shift * pin for name, pin in facts["pins"].items()}
        facts.update(width=frame.width(), height=frame.height())

        # the level above routes to the pins from either side
        for name, pin in facts["pins"].items():
            if abs(pin.left) > 1e-6 and abs(pin.right - frame.width()) > 1e-6:
                raise RuntimeError(f"{cell.name}'s {name} pin {pin} is on neither side of its frame")
        cells.append(cell)
        found[cell.name] = facts
    return cells, found
