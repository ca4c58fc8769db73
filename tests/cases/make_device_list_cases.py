#!/usr/bin/env python3
"""Decks as signoff runs them, with the array's device lists typed by layout/devices.py beside a
katydid_array of a few units, and the slips that the list check must catch."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))),
                                "layout"))

from devices import device_lines  # noqa: E402

UNITS = 3


def array(units):
    lines = [".subckt katydid_array VDDC BASE VSSC VDDF_L VDDF_R", "XDRIVE VDDC_D BASE_D B2 VSSC_D katydid_drive"]
    lines += [f"XQ2_{unit} VDDC_{unit} B2_{unit} VSSC_{unit} katydid_unit" for unit in range(1, units + 1)]
    return "\n".join(lines + [".ends katydid_array"])


def deck(units=UNITS, listed=UNITS, edit=lambda text: text):
    body = "\n".join(device_lines(listed, 10))
    return "\n".join(["* run at tt", array(units), edit(body), "XDUT VDD 0 katydid", ".end", ""])


CASES = {
    "matching": deck(),
    "one_unit_short": deck(units=UNITS + 1),
    "one_unit_over": deck(units=UNITS - 1),
    "units_short": deck(edit=lambda text: text.replace(" q.xdut.xarray.xq2_3.xq.qnpn13g2", "")),
    "units_over": deck(edit=lambda text: text.replace("q.xdut.xarray.xq2_3.xq.qnpn13g2",
                                                      "q.xdut.xarray.xq2_3.xq.qnpn13g2 q.xdut.xarray.xq2_4.xq.qnpn13g2")),
    "thermal_short": deck(edit=lambda text: text.replace(" v(xdut.xarray.xq2_3.xq.t)", "")),
    "emitter_renamed": deck(edit=lambda text: text.replace("v(xdut.xarray.xq2_2.ei)", "v(xdut.xarray.xq2_2.e)")),
    "collectors_without_driver": deck(edit=lambda text: text.replace("v(xdut.xarray.vddc_d) ", "")),
    "collector_swapped": deck(edit=lambda text: text.replace("v(xdut.xarray.vddc_3)", "v(xdut.xarray.vssc_3)")),
    "wired_short": deck(edit=lambda text: text.replace("XQ2_3 C B E katydid_unit\n", "")),
    "count_wrong": deck(edit=lambda text: text.replace(f"set array_units = {UNITS}", f"set array_units = {UNITS + 1}")),
    "no_array": "\n".join(["* run at tt"] + device_lines(UNITS, 10) + [".end", ""]),
    "no_lists": "\n".join(["* run at tt", array(UNITS), ".end", ""]),
}


def write_all(folder):
    for name, text in CASES.items():
        with open(os.path.join(folder, f"{name}.sp"), "w") as stream:
            stream.write(text)


if __name__ == "__main__":
    write_all(sys.argv[1])
