# Draws the katydid macro and types out its generated views; make layout runs it from the project's
# root as klayout -b -r layout/build.py. Each part's drawing lives in a module of its own beside this
# one, and drawing.py holds the helpers that they share.

import os
import sys

sys.path.insert(0, os.path.join(os.getcwd(), "layout"))

from drawing import GDS, GENERATED, write_cell  # noqa: E402
import devices  # noqa: E402
import katydid_array  # noqa: E402
import katydid_sense  # noqa: E402
import katydid_top  # noqa: E402


def main():
    for folder in (GDS, "netlist", "netlist/extracted", "lef", "verilog"):
        os.makedirs(os.path.join(GENERATED, folder) if folder != GDS else GDS, exist_ok=True)

    (unit, drive, array), array_found = katydid_array.draw()
    leaves, sense_found = katydid_sense.draw()
    leaves = {cell.name: cell for cell in leaves}
    top, drawing, top_found = katydid_top.draw_top(array, array_found, leaves, sense_found)
    outline, pins = katydid_top.close(top, drawing, top_found)

    for cell in [unit, drive, array, *leaves.values(), top]:
        write_cell(cell, cell.name)
        size = cell.dbbox()
        print(f"{cell.name}: {size.width():.2f} x {size.height():.2f} um")
    print(f"{top.name} outline: {outline.width():.2f} x {outline.height():.2f} um")

    katydid_top.write_lef(top, outline, pins, os.path.join(GENERATED, "lef", "katydid.lef"))
    katydid_top.write_verilog(os.path.join(GENERATED, "verilog", "katydid.v"))
    katydid_top.write_lvs(os.path.join(GENERATED, "netlist", "katydid_lvs.spice"))
    resistors = dict(array_found["resistors"])
    resistors.update(katydid_top.write_metal(array_found, top_found, drawing,
                                             os.path.join(GENERATED, "netlist", "katydid_metal.spice")))
    katydid_top.write_reverse(leaves["katydid_reverse"],
                              os.path.join(GENERATED, "netlist", "extracted", "katydid_reverse.spice"))
    devices.write_devices(os.path.join(GENERATED, "netlist", "katydid_devices.spice"), katydid_array.UNITS,
                          katydid_array.Q2_NX)
    for name, value in resistors.items():
        print(f"{name} = {value:.4g} Ohm")


main()
