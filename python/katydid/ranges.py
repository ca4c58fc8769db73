"""Kit devices of the project's netlists against the sizes that the kit qualifies."""

import re
import sys
from dataclasses import dataclass

UM = 1e-6

# kit devices: the ports of the kit's subcircuit and the parameters that the check needs
KIT_NAMES = {name.lower(): name for name in ("npn13G2", "sg13_lv_nmos", "sg13_lv_pmos", "rhigh", "rppd", "cap_cmim",
                                             "diodevss_2kv")}
KIT_PORTS = {"npn13g2": 4, "sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "rhigh": 3, "rppd": 3, "cap_cmim": 2,
             "diodevss_2kv": 3}
NEEDED = {"npn13g2": ("nx",), "sg13_lv_nmos": ("w", "l"), "sg13_lv_pmos": ("w", "l"),
          "rhigh": ("w", "l"), "rppd": ("w", "l"), "cap_cmim": ("w", "l"), "diodevss_2kv": ()}
# Magic writes each finger as a device of its own without ng, which the kit's subcircuit takes as 1
DEFAULTS = {"sg13_lv_nmos": {"ng": "1"}, "sg13_lv_pmos": {"ng": "1"}}

NX_RANGE = (1, 10)
MOS_RANGE_UM = (0.13, 10.0)
RHIGH_MIN_UM = {"w": 0.5, "l": 0.96}
RPPD_MIN_UM = {"w": 0.5, "l": 0.5}
CMIM_SIDE_MIN_UM = 1.14
CMIM_AREA_UM2 = (1.3, 5625.0)

# ideal elements that the generated netlists carry for metal, with a value and no model, and the
# elements that may name a kit model in place of a value
IDEAL = "rcl"
MODELLED = "rcmqd"
# the check reads only the files that it is given
INCLUDES = (".include", ".inc", ".lib")

NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)")
SCALES = (("meg", 1e6), ("mil", 25.4e-6), ("f", 1e-15), ("p", 1e-12), ("n", 1e-9), ("u", 1e-6), ("m", 1e-3),
          ("k", 1e3), ("g", 1e9), ("t", 1e12))


class Unreadable(Exception):
    pass


@dataclass(frozen=True)
class Statement:
    path: str
    line: int
    text: str


@dataclass(frozen=True)
class Device:
    path: str
    line: int
    subcircuit: str
    name: str
    kind: str
    params: dict


@dataclass(frozen=True)
class Finding:
    device: Device
    problems: tuple

    def __str__(self):
        where = f"{self.device.path}:{self.device.line}"
        inside = f" in {self.device.subcircuit}" if self.device.subcircuit else ""
        return f"{where}: {self.device.name}{inside} ({KIT_NAMES[self.device.kind]}) " + ", ".join(self.problems)


def spice_number(text):
    """A SPICE value with its scale factor; letters after the scale factor are a unit and are ignored."""
    match = NUMBER.fullmatch(text.strip().lower())
    if not match:
        raise Unreadable(f"{text!r} is not a SPICE number")
    value, letters = match.groups()
    if not letters:
        return float(value)
    for prefix, scale in SCALES:
        if letters.startswith(prefix):
            return float(value) * scale
    raise Unreadable(f"{text!r} has no SPICE scale factor")


# reading

def strip_comment(text):
    text = text.split(";", 1)[0]
    return re.split(r"\s\$", text, maxsplit=1)[0].rstrip()


def statements(path):
    """The file's statements with continuations joined, each with the number of its first line."""
    try:
        with open(path) as stream:
            lines = stream.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise Unreadable(f"{path}: cannot read the file ({error})") from error

    joined, problems, control = [], [], False
    for number, raw in enumerate(lines, 1):
        text = strip_comment(raw).strip()
        if not text or text.startswith("*"):
            continue

        # ngspice's own commands between .control and .endc name no devices
        word = text.split()[0].lower()
        if control:
            control = word != ".endc"
            continue
        if word == ".control":
            control = True
            continue

        if text.startswith("+"):
            if not joined or joined[-1] is None:
                problems.append(f"{path}:{number}: continuation with no statement before it")
                joined.append(None)
            else:
                first = joined[-1]
                joined[-1] = Statement(path, first.line, f"{first.text} {text[1:].strip()}")
            continue
        if word == ".end":
            break
        joined.append(Statement(path, number, text))
    if control:
        problems.append(f"{path}: .control without .endc")
    return [statement for statement in joined if statement is not None], problems


def words_of(text):
    """The statement's words, lower case, with each parameter kept as one 'key=value' word."""
    return re.sub(r"\s*=\s*", "=", text).lower().split()


def parameters(words, where):
    params = {}
    for word in words:
        key, _, value = word.partition("=")
        if not key or not value:
            raise Unreadable(f"{where}: parameter {word!r} has no name or no value")
        if key in params:
            raise Unreadable(f"{where}: parameter {key} is given twice")
        params[key] = value
    return params


def subcircuits(every):
    """{name: {port counts}} of the .subckt lines of every file's statements.

    The array's netlist and the macro's LVS netlist each define a katydid_array of their own, so
    a name may carry more than one port count.
    """
    found = {}
    for statement in every:
        words = words_of(statement.text)
        if words[0] == ".subckt":
            if len(words) < 2:
                raise Unreadable(f"{statement.path}:{statement.line}: .subckt without a name")
            ports = len([word for word in words[2:] if "=" not in word and word != "params:"])
            found.setdefault(words[1], set()).add(ports)
    return found


def read_device(statement, subcircuit, defined):
    """A Device for a kit device's line, None for a line that names no kit device; Unreadable otherwise."""
    where = f"{statement.path}:{statement.line}"
    words = words_of(statement.text)
    name, letter = statement.text.split()[0], words[0][0]
    if words[0] in INCLUDES:
        raise Unreadable(f"{where}: {words[0]} of a file that the check is not given")
    if letter == ".":
        return None

    plain = [word for word in words[1:] if "=" not in word]
    given = [word for word in words[1:] if "=" in word]
    if letter in IDEAL and len(plain) == 3 and is_number(plain[2]):
        return None
    if letter != "x" and letter not in MODELLED:
        raise Unreadable(f"{where}: {name} is an element that the check does not read")
    if len(plain) < 2:
        raise Unreadable(f"{where}: {name} names no device")
    model, nodes = plain[-1], plain[:-1]

    if model in KIT_PORTS:
        if len(nodes) != KIT_PORTS[model]:
            raise Unreadable(f"{where}: {name} has {len(nodes)} nodes, {KIT_NAMES[model]} has {KIT_PORTS[model]}")
        params = parameters(given, where)
        missing = [key for key in NEEDED[model] if key not in params]
        if missing:
            raise Unreadable(f"{where}: {name} ({KIT_NAMES[model]}) gives no {', '.join(missing)}")
        params = dict(DEFAULTS.get(model, {}), **params)
        values = {}
        for key in NEEDED[model] + tuple(DEFAULTS.get(model, ())):
            try:
                values[key] = spice_number(params[key])
            except Unreadable as error:
                raise Unreadable(f"{where}: {name} ({KIT_NAMES[model]}) {key}: {error}") from None
        return Device(statement.path, statement.line, subcircuit, name, model, values)
    if letter == "x" and model in defined:
        if len(nodes) not in defined[model]:
            counts = " or ".join(str(count) for count in sorted(defined[model]))
            raise Unreadable(f"{where}: {name} has {len(nodes)} nodes, subcircuit {model} has {counts}")
        return None
    raise Unreadable(f"{where}: {name} names {model}, neither a kit device nor a subcircuit of the files read")


def is_number(text):
    try:
        spice_number(text)
    except Unreadable:
        return False
    return True


def read(paths):
    """(devices, unreadable lines) of the kit devices in every file."""
    every, unreadable = [], []
    for path in paths:
        try:
            found, problems = statements(path)
        except Unreadable as error:
            unreadable.append(str(error))
            continue
        every += found
        unreadable += problems
    try:
        defined = subcircuits(every)
    except Unreadable as error:
        return [], unreadable + [str(error)]

    devices, subcircuit = [], None
    for statement in every:
        word = words_of(statement.text)[0]
        if word == ".subckt":
            subcircuit = statement.text.split()[1]
        elif word == ".ends":
            subcircuit = None
        try:
            device = read_device(statement, subcircuit, defined)
        except Unreadable as error:
            unreadable.append(str(error))
            continue
        if device:
            devices.append(device)
    return devices, unreadable


# ranges

def um(value):
    return f"{value / UM:.4g} um"


# Values come from decimal text through binary floats, so each bound is met within a part in 1e9.
def within(value, low, high=float("inf")):
    return low * (1 - 1e-9) <= value <= high * (1 + 1e-9)


def problems_of(device):
    values, kind = device.params, device.kind
    found = []
    if kind == "npn13g2":
        nx = values["nx"]
        if nx != int(nx) or not within(nx, *NX_RANGE):
            found.append(f"Nx = {nx:g}, outside {NX_RANGE[0]} to {NX_RANGE[1]}")
    elif kind in ("sg13_lv_nmos", "sg13_lv_pmos"):
        low, high = MOS_RANGE_UM
        fingers = values["ng"]
        if fingers != int(fingers) or fingers < 1:
            found.append(f"ng = {fingers:g}, not a count of fingers")
        elif not within(values["w"] / fingers, low * UM, high * UM):
            found.append(f"finger width {um(values['w'] / fingers)}, outside {low:g} to {high:g} um")
        if not within(values["l"], low * UM, high * UM):
            found.append(f"l = {um(values['l'])}, outside {low:g} to {high:g} um")
    elif kind in ("rhigh", "rppd"):
        least = RHIGH_MIN_UM if kind == "rhigh" else RPPD_MIN_UM
        for key, limit in least.items():
            if not within(values[key], limit * UM):
                found.append(f"{key} = {um(values[key])}, under {limit:g} um")
    elif kind == "cap_cmim":
        for key in ("w", "l"):
            if not within(values[key], CMIM_SIDE_MIN_UM * UM):
                found.append(f"{key} = {um(values[key])}, under {CMIM_SIDE_MIN_UM:g} um")
        area = values["w"] * values["l"] / UM ** 2
        if not within(area, *CMIM_AREA_UM2):
            found.append(f"area {area:.4g} um2, outside {CMIM_AREA_UM2[0]:g} to {CMIM_AREA_UM2[1]:g} um2")
    return tuple(found)


def check(paths):
    """(devices read, findings out of range, unreadable lines)."""
    devices, unreadable = read(paths)
    findings = [Finding(device, problems) for device in devices for problems in [problems_of(device)] if problems]
    return devices, findings, unreadable


# A line that cannot be read stops the check before any count is printed, so a device that the
# parser missed is never taken as in range.
def main(argv):
    if len(argv) < 2:
        print("usage: ranges.py NETLIST.spice ...", file=sys.stderr)
        return 2
    devices, findings, unreadable = check(argv[1:])
    for finding in findings:
        print(finding)
    if unreadable:
        for problem in unreadable:
            print(f"ranges: {problem}", file=sys.stderr)
        print(f"ranges: {len(unreadable)} line(s) could not be read, so no count is given", file=sys.stderr)
        return 2
    if not devices:
        print("ranges: the files hold no kit device", file=sys.stderr)
        return 2
    print(f"devices_checked = {len(devices)}")
    print(f"out_of_range = {len(findings)}")
    return 1 if findings else 0
