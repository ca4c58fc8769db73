# Draws the katydid macro and types out its generated views; make layout runs it from the project's
# root as klayout -b -r layout/build.py. Each cell's drawing lives in a module of its own beside this
# one, and drawing.py holds the helpers that they share.

import os
import sys

sys.path.insert(0, os.path.join(os.getcwd(), "layout"))

from drawing import GDS, write_cell  # noqa: E402
import katydid_array  # noqa: E402
import katydid_sense  # noqa: E402


def main():
    os.makedirs(GDS, exist_ok=True)
    cells, array_found = katydid_array.draw()
    leaves, _ = katydid_sense.draw()
    for cell in list(cells) + leaves:
        write_cell(cell, cell.name)
        size = cell.dbbox()
        print(f"{cell.name}: {size.width():.2f} x {size.height():.2f} um")
    for name, value in array_found["resistors"].items():
        print(f"{name} = {value:.4g} Ohm")


main()
