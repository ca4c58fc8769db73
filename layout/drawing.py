# Shared drawing helpers of the layout scripts: the kit's layers and cut rules, one layout that
# every cell is drawn into, and the small functions that place shapes, cuts and PCells.

import math
import os
import re
import sys

PDK = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")
KLAYOUT_PYTHON = os.path.join(PDK, "libs.tech", "klayout", "python")
sys.path[:0] = [KLAYOUT_PYTHON, os.path.join(KLAYOUT_PYTHON, "pycell4klayout-api", "source", "python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

RING = 0.5  # substrate rings and their ties
# Metal2 to Metal5 keep EDGE from every row edge, which gives the 0.24 um wide-line space between
# rows
EDGE = 0.12

GDS = "build/gds"
# generated views, which make views copies over the committed ones
GENERATED = "build/generated"
GRID = 0.005
ITF = os.path.join(PDK, "libs.tech", "parasitics", "itf", "sg13g2_typ.itf")

# layers
ACTIV, CONT, PSD = (1, 0), (6, 0), (14, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0), 7: (134, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0), 6: (133, 0)}
METAL_NAMES = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUT_NAMES = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]
PIN = {level: (number, 2) for level, (number, _) in METAL.items()}
TEXT = {level: (number, 25) for level, (number, _) in METAL.items()}

# cuts
VIA_SIZE = {1: 0.19, 2: 0.19, 3: 0.19, 4: 0.19, 5: 0.42, 6: 0.9}
VIA_SPACE = {1: 0.22, 2: 0.22, 3: 0.22, 4: 0.22, 5: 0.42, 6: 1.06}
ARRAY_SPACE = 0.29
CONT_SIZE, CONT_SPACE = 0.16, 0.18

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001


def box(x1, y1, x2, y2):
    return pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def rect(cell, layer, area):
    cell.shapes(layout.layer(*layer)).insert(area)
    return area


def snap(value, down=False):
    steps = value / GRID
    return (math.floor(steps + 1e-6) if down else round(steps)) * GRID


def grid(cell, layer, area, size, space):
    """Fills area with a centred grid of square cuts and returns how many."""
    pitch = size + space
    columns = int((area.width() + space) / pitch + 1e-6)
    rows = int((area.height() + space) / pitch + 1e-6)
    if columns < 1 or rows < 1:
        raise ValueError(f"no room for a {size} um cut in {area}")
    # arrays of more than three rows and columns need the wider via space
    if columns > 3 and rows > 3 and space < ARRAY_SPACE and size < 0.3:
        return grid(cell, layer, area, size, ARRAY_SPACE)
    x0 = snap(area.left) + snap((area.width() - (columns * pitch - space)) / 2, down=True)
    y0 = snap(area.bottom) + snap((area.height() - (rows * pitch - space)) / 2, down=True)
    for column in range(columns):
        for row in range(rows):
            x, y = x0 + column * pitch, y0 + row * pitch
            rect(cell, layer, pya.DBox(x, y, x + size, y + size))
    return columns * rows


def vias(cell, level, area, enclosure=0.05):
    return grid(cell, VIA[level], area.enlarged(-enclosure, -enclosure), VIA_SIZE[level], VIA_SPACE[level])


def port(cell, level, name, area):
    rect(cell, PIN[level], area)
    cell.shapes(layout.layer(*TEXT[level])).insert(pya.DText(name, area.center().x, area.center().y))


def pcell(name, params):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"the kit's {name} PCell did not build")
    return cell


def shapes_of(cell, layer):
    region = pya.Region(cell.begin_shapes_rec(layout.layer(*layer)))
    return [polygon.to_dtype(layout.dbu) for polygon in region.merged().each()]


def npn_parts(cell, trans):
    """Base and collector bars, emitter strip and substrate ring of an npn13G2 placed by trans."""
    bars = [trans * shape.bbox() for shape in shapes_of(cell, PIN[1])]
    turned = trans.angle % 2
    bars.sort(key=lambda bar: bar.center().x if turned else bar.center().y)
    ring = [shape for shape in shapes_of(cell, ACTIV) if shape.holes()][0]
    return {"base": bars[0], "collector": bars[1], "emitter": trans * shapes_of(cell, METAL[2])[0].bbox(),
            "outer": trans * ring.bbox(), "inner": trans * pya.DPolygon(list(ring.each_point_hole(0))).bbox()}


def emitter_cuts(cell):
    """Via1 cuts that the npn13G2 PCell places under its emitter's Metal2."""
    strip = pya.Region(cell.begin_shapes_rec(layout.layer(*METAL[2]))).merged()
    cuts = pya.Region(cell.begin_shapes_rec(layout.layer(*VIA[1]))).merged()
    count = cuts.inside(strip).count()
    if count == 0:
        raise RuntimeError(f"the kit's {cell.name} PCell places no Via1 on its emitter")
    return count


def ring_ties(cell, outer, inner, open_side):
    """Contacts and Metal1 on a substrate ring, but for open_side, which a Metal1 line crosses."""
    sides = {
        "bottom": box(outer.left, outer.bottom, outer.right, inner.bottom),
        "top": box(outer.left, inner.top, outer.right, outer.top),
        "left": box(outer.left, outer.bottom, inner.left, outer.top),
        "right": box(inner.right, outer.bottom, outer.right, outer.top),
    }
    margin = (RING - CONT_SIZE) / 2
    for name, side in sides.items():
        if name == open_side:
            continue
        rect(cell, METAL[1], side)
        if name in ("left", "right"):
            side = box(side.left, inner.bottom + 0.2, side.right, inner.top - 0.2)
        grid(cell, CONT, side.enlarged(-margin, -margin), CONT_SIZE, CONT_SPACE)


def stack(cell, area, low, high):
    counts = {}
    for level in range(low, high + 1):
        rect(cell, METAL[level], area)
        if level < high:
            counts[level] = vias(cell, level, area)
    return counts


def interconnect():
    """Typical sheet resistance of each metal and resistance of each cut, from the kit's ITF."""
    with open(ITF, encoding="utf-8") as stream:
        text = stream.read()
    sheets = dict(re.findall(r"CONDUCTOR\s+(\w+)\s*\{[^}]*RPSQ=([0-9.eE+-]+)", text))
    cuts = dict(re.findall(r"VIA\s+(\w+)\s*\{[^}]*RPV=([0-9.eE+-]+)", text))
    missing = [name for name in METAL_NAMES if name not in sheets]
    missing += [name for name in CUT_NAMES if name not in cuts]
    if missing:
        raise RuntimeError(f"{ITF} gives no resistance for {', '.join(missing)}")
    return ({level: float(sheets[name]) for level, name in enumerate(METAL_NAMES, 1)},
            {level: float(cuts[name]) for level, name in enumerate(CUT_NAMES, 1)})


def bent_segment(total, width, bends, space):
    """Segment length of a folded resistor whose kit model adds up to the straight length total.

    The kit's model counts a bend as 2/kappa squares of the effective width plus the space."""
    kappa, narrowing = 1.85, 0.04
    bend = 2 / kappa * (width - narrowing) + space
    return snap((total - bends * bend) / (bends + 1))


def check_sizes(expected):
    """The hand-written leaves must carry the sizes drawn: {(cell, device): {parameter: value}}."""
    for (name, device), sizes in expected.items():
        with open(f"netlist/{name}.spice") as stream:
            lines = [line.split() for line in stream if line.split()[:1] == [device]]
        if len(lines) != 1:
            raise RuntimeError(f"netlist/{name}.spice has no single {device}")
        given = {key.lower(): value for key, value in (word.split("=") for word in lines[0] if "=" in word)}
        for key, value in sizes.items():
            if abs(float(given.get(key, "nan").rstrip("u")) - value) > 1e-6:
                raise RuntimeError(f"{device} in netlist/{name}.spice has {key}={given.get(key)}, drawn {value}")


def ohms(value):
    return f"{value:.4g}"


def write_cell(cell, name):
    options = pya.SaveLayoutOptions()
    options.select_cell(cell.cell_index())
    layout.write(os.path.join(GDS, f"{name}.gds"), options)
