#!/usr/bin/env python3
"""Sizing of the katydid detector and its trigger driver from simulated device tables.

Run from the project's root:  python3 python/katydid/sizing.py [--workdir DIR]

The script writes small ngspice decks into a work folder (a new temporary folder unless one
is given), runs them and reads their raw files into four tables: the diode-connected npn13G2
junction, gm/ID of the low-voltage MOS devices, the rhigh sense resistor, and the collector
leakage of the array devices. From them it sizes the detector with the threshold law

    V_T = n * V_BE(I_T, T) + |V_TP|,   I_T = |V_TP| / R_det

and the leakage budget, and prints the sizes beside those of the netlists. A failed run, an
unread value or an empty table stops the script with a non-zero exit status.
"""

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
JUNCTION_SWEEP = (0.3, 0.9, 0.005)
MOS_LENGTHS_UM = (0.13, 0.3, 1.0, 2.0)
MOS_TABLE_W_UM = 1.0
MOS_VDS = (1.0, 1.32)                 # the gm/ID table, and the leakage supply
GATE_SWEEP = (0.0, 2.5, 0.01)
RHIGH_BIAS = (1.5, 1.0)               # the sense resistor sits above its substrate, as in the detector

# targets: the two threshold corners and the leakage condition
FAST = {"mos": "ff", "hbt": "bcs", "res": "bcs", "temp": 125}
SLOW = {"mos": "ss", "hbt": "wcs", "res": "wcs", "temp": 27}
V_T_MIN = 1.45
V_T_MAX = 2.6
LEAK_VDD = 1.32
LEAK_TEMP = 125
LEAK_TOTAL = 100e-9
STRING_SHARE = 60e-9                  # the budget's split: string, driver, and the array's simulated rest
DRIVER_SHARE = 15e-9
# driver and keeper
ONSET_CURRENT = 100e-9                # |V_TP|: the V_SG at which the driver carries 100 nA * W / L
TRIGGER_CURRENT = 10e-6               # the driver's current at TRIGGER_VSG, every corner
TRIGGER_VSG = 0.8
KEEPER_VGS = 2.3
KEEPER_MAX = 2e-6
# drawing grid of the computed sizes
W_MIN_UM = 0.15
W_STEP_UM = 0.05
KEEPER_L_STEP_UM = 1.0
RHIGH_W_UM = 0.5
MAX_JUNCTIONS = 6
MAX_RHIGH_UM = 20000
RUN_TIMEOUT_S = 600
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
    """Run one deck in its own folder and return the folder; the log must be clean and show every temperature."""
    models, spiceinit = kit_paths()
    folder = os.path.join(workdir, name)
    os.makedirs(folder, exist_ok=True)
    shutil.copy(spiceinit, os.path.join(folder, ".spiceinit"))
    deck = (f"katydid sizing: {name}\n" + body.replace("MODELS", models)
            + "\n.option num_threads=1\n.control\n" + "\n".join(control) + "\n.endc\n.end\n")
    with open(os.path.join(folder, "deck.sp"), "w") as stream:
        stream.write(deck)
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=dict(os.environ, PDK="ihp-sg13g2"),
                              capture_output=True, text=True, timeout=RUN_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise SizingError(f"{name}: ngspice ran past {RUN_TIMEOUT_S} s") from None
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


def read_plot(folder, name):
    return raw.read(os.path.join(folder, name))[-1]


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


def junction_deck(corner, array_nx):
    body = [f".lib MODELS/cornerHBT.lib hbt_{corner}", "VJ a 0 0.6", "VMJ a j 0", "XQJ j j 0 0 npn13G2 Nx=1",
            f"VC c 0 {LEAK_VDD}"]
    # one array device of each Nx: collector at the leakage supply, base, emitter and substrate at 0
    for nx in array_nx:
        body += [f"VMA{nx} c c{nx} 0", f"XQA{nx} c{nx} 0 0 0 npn13G2 Nx={nx}"]
    control = []
    for temp in JUNCTION_TEMPS:
        control += [f"option temp={temp}", "dc VJ {} {} {}".format(*JUNCTION_SWEEP), f"write j{temp}.raw i(VMJ)"]
    control += [f"option temp={LEAK_TEMP}", "op", "write array.raw " + " ".join(f"i(VMA{nx})" for nx in array_nx)]
    return "\n".join(body), control, JUNCTION_TEMPS + (LEAK_TEMP,)


def junction_table(folder, array_nx):
    """{temp: (V, I)} of one diode-connected npn13G2, and {Nx: collector leakage at LEAK_TEMP}."""
    curves = {}
    for temp in JUNCTION_TEMPS:
        plot = read_plot(folder, f"j{temp}.raw")
        curves[temp] = check_table(f"junction {temp} C", plot.scale, plot["i(vmj)"])
        if np.any(np.diff(curves[temp][1]) <= 0):
            raise SizingError(f"junction {temp} C: current does not rise with voltage")
    plot = read_plot(folder, "array.raw")
    leak = {nx: float(plot[f"i(vma{nx})"][0]) for nx in array_nx}
    if not all(value > 0 for value in leak.values()):
        raise SizingError(f"array collector leakage is not positive: {leak}")
    return curves, leak


def mos_deck(corner):
    w = MOS_TABLE_W_UM
    geometry = f"w={w}u ng=1 as={w * 0.34:.4g}p ad={w * 0.34:.4g}p ps={2 * (w + 0.34):.4g}u pd={2 * (w + 0.34):.4g}u"
    body = [f".lib MODELS/cornerMOSlv.lib mos_{corner}", "VGN gn 0 0", "EGP gp 0 gn 0 -1", "VDN dn 0 1", "VDP dp 0 -1"]
    for index, length in enumerate(MOS_LENGTHS_UM):
        body += [f"VMP{index} dp{index} dp 0", f"XMP{index} dp{index} gp 0 0 sg13_lv_pmos l={length}u {geometry}",
                 f"VMN{index} dn dn{index} 0", f"XMN{index} dn{index} gn 0 0 sg13_lv_nmos l={length}u {geometry}"]
    # gate tunnelling of a keeper-wide nMOS with drain, source and bulk at 0
    keeper = f"w={W_MIN_UM}u l={MOS_LENGTHS_UM[-1]}u ng=1 as={W_MIN_UM * 0.34:.4g}p ad={W_MIN_UM * 0.34:.4g}p" \
             f" ps={2 * (W_MIN_UM + 0.34):.4g}u pd={2 * (W_MIN_UM + 0.34):.4g}u"
    body += ["VMG gn gg 0", f"XMG 0 gg 0 0 sg13_lv_nmos {keeper}"]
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
            plot = read_plot(folder, f"m{temp}_{round(vds * 100)}.raw")
            for index, length in enumerate(MOS_LENGTHS_UM):
                for kind in "pn":
                    vgs, per_um = check_table(f"{kind}MOS L={length} um {temp} C {vds} V", plot.scale,
                                              plot[f"i(vm{kind}{index})"] / MOS_TABLE_W_UM)
                    table[kind, length, temp, vds] = (vgs, per_um, np.gradient(np.log(per_um), vgs))
            # A per um of length at W_MIN_UM; zero at V_GS = 0, so only the positive part is checked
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
        plot = read_plot(folder, f"r{temp}.raw")
        full, half = ((RHIGH_BIAS[0] - RHIGH_BIAS[1]) / float(plot[f"i(vmr{index})"][0]) for index in (0, 1))
        per_um = (full - half) / (length_um / 2)
        if not (math.isfinite(per_um) and per_um > 0 and half > 0):
            raise SizingError(f"rhigh {temp} C: resistance does not grow with length")
        table[temp] = (per_um, full - per_um * length_um)
    return table


# the threshold law and the string's leakage

def vbe_at(curve, current):
    """Junction voltage at a current, interpolated in log current; a current outside the table is an error."""
    volts, amps = check_table("junction", *curve)
    if np.any(np.diff(amps) <= 0):
        raise SizingError("junction table's current does not rise with voltage")
    if not amps[0] * (1 - 1e-9) <= current <= amps[-1] * (1 + 1e-9):
        raise SizingError(f"junction current {current:.3g} A lies outside the table ({amps[0]:.3g} to {amps[-1]:.3g} A)")
    return float(np.interp(np.log(current), np.log(amps), volts))


def threshold_law(n, curve, r_det, v_tp):
    """V_T = n V_BE(I_T) + |V_TP| with I_T = |V_TP| / R_det."""
    return n * vbe_at(curve, v_tp / r_det) + v_tp


def string_current(n, curve, r_det, vdd):
    """Current of R_det and n junctions in series across vdd."""
    amps = check_table("junction", *curve)[1]

    def excess(log_i):
        return n * vbe_at(curve, math.exp(log_i)) + math.exp(log_i) * r_det - vdd
    low, high = math.log(amps[0]), math.log(amps[-1])
    if excess(low) > 0 or excess(high) < 0:
        raise SizingError(f"a string of {n} and {r_det:.3g} ohm across {vdd} V leaves the junction table")
    return math.exp(brentq(excess, low, high, xtol=1e-10))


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


# sizing

def rhigh_ohms(resistor, corner, temp, length_um):
    per_um, ends = resistor[corner][temp]
    return per_um * length_um + ends


def worst_string(n, junction, resistor, length_um):
    """Largest string current at LEAK_VDD and LEAK_TEMP over the hbt and res corners: (A, hbt, res)."""
    return max((string_current(n, junction[h][LEAK_TEMP], rhigh_ohms(resistor, r, LEAK_TEMP, length_um), LEAK_VDD), h, r)
               for h in HBT_CORNERS for r in RES_CORNERS)


def predicted_v_t(n, junction, resistor, length_um, v_tp, case):
    return threshold_law(n, junction[case["hbt"]][case["temp"]], rhigh_ohms(resistor, case["res"], case["temp"], length_um),
                         v_tp[case["mos"], case["temp"]])


def pick_string(junction, resistor, v_tp):
    """Fewest junctions whose fast-corner V_T stays at V_T_MIN or above, with the shortest R_det (1 um steps)
    whose 125 C string current is within STRING_SHARE at every corner. Returns (n, length_um)."""
    for n in range(1, MAX_JUNCTIONS + 1):
        short, long_ = 1, MAX_RHIGH_UM
        if worst_string(n, junction, resistor, long_)[0] > STRING_SHARE:
            continue
        while long_ - short > 1:
            middle = (short + long_) // 2
            if worst_string(n, junction, resistor, middle)[0] > STRING_SHARE:
                short = middle
            else:
                long_ = middle
        if predicted_v_t(n, junction, resistor, long_, v_tp, FAST) >= V_T_MIN:
            return n, long_
    raise SizingError(f"no string of 1 to {MAX_JUNCTIONS} junctions meets V_T >= {V_T_MIN} V and the leakage share")


def driver_leakage(n, junction, resistor, length_um, mos, mp):
    """Worst string + driver current at LEAK_VDD, LEAK_TEMP; the driver's V_SG is the string's drop on R_det.
    Returns (string A, driver A, corner text)."""
    worst = None
    for h in HBT_CORNERS:
        for r in RES_CORNERS:
            r_det = rhigh_ohms(resistor, r, LEAK_TEMP, length_um)
            i_string = string_current(n, junction[h][LEAK_TEMP], r_det, LEAK_VDD)
            for m in MOS_CORNERS:
                i_mp = mp[0] * current_at(mos[m]["p", mp[1], LEAK_TEMP, MOS_VDS[1]], i_string * r_det)
                if worst is None or i_string + i_mp > sum(worst[:2]):
                    worst = (i_string, i_mp, f"hbt {h}, res {r}, mos {m}")
    return worst


def onset_voltages(mos, length_um, current_per_um):
    return {(c, t): vgs_for(mos[c]["p", length_um, t, MOS_VDS[0]], current_per_um) for c in MOS_CORNERS for t in MOS_TEMPS}


def pick_driver(junction, resistor, mos):
    """Smallest-area pMOS of a table length that carries TRIGGER_CURRENT at TRIGGER_VSG in every corner and
    leaks at most DRIVER_SHARE at the string's drop; the string is sized with its |V_TP|."""
    choices = []
    for length in MOS_LENGTHS_UM:
        on = min(current_at(mos[c]["p", length, t, MOS_VDS[0]], TRIGGER_VSG) for c in MOS_CORNERS for t in MOS_TEMPS)
        width = max(W_MIN_UM, W_STEP_UM * math.ceil(TRIGGER_CURRENT / on / W_STEP_UM - 1e-9))
        v_tp = onset_voltages(mos, length, ONSET_CURRENT / length)
        n, r_length = pick_string(junction, resistor, v_tp)
        if driver_leakage(n, junction, resistor, r_length, mos, (width, length))[1] <= DRIVER_SHARE:
            choices.append((width * length, round(width, 3), length, n, r_length))
    if not choices:
        raise SizingError("no table length gives the driver's on current within its leakage share")
    return min(choices)[1:]


def pick_keeper(mos):
    """Narrowest nMOS long enough to stay under KEEPER_MAX at KEEPER_VGS, |VDS| = 1.32 V, every corner.

    Current falls as W / (L + L_c) with length; k and L_c come from the two longest table lengths.
    """
    short, long_ = MOS_LENGTHS_UM[-2:]
    fits = []
    for c in MOS_CORNERS:
        for t in MOS_TEMPS:
            i_short, i_long = (current_at(mos[c]["n", length, t, MOS_VDS[1]], KEEPER_VGS) for length in (short, long_))
            k = (long_ - short) / (1 / i_long - 1 / i_short)
            fits.append((k, k / i_long - long_))
    length = max(KEEPER_L_STEP_UM * math.ceil((k * W_MIN_UM / KEEPER_MAX - l_c) / KEEPER_L_STEP_UM) for k, l_c in fits)
    return W_MIN_UM, length, fits


def keeper_current(fits, width, length):
    return max(k * width / (length + l_c) for k, l_c in fits)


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
    trigger = {name: params for name, _, _, params in instances(os.path.join(NETLIST, "katydid_trigger.spice"))}
    resistors = [params for _, _, model, params in detector if model == "rhigh"]
    diodes = [(nodes[0], nodes[2]) for _, nodes, model, _ in detector if model == "npn13g2" and nodes[0] == nodes[1]]
    array = [params for _, nodes, model, params in instances(os.path.join(NETLIST, "katydid_array.spice"))
             if model == "npn13g2" and nodes[0] == "VDDC"]
    if len(resistors) != 1 or "XMP" not in trigger or "XMN" not in trigger or not array:
        raise SizingError("the netlists lack R_det, MP, MN or the array devices")

    def size(params):
        return round(spice_number(params["w"]) * 1e6, 6), round(spice_number(params["l"]) * 1e6, 6)
    return {"n": series_junctions(diodes), "r_det": size(resistors[0]), "mp": size(trigger["XMP"]),
            "mn": size(trigger["XMN"]), "array_nx": [int(spice_number(params.get("nx", "1"))) for params in array]}


# the whole run

def simulate(workdir, drawn):
    array_nx = sorted(set(drawn["array_nx"]))
    jobs = {}
    for corner in HBT_CORNERS:
        jobs["junction", corner] = (f"junction_{corner}",) + junction_deck(corner, array_nx)
    for corner in MOS_CORNERS:
        jobs["mos", corner] = (f"mos_{corner}",) + mos_deck(corner)
    for corner in RES_CORNERS:
        jobs["res", corner] = (f"res_{corner}",) + res_deck(corner, drawn["r_det"][1])
    with ThreadPoolExecutor(max_workers=MAX_RUNS) as pool:
        futures = {key: pool.submit(run_deck, workdir, *job) for key, job in jobs.items()}
        folders = {key: future.result() for key, future in futures.items()}
    junction, array_leak, mos, resistor = {}, {}, {}, {}
    for corner in HBT_CORNERS:
        junction[corner], per_nx = junction_table(folders["junction", corner], array_nx)
        array_leak[corner] = sum(per_nx[nx] for nx in drawn["array_nx"])
    for corner in MOS_CORNERS:
        mos[corner] = mos_table(folders["mos", corner])
    for corner in RES_CORNERS:
        resistor[corner] = res_table(folders["res", corner], drawn["r_det"][1])
    return junction, array_leak, mos, resistor


def report(workdir):
    drawn = netlist_sizes()
    if drawn["mp"][1] not in MOS_LENGTHS_UM:
        raise SizingError(f"the netlist's MP length {drawn['mp'][1]} um is not a table length")
    junction, array_leak, mos, resistor = simulate(workdir, drawn)
    mp_w, mp_l, n, r_length = pick_driver(junction, resistor, mos)
    mn_w, mn_l, fits = pick_keeper(mos)
    designs = {"computed": (n, r_length, (mp_w, mp_l), (mn_w, mn_l)),
               "netlist": (drawn["n"], drawn["r_det"][1], drawn["mp"], drawn["mn"])}

    print(f"work folder: {workdir}")
    print("tables: V_BE at 100 nA (V), hbt typ/bcs/wcs:  " + ";  ".join(
        f"{t} C " + "/".join(f"{vbe_at(junction[h][t], 100e-9):.3f}" for h in HBT_CORNERS) for t in JUNCTION_TEMPS))
    print("        rhigh kohm/um, res typ/bcs/wcs:  " + ";  ".join(
        f"{t} C " + "/".join(f"{resistor[r][t][0] / 1e3:.3f}" for r in RES_CORNERS) for t in RES_TEMPS))
    print("        pMOS |V_TP| (V) at 100 nA * W/L, L = 1 um, tt/ff/ss:  " + ";  ".join(
        f"{t} C " + "/".join(f"{onset_voltages(mos, 1.0, ONSET_CURRENT)[c, t]:.3f}" for c in MOS_CORNERS)
        for t in MOS_TEMPS))
    print()
    print(f"{'':<30}{'computed':>18}{'netlist':>18}")
    rows = [("junctions n", *(f"{d[0]}" for d in designs.values())),
            ("R_det rhigh W/L (um)", *(f"{RHIGH_W_UM:g}/{d[1]:g}" for d in designs.values())),
            ("R_det typ 27 C (MOhm)", *(f"{rhigh_ohms(resistor, 'typ', 27, d[1]) / 1e6:.3f}" for d in designs.values())),
            ("MP W/L (um)", *(f"{d[2][0]:g}/{d[2][1]:g}" for d in designs.values())),
            ("MN W/L (um)", *(f"{d[3][0]:g}/{d[3][1]:g}" for d in designs.values()))]
    for name, case in (("fast 125 C", FAST), ("slow 27 C", SLOW)):
        limit = f">= {V_T_MIN}" if case is FAST else f"<= {V_T_MAX}"
        for label, current in (("|V_TP|", ONSET_CURRENT), (f"V_SG at {TRIGGER_CURRENT * 1e6:g} uA", TRIGGER_CURRENT)):
            values = []
            for d in designs.values():
                v_sg = onset_voltages(mos, d[2][1], current / (d[2][1] if current == ONSET_CURRENT else d[2][0]))
                values.append(f"{predicted_v_t(d[0], junction, resistor, d[1], v_sg, case):.3f}")
            rows.append((f"V_T {name}, {label} ({limit})", *values))
    rows.append((f"MP uA at V_SG = {TRIGGER_VSG} V, worst", *(f"{d[2][0] * min(current_at(mos[c]['p', d[2][1], t, MOS_VDS[0]], TRIGGER_VSG) for c in MOS_CORNERS for t in MOS_TEMPS) * 1e6:.2f}" for d in designs.values())))
    rows.append((f"MP gm/ID (1/V) at {TRIGGER_VSG} V, tt 27 C", *(f"{float(np.interp(TRIGGER_VSG, *mos['tt']['p', d[2][1], 27, MOS_VDS[0]][::2])):.2f}" for d in designs.values())))
    rows.append((f"MN uA at V_GS = {KEEPER_VGS} V, worst", *(f"{keeper_current(fits, *d[3]) * 1e6:.2f}" for d in designs.values())))
    for row in rows:
        print(f"{row[0]:<44}{row[1]:>12}{row[2]:>12}")
    print()
    print(f"leakage at {LEAK_VDD} V, {LEAK_TEMP} C, worst corner (nA): string + MP at V_SG = the string's drop"
          f" + array collectors = sum (budget {LEAK_TOTAL * 1e9:g})")
    for label, d in designs.items():
        i_string, i_mp, corner = driver_leakage(d[0], junction, resistor, d[1], mos, d[2])
        i_array = max(array_leak.values())
        print(f"  {label:<9} {i_string * 1e9:6.2f} + {i_mp * 1e9:5.2f} + {i_array * 1e9:5.2f} ="
              f" {(i_string + i_mp + i_array) * 1e9:6.2f}   ({corner})")
        print(f"  {'':<9} MP at V_GS = 0: {d[2][0] * max(mos[c]['p', d[2][1], LEAK_TEMP, MOS_VDS[1]][1][0] for c in MOS_CORNERS) * 1e9:.2f} nA")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--workdir", help="folder for the decks and raw files (default: a new temporary folder)")
    args = parser.parse_args(argv)
    workdir = os.path.abspath(args.workdir) if args.workdir else tempfile.mkdtemp(prefix="katydid_sizing_")
    if os.path.commonpath([workdir, ROOT]) == ROOT:
        print("sizing: the work folder must lie outside the repository", file=sys.stderr)
        return 2
    os.makedirs(workdir, exist_ok=True)
    try:
        report(workdir)
    except (SizingError, raw.RawError, OSError, ValueError, KeyError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
