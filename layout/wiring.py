# Capacitance of the metal drawn in the parent cells (array and top), from the shapes that the
# drawing code tags with their nets.

import os
import re

import pya
from drawing import PDK, layout

EXTRACT_TECH = os.path.join(PDK, "libs.tech", "magic", "ihp-sg13g2-extract.tech")
MAGIC_LAYERS = {f"allm{level}": level for level in range(1, 8)}


class Wiring:
    """Parent-cell metal by net and level, in the coordinates of one cell."""

    def __init__(self):
        self.regions = {}

    def add(self, net, level, area):
        key = (net, level)
        self.regions.setdefault(key, pya.Region())
        self.regions[key] += area if isinstance(area, pya.Region) else pya.Region(area.to_itype(layout.dbu))

    def moved(self, trans):
        """A copy placed by trans, for a cell that is instantiated once in its parent."""
        copy = Wiring()
        for key, region in self.regions.items():
            copy.regions[key] = region.transformed(trans.to_itype(layout.dbu))
        return copy

    def merge(self, other):
        for key, region in other.regions.items():
            self.regions.setdefault(key, pya.Region())
            self.regions[key] += region


def coefficients():
    """Nominal area, perimeter and overlap capacitance of each metal, in aF/um2 and aF/um.

    The kit's Magic extraction file gives them per plane; we read its nominal section only."""
    with open(EXTRACT_TECH, encoding="utf-8") as stream:
        text = stream.read()
    start = text.index("variants ()\n# Nominal capacitances")
    section = text[start:text.index("\nvariants", start + 1)]
    area, perimeter, overlap = {}, {}, {}
    for kind, layer, rest in re.findall(r"^\s*(defaultareacap|defaultperimeter|defaultoverlap)\s+(\S+)\s+\S+\s+(.*)$",
                                        section, re.M):
        if layer not in MAGIC_LAYERS:
            continue
        level, words = MAGIC_LAYERS[layer], rest.split()
        if kind == "defaultareacap":
            area[level] = float(words[0])
        elif kind == "defaultperimeter":
            perimeter[level] = float(words[0])
        elif words[0] in MAGIC_LAYERS:
            overlap[(level, MAGIC_LAYERS[words[0]])] = float(words[2])
    missing = [level for level in range(1, 8) if level not in area or level not in perimeter]
    missing += [pair for pair in ((high, low) for high in range(2, 8) for low in range(1, high)) if pair not in overlap]
    if missing:
        raise RuntimeError(f"{EXTRACT_TECH} gives no capacitance for {missing}")
    return area, perimeter, overlap


def capacitances(wiring, ground):
    """Capacitance of every net to ground (the substrate) and between nets, in fF.

    A shape couples to the metal of other nets below it and to the substrate where nothing of the
    parent lies below it; its fringe goes to the substrate. Metal of the leaves below is not seen,
    and neither is the sidewall coupling between neighbours on one level, so the figure is low."""
    area, perimeter, overlap = coefficients()
    scale = layout.dbu * layout.dbu
    result = {}

    def add(first, second, attofarads):
        if first == second or attofarads <= 0:
            return
        key = tuple(sorted((first, second)))
        result[key] = result.get(key, 0.0) + attofarads / 1000

    for (net, level), region in sorted(wiring.regions.items()):
        mine = region.merged()
        open_area = mine.dup()
        for (other, below), lower in wiring.regions.items():
            if below >= level:
                continue
            shared = mine & lower
            if other != net:
                add(net, other, shared.area() * scale * overlap[(level, below)])
            open_area -= lower
        add(net, ground, open_area.area() * scale * area[level] + mine.perimeter() * layout.dbu * perimeter[level])
    return result


def leaf_wiring(cell, levels=(1, 2)):
    """Metal1 and Metal2 of a leaf by net, the nets found from its cuts and named by its labels."""
    from drawing import METAL, TEXT, VIA
    extractor = pya.LayoutToNetlist(pya.RecursiveShapeIterator(layout, cell, []))
    metals = {level: extractor.make_layer(layout.layer(*METAL[level]), f"metal{level}") for level in levels}
    for level in levels:
        extractor.connect(metals[level])
        labels = extractor.make_text_layer(layout.layer(*TEXT[level]), f"text{level}")
        extractor.connect(metals[level], labels)
    for level in levels[:-1]:
        cuts = extractor.make_layer(layout.layer(*VIA[level]), f"via{level}")
        extractor.connect(cuts)
        extractor.connect(metals[level], cuts)
        extractor.connect(cuts, metals[level + 1])
    extractor.extract_netlist()
    circuit = extractor.netlist().circuit_by_name(cell.name)
    wiring = Wiring()
    for net in circuit.each_net():
        if not net.name:
            raise RuntimeError(f"{cell.name} holds metal on no labelled net")
        for level, metal in metals.items():
            wiring.add(net.name, level, extractor.shapes_of_net(net, metal, True))
    return wiring
