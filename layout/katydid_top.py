# Top cell katydid: the sense leaves left of the array, the reverse diode under it, the pins, the
# substrate ring and the routes, with the generated metal netlist, the LEF and the Verilog module.

import pya
from drawing import (ACTIV, CONT, CONT_SIZE, CONT_SPACE, METAL, PIN, PSD, RING, TEXT, VIA, VIA_SIZE, VIA_SPACE, box,
                     grid, interconnect, layout, ohms, rect, snap)
from wiring import Wiring, capacitances

# sense column, left of the array: VDD and VSS trunks, the leaves, then the signal tracks
TRUNK_W = 2.0
TRUNK_GAP = 1.0
LEAF_GAP = 2.0
TRACK_W = 0.6
TRACK_PITCH = 1.4
TRACKS = ["GATE", "TAP", "DRIVE", "BASE"]
STUB_W = 0.6
# leaves stacked from the trigger, which sits level with the array's BASE pin
STACK_GAP = 3.0

# reverse diode under the array, below the VSSC header
DIODE_GAP = 2.4
# TopMetal1 of VSS stops this far under the array's bottom edge, for the 1.64 um TopMetal1 space to
# the VDDC islands of the lowest units
TM1_SPACE = 1.64
BAND_TOP = -0.82
# the reverse diode's VDD island: over its bar, into its fingers, and out beyond the diode
ISLAND_OVER = 1.5
ISLAND_REACH = 4.0
# the VSS apron stops short of the array's substrate ring
APRON_SPACE = 0.6
PIECE_INSET = 0.15

# substrate ring around the macro
RING_GAP = 1.0
# TopVia1 and TopVia2 need wider enclosures than the lower cuts
ENCLOSURE = {1: 0.05, 2: 0.05, 3: 0.05, 4: 0.05, 5: 0.42, 6: 0.5}

TAGS = {"katydid_detector": "DET", "katydid_trigger": "TRIG", "katydid_outdiode": "OUT", "array": "ARRAY"}
# the netlist's name of each signal at each leaf; the trigger's side keeps the plain name, which
# the benches probe
NODES = {("GATE", "katydid_detector"): "GATE_DET", ("GATE", "katydid_trigger"): "GATE",
         ("TAP", "katydid_detector"): "TAP_DET", ("TAP", "katydid_trigger"): "TAP",
         ("DRIVE", "katydid_trigger"): "DRIVE", ("DRIVE", "katydid_outdiode"): "DRIVE_OUT",
         ("BASE", "katydid_trigger"): "BASE_TRIG", ("BASE", "katydid_outdiode"): "BASE_OUT", ("BASE", "array"): "BASE"}

MACRO = "katydid"
PORTS = ["VDD", "VSS"]


class Drawing:
    """The top cell's own metal, with each shape's net kept for the capacitance."""

    def __init__(self, cell):
        self.cell = cell
        self.wiring = Wiring()

    def wire(self, level, area, net):
        self.wiring.add(net, level, area)
        return rect(self.cell, METAL[level], area)

    def cuts(self, level, area, lower=None):
        """Cuts from level to level + 1 in area, enclosed by both metals, and how many."""
        inner = area.enlarged(-ENCLOSURE[level], -ENCLOSURE[level])
        if lower is not None:
            inner = inner & lower.enlarged(-0.1, -0.1)
        return grid(self.cell, VIA[level], inner, VIA_SIZE[level], VIA_SPACE[level])

    def comb_stack(self, comb, landing, net):
        """Metal3 to Metal5 over a Metal2 comb with Via2 to Via4 filling it, and TopVia1 where it
        lies under the TopMetal1 landing; returns the cut counts."""
        pieces = [piece.to_dtype(layout.dbu).bbox() for piece in comb.decompose_trapezoids_to_region().each()]
        counts = {level: 0 for level in range(2, 6)}
        for level in range(3, 6):
            self.wiring.add(net, level, comb)
            self.cell.shapes(layout.layer(*METAL[level])).insert(comb)
        for piece in pieces:
            # pieces abut, so their cuts keep half the array space from every side
            for level in range(2, 5):
                counts[level] += self.fill(level, piece.enlarged(-PIECE_INSET, -PIECE_INSET))
            counts[5] += self.fill(5, (piece & landing).enlarged(-ENCLOSURE[5], -ENCLOSURE[5]))
        return counts

    def fill(self, level, area):
        if area.empty() or min(area.width(), area.height()) < VIA_SIZE[level]:
            return 0
        return grid(self.cell, VIA[level], area, VIA_SIZE[level], VIA_SPACE[level])

    def stack(self, area, low, high, net):
        """Metal from level low to high over area, with cuts between; returns the cut counts."""
        counts = {}
        for level in range(low, high + 1):
            self.wire(level, area, net)
            if level < high:
                counts[level] = self.cuts(level, area)
        return counts


def series(sheet, area, along_x):
    """Resistance of a rectangle carrying current along its length."""
    length, width = (area.width(), area.height()) if along_x else (area.height(), area.width())
    return sheet * length / width


def cut_ohms(cut, counts):
    return sum(cut[level] / count for level, count in counts.items())


def place_leaves(top, leaves, found, array_found):
    """Places the sense leaves left of the array and the reverse diode under it."""
    base_pin = array_found["base_pin"]
    outer = array_found["outer"]
    track_right = outer.left - 1.0
    track_left = track_right - TRACK_PITCH * len(TRACKS)
    leaf_right = track_left - LEAF_GAP
    places = {}

    # trigger level with BASE, the detector above it and the output diode below it
    trigger = leaves["katydid_trigger"].dbbox()
    y = snap(base_pin.center().y - trigger.center().y)
    places["katydid_trigger"] = pya.DTrans(snap(leaf_right - trigger.right), y)
    above = y + trigger.top + STACK_GAP
    detector = leaves["katydid_detector"].dbbox()
    places["katydid_detector"] = pya.DTrans(snap(leaf_right - detector.right), snap(above - detector.bottom))
    below = y + trigger.bottom - STACK_GAP
    diode = leaves["katydid_outdiode"].dbbox()
    places["katydid_outdiode"] = pya.DTrans(snap(leaf_right - diode.right), snap(below - diode.top))

    # reverse diode turned on its side, VSS bar up toward the header and the VDD bar down
    reverse = leaves["katydid_reverse"]
    turn = pya.DTrans(pya.DTrans.R90)
    turned = turn * reverse.dbbox()
    header = array_found["vssc_header"]
    x = snap(array_found["spine_x"] - turned.center().x)
    y = snap(header.bottom - DIODE_GAP - turned.top)
    places["katydid_reverse"] = pya.DTrans(x, y) * turn

    for name, trans in places.items():
        top.insert(pya.DCellInstArray(leaves[name].cell_index(), trans))
    pins = {name: {port: places[name] * area for port, area in found[name]["pins"].items()} for name in places}
    frames = {name: places[name] * leaves[name].dbbox() for name in places}
    return pins, frames, places, track_left


def draw_top(array, array_found, leaves, found):
    top = layout.create_cell(MACRO)
    top.insert(pya.DCellInstArray(array.cell_index(), pya.DTrans()))
    drawing = Drawing(top)
    pins, frames, places, track_left = place_leaves(top, leaves, found, array_found)
    sheet, cut = interconnect()
    resistors = []

    sense = ["katydid_detector", "katydid_trigger", "katydid_outdiode"]
    column_left = min(frames[name].left for name in sense)
    vss_trunk_x = column_left - TRUNK_GAP - TRUNK_W
    vdd_trunk_x = vss_trunk_x - TRUNK_GAP - TRUNK_W
    left = vdd_trunk_x
    width, top_y = array_found["width"], array_found["top"]
    vddc_header, vssc_header = array_found["vddc_header"], array_found["vssc_header"]
    spine_x = array_found["spine_x"]

    # VDD pin: the array's TopMetal2 header, carried on over the sense column
    vdd_pin = box(left, vddc_header.bottom, vddc_header.right, vddc_header.top)
    drawing.wire(7, box(left, vddc_header.bottom, vddc_header.left, vddc_header.top), "VDD")

    # VSS pin: a TopMetal1 band along the array's bottom, joined to its header, and down over the
    # reverse diode's VSS bar
    reverse = pins["katydid_reverse"]
    vss_bar, vdd_bar = reverse["VSS"], reverse["VDD"]
    band = box(left, vdd_bar.top + ISLAND_OVER + TM1_SPACE, vssc_header.right, BAND_TOP)
    drawing.wire(6, band, "VSS")
    vss_pin = [band, vssc_header]

    # reverse diode: Metal3 to Metal5 over each of the PCell's Metal2 combs. VSS rises to the band
    # over its bar and the outer halves of its fingers, VDD to a TopMetal1 island over its bar, which
    # reaches out beyond the diode, and on to a TopMetal2 foot that joins the two VDDC plates under
    # the array. The negative pulse's 0.5 A flows through these cuts, so they fill every comb.
    combs = pya.Region(leaves["katydid_reverse"].begin_shapes_rec(layout.layer(*METAL[2]))).merged()
    combs.transform(places["katydid_reverse"].to_itype(layout.dbu))
    vdd_comb = combs.interacting(pya.Region(vdd_bar.to_itype(layout.dbu)))
    vss_comb = combs.interacting(pya.Region(vss_bar.to_itype(layout.dbu)))

    # each comb gets a Metal2 apron outside the diode, which takes more cuts
    vdd_apron = box(vdd_bar.left, vdd_bar.bottom - ISLAND_REACH, vdd_bar.right, vdd_bar.bottom)
    vss_apron = box(vss_bar.left, vss_bar.top, vss_bar.right, array_found["outer"].bottom - APRON_SPACE)
    for apron, comb, net in ((vdd_apron, vdd_comb, "VDD_REV"), (vss_apron, vss_comb, "VSS")):
        drawing.wire(2, apron, net)
        comb += pya.Region(apron.to_itype(layout.dbu))
        comb.merge()
    island = box(vdd_bar.left, vdd_apron.bottom, vdd_bar.right, vdd_bar.top + ISLAND_OVER)
    if band.bottom - island.top < TM1_SPACE:
        raise RuntimeError("the reverse diode's VDD island comes within TopMetal1 space of the VSS band")
    counts = drawing.comb_stack(vss_comb, band, "VSS")
    vdd_counts = drawing.comb_stack(vdd_comb, island, "VDD_REV")
    drawing.wire(6, island, "VDD_REV")
    vdd_counts[6] = drawing.cuts(6, island)
    plate = array_found["vddc_plate"]
    foot = box(plate.left, island.bottom, width - plate.left, 0)
    drawing.wire(7, foot, "VDD_REV")
    lateral = sheet[7] * abs(vdd_bar.center().x - plate.center().x) / foot.height()
    resistors += [
        f"RREV_VSS VSS VSS_REV {ohms(cut_ohms(cut, counts))}",
        f"RFOOT_L VDDF_L FOOT {ohms(lateral)}",
        f"RFOOT_R VDDF_R FOOT {ohms(lateral)}",
        f"RREV_VDD FOOT VDD_REV {ohms(cut_ohms(cut, vdd_counts))}",
    ]

    # VDD and VSS trunks on Metal4, up to the VDD header and down to the VSS band
    ends = {"VDD": [], "VSS": []}
    for name in sense:
        for net in ends:
            if net in pins[name]:
                ends[net].append((name, pins[name][net]))
    vdd_low = min(area.bottom for _, area in ends["VDD"]) - 0.5
    vss_high = max(area.top for _, area in ends["VSS"]) + 0.5
    vdd_trunk = box(vdd_trunk_x, vdd_low, vdd_trunk_x + TRUNK_W, vddc_header.top)
    vss_trunk = box(vss_trunk_x, band.bottom, vss_trunk_x + TRUNK_W, vss_high)
    drawing.wire(4, vdd_trunk, "VDD_S")
    drawing.wire(4, vss_trunk, "VSS_S")
    landing = box(vdd_trunk.left, vddc_header.bottom, vdd_trunk.right, vddc_header.top)
    vdd_cuts = {4: drawing.cuts(4, landing)}
    drawing.wire(5, landing, "VDD_S")
    drawing.wire(6, landing, "VDD_S")
    vdd_cuts[5] = drawing.cuts(5, landing, landing)
    vdd_cuts[6] = drawing.cuts(6, landing)
    landing = box(vss_trunk.left, band.bottom, vss_trunk.right, band.top)
    vss_cuts = {4: drawing.cuts(4, landing)}
    drawing.wire(5, landing, "VSS_S")
    vss_cuts[5] = drawing.cuts(5, band, landing)
    resistors += [
        f"RVDD_S VDD VDD_S {ohms(sheet[7] * (spine_x - vdd_trunk.center().x) / vdd_pin.height() + cut_ohms(cut, vdd_cuts))}",
        f"RVSS_S VSS VSS_S {ohms(sheet[6] * (spine_x - vss_trunk.center().x) / band.height() + cut_ohms(cut, vss_cuts))}",
    ]

    # Metal3 stubs from the trunks to the leaves' supply pins
    for net, trunk, start in (("VDD", vdd_trunk, vddc_header.top), ("VSS", vss_trunk, band.bottom)):
        for name, area in ends[net]:
            middle = area.center().y
            stub = box(trunk.left, middle - STUB_W / 2, area.right, middle + STUB_W / 2)
            drawing.wire(3, stub, f"{net}_S")
            counts = {3: drawing.cuts(3, box(trunk.left, stub.bottom, trunk.right, stub.top)),
                      2: drawing.cuts(2, box(area.left, stub.bottom, area.right, stub.top))}
            tail = TAGS[name]
            trunk_run = sheet[4] * abs(start - middle) / TRUNK_W
            resistors.append(f"R{net}_{tail} {net}_S {net}_{tail} "
                             f"{ohms(trunk_run + series(sheet[3], stub, True) + cut_ohms(cut, counts))}")

    # signal tracks on Metal3 between the leaves and the array, with Metal2 stubs to the pins
    taps = {"GATE": [("katydid_detector", "GATE"), ("katydid_trigger", "GATE")],
            "TAP": [("katydid_detector", "TAP"), ("katydid_trigger", "TAP")],
            "DRIVE": [("katydid_trigger", "DRIVE"), ("katydid_outdiode", "DRIVE")],
            "BASE": [("katydid_trigger", "BASE"), ("katydid_outdiode", "BASE"), ("array", "BASE")]}
    base_pin = array_found["base_pin"]
    for index, net in enumerate(TRACKS):
        x = track_left + index * TRACK_PITCH + (TRACK_PITCH - TRACK_W) / 2
        ends = [(name, base_pin if name == "array" else pins[name][port]) for name, port in taps[net]]
        low = min(area.center().y for _, area in ends) - STUB_W / 2
        high = max(area.center().y for _, area in ends) + STUB_W / 2
        track = drawing.wire(3, box(x, low, x + TRACK_W, high), net)
        for name, area in ends:
            middle = area.center().y
            if name == "array":
                stub = box(x, middle - STUB_W / 2, area.left + 0.5, middle + STUB_W / 2)
            else:
                stub = box(area.left + 0.05, middle - STUB_W / 2, x + TRACK_W, middle + STUB_W / 2)
            drawing.wire(2, stub, net)
            via = drawing.cuts(2, box(x, stub.bottom, x + TRACK_W, stub.top))
            run = series(sheet[2], stub, True) + sheet[3] * abs(middle - track.center().y) / TRACK_W
            resistors.append(f"R{net}_{TAGS[name]} {net}_J {NODES[(net, name)]} {ohms(run + cut[2] / via)}")

    return top, drawing, {"vdd_pin": vdd_pin, "vss_pin": vss_pin, "pins": pins, "frames": frames,
                          "resistors": resistors, "left": left, "vdd_trunk_x": vdd_trunk_x,
                          "vss_trunk_x": vss_trunk_x, "track_left": track_left}


def close(top, drawing, top_found):
    """Substrate ring around everything, tied to the VSS band, and the pins; moves the macro so
    that its outline starts at the origin."""
    frame = top.dbbox()
    outer = frame.enlarged(RING_GAP + RING, RING_GAP + RING)
    inner = outer.enlarged(-RING, -RING)
    ring = pya.Region(outer.to_itype(layout.dbu)) - pya.Region(inner.to_itype(layout.dbu))
    top.shapes(layout.layer(*ACTIV)).insert(ring)
    top.shapes(layout.layer(*PSD)).insert(ring.sized(int(0.2 / layout.dbu)))
    for side in (box(outer.left, outer.bottom, outer.right, inner.bottom),
                 box(outer.left, inner.top, outer.right, outer.top),
                 box(outer.left, inner.bottom, inner.left, inner.top),
                 box(inner.right, inner.bottom, outer.right, inner.top)):
        drawing.wire(1, side, "VSS")
        grid(top, CONT, side.enlarged(-(RING - CONT_SIZE) / 2, -(RING - CONT_SIZE) / 2), CONT_SIZE, CONT_SPACE)

    # the ring's left side up to the VSS band
    band = top_found["vss_pin"][0]
    tie = box(outer.left, band.bottom, inner.left + 1.5, band.top)
    drawing.stack(tie, 1, 5, "VSS")
    drawing.wire(6, box(outer.left, band.bottom, band.left, band.top), "VSS")
    drawing.cuts(5, box(outer.left, band.bottom, inner.left + 1.5, band.top), tie)

    # pins
    vdd_pin = top_found["vdd_pin"]
    pins = {"VDD": [(7, box(outer.left, vdd_pin.bottom, vdd_pin.right, vdd_pin.top))],
            "VSS": [(6, box(outer.left, band.bottom, band.right, band.top)), (6, top_found["vss_pin"][1])]}
    drawing.wire(7, pins["VDD"][0][1], "VDD")
    for net, shapes in pins.items():
        for level, area in shapes:
            rect(top, PIN[level], area)
            top.shapes(layout.layer(*TEXT[level])).insert(pya.DText(net, area.center().x, area.center().y))

    # outline from the origin, around the ring's implant too
    outline = top.dbbox()
    shift = pya.DTrans(-outline.left, -outline.bottom)
    top.transform(shift)
    pins = {net: [(level, shift * area) for level, area in shapes] for net, shapes in pins.items()}
    return shift * outline, pins


LEF_LAYERS = {1: "Metal1", 2: "Metal2", 3: "Metal3", 4: "Metal4", 5: "Metal5", 6: "TopMetal1", 7: "TopMetal2"}


def um(value):
    return f"{value:.3f}"


def write_lef(top, outline, pins, path):
    """Abstract: the outline, the two pins on their metals and every other metal as obstruction."""
    lines = [
        f"# {MACRO}: generated by layout/build.py from the drawn macro, and committed beside it",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {MACRO}",
        "  CLASS BLOCK ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {MACRO} 0 0 ;",
        f"  SIZE {um(outline.width())} BY {um(outline.height())} ;",
        "  SYMMETRY X Y ;",
    ]
    pin_regions = {level: pya.Region() for level in LEF_LAYERS}
    for net in PORTS:
        use = "POWER" if net == "VDD" else "GROUND"
        lines += [f"  PIN {net}", "    DIRECTION INOUT ;", f"    USE {use} ;", "    PORT"]
        for level, area in pins[net]:
            pin_regions[level].insert(area.to_itype(layout.dbu))
            lines += [f"      LAYER {LEF_LAYERS[level]} ;",
                      f"        RECT {um(area.left)} {um(area.bottom)} {um(area.right)} {um(area.top)} ;"]
        lines += ["    END", f"  END {net}"]

    # each metal's other shapes, merged, as polygons
    lines.append("  OBS")
    for level, name in LEF_LAYERS.items():
        metal = pya.Region(top.begin_shapes_rec(layout.layer(*METAL[level]))).merged()
        rest = (metal - pin_regions[level]).merged()
        if rest.is_empty():
            continue
        lines.append(f"    LAYER {name} ;")
        for polygon in rest.each():
            shape = polygon.to_dtype(layout.dbu)
            if shape.is_box():
                area = shape.bbox()
                lines.append(f"      RECT {um(area.left)} {um(area.bottom)} {um(area.right)} {um(area.top)} ;")
            else:
                points = " ".join(f"{um(point.x)} {um(point.y)}" for point in shape.each_point_hull())
                lines.append(f"      POLYGON {points} ;")
    lines += ["  END", f"END {MACRO}", "", "END LIBRARY"]
    with open(path, "w") as stream:
        stream.write("\n".join(lines) + "\n")


def write_verilog(path):
    lines = [
        f"// {MACRO}: generated by layout/build.py, and committed beside it",
        "// Power-rail ESD clamp between VDD and VSS, a black box for the chip's netlist",
        "(* blackbox *)",
        f"module {MACRO} (",
        "    inout VDD,",
        "    inout VSS",
        ");",
        "endmodule",
    ]
    with open(path, "w") as stream:
        stream.write("\n".join(lines) + "\n")


METAL_PORTS = ["VDD", "VSS", "VDDC", "VSSC", "VDDF_L", "VDDF_R", "VDD_DET", "VSS_DET", "VDD_TRIG", "VSS_TRIG",
               "VSS_OUT", "VDD_REV", "VSS_REV", "GATE_DET", "GATE", "TAP_DET", "TAP", "DRIVE", "DRIVE_OUT",
               "BASE_TRIG", "BASE_OUT", "BASE"]
# where each drawn net's capacitance is put in the netlist
CAP_NODES = {"VDD": "VDD", "VSS": "VSS", "VDD_S": "VDD_S", "VSS_S": "VSS_S", "VDD_REV": "VDD_REV",
             "GATE": "GATE", "TAP": "TAP", "DRIVE": "DRIVE", "BASE": "BASE"}


def write_metal(array_found, top_found, drawing, path):
    """The routes of the top cell and the array's headers, from the macro's pins to every leaf."""
    sheet, _ = interconnect()
    spine_x = array_found["spine_x"]

    # the macro's pins are taken at the middles of the array's headers, and each header's halves
    # run in parallel to the two column plates
    rail = sheet[7] * (spine_x - array_found["vddc_plate"].center().x) / array_found["vddc_header"].height() / 2
    ground = sheet[6] * (spine_x - array_found["vssc_plate"].center().x) / array_found["vssc_header"].height() / 2
    lines = [
        "* katydid_metal: generated by layout/build.py from the drawn macro, and committed beside it",
        "* The top cell's routes and the array's headers, from the macro's pins at the middles of the",
        "* headers to each leaf. Each run is a resistor from its drawn width, length and cuts, with the",
        f"* kit's typical sheet resistances (TopMetal2 {sheet[7]:g}, TopMetal1 {sheet[6]:g} Ohm/sq), and the",
        "* capacitance of the top cell's own metal follows at the end.",
        "",
        f".subckt katydid_metal {' '.join(METAL_PORTS)}",
        "",
        "* array headers",
        f"RRAIL VDD VDDC {ohms(rail)}",
        f"RGND VSSC VSS {ohms(ground)}",
        "",
        "* routes",
    ]
    lines += top_found["resistors"]
    lines += ["", "* top cell metal, to the substrate (VSS) and to each other"]
    for (first, second), value in sorted(capacitances(drawing.wiring, "VSS").items()):
        lines.append(f"C{first}_{second} {CAP_NODES[first]} {CAP_NODES[second]} {value:.4g}f")
    lines += ["", ".ends katydid_metal"]
    with open(path, "w") as stream:
        stream.write("\n".join(lines) + "\n")
    return {"RRAIL": rail, "RGND": ground}


def write_lvs(path):
    """The macro as its plain connectivity: the hand-written leaves joined directly, and the array
    without its metal resistors, which LVS would take for devices."""
    from katydid_array import UNITS
    lines = [
        "* katydid_lvs: generated by layout/build.py, and committed beside it",
        "* The drawn macro's connectivity for LVS. The leaves are the hand-written subcircuits in this",
        "* folder; the array is written here without its metal, and the top level without its routes.",
        "",
        ".subckt katydid_array VDDC BASE VSSC",
        "XDRIVE VDDC BASE B2 VSSC katydid_drive",
    ]
    lines += [f"XQ2_{unit} VDDC B2 VSSC katydid_unit" for unit in range(1, UNITS + 1)]
    lines += [
        ".ends katydid_array",
        "",
        f".subckt {MACRO} VDD VSS",
        "XDET VDD GATE TAP VSS katydid_detector",
        "XTRIG VDD GATE TAP DRIVE BASE VSS katydid_trigger",
        "XOUT DRIVE BASE VSS katydid_outdiode",
        "XREV VDD VSS katydid_reverse",
        "XARRAY VDD BASE VSS katydid_array",
        f".ends {MACRO}",
    ]
    with open(path, "w") as stream:
        stream.write("\n".join(lines) + "\n")


def write_reverse(cell, path):
    """The reverse diode leaf's own extraction: the kit's ESD device, which Magic cannot extract,
    and the capacitance of the leaf's metal."""
    from wiring import leaf_wiring
    lines = [
        "* katydid_reverse: extracted by layout/build.py from the drawn leaf, and committed beside it",
        "* Magic does not extract the kit's ESD diode, so this netlist stands for the leaf's extraction:",
        "* the device as drawn, with PAD and VDD joined, and the capacitance of the leaf's Metal1 and",
        "* Metal2 to the substrate (VSS) and between its nets.",
        "",
        ".subckt katydid_reverse VDD VSS",
        "XDR VDD VDD VSS diodevss_2kv",
    ]
    for (first, second), value in sorted(capacitances(leaf_wiring(cell), "VSS").items()):
        lines.append(f"C{first}_{second} {first} {second} {value:.4g}f")
    lines += [".ends katydid_reverse"]
    with open(path, "w") as stream:
        stream.write("\n".join(lines) + "\n")
