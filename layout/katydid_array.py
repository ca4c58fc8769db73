# Clamp array: the unit and drive cells, the assembled array and its generated netlists. Drawn by
# layout/build.py, which make layout runs from the project's root.

import math
import os

import pya
from drawing import (ACTIV, ARRAY_SPACE, CONT, CUT_NAMES, EDGE, GENERATED, METAL, METAL_NAMES, PIN, PSD, RING,
                     VIA, VIA_SIZE, VIA_SPACE, bent_segment, box, check_sizes, emitter_cuts, grid, interconnect,
                     layout, npn_parts, ohms, pcell, port, rect, ring_ties, shapes_of, snap, stack, vias)
from wiring import Wiring, capacitances

# device sizes
# Nx = 10 is the largest npn13G2 that the kit qualifies
Q2_NX = 10
Q1_NX = 8
RE_W = 10.0
RE_L = 0.8
RB1_W = 0.5
RB1_L = 340.0
RB1_BENDS = 33
RB1_SPACE = 0.18
RB2_W = 2.0
RB2_L = 2.3
# 2 pF drawn narrow and tall, so that the VSSC plates keep 6.2 um strips beside it
CAP_W = 31.0
CAP_L = 43.06

# floor plan
# 28 units keep the 280 emitters of the earlier 20 at Nx = 14. With 26 the hottest unit rose
# 69 K instead of 64 K and the rail at 1 A reached 3.95 V against the 4 V stretch row, for only
# 0.9 nA less standby current at 125 C (signoff sim on extracted leaves, slow corner and 27 C,
# leakage at the fast corner), so we keep the emitters
UNITS = 28
# two mirrored columns, with the drive row across the middle of both
UNITS_PER_COLUMN = UNITS // 2
BUS = 5.0
BALLAST_STRIP = 2.9  # below each unit's npn13G2, for its emitter ballast
BALLAST_LEFT = 3.0   # from the npn13G2's left edge, which leaves room for the ring's tie to E
BASE_PAD = 0.8
SPINE_GAP = 0.6
SPINE_W = 1.2
# Q1 stands upright in the drive row's lower 24 um, 19.65 um long at Nx = 8, clear of the VSSC strap
# below it; the fast-path capacitor sets the row's height
DEVICE_ROW = 24.0
DRIVE_H = 48.45
# the capacitor's lower edge keeps a TopMetal1 space above the drive's own VSSC plate
CAP_BOTTOM = 3.4
# TopMetal1 space around the capacitor's upper plate (TM1.b is 1.64 um)
TM1_SPACE = 1.7
HEADER = 3.0
RING_GAP = 0.6
# column plates; the two TopMetal2 plates run 84 um side by side, so they stand more than 5 um
# apart (TM2.bR)
TM1_LEFT = 6.4
TM1_INSET = 1.0
TM2_INSET = 2.7
# a TopMetal2 plate wider than 30 um needs slits (Slt.c.TM2)
TM2_WIDE = 29.5
# TopMetal1 islands keep TM1_EDGE from a row's edges for the 1.64 um TopMetal1 space
TM1_EDGE = 0.82


def vddc_columns(width):
    """The two TopMetal2 VDDC plates' extents across the array."""
    unit_width = (width - SPINE_GAP) / 2
    left = box(0.3, 0, min(unit_width - TM2_INSET, 0.3 + TM2_WIDE), 1)
    return left, box(width - left.right, 0, width - left.left, 1)


def vddc_landing(cell, x0, height):
    """Metal3 to Metal5, TopVia1, a TopMetal1 island, TopVia2 and a TopMetal2 pad beside a row."""
    piece = box(x0 + 0.1, EDGE, x0 + BUS - 0.1, height - EDGE)
    counts = stack(cell, piece, 3, 5)
    island = box(x0 + 0.3, TM1_EDGE, x0 + BUS - 0.3, height - TM1_EDGE)
    rect(cell, METAL[6], island)
    counts[5] = grid(cell, VIA[5], island.enlarged(-0.42, -0.42) & piece.enlarged(-0.1, -0.1),
                     VIA_SIZE[5], VIA_SPACE[5])
    counts[6] = grid(cell, VIA[6], island.enlarged(-0.5, -0.5), VIA_SIZE[6], VIA_SPACE[6])
    rect(cell, METAL[7], island)
    return piece, island, counts


def rb1_segment():
    return bent_segment(RB1_L, RB1_W, RB1_BENDS, RB1_SPACE)


def draw_unit():
    cell = layout.create_cell("katydid_unit")
    npn = pcell("npn13G2", {"Nx": Q2_NX})
    frame = npn.dbbox()
    trans = pya.DTrans(BUS - frame.left, BALLAST_STRIP - frame.bottom)
    cell.insert(pya.DCellInstArray(npn.cell_index(), trans))
    parts = npn_parts(npn, trans)
    emitter, collector, base = parts["emitter"], parts["collector"], parts["base"]
    outer, inner = parts["outer"], parts["inner"]
    height = frame.height() + BALLAST_STRIP
    width = BUS + frame.width() + BASE_PAD
    found = {"width": width, "height": height, "device_via1": emitter_cuts(npn)}

    # emitter ballast under the device, its top end on the emitter (EI) and its bottom end on E
    ballast = pcell("rppd", {"w": f"{RE_W}u", "l": f"{RE_L}u", "b": 0})
    shape = ballast.dbbox()
    place = pya.DTrans(snap(BUS + BALLAST_LEFT - shape.left), snap(0.4 - shape.bottom))
    cell.insert(pya.DCellInstArray(ballast.cell_index(), place))
    low, high = sorted((place * end.bbox() for end in shapes_of(ballast, PIN[1])), key=lambda end: end.bottom)
    if (place * shape).top > outer.bottom - 0.3:
        raise RuntimeError("the emitter ballast runs into the npn13G2's ring")

    # emitter down to the ballast on Metal2, across the ring and the base bar
    drop = box(max(high.left, emitter.left) + 0.2, high.bottom, min(high.right, emitter.right) - 0.2, emitter.top)
    rect(cell, METAL[2], drop)
    found["head_via1"] = vias(cell, 1, box(drop.left, high.bottom, drop.right, high.top))

    # ballast's bottom end up to TopMetal1, over the ballast
    foot = rect(cell, METAL[1], box(low.left, EDGE, low.right, low.top))
    found["emitter_via1"] = vias(cell, 1, foot)
    rect(cell, METAL[2], foot)
    found["emitter_via2"] = vias(cell, 2, foot)
    pad = box(low.left, EDGE, low.right, high.bottom - 0.3)
    counts = stack(cell, pad, 3, 5)
    plate = rect(cell, METAL[6], box(TM1_LEFT, EDGE, low.right + 0.32, pad.top + 0.32))
    top_vias = pad.enlarged(-0.1, -0.1) & plate.enlarged(-0.42, -0.42)
    found.update(emitter_via3=counts[3], emitter_via4=counts[4],
                 emitter_tv1=grid(cell, VIA[5], top_vias, VIA_SIZE[5], VIA_SPACE[5]),
                 emitter_tap=top_vias.center())

    # substrate ring, tied to E down its left side; the spine side stays open for the base stub
    ring_ties(cell, outer, inner, "right")
    rect(cell, METAL[1], box(outer.left, EDGE, inner.left, outer.bottom + 0.1))
    rect(cell, METAL[1], box(outer.left, EDGE, low.left + 0.1, low.top))

    # collector bar up to Metal3
    found["collector_via1"] = vias(cell, 1, collector)
    rect(cell, METAL[2], collector)
    found["collector_via2"] = vias(cell, 2, collector)

    # collector strap, Metal3 to Metal5 over the top half, out to the VDDC landing
    strap = box(0.1, collector.bottom, collector.right, height - EDGE)
    for level in (3, 4, 5):
        rect(cell, METAL[level], strap)
    over_device = box(BUS - 0.1 + ARRAY_SPACE + 0.05, strap.bottom, strap.right, strap.top)
    cuts = {level: vias(cell, level, over_device) for level in (3, 4)}
    piece, island, counts = vddc_landing(cell, 0.0, height)
    found.update(collector_strap=box(collector.center().x, strap.bottom, piece.center().x, strap.top),
                 collector_via3=cuts[3] + counts[3], collector_via4=cuts[4] + counts[4],
                 collector_tv1=counts[5], collector_tv2=counts[6], collector_tap=island.center())

    # base stub to the spine
    middle = base.center().y
    rect(cell, METAL[1], box(base.right - 0.05, base.bottom, width, base.top))
    landing = rect(cell, METAL[1], box(width - 0.45, middle - 0.35, width, middle + 0.35))
    found["base_via1"] = vias(cell, 1, landing)
    rect(cell, METAL[2], landing)
    found.update(base_stub=box(base.right, base.bottom, landing.center().x, base.top), base_tap=landing.center())

    port(cell, 7, "C", island)
    port(cell, 6, "E", plate)
    port(cell, 2, "B", landing)
    return cell, found


def draw_drive(width, spine_x):
    """Rb1 on the left, Q1 on the spine and Rb2 to its right, across the middle of the array, with the
    fast-path capacitor over them."""
    cell = layout.create_cell("katydid_drive")
    height = DRIVE_H
    found = {}

    # Q1, turned so that its emitter strip lies on the spine
    npn = pcell("npn13G2", {"Nx": Q1_NX})
    turn = pya.DTrans(pya.DTrans.R270)
    turned = turn * npn.dbbox()
    trans = pya.DTrans(snap(spine_x - npn_parts(npn, turn)["emitter"].center().x),
                       snap((DEVICE_ROW - turned.height()) / 2 - turned.bottom)) * turn
    cell.insert(pya.DCellInstArray(npn.cell_index(), trans))
    q1 = npn_parts(npn, trans)
    emitter, collector, base = q1["emitter"], q1["collector"], q1["base"]
    outer, inner = q1["outer"], q1["inner"]
    ring_ties(cell, outer, inner, "left")

    # Rb1, folded, with both ends at the bottom: VSSC on the left, BASE on the right
    rb1 = pcell("rhigh", {"w": f"{RB1_W}u", "l": f"{rb1_segment():.3f}u", "b": RB1_BENDS, "ps": f"{RB1_SPACE}u"})
    frame = rb1.dbbox()
    place = pya.DTrans(0.3 - frame.left, 0.5 - frame.bottom)
    cell.insert(pya.DCellInstArray(rb1.cell_index(), place))
    rb1_ground, rb1_base = sorted((place * end.bbox() for end in shapes_of(rb1, PIN[1])), key=lambda end: end.left)
    drawn = place * frame
    if drawn.right > outer.left - 1.5 or drawn.top > DEVICE_ROW - 0.5:
        raise RuntimeError(f"Rb1 ({drawn.width():.2f} x {drawn.height():.2f} um) does not fit beside Q1")

    # Rb2, upright: VSSC at the bottom, B2 at the top, just clear of Q1's collector bar
    rb2 = pcell("rppd", {"w": f"{RB2_W}u", "l": f"{RB2_L}u", "b": 0})
    frame = rb2.dbbox()
    low, high = sorted((end.bbox() for end in shapes_of(rb2, PIN[1])), key=lambda end: end.bottom)
    jog_y = collector.top + 0.24 + 0.15
    place = pya.DTrans(snap(outer.right + 0.8 - frame.left), snap(jog_y - high.center().y))
    cell.insert(pya.DCellInstArray(rb2.cell_index(), place))
    rb2_ground, rb2_b2 = place * low, place * high
    if (place * frame).bottom < 0.3:
        raise RuntimeError(f"Rb2 ({frame.height():.2f} um) runs out of the drive row")

    # spine through Q1's emitter, and Rb2's top end over to it
    rect(cell, METAL[2], box(spine_x - SPINE_W / 2, emitter.top - 0.1, spine_x + SPINE_W / 2, height))
    rect(cell, METAL[2], box(spine_x - SPINE_W / 2, 0, spine_x + SPINE_W / 2, emitter.bottom + 0.1))
    vias(cell, 1, rb2_b2)
    rect(cell, METAL[2], box(spine_x, jog_y - 0.15, rb2_b2.right, jog_y + 0.15))
    port(cell, 2, "B2", box(spine_x - SPINE_W / 2, height - 1.0, spine_x + SPINE_W / 2, height))

    # BASE from Rb1's right end to Q1's base bar, and a Metal2 line out to the left edge
    riser = box(outer.left - 1.2, rb1_base.bottom, outer.left - 0.9, DEVICE_ROW - 0.3)
    rect(cell, METAL[1], box(rb1_base.left, rb1_base.bottom, riser.right, rb1_base.top))
    rect(cell, METAL[1], riser)
    rect(cell, METAL[1], box(riser.left, base.center().y - 0.15, base.right, base.center().y + 0.15))
    landing = rect(cell, METAL[1], box(riser.left - 0.05, DEVICE_ROW - 1.0, riser.right + 0.05, DEVICE_ROW - 0.3))
    found["base_via1"] = vias(cell, 1, landing)
    found["base_line"] = rect(cell, METAL[2], box(0, landing.bottom, landing.right, landing.top))
    port(cell, 2, "BASE", box(0, landing.bottom, 1.0, landing.top))

    # VSSC strap on Metal3 along the bottom
    strap = rect(cell, METAL[3], box(0.3, EDGE, rb2_ground.right + 0.3, 1.62))

    # Rb1's left end down to the strap
    landing = rect(cell, METAL[1], rb1_ground.enlarged(0.05, 0.1))
    vias(cell, 1, landing)
    rect(cell, METAL[2], landing)
    vias(cell, 2, landing)

    # Q1's substrate ring down to the strap
    landing = box(outer.left + 0.3, outer.bottom, outer.left + 1.3, inner.bottom)
    vias(cell, 1, landing)
    rect(cell, METAL[2], landing)
    vias(cell, 2, landing)
    rect(cell, METAL[3], box(landing.left, strap.bottom, landing.right, landing.top))

    # Rb2's low end down to the strap on Metal2, under Q1's collector strap
    landing = rect(cell, METAL[1], box(rb2_ground.left - 0.05, rb2_ground.bottom, rb2_ground.right + 0.05,
                                       rb2_ground.top))
    vias(cell, 1, landing)
    rect(cell, METAL[2], box(landing.left, strap.bottom, landing.right, landing.top))
    vias(cell, 2, box(landing.left, strap.bottom, landing.right, strap.top))

    # strap up to TopMetal1 under the left column's plate
    riser = box(TM1_LEFT, EDGE, outer.left - 1.5, strap.top)
    counts = stack(cell, riser, 3, 5)
    plate = rect(cell, METAL[6], box(TM1_LEFT, EDGE - 0.07, riser.right, EDGE - 0.07 + 1.64))
    counts[5] = grid(cell, VIA[5], plate.enlarged(-0.42, -0.42) & riser.enlarged(-0.1, -0.1),
                     VIA_SIZE[5], VIA_SPACE[5])
    port(cell, 6, "VSSC", plate)
    found.update(ground_cuts=counts, ground_tap=plate.center())

    # Q1's collector out to the right-hand VDDC landing
    found["collector_via1"] = vias(cell, 1, collector)
    rect(cell, METAL[2], collector)
    found["collector_via2"] = vias(cell, 2, collector)
    rect(cell, METAL[3], box(collector.left, collector.bottom, width - 0.1, collector.top))
    piece, island, counts = vddc_landing(cell, width - BUS, height)
    port(cell, 7, "VDDC", island)
    found.update(collector_strap=box(collector.center().x, collector.bottom, piece.center().x, collector.top),
                 collector_cuts=counts, collector_tap=island.center(), spine_tap=emitter.center())

    # fast-path capacitor, centred on the spine over the whole row
    cap = pcell("cmim", {"w": f"{CAP_W}u", "l": f"{CAP_L}u"})
    place = pya.DTrans(snap(spine_x - CAP_W / 2), CAP_BOTTOM)
    cell.insert(pya.DCellInstArray(cap.cell_index(), place))
    upper = place * shapes_of(cap, METAL[6])[0].bbox()
    lower = place * shapes_of(cap, METAL[5])[0].bbox()
    if upper.top > height - TM1_SPACE or lower.bottom < strap.top + 0.6:
        raise RuntimeError(f"the {CAP_W} x {CAP_L} um capacitor does not fit in the drive row")

    # upper plate up to both columns' VDDC plates; the right one carries it to the VDDC island
    left, right = vddc_columns(width)
    for column in (left, right):
        over = box(max(column.left, upper.left), upper.bottom, min(column.right, upper.right), upper.top)
        grid(cell, VIA[6], over.enlarged(-0.5, -0.5), VIA_SIZE[6], VIA_SPACE[6])
        rect(cell, METAL[7], box(over.left, over.bottom, right.right if column is right else over.right, over.top))

    # lower plate down to the spine above Q1, clear of its collector strap
    stack(cell, box(spine_x - SPINE_W / 2, collector.top + 1.0, spine_x + SPINE_W / 2, upper.top - 0.5), 2, 5)
    found["keepout"] = box(upper.left - TM1_SPACE, upper.bottom - TM1_SPACE, upper.right + TM1_SPACE, height)
    return cell, found


def draw_array(unit, unit_found, drive, drive_found):
    cell = layout.create_cell("katydid_array")
    unit_width, height = unit_found["width"], unit_found["height"]
    width = 2 * unit_width + SPINE_GAP
    spine_x = width / 2
    half = UNITS_PER_COLUMN // 2

    # units, the right column mirrored; the lower half is flipped so every base stub faces the drive
    across = pya.DTrans(width, 0) * pya.DTrans(pya.DTrans.M90)
    rows = {}
    for row in range(1, UNITS_PER_COLUMN + 1):
        if row <= half:
            rows[row] = pya.DTrans(0, (UNITS_PER_COLUMN - row) * height + DRIVE_H)
        else:
            rows[row] = pya.DTrans(0, (UNITS_PER_COLUMN - row + 1) * height) * pya.DTrans(pya.DTrans.M0)
        for trans in (rows[row], across * rows[row]):
            cell.insert(pya.DCellInstArray(unit.cell_index(), trans))
    drive_y = half * height
    cell.insert(pya.DCellInstArray(drive.cell_index(), pya.DTrans(0, drive_y)))
    top = UNITS_PER_COLUMN * height + DRIVE_H

    # B2 spine
    wiring = Wiring()

    def wire(level, area, net):
        wiring.add(net, level, area)
        return rect(cell, METAL[level], area)

    wire(2, box(spine_x - SPINE_W / 2, EDGE, spine_x + SPINE_W / 2, drive_y), "B2")
    wire(2, box(spine_x - SPINE_W / 2, drive_y + DRIVE_H, spine_x + SPINE_W / 2, top - EDGE), "B2")

    # VDDC plates on TopMetal2 with their header along the top, VSSC plates on TopMetal1 with
    # their header along the bottom
    vddc_plate, right_plate = (box(column.left, 0, column.right, top) for column in vddc_columns(width))
    vssc_plate = box(TM1_LEFT, 0, unit_width - TM1_INSET, top)
    for plate in (vddc_plate, right_plate):
        wire(7, plate, "VDDC")

    # The VSSC plates narrow to strips along their outer edges beside the fast-path capacitor's
    # upper plate, which takes the middle of the drive row on TopMetal1.
    keepout = drive_found["keepout"].moved(0, drive_y)
    hole = pya.Region(keepout.to_itype(layout.dbu))
    for plate in (vssc_plate, box(width - vssc_plate.left, 0, width - vssc_plate.right, top)):
        wire(6, pya.Region(plate.to_itype(layout.dbu)) - hole, "VSSC")
    strip = keepout.left - vssc_plate.left
    if strip < 1.64:
        raise RuntimeError(f"the fast-path capacitor leaves the VSSC plates {strip:.2f} um beside it, which cuts "
                           "the upper units off from the header")
    vddc_header = wire(7, box(vddc_plate.left, top, width - vddc_plate.left, top + HEADER), "VDDC")
    vssc_header = wire(6, box(vssc_plate.left, -HEADER, width - vssc_plate.left, 0), "VSSC")

    # substrate ring, up to the VSSC header along its bottom side
    outer = box(-RING_GAP - RING, -RING_GAP - RING, width + RING_GAP + RING, top + RING_GAP + RING)
    inner = outer.enlarged(-RING, -RING)
    ring = pya.Region(outer.to_itype(layout.dbu)) - pya.Region(inner.to_itype(layout.dbu))
    cell.shapes(layout.layer(*ACTIV)).insert(ring)
    cell.shapes(layout.layer(*PSD)).insert(ring.sized(int(0.2 / layout.dbu)))
    ring_ties(cell, outer, inner, None)
    wiring.add("VSSC", 1, ring)
    side = box(vssc_header.left + 0.5, outer.bottom, vssc_header.right - 0.5, inner.bottom)
    for level in (1, 2, 3, 4):
        vias(cell, level, side, 0.155)
        wire(level + 1, side, "VSSC")
    landing = wire(5, side.enlarged(0, 0.06), "VSSC")
    grid(cell, VIA[5], landing.enlarged(-0.1, -0.1), VIA_SIZE[5], VIA_SPACE[5])

    # BASE out across the ring
    line = drive_found["base_line"]
    base_pin = wire(2, box(outer.left - 0.2, drive_y + line.bottom, 1.0, drive_y + line.top), "BASE")

    port(cell, 7, "VDDC", box(spine_x - 2, top, spine_x + 2, top + HEADER))
    port(cell, 6, "VSSC", box(spine_x - 2, -HEADER, spine_x + 2, 0))
    port(cell, 2, "BASE", box(base_pin.left, base_pin.bottom, base_pin.left + 1.0, base_pin.top))
    return cell, {"top": top, "width": width, "outer": outer, "rows": rows, "drive_y": drive_y, "spine_x": spine_x, "vddc_plate": vddc_plate,
                  "vssc_plate": vssc_plate, "vssc_strip": (strip, keepout.bottom, keepout.top),
                  "vddc_header": vddc_header, "vssc_header": vssc_header, "base_pin": base_pin, "wiring": wiring}


def check_schematics():
    """The hand-written leaves must carry the sizes drawn here."""
    expected = {
        ("katydid_unit", "XQ"): {"nx": Q2_NX},
        ("katydid_unit", "XRE"): {"w": RE_W, "l": RE_L},
        ("katydid_drive", "XQ1"): {"nx": Q1_NX},
        ("katydid_drive", "XRB1"): {"w": RB1_W, "l": rb1_segment(), "b": RB1_BENDS, "ps": RB1_SPACE},
        ("katydid_drive", "XRB2"): {"w": RB2_W, "l": RB2_L},
        ("katydid_drive", "XCF"): {"w": CAP_W, "l": CAP_L},
    }
    check_sizes(expected)


def write_netlists(unit_found, drive_found, array_found):
    sheet, cut = interconnect()

    # unit straps; Metal3 to Metal5 of the collector strap carry it in parallel
    strap = unit_found["collector_strap"]
    parallel = 1 / sum(1 / sheet[level] for level in (3, 4, 5))
    collector = (parallel * strap.width() / strap.height()
                 + sum(cut[level] / unit_found[f"collector_via{level}"] for level in (1, 2, 3, 4))
                 + cut[5] / unit_found["collector_tv1"] + cut[6] / unit_found["collector_tv2"])
    emitter_side = cut[1] / unit_found["device_via1"] + cut[1] / unit_found["head_via1"]
    emitter = (emitter_side + sum(cut[level] / unit_found[f"emitter_via{level}"] for level in (1, 2, 3, 4))
               + cut[5] / unit_found["emitter_tv1"])
    stub = unit_found["base_stub"]
    base = sheet[1] * stub.width() / stub.height() + cut[1] / unit_found["base_via1"]

    # drive straps; the drive's VSSC strap along the bottom carries only the bleed currents
    strap = drive_found["collector_strap"]
    drive_collector = (sheet[3] * strap.width() / strap.height()
                       + cut[1] / drive_found["collector_via1"] + cut[2] / drive_found["collector_via2"]
                       + sum(cut[level] / count for level, count in drive_found["collector_cuts"].items()))
    drive_ground = sum(cut[level] / count for level, count in drive_found["ground_cuts"].items())
    line = drive_found["base_line"]
    base_line = (sheet[2] * (line.right - array_found["base_pin"].left) / line.height()
                 + cut[1] / drive_found["base_via1"])

    rows, drive_y, top = array_found["rows"], array_found["drive_y"], array_found["top"]
    count = UNITS_PER_COLUMN
    units = [(row, row) for row in range(1, count + 1)] + [(row, count + row) for row in range(1, count + 1)]

    def tap(row, point):
        return (rows[row] * point).y

    def chain(prefix, start, taps, span):
        nodes = [start] + taps
        return [f"R{prefix}_{end.rsplit('_', 1)[1]} {begin} {end} {ohms(span(begin_y, end_y))}"
                for (begin, begin_y), (end, end_y) in zip(nodes, nodes[1:])]

    def even(per_um):
        return lambda begin_y, end_y: per_um * abs(end_y - begin_y)

    def vssc_span(begin_y, end_y):
        low, high = sorted((begin_y, end_y))
        beside = max(0.0, min(high, narrow_top) - max(low, narrow_bottom))
        return sheet[6] * ((high - low - beside) / array_found["vssc_plate"].width() + beside / strip)

    lines = [
        "* katydid_array: generated by layout/build.py from the drawn array, and committed beside it",
        "* Each drawn metal run is a resistor from its width, length and cuts, and the array's own metal",
        "* a capacitance at the end; the extracted leaves carry their own capacitance only. Typical",
        "* resistances from the kit's interconnect technology file (ITF):",
        "* sheet resistance in Ohm/sq: " + ", ".join(f"{name} {sheet[level]:g}"
                                                     for level, name in enumerate(METAL_NAMES, 1)),
        "* cut resistance in Ohm: " + ", ".join(f"{name} {cut[level]:g}" for level, name in enumerate(CUT_NAMES, 1)),
        "",
        ".subckt katydid_array VDDC BASE VSSC VDDF_L VDDF_R",
        "",
        "XDRIVE VDDC_D BASE_D B2 VSSC_D katydid_drive",
    ]
    lines += [f"XQ2_{unit} VDDC_{unit} B2_{unit} VSSC_{unit} katydid_unit" for _, unit in units]

    lines += [
        "",
        "* unit straps",
        "* RE_n also holds the Via1 cuts from the npn13G2's emitter to the ballast's top head,"
        f" {unit_found['device_via1']} in the PCell",
        f"* and {unit_found['head_via1']} on the head ({ohms(emitter_side)} of its {ohms(emitter)} Ohm)."
        " They sit on EI inside katydid_unit, which the",
        "* parent cannot reach, and they carry the ballast's own current, so we add them",
        "* in series at E rather than as a resistor of their own.",
    ]
    for row, unit in units:
        lines += [f"RC_{unit} VDDC_TAP_{unit} VDDC_{unit} {ohms(collector)}",
                  f"RE_{unit} VSSC_{unit} VSSC_TAP_{unit} {ohms(emitter)}",
                  f"RB_{unit} B2_ROW_{row} B2_{unit} {ohms(base)}"]

    lines += ["", "* drive straps"]
    lines += [f"RDC VDDC_TAP_D VDDC_D {ohms(drive_collector)}",
              f"RDE VSSC_D VSSC_TAP_D {ohms(drive_ground)}",
              f"RBASE BASE BASE_D {ohms(base_line)}"]

    lines += ["", "* VDDC plates on TopMetal2, from the header down each column to its bottom edge (VDDF_L, VDDF_R)"]
    per_um = sheet[7] / array_found["vddc_plate"].width()
    for first in (0, count):
        taps = [(f"VDDC_TAP_{first + row}", tap(row, unit_found["collector_tap"])) for row in range(1, count + 1)]
        if first:
            taps.append(("VDDC_TAP_D", drive_y + drive_found["collector_tap"].y))
        taps.sort(key=lambda item: -item[1])
        lines += chain("VDDC", ("VDDC", top), taps, even(per_um))
        lowest, lowest_y = taps[-1]
        side = "R" if first else "L"
        lines.append(f"RVDDC_F{side} {lowest} VDDF_{side} {ohms(per_um * lowest_y)}")

    lines += ["", "* VSSC plates on TopMetal1, from the header up each column, narrowed to strips beside the fast-path",
              "* capacitor"]
    strip, narrow_bottom, narrow_top = array_found["vssc_strip"]
    for first in (0, count):
        taps = [(f"VSSC_TAP_{first + row}", tap(row, unit_found["emitter_tap"])) for row in range(1, count + 1)]
        if not first:
            taps.append(("VSSC_TAP_D", drive_y + drive_found["ground_tap"].y))
        lines += chain("VSSC", ("VSSC", 0.0), sorted(taps, key=lambda item: item[1]), vssc_span)

    lines += ["", "* B2 spine on Metal2, from Q1 out to either end"]
    centre = ("B2", drive_y + drive_found["spine_tap"].y)
    for order in (range(count // 2, 0, -1), range(count // 2 + 1, count + 1)):
        taps = [(f"B2_ROW_{row}", tap(row, unit_found["base_tap"])) for row in order]
        lines += chain("SPINE", centre, taps, even(sheet[2] / SPINE_W))

    lines += ["", "* plates, headers, ring and spine, to the substrate (VSSC) and to each other"]
    for (first, second), value in sorted(capacitances(array_found["wiring"], "VSSC").items()):
        lines.append(f"C{first}_{second} {first} {second} {value:.4g}f")

    lines += ["", ".ends katydid_array"]
    with open(os.path.join(GENERATED, "netlist", "katydid_array.spice"), "w") as stream:
        stream.write("\n".join(lines) + "\n")

    return {"RC": collector, "RE": emitter, "RB": base, "RDC": drive_collector, "RDE": drive_ground,
            "RBASE": base_line}


def draw():
    """Draws the array and types out its netlists; returns the three cells and what the top cell needs."""
    check_schematics()
    if UNITS % 2:
        raise RuntimeError(f"{UNITS} units do not fill two mirrored columns")
    unit, unit_found = draw_unit()
    width = 2 * unit_found["width"] + SPINE_GAP
    drive, drive_found = draw_drive(width, width / 2)
    array, array_found = draw_array(unit, unit_found, drive, drive_found)
    resistors = write_netlists(unit_found, drive_found, array_found)
    return (unit, drive, array), dict(array_found, resistors=resistors, drive_found=drive_found)
