#!/usr/bin/env python3
"""Small GDS layouts for the tests of layout/rules.py, written into a given folder at test time.

Every case's count is known from its drawing. Layer numbers are the kit's, typed here again
rather than imported, so a wrong number in rules.py shows up as a failing case.
"""

import os
import sys

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
METAL_LAYERS = {"M1": (8, 0), "M2": (10, 0), "M3": (30, 0), "M4": (50, 0), "M5": (67, 0), "TM2": (134, 0)}
RULES = ["LU.b"] + [f"{name}.wide_space" for name in METAL_LAYERS]

# one shape on every layer that a rule needs, far from the drawing under test
ANCHORS = [(ACTIV, (-300, -300, -298, -298)), (PSD, (-300.5, -300.5, -297.5, -297.5))]
ANCHORS += [(layer, (-300, -300, -298, -298)) for layer in METAL_LAYERS.values()]


def expect(rule=None, count=1):
    counts = dict.fromkeys(RULES, 0)
    if rule:
        counts[rule] = count
    return counts


def tie(x, y):
    return [(ACTIV, (x, y, x + 2, y + 2)), (PSD, (x - 0.5, y - 0.5, x + 2.5, y + 2.5))]


def pair(layer, width, space, run, other_width=None, length=None):
    """Two lines of a length that face each other over a run, the first one at the origin."""
    other_width = width if other_width is None else other_width
    length = run if length is None else length
    bottom = width + space
    return [(layer, (0, 0, length, width)), (layer, (length - run, bottom, 2 * length - run, bottom + other_width))]


# LU.b: a 2 um tie at the origin and N+ Activ to its right

def latchup_cases():
    return {
        "lu_13_to_15um": (tie(0, 0) + [(ACTIV, (15, 0, 17, 2))], expect()),
        "lu_23_to_25um": (tie(0, 0) + [(ACTIV, (25, 0, 27, 2))], expect("LU.b")),
        "lu_10_to_25um": (tie(0, 0) + [(ACTIV, (12, 0, 27, 2))], expect("LU.b")),
        # off the tie's corner: 19 um to the far corner, 21 um to the near corner
        "lu_diagonal_19um": (tie(0, 0) + [(ACTIV, (15.235, 15.235, 15.435, 15.435))], expect()),
        "lu_diagonal_21um": (tie(0, 0) + [(ACTIV, (16.849, 16.849, 17.049, 17.049))], expect("LU.b")),
        "lu_23_to_25um_in_nwell": (tie(0, 0) + [(ACTIV, (25, 0, 27, 2)), (NWELL, (23, -2, 29, 4))], expect()),
        "lu_23_to_25um_nsd_block": (tie(0, 0) + [(ACTIV, (25, 0, 27, 2)), (NSD_BLOCK, (24.5, -0.5, 27.5, 2.5))],
                                    expect()),
        "lu_13_to_15um_tie_in_nwell": (tie(0, 0) + [(ACTIV, (15, 0, 17, 2)), (NWELL, (-2, -2, 4, 4))],
                                       expect("LU.b")),
    }


# wide-metal spacing: width, run and space each sit within a factor of two of their limit

def metal_cases():
    cases = {}
    for name, layer in METAL_LAYERS.items():
        key, rule = name.lower(), f"{name}.wide_space"
        if name == "TM2":
            cases["tm2_space_5.0"] = (pair(layer, 6, 5.0, 60), expect())
            cases["tm2_space_4.5"] = (pair(layer, 6, 4.5, 60), expect(rule))
            cases["tm2_narrow_4.5"] = (pair(layer, 4, 4.5, 60), expect())
            cases["tm2_run_40"] = (pair(layer, 6, 4.5, 40, length=80), expect())
        else:
            passing, failing, narrow, tight = (0.25, 0.2, 0.25, 0.2) if name == "M1" else (0.25, 0.23, 0.3, 0.22)
            cases[f"{key}_space_{passing}"] = (pair(layer, 0.5, passing, 1.5), expect())
            cases[f"{key}_space_{failing}"] = (pair(layer, 0.5, failing, 1.5), expect(rule))
            cases[f"{key}_beside_narrow_{failing}"] = (pair(layer, 0.5, failing, 1.5, narrow), expect(rule))
            cases[f"{key}_narrow_{tight}"] = (pair(layer, narrow, tight, 1.5), expect())
            cases[f"{key}_run_0.8"] = (pair(layer, 0.5, failing, 0.8, length=3), expect())
            cases[f"{key}_10um_space_0.6"] = (pair(layer, 12, 0.6, 15), expect())
            cases[f"{key}_10um_space_0.5"] = (pair(layer, 12, 0.5, 15), expect(rule))
            cases[f"{key}_10um_width_8"] = (pair(layer, 8, 0.5, 15), expect())
            cases[f"{key}_10um_run_8"] = (pair(layer, 12, 0.5, 8, length=30), expect())
            # caught by both tiers, counted once
            cases[f"{key}_10um_space_{failing}"] = (pair(layer, 12, failing, 15), expect(rule))

    # a wide line between two neighbours, and lines that are wide for part of their length
    m1 = METAL_LAYERS["M1"]
    middle = [(m1, (0, 0, 1.5, 0.5)), (m1, (0, -0.4, 1.5, -0.2)), (m1, (0, 0.7, 1.5, 0.9))]
    cases["m1_two_neighbours_0.2"] = (middle, expect("M1.wide_space", 2))
    for wide_run, count in ((0.8, 0), (1.5, 1)):
        stepped = [(m1, (0, 0, 6, 0.25)), (m1, (0, 0, wide_run, 0.5)), (m1, (0, -0.45, 6, -0.2))]
        cases[f"m1_wide_for_{wide_run}"] = (stepped, expect("M1.wide_space", count))
    return cases


def all_cases():
    return {**latchup_cases(), **metal_cases()}


def write_gds(path, shapes, top_names=("CASE",)):
    layout = db.Layout()
    layout.dbu = 0.001
    for name in top_names:
        cell = layout.create_cell(name)
        for layer, box in shapes:
            cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(path)


def write_all(folder):
    """Write every case into folder and return the expected counts by case name."""
    os.makedirs(folder, exist_ok=True)
    expected = {}
    for name, (shapes, counts) in all_cases().items():
        write_gds(os.path.join(folder, f"{name}.gds"), ANCHORS + shapes)
        expected[name] = counts

    # cases that cannot be measured
    write_gds(os.path.join(folder, "missing_metal3.gds"), [item for item in ANCHORS if item[0] != METAL_LAYERS["M3"]])
    write_gds(os.path.join(folder, "missing_psd.gds"), [item for item in ANCHORS if item[0] != PSD])
    write_gds(os.path.join(folder, "two_top_cells.gds"), ANCHORS, top_names=("CASE", "OTHER"))
    with open(os.path.join(folder, "lu_13_to_15um.gds"), "rb") as stream:
        whole = stream.read()
    with open(os.path.join(folder, "truncated.gds"), "wb") as stream:
        stream.write(whole[: len(whole) // 2])
    with open(os.path.join(folder, "not_a_layout.gds"), "w") as stream:
        stream.write("generated by tests/cases/make_layouts.py, not a layout\n")
    return expected


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: make_layouts.py FOLDER")
    for name in sorted(write_all(sys.argv[1])):
        print(name)
