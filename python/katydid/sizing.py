#!/usr/bin/env python3
"""Sizes of the detector and its driver, from device tables swept in ngspice."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor

import numpy as np
from scipy.optimize import brentq

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from katydid import raw  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
NETLIST = os.path.join(ROOT, "netlist")

# tables
HBT_CORNERS = ("typ", "bcs", "wcs")
MOS_CORNERS = ("tt", "ff", "ss")
RES_CORNERS = ("typ", "bcs", "wcs")
JUNCTION_TEMPS = (-40, 27, 125)
MOS_TEMPS = (27, 125)
RES_TEMPS = (-40, 27, 125)
JUNCTION_SWEEP = (0.1, 0.9, 0.005)    # below 0.3 V for the junctions of the 125 C string
MOS_LENGTHS_UM = (0.13, 0.3, 1.0, 2.0)
MOS_TABLE_W_UM = 1.0
MOS_VDS = (1.0, 1.32)                 # the gm/ID table's, and the leakage supply
GATE_SWEEP = (0.0, 2.5, 0.01)
RHIGH_BIAS = (1.5, 1.0)               # R_det sits above its substrate, as in the detector

# targets: the two threshold corners, the leakage condition and its split
FAST = {"mos": "ff", "hbt": "bcs", "res": "bcs", "temp": 125}
SLOW = {"mos": "ss", "hbt": "wcs", "res": "wcs", "temp": 27}
V_T_MIN = 1.45
V_T_MAX = 2.6
LEAK_VDD = 1.32
LEAK_TEMP = 125
LEAK_TOTAL = 100e-9
STRING_SHARE = 52e-9
DRIVER_SHARE = 25e-9
# driver and keeper
ONSET_CURRENT = 100e-9                # |V_TP| is the V_SG of ONSET_CURRENT * W / L
TRIGGER_CURRENT = 7e-6               # at TRIGGER_VSG, in every corner
TRIGGER_VSG = 0.8
KEEPER_VGS = 2.3
KEEPER_MAX = 4e-6
# at least 1 um2 of gate keeps the driver's threshold mismatch to a few millivolts
DRIVER_AREA_MIN_UM2 = 1.0
# drawing grid
W_MIN_UM = 0.15
W_STEP_UM = 0.05
KEEPER_L_STEP_UM = 1.0
RHIGH_W_UM = 0.5
MAX_RHIGH_UM = 20000
# the kit's rhigh model adds a bend of a folded resistor as 2/kappa squares of the narrowed width
# plus the segment space (leff in resistors_mod.lib)
RHIGH_KAPPA = 1.85
RHIGH_NARROWING_UM = 0.04
MAX_JUNCTIONS = 6
MAX_RUNS = 3


class SizingError(RuntimeError):
    pass


# ngspice runs

def kit_paths():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SizingError("PDK_ROOT is not set")
    ngspice = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "ngspice")
    models, spiceinit = os.path.join(ngspice, "models"), os.path.join(ngspice, ".spiceinit")
    for path in (models, spiceinit):
        if not os.path.exists(path):
            raise SizingError(f"{path} does not exist")
    if shutil.which("ngspice") is None:
        raise SizingError("ngspice is not on PATH")
    return models, spiceinit


def run_deck(workdir, name, body, control, temps):
    """Run one deck in its own folder and return the folder. The log must hold no error or warning
    and must show an analysis at each of temps."""
    models, spiceinit = kit_paths()
    folder = os.path.join(workdir, name)
    os.makedirs(folder, exist_ok=True)
    shutil.copy(spiceinit, os.path.join(folder, ".spiceinit"))
    with open(os.path.join(folder, "deck.sp"), "w") as stream:
        stream.write(f"katydid sizing: {name}\n{body.replace('MODELS', models)}\n.option num_threads=1\n"
                     + ".control\n" + "\n".join(control) + "\n.endc\n.end\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=dict(os.environ, PDK="ihp-sg13g2"),
                          capture_output=True, text=True)
    log = done.stdout + done.stderr
    with open(os.path.join(folder, "ngspice.log"), "w") as stream:
        stream.write(log)
    bad = [line.strip() for line in log.splitlines()
           if re.search(r"error|fatal|abort|singular|not found|no such|warning", line, re.I)]
    if done.returncode != 0 or bad:
        raise SizingError(f"{name}: ngspice exit {done.returncode}: {'; '.join(bad[:3]) or 'see ngspice.log'}")
    seen = sorted({round(float(value)) for value in re.findall(r"analysis at TEMP = (\S+)", log)})
    if seen != sorted(set(temps)):
        raise SizingError(f"{name}: ran at temperatures {seen}, expected {sorted(set(temps))}")
    return folder


def mos_geometry(w, length):
    return (f"w={w:g}u l={length:g}u ng=1 as={w * 0.34:.4g}p ad={w * 0.34:.4g}p"
            f" ps={2 * (w + 0.34):.4g}u pd={2 * (w + 0.34):.4g}u")


# tables

def check_table(name, x, y):
    """A table's two columns must be filled and finite, with x rising and y (a current) positive."""
    try:
        x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    except (TypeError, ValueError):
        raise SizingError(f"{name}: table holds a value that is not a number") from None
    if x.ndim != 1 or x.shape != y.shape or len(x) < 3:
        raise SizingError(f"{name}: table is empty or its columns differ in length")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise SizingError(f"{name}: table holds a value that is not finite")
    if np.any(np.diff(x) <= 0):
        raise SizingError(f"{name}: table's abscissa does not rise")
    if np.any(y <= 0):
        raise SizingError(f"{name}: table holds a current that is not positive")
    return x, y


def junction_deck(corner):
    body = f".lib MODELS/cornerHBT.lib hbt_{corner}\nVJ a 0 0.6\nVMJ a j 0\nXQJ j j 0 0 npn13G2 Nx=1"
    control = []
    for temp in JUNCTION_TEMPS:
        control += [f"option temp={temp}", "dc VJ {} {} {}".format(*JUNCTION_SWEEP), f"write j{temp}.raw i(VMJ)"]
    return body, control, JUNCTION_TEMPS


def junction_table(folder):
    """{temp: (V, I)} of one diode-connected npn13G2."""
    curves = {}
    for temp in JUNCTION_TEMPS:
        plot = raw.last_plot(folder, f"j{temp}.raw")
        curves[temp] = check_table(f"junction {temp} C", plot.scale, plot["i(vmj)"])
        if np.any(np.diff(curves[temp][1]) <= 0):
            raise SizingError(f"junction {temp} C: current does not rise with voltage")
    return curves


def array_deck(corner, array_nx):
    # one device of each Nx: collector at the leakage supply; base, emitter and substrate at 0
    body = [f".lib MODELS/cornerHBT.lib hbt_{corner}", f"VC c 0 {LEAK_VDD}"]
    for nx in array_nx:
        body += [f"VMA{nx} c c{nx} 0", f"XQA{nx} c{nx} 0 0 0 npn13G2 Nx={nx}"]
    control = [f"option temp={LEAK_TEMP}", "op", "write array.raw " + " ".join(f"i(VMA{nx})" for nx in array_nx)]
    return "\n".join(body), control, (LEAK_TEMP,)


def array_table(folder, array_nx):
    """{Nx: collector leakage of one device at LEAK_VDD and LEAK_TEMP}."""
    plot = raw.last_plot(folder, "array.raw")
    leak = {nx: float(plot[f"i(vma{nx})"][0]) for nx in array_nx}
    if not all(value > 0 for value in leak.values()):
        raise SizingError(f"array collector leakage is not positive: {leak}")
    return leak


def mos_deck(corner):
    body = [f".lib MODELS/cornerMOSlv.lib mos_{corner}", "VGN gn 0 0", "EGP gp 0 gn 0 -1",
            "VDN dn 0 1", "VDP dp 0 -1"]
    for index, length in enumerate(MOS_LENGTHS_UM):
        geometry = mos_geometry(MOS_TABLE_W_UM, length)
        body += [f"VMP{index} dp{index} dp 0", f"XMP{index} dp{index} gp 0 0 sg13_lv_pmos {geometry}",
                 f"VMN{index} dn dn{index} 0", f"XMN{index} dn{index} gn 0 0 sg13_lv_nmos {geometry}"]
    # gate tunnelling of a keeper-wide nMOS, drain, source and bulk at 0
    body += ["VMG gn gg 0", f"XMG 0 gg 0 0 sg13_lv_nmos {mos_geometry(W_MIN_UM, MOS_LENGTHS_UM[-1])}"]
    vectors = " ".join(f"i(VMP{index}) i(VMN{index})" for index in range(len(MOS_LENGTHS_UM))) + " i(VMG)"
    control = []
    for temp in MOS_TEMPS:
        control.append(f"option temp={temp}")
        for vds in MOS_VDS:
            control += [f"alter VDN dc={vds}", f"alter VDP dc={-vds}", "dc VGN {} {} {}".format(*GATE_SWEEP),
                        f"write m{temp}_{round(vds * 100)}.raw {vectors}"]
    return "\n".join(body), control, MOS_TEMPS


def mos_table(folder):
    """{(kind, L_um, temp, |VDS|): (|VGS|, |ID|/W in A/um, gm/ID in 1/V)} for kind "p" and "n", and
    {("gate", temp): (VGS, gate current per um of length of a W_MIN_UM wide nMOS)}."""
    table = {}
    for temp in MOS_TEMPS:
        for vds in MOS_VDS:
            plot = raw.last_plot(folder, f"m{temp}_{round(vds * 100)}.raw")
            for index, length in enumerate(MOS_LENGTHS_UM):
                for kind in "pn":
                    vgs, per_um = check_table(f"{kind}MOS L={length} um {temp} C {vds} V", plot.scale,
                                              plot[f"i(vm{kind}{index})"] / MOS_TABLE_W_UM)
                    table[kind, length, temp, vds] = (vgs, per_um, np.gradient(np.log(per_um), vgs))
            # zero at V_GS = 0, so only the rest must be positive
            gate = plot["i(vmg)"] / MOS_LENGTHS_UM[-1]
            check_table(f"nMOS gate {temp} C", plot.scale[1:], gate[1:])
            table["gate", temp] = (plot.scale, gate)
    return table


def res_deck(corner, length_um):
    body = [f".lib MODELS/cornerRES.lib res_{corner}", f"VA a 0 {RHIGH_BIAS[0]}", f"VB b 0 {RHIGH_BIAS[1]}"]
    for index, length in enumerate((length_um, length_um / 2)):
        body += [f"VMR{index} a a{index} 0", f"XR{index} a{index} b 0 rhigh w={RHIGH_W_UM}u l={length:g}u"]
    control = []
    for temp in RES_TEMPS:
        control += [f"option temp={temp}", "op", f"write r{temp}.raw i(VMR0) i(VMR1)"]
    return "\n".join(body), control, RES_TEMPS


def res_table(folder, length_um):
    """{temp: (ohm per um of length, ohm of both ends)}, from the drawn length and its half."""
    table = {}
    for temp in RES_TEMPS:
        plot = raw.last_plot(folder, f"r{temp}.raw")
        full, half = ((RHIGH_BIAS[0] - RHIGH_BIAS[1]) / float(plot[f"i(vmr{index})"][0]) for index in (0, 1))
        per_um = (full - half) / (length_um / 2)
        if not (math.isfinite(per_um) and per_um > 0 and half > 0):
            raise SizingError(f"rhigh {temp} C: resistance does not grow with length")
        table[temp] = (per_um, full - per_um * length_um)
    return table


# the threshold law and the leakage

def vbe_at(curve, current):
    """Junction voltage at a current, interpolated in log current; a current outside the table is an error."""
    volts, amps = check_table("junction", *curve)
    if np.any(np.diff(amps) <= 0):
        raise SizingError("junction table's current does not rise with voltage")
    if not amps[0] * (1 - 1e-9) <= current <= amps[-1] * (1 + 1e-9):
        raise SizingError(f"junction current {current:.3g} A lies outside the table"
                          f" ({amps[0]:.3g} to {amps[-1]:.3g} A)")
    return float(np.interp(np.log(current), np.log(amps), volts))


def threshold_law(n, curve, r_det, v_tp):
    """V_T = n V_BE(I_T) + |V_TP| with I_T = |V_TP| / R_det."""
    return n * vbe_at(curve, v_tp / r_det) + v_tp


def gate_node(n, curve, r_det, vdd, load=lambda volts: 0.0):
    """Voltage of GATE with R_det from vdd, n junctions to ground and an extra load current at GATE."""
    table_v, amps = check_table("junction", *curve)
    log_amps = np.log(amps)

    def excess(volts):
        return (vdd - volts) / r_det - math.exp(np.interp(volts / n, table_v, log_amps)) - load(volts)
    low, high = n * table_v[0], min(vdd, n * table_v[-1])
    if not low < high or excess(low) < 0 or excess(high) > 0:
        raise SizingError(f"a string of {n} and {r_det:.3g} ohm across {vdd} V leaves the junction table")
    return brentq(excess, low, high, xtol=1e-9)


def current_at(entry, vgs):
    """A/um at a gate voltage, interpolated in log current."""
    volts, per_um = entry[0], entry[1]
    if not volts[0] <= vgs <= volts[-1]:
        raise SizingError(f"V_GS = {vgs:.3g} V lies outside the gate sweep")
    return float(np.exp(np.interp(vgs, volts, np.log(per_um))))


def vgs_for(entry, per_um):
    """Gate voltage at which the table carries per_um amperes per um of width."""
    volts, current = entry[0], entry[1]
    if np.any(np.diff(current) <= 0) or not current[0] < per_um < current[-1]:
        raise SizingError(f"{per_um:.3g} A/um is not reached once within the gate sweep")
    return float(np.interp(np.log(per_um), np.log(current), volts))


def rhigh_ohms(resistor, corner, temp, length_um):
    per_um, ends = resistor[corner][temp]
    return per_um * length_um + ends


def driver_on(mos, length_um):
    """Smallest A/um of the driver at TRIGGER_VSG and |VDS| = 1 V over the table's corners and temperatures."""
    return min(current_at(mos[c]["p", length_um, t, MOS_VDS[0]], TRIGGER_VSG)
               for c in MOS_CORNERS for t in MOS_TEMPS)


def driver_vsg(mos, length_um, per_um):
    """{(mos corner, temp): V_SG at which the driver carries per_um A/um at |VDS| = 1 V}."""
    return {(c, t): vgs_for(mos[c]["p", length_um, t, MOS_VDS[0]], per_um) for c in MOS_CORNERS for t in MOS_TEMPS}


def predicted_v_t(tables, design, v_sg, case):
    r_det = rhigh_ohms(tables["resistor"], case["res"], case["temp"], design["r_det"])
    return threshold_law(design["n"], tables["junction"][case["hbt"]][case["temp"]], r_det,
                         v_sg[case["mos"], case["temp"]])


def leakage(tables, design):
    """Supply current at LEAK_VDD and LEAK_TEMP: ({part: A} at the corner of the largest sum, that corner,
    {part: A} each at its own worst corner).

    GATE settles where R_det's current meets the string's and the keeper's gate current. The driver's
    V_SG is R_det's drop; its current is read at |VDS| = LEAK_VDD and divided by the stack's count.
    A keeper gated from TAP sees about one n-th of GATE.
    """
    junction, resistor, mos = tables["junction"], tables["resistor"], tables["mos"]
    (mp_w, mp_l), (mn_w, mn_l) = design["mp"], design["mn"]
    if mn_w != W_MIN_UM:
        raise SizingError(f"the gate table holds a {W_MIN_UM} um wide keeper, not {mn_w} um")
    worst, most = None, {}
    for m in MOS_CORNERS:
        gate_v, gate_i = mos[m]["gate", LEAK_TEMP]

        def keeper_gate(volts):
            if design.get("keeper_tap"):
                volts /= design["n"]
            return mn_l * float(np.interp(volts, gate_v, gate_i))
        for h in HBT_CORNERS:
            for r in RES_CORNERS:
                r_det = rhigh_ohms(resistor, r, LEAK_TEMP, design["r_det"])
                gate = gate_node(design["n"], junction[h][LEAK_TEMP], r_det, LEAK_VDD, keeper_gate)
                parts = {"string": (LEAK_VDD - gate) / r_det - keeper_gate(gate),
                         "keeper gate": keeper_gate(gate),
                         "MP": mp_w * current_at(mos[m]["p", mp_l, LEAK_TEMP, MOS_VDS[1]], LEAK_VDD - gate)
                         / design.get("mp_stack", 1),
                         "array": tables["array"][h]}
                if worst is None or sum(parts.values()) > sum(worst[0].values()):
                    worst = (parts, f"mos {m}, hbt {h}, res {r}")
                most = {name: max(value, most.get(name, 0.0)) for name, value in parts.items()}
    return worst + (most,)


# sizing

def pick_keeper(mos):
    """Narrowest nMOS long enough to stay under KEEPER_MAX at KEEPER_VGS and |VDS| = 1.32 V in every corner.

    Current falls as W / (L + L_c) with length; k and L_c come from the two longest table lengths.
    Returns (W, L, fits), fits being [(k, L_c)] for keeper_current.
    """
    short, long_ = MOS_LENGTHS_UM[-2:]
    fits = []
    for c in MOS_CORNERS:
        for t in MOS_TEMPS:
            i_short, i_long = (current_at(mos[c]["n", length, t, MOS_VDS[1]], KEEPER_VGS)
                               for length in (short, long_))
            k = (long_ - short) / (1 / i_long - 1 / i_short)
            fits.append((k, k / i_long - long_))
    length = max(KEEPER_L_STEP_UM * math.ceil((k * W_MIN_UM / KEEPER_MAX - l_c) / KEEPER_L_STEP_UM)
                 for k, l_c in fits)
    return W_MIN_UM, length, fits


def keeper_current(fits, width, length):
    return max(k * width / (length + l_c) for k, l_c in fits)


def pick_string(v_t_fast, string_current):
    """Fewest junctions n whose fast-corner V_T is V_T_MIN or more at the shortest rhigh length (1 um steps)
    whose worst 125 C string current is within STRING_SHARE. v_t_fast(n, length) and string_current(n, length)
    are the predictions; a length whose prediction leaves the tables is never picked. Returns (n, length)."""
    def fits(n, length):
        try:
            return string_current(n, length) <= STRING_SHARE
        except SizingError:
            return False
    for n in range(1, MAX_JUNCTIONS + 1):
        short, long_ = 0, MAX_RHIGH_UM
        if not fits(n, long_):
            continue
        while long_ - short > 1:
            middle = (short + long_) // 2
            short, long_ = (short, middle) if fits(n, middle) else (middle, long_)
        if v_t_fast(n, long_) >= V_T_MIN:
            return n, long_
    raise SizingError(f"no string of 1 to {MAX_JUNCTIONS} junctions keeps V_T >= {V_T_MIN} V within its share")


def pick_design(tables, keeper):
    """For each table length, the driver width that carries TRIGGER_CURRENT at TRIGGER_VSG in every corner
    with at least DRIVER_AREA_MIN_UM2 of gate, and with it the string of pick_string. Of these designs, the smallest driver in area whose leakage at
    the string's drop on R_det (its real off state) is within DRIVER_SHARE; if none is, the least leaky."""
    mos = tables["mos"]
    designs = []
    for length in MOS_LENGTHS_UM:
        width = max(W_MIN_UM, TRIGGER_CURRENT / driver_on(mos, length), DRIVER_AREA_MIN_UM2 / length)
        width = round(W_STEP_UM * math.ceil(width / W_STEP_UM - 1e-9), 3)
        v_tp = driver_vsg(mos, length, ONSET_CURRENT / length)
        base = {"mp": (width, length), "mn": keeper}
        n, r_det = pick_string(
            lambda n, r_det: predicted_v_t(tables, dict(base, n=n, r_det=r_det), v_tp, FAST),
            lambda n, r_det: leakage(tables, dict(base, n=n, r_det=r_det))[2]["string"])
        design = dict(base, n=n, r_det=r_det)
        designs.append((leakage(tables, design)[2]["MP"], width * length, design))
    within = [(area, design) for leak, area, design in designs if leak <= DRIVER_SHARE]
    if within:
        return min(within, key=lambda choice: choice[0])[1]
    return min(designs, key=lambda choice: choice[0])[2]


# the netlists' sizes

def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?", text.strip().lower())
    if not match:
        raise SizingError(f"{text!r} is not a SPICE number")
    scale = {None: 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
             "g": 1e9, "t": 1e12}[match.group(2)]
    return float(match.group(1)) * scale


def instances(path):
    """[(name, nodes, model, params)] of the subcircuit instances in one netlist file."""
    with open(path) as stream:
        text = re.sub(r"\n\+", " ", stream.read())
    found = []
    for line in text.splitlines():
        words = line.split(";")[0].split()
        if words and words[0][0].upper() == "X":
            plain = [word for word in words[1:] if "=" not in word]
            params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            found.append((words[0].upper(), [node.upper() for node in plain[:-1]], plain[-1].lower(), params))
    return found


def series_junctions(diodes, start="GATE", end="VSS"):
    """Fewest diodes (anode, cathode) in series from start to end."""
    reach, steps = {start}, 0
    while end not in reach:
        steps += 1
        reach = {cathode for anode, cathode in diodes if anode in reach}
        if not reach or steps > len(diodes):
            raise SizingError(f"the detector's junctions do not lead from {start} to {end}")
    return steps


def netlist_sizes():
    detector = instances(os.path.join(NETLIST, "katydid_detector.spice"))
    trigger_devices = instances(os.path.join(NETLIST, "katydid_trigger.spice"))
    trigger = {name: params for name, _, _, params in trigger_devices}
    keeper_nodes = {name: nodes for name, nodes, _, _ in trigger_devices}
    resistors = {(nodes[0], nodes[1]): params for _, nodes, model, params in detector if model == "rhigh"}
    diodes = [(nodes[0], nodes[2]) for _, nodes, model, _ in detector
              if model == "npn13g2" and nodes[0] == nodes[1]]
    drivers = [params for name, params in trigger.items() if name.startswith("XMP")]
    keepers = [params for name, params in trigger.items() if name.startswith("XMN")]
    # the array as its drawn units, each one npn13G2
    unit_nx = [params.get("nx", "1") for _, _, model, params in instances(os.path.join(NETLIST, "katydid_unit.spice"))
               if model == "npn13g2"]
    units = [name for name, _, model, _ in instances(os.path.join(NETLIST, "katydid_array.spice"))
             if model == "katydid_unit"]
    array = [{"nx": unit_nx[0]} for _ in units] if len(unit_nx) == 1 else []
    if list(resistors) != [("VDD", "GATE")] or not drivers or not keepers or not array:
        raise SizingError("the netlists lack R_det, MP, MN or the array devices")

    def size(params):
        return round(spice_number(params["w"]) * 1e6, 6), round(spice_number(params["l"]) * 1e6, 6)
    r_width, r_length = size(resistors["VDD", "GATE"])
    if r_width != RHIGH_W_UM:
        raise SizingError(f"R_det is {r_width} um wide; the resistor table is for {RHIGH_W_UM} um")

    # a folded R_det gives its segment length, so we add up the straight length that the model sees
    bends = int(spice_number(resistors["VDD", "GATE"].get("b", "0")))
    space = spice_number(resistors["VDD", "GATE"].get("ps", "0.18u")) * 1e6
    bend = 2 / RHIGH_KAPPA * (r_width - RHIGH_NARROWING_UM) + space
    r_length = round((bends + 1) * r_length + bends * bend, 3)

    # the driver and the keeper as equal devices in series; the keeper's pair sinks within a few
    # percent of one device of their summed length, which is how the tables take it
    for part, devices in (("driver", drivers), ("keeper", keepers)):
        if len({size(params) for params in devices}) != 1:
            raise SizingError(f"the {part}'s devices in series differ in size")
    keeper_w, keeper_l = size(keepers[0])
    return {"n": series_junctions(diodes), "r_det": r_length,
            "mp": size(drivers[0]), "mp_stack": len(drivers), "mn": (keeper_w, keeper_l * len(keepers)),
            "keeper_tap": all(nodes[1] == "TAP" for name, nodes in keeper_nodes.items() if name.startswith("XMN")),
            "array_nx": [int(spice_number(params.get("nx", "1"))) for params in array]}


# the whole run

def simulate(workdir, drawn):
    array_nx = sorted(set(drawn["array_nx"]))
    jobs = {}
    for corner in HBT_CORNERS:
        jobs["junction", corner] = (f"junction_{corner}",) + junction_deck(corner)
        jobs["array", corner] = (f"array_{corner}",) + array_deck(corner, array_nx)
    for corner in MOS_CORNERS:
        jobs["mos", corner] = (f"mos_{corner}",) + mos_deck(corner)
    for corner in RES_CORNERS:
        jobs["res", corner] = (f"res_{corner}",) + res_deck(corner, drawn["r_det"])
    with ThreadPoolExecutor(max_workers=MAX_RUNS) as pool:
        futures = {key: pool.submit(run_deck, workdir, *job) for key, job in jobs.items()}
        try:
            folders = {key: future.result() for key, future in futures.items()}
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise
    tables = {"junction": {}, "array": {}, "mos": {}, "resistor": {}}
    for corner in HBT_CORNERS:
        tables["junction"][corner] = junction_table(folders["junction", corner])
        per_nx = array_table(folders["array", corner], array_nx)
        tables["array"][corner] = sum(per_nx[nx] for nx in drawn["array_nx"])
    for corner in MOS_CORNERS:
        tables["mos"][corner] = mos_table(folders["mos", corner])
    for corner in RES_CORNERS:
        tables["resistor"][corner] = res_table(folders["res", corner], drawn["r_det"])
    return tables


def figures(tables, design, keeper_fits):
    """The printed rows of one design: [(label, text, met)], met being None where no target applies."""
    mos = tables["mos"]
    (mp_w, mp_l), (mn_w, mn_l) = design["mp"], design["mn"]
    stack = design.get("mp_stack", 1)
    if mp_l not in MOS_LENGTHS_UM:
        raise SizingError(f"MP length {mp_l} um is not a table length")
    ohms = rhigh_ohms(tables["resistor"], "typ", 27, design["r_det"])
    rows = [("junctions n", f"{design['n']}", None),
            ("R_det rhigh W/L (um)", f"{RHIGH_W_UM:g}/{design['r_det']:g}", None),
            ("R_det typ 27 C (MOhm)", f"{ohms / 1e6:.3f}", None),
            ("MP W/L (um), devices in series", f"{mp_w:g}/{mp_l:g} x {stack}", None),
            ("MN W/L (um)", f"{mn_w:g}/{mn_l:g}", None)]
    onset = driver_vsg(mos, mp_l, ONSET_CURRENT / mp_l)
    trigger = driver_vsg(mos, mp_l, TRIGGER_CURRENT * stack / mp_w)
    for name, case in (("fast 125 C", FAST), ("slow 27 C", SLOW)):
        v_t = predicted_v_t(tables, design, onset, case)
        met, limit = (v_t >= V_T_MIN, f">= {V_T_MIN}") if case is FAST else (v_t <= V_T_MAX, f"<= {V_T_MAX}")
        rows += [(f"V_T (V) {name}, the law ({limit})", f"{v_t:.3f}", met),
                 ("  with |V_TP| (V) of", f"{onset[case['mos'], case['temp']]:.3f}", None),
                 (f"  the law with V_SG at {TRIGGER_CURRENT * 1e6:g} uA instead",
                  f"{predicted_v_t(tables, design, trigger, case):.3f}", None)]
    on = mp_w * driver_on(mos, mp_l) / stack
    vgs, _, gm_id = mos["tt"]["p", mp_l, 27, MOS_VDS[0]]
    off = mp_w * max(mos[c]["p", mp_l, LEAK_TEMP, MOS_VDS[1]][1][0] for c in MOS_CORNERS) / stack
    keeper = keeper_current(keeper_fits, mn_w, mn_l)
    rows += [(f"MP uA at V_SG = {TRIGGER_VSG} V, worst corner (>= {TRIGGER_CURRENT * 1e6:g})",
              f"{on * 1e6:.2f}", on >= TRIGGER_CURRENT),
             (f"MP gm/ID (1/V) at V_SG = {TRIGGER_VSG} V, tt 27 C",
              f"{float(np.interp(TRIGGER_VSG, vgs, gm_id)):.2f}", None),
             (f"MP nA at V_GS = 0, {LEAK_VDD} V, {LEAK_TEMP} C, worst corner", f"{off * 1e9:.2f}", None),
             (f"MN uA at V_GS = {KEEPER_VGS} V, worst corner (<= {KEEPER_MAX * 1e6:g})", f"{keeper * 1e6:.2f}",
              keeper <= KEEPER_MAX * 1.001)]
    parts, corner, most = leakage(tables, design)
    total = sum(parts.values())
    rows.append((f"leakage nA at {LEAK_VDD} V, {LEAK_TEMP} C, corner of the largest sum", "", None))
    rows += [(f"  {name}", f"{value * 1e9:.2f}", None) for name, value in parts.items()]
    rows += [(f"  sum (<= {LEAK_TOTAL * 1e9:g})", f"{total * 1e9:.2f}", total <= LEAK_TOTAL),
             ("  at", corner, None),
             (f"string nA, its worst corner (<= {STRING_SHARE * 1e9:g})", f"{most['string'] * 1e9:.2f}",
              most["string"] <= STRING_SHARE * 1.001),
             (f"MP nA at the string's drop, its worst corner (<= {DRIVER_SHARE * 1e9:g})",
              f"{most['MP'] * 1e9:.2f}", most["MP"] <= DRIVER_SHARE)]
    return rows


def report(workdir):
    """Print a summary of the tables and both designs; return the targets that the computed sizes miss."""
    drawn = netlist_sizes()
    tables = simulate(workdir, drawn)
    mn_w, mn_l, keeper_fits = pick_keeper(tables["mos"])
    designs = [pick_design(tables, (mn_w, mn_l)),
               {key: drawn[key] for key in ("n", "r_det", "mp", "mp_stack", "mn", "keeper_tap")}]
    junction, resistor = tables["junction"], tables["resistor"]
    print(f"work folder: {workdir}")
    print("V_BE (V) at 100 nA, hbt typ/bcs/wcs:  " + ";  ".join(
        f"{t} C " + "/".join(f"{vbe_at(junction[h][t], 100e-9):.3f}" for h in HBT_CORNERS)
        for t in JUNCTION_TEMPS))
    print(f"rhigh kohm per um at w = {RHIGH_W_UM} um, res typ/bcs/wcs:  " + ";  ".join(
        f"{t} C " + "/".join(f"{resistor[r][t][0] / 1e3:.3f}" for r in RES_CORNERS) for t in RES_TEMPS))
    print(f"array collector leakage (nA) at {LEAK_VDD} V, {LEAK_TEMP} C, hbt typ/bcs/wcs:  "
          + "/".join(f"{tables['array'][h] * 1e9:.2f}" for h in HBT_CORNERS))
    print()
    computed, netlist = (figures(tables, design, keeper_fits) for design in designs)
    print(f"{'':<58}{'computed':>12}{'netlist':>12}")
    for (label, value, met), (_, drawn_value, drawn_met) in zip(computed, netlist):
        if label == "  at":
            print(f"  at (computed) {value}\n  at (netlist)  {drawn_value}")
            continue
        marks = ["" if flag is None else " ok" if flag else " !!" for flag in (met, drawn_met)]
        print(f"{label:<58}{value + marks[0]:>12}{drawn_value + marks[1]:>12}")
    return [label.strip() for label, _, met in computed if met is False]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workdir", help="folder for the decks and raw files (default: a new temporary folder)")
    args = parser.parse_args(argv)
    workdir = os.path.abspath(args.workdir) if args.workdir else tempfile.mkdtemp(prefix="katydid_sizing_")
    if os.path.commonpath([workdir, ROOT]) == ROOT:
        print("sizing: the work folder must lie outside the repository", file=sys.stderr)
        return 2
    os.makedirs(workdir, exist_ok=True)
    try:
        missed = report(workdir)
    except (SizingError, raw.RawError, OSError, ValueError, KeyError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    if missed:
        print(f"sizing: the computed sizes miss {len(missed)} target(s): {'; '.join(missed)}", file=sys.stderr)
        return 3
    return 0


if __name__ == "__main__":
    sys.exit(main())
