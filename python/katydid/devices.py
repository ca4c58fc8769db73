"""The array's device lists, as the layout script types them into netlist/katydid_devices.spice,
checked against the units of the generated array they name."""

import os
import re

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
ARRAY_NETLIST = os.path.join(ROOT, "netlist", "katydid_array.spice")
DEVICE_LIST = os.path.join(ROOT, "netlist", "katydid_devices.spice")

UNIT_NAME = re.compile(r"^xq2_(\d+)$")


class DeviceListError(ValueError):
    pass


def _lines(text):
    """Lines with continuations joined, in lower case, comments left out."""
    joined = []
    for line in text.lower().splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and joined:
            joined[-1] += " " + stripped[1:].strip()
        else:
            joined.append(stripped)
    return joined


def _subckt_units(lines, name, subckt="katydid_unit"):
    """Instances of subckt inside .subckt name as a map from instance name to its nodes, or None where
    the text has no such subcircuit."""
    inside, found, units = False, False, {}
    for line in lines:
        words = line.split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == name:
            inside = found = True
        elif words[0] == ".ends" and inside:
            inside = False
        elif inside and words[0].startswith("x") and words[-1] == subckt:
            units[words[0]] = words[1:-1]
    return units if found else None


def _set_words(lines, variable):
    """Words of every `set variable = ...` in the text."""
    found = []
    for line in lines:
        match = re.match(rf"^set\s+{variable}\s*=\s*(.*)$", line)
        if match:
            found.append([word for word in match.group(1).split() if word not in ("(", ")")])
    return found


UNIT_DEVICE = re.compile(r"q\.xdut\.xarray\.(xq2_\d+)\.xq\.qnpn13g2")
UNIT_THERMAL = re.compile(r"v\(xdut\.xarray\.(xq2_\d+)\.xq\.t\)")
UNIT_EMITTER = re.compile(r"v\(xdut\.xarray\.(xq2_\d+)\.ei\)")
DRIVER = {"thermal": "v(xdut.xarray.xdrive.xq1.t)", "collectors": "v(xdut.xarray.vddc_d)",
          "emitters": "v(xdut.xarray.b2)"}


def _units_named(words, pattern):
    names = []
    for word in words:
        match = pattern.fullmatch(word)
        if not match:
            raise DeviceListError(f"the device list names {word}, which is no array unit")
        names.append(match.group(1))
    return sorted(names)


def check(text):
    """Checks every array device list in a deck's text against the katydid_array subcircuit in the same
    text; returns the array's unit count, or None where the text lists no array devices."""
    lines = _lines(text)
    counts = _set_words(lines, "array_units")
    units = _set_words(lines, "units")
    thermal = _set_words(lines, "thermal")
    collectors = _set_words(lines, "collectors")
    emitters = _set_words(lines, "emitters")
    wired = _subckt_units(lines, "katydid_units")
    if not (counts or units or thermal or collectors or emitters or wired is not None):
        return None

    array = _subckt_units(lines, "katydid_array")
    if not array:
        raise DeviceListError("the deck lists array devices but holds no katydid_array with its units")
    drawn = sorted(array)
    if not all(UNIT_NAME.match(name) for name in drawn):
        raise DeviceListError(f"katydid_array's units are not named xq2_1 to xq2_N: {', '.join(drawn)}")

    for words in counts:
        if words != [str(len(drawn))]:
            raise DeviceListError(f"the deck's list counts {' '.join(words)} units, katydid_array holds {len(drawn)}")
    lists = [_units_named(words, UNIT_DEVICE) for words in units]
    lists += [_units_named(_after_driver(words, "thermal"), UNIT_THERMAL) for words in thermal]
    lists += [_units_named(_after_driver(words, "emitters"), UNIT_EMITTER) for words in emitters]
    # a unit's collector is the first node that katydid_array gives it
    nodes = {f"v(xdut.xarray.{ports[0]})": name for name, ports in array.items()}
    for words in collectors:
        listed = _after_driver(words, "collectors")
        unknown = [word for word in listed if word not in nodes]
        if unknown:
            raise DeviceListError(f"the collector list names {', '.join(unknown)}, no unit's collector in katydid_array")
        lists.append(sorted(nodes[word] for word in listed))
    if wired is not None:
        lists.append(sorted(wired))
    for listed in lists:
        if listed != drawn:
            missing = sorted(set(drawn) - set(listed))
            extra = sorted(set(listed) - set(drawn))
            raise DeviceListError(f"a device list of {len(listed)} units disagrees with katydid_array's {len(drawn)}"
                                  + (f", missing {', '.join(missing)}" if missing else "")
                                  + (f", naming {', '.join(extra)} as well" if extra else ""))
    return len(drawn)


def _after_driver(words, variable):
    """A terminal or thermal list, which starts with Q1's own node."""
    if not words or words[0] != DRIVER[variable]:
        raise DeviceListError(f"the {variable} list does not start with Q1's {DRIVER[variable]}")
    return words[1:]


def check_deck(path):
    with open(path) as stream:
        return check(stream.read())


def array_devices():
    """Q1 and the array's units, as the committed device list names them, once it agrees with the
    committed katydid_array."""
    texts = []
    for path in (ARRAY_NETLIST, DEVICE_LIST):
        with open(path) as stream:
            texts.append(stream.read())
    check("\n".join(texts))
    lines = _lines(texts[1])
    driver = _set_words(lines, "driver")
    units = _set_words(lines, "units")
    if len(driver) != 1 or len(units) != 1:
        raise DeviceListError(f"{DEVICE_LIST} holds no single driver and units list")
    return driver[0] + units[0]
