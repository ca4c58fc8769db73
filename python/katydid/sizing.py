#!/usr/bin/env python3
"""Sizing of the katydid detector and its trigger driver from simulated device tables.

Run from the project's root:  python3 python/katydid/sizing.py [--workdir DIR]

The script writes small ngspice decks into a work folder (a fresh temporary folder unless
one is given), runs them, reads their raw files and builds four tables: the diode-connected
npn13G2 junction, gm/ID of the low-voltage MOS devices, the rhigh sense resistor and the
collector leakage of the array devices. From them it computes the sizes with the threshold law

    V_T = n * V_BE(I_T, T) + V_SG,   I_T = V_SG / R_det

and prints them beside the sizes that the netlists use. Any failed run, unread line or empty
table stops the script with a non-zero exit status; no size is printed from a partial table.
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

HBT_CORNERS = ("typ", "bcs", "wcs")
MOS_CORNERS = ("tt", "ff", "ss")
RES_CORNERS = ("typ", "bcs", "wcs")
JUNCTION_TEMPS = (-40, 27, 125)
MOS_TEMPS = (27, 125)
RES_TEMPS = (-40, 27, 125)
MOS_LENGTHS_UM = (0.13, 0.3, 1.0, 2.0)
MOS_TABLE_W_UM = 1.0
MOS_VDS = (1.0, 1.32)
GATE_SWEEP = (0.0, 2.5, 0.01)
JUNCTION_SWEEP = (0.3, 0.9, 0.005)

# the two threshold corners and the leakage condition of the specification
FAST = {"mos": "ff", "hbt": "bcs", "res": "bcs", "temp": 125}
SLOW = {"mos": "ss", "hbt": "wcs", "res": "wcs", "temp": 27}
V_T_MIN = 1.45
V_T_MAX = 2.6
LEAK_VDD = 1.32
LEAK_TEMP = 125
LEAK_TOTAL = 100e-9
LEAK_MP_ALLOWED = 15e-9       # share of the leakage budget given to the driver
# driver and keeper
TRIGGER_CURRENT = 10e-6       # the driver's current into the output diode at the 1 mA point
TRIGGER_VSG = 0.8
KEEPER_VGS = 2.3
KEEPER_MAX = 2e-6
ONSET_CURRENT = 100e-9        # |V_TP| is the V_SG that carries 100 nA * W / L
# layout grid of the computed sizes
W_MIN_UM = 0.15
W_STEP_UM = 0.05
L_STEP_UM = 1.0
RHIGH_W_UM = 0.5
RHIGH_STEP_UM = 1.0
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
    """Run one deck in its own folder; return the folder. Checks the log for errors and temperatures."""
    models, spiceinit = kit_paths()
    folder = os.path.join(workdir, name)
    os.makedirs(folder, exist_ok=True)
    shutil.copy(spiceinit, os.path.join(folder, ".spiceinit"))
    deck = (f"katydid sizing: {name}\n" + body.replace("MODELS", models)
            + "\n.option num_threads=1\n.control\n" + "\n".join(control) + "\n.endc\n.end\n")
    with open(os.path.join(folder, "deck.sp"), "w") as stream:
        stream.write(deck)
    env = dict(os.environ, PDK="ihp-sg13g2")
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, capture_output=True,
                              text=True, timeout=RUN_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise SizingError(f"{name}: ngspice ran past {RUN_TIMEOUT_S} s") from None
    log = done.stdout + done.stderr
    with open(os.path.join(folder, "ngspice.log"), "w") as stream:
        stream.write(log)
    bad = [line for line in log.splitlines() if re.search(r"error|fatal|abort|singular|not found", line, re.I)]
    if done.returncode != 0 or bad:
        raise SizingError(f"{name}: ngspice exit {done.returncode}: {'; '.join(bad[:3]) or 'see ngspice.log'}")
    seen = sorted({round(float(value)) for value in re.findall(r"analysis at TEMP = (\S+)", log)})
    if seen != sorted(set(temps)):
        raise SizingError(f"{name}: ran at temperatures {seen}, expected {sorted(set(temps))}")
    return folder


def read_plot(folder, name):
    return raw.read(os.path.join(folder, name))[-1]


# tables

def check_table(name, x, y, positive=True):
    """A table column pair must be filled, finite, with x strictly rising (and y > 0 when asked)."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or len(x) < 3:
        raise SizingError(f"{name}: table is empty or its columns differ in length")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise SizingError(f"{name}: table holds a value that is not finite")
    if np.any(np.diff(x) <= 0):
        raise SizingError(f"{name}: table's abscissa does not rise")
    if positive and np.any(y <= 0):
        raise SizingError(f"{name}: table holds a current that is not positive")
    return x, y


def junction_deck(corner, array_nx):
    body = [f".lib MODELS/cornerHBT.lib hbt_{corner}", "VJ a 0 0.6", "VMJ a j 0", "XQJ j j 0 0 npn13G2 Nx=1"]
    # array devices: collector at the leakage supply, base, emitter and substrate grounded
    body.append(f"VC c 0 {LEAK_VDD}")
    for nx in array_nx:
        body += [f"VMA{nx} c c{nx} 0", f"XQA{nx} c{nx} 0 0 0 npn13G2 Nx={nx}"]
    control = []
    for temp in JUNCTION_TEMPS:
        control += [f"option temp={temp}", "dc VJ {} {} {}".format(*JUNCTION_SWEEP), f"write j{temp}.raw i(VMJ)"]
    control += [f"option temp={LEAK_TEMP}", "op", "write array.raw " + " ".join(f"i(VMA{nx})" for nx in array_nx)]
    return "\n".join(body), control, JUNCTION_TEMPS + (LEAK_TEMP,)


def junction_table(folder, array_nx):
    """{(corner, temp): (V, I)} of one diode-connected npn13G2, and the array collector leakage per Nx."""
    curves = {}
    for temp in JUNCTION_TEMPS:
        plot = read_plot(folder, f"j{temp}.raw")
        curves[temp] = check_table(f"junction {temp} C", plot.scale, plot["i(vmj)"])
    plot = read_plot(folder, "array.raw")
    leak = {nx: float(plot[f"i(vma{nx})"][0]) for nx in array_nx}
    return curves, leak


def mos_deck(corner):
    body = [f".lib MODELS/cornerMOSlv.lib mos_{corner}", "VGN gn 0 0", "EGP gp 0 gn 0 -1", "VDN dn 0 1", "VDP dp 0 -1"]
    w = MOS_TABLE_W_UM
    for index, length in enumerate(MOS_LENGTHS_UM):
        geometry = f"w={w}u l={length}u ng=1 as={w * 0.34:.4g}p ad={w * 0.34:.4g}p ps={2 * (w + 0.34):.4g}u pd={2 * (w + 0.34):.4g}u"
        body += [f"VMP{index} dp dp{index} 0", f"XMP{index} dp{index} gp 0 0 sg13_lv_pmos {geometry}",
                 f"VMN{index} dn dn{index} 0", f"XMN{index} dn{index} gn 0 0 sg13_lv_nmos {geometry}"]
    vectors = " ".join(f"i(VMP{index}) i(VMN{index})" for index in range(len(MOS_LENGTHS_UM)))
    control = []
    for temp in MOS_TEMPS:
        control.append(f"option temp={temp}")
        for vds in MOS_VDS:
            control += [f"alter VDN dc={vds}", f"alter VDP dc={-vds}", "dc VGN {} {} {}".format(*GATE_SWEEP),
                        f"write m{temp}_{round(vds * 100)}.raw {vectors}"]
    return "\n".join(body), control, MOS_TEMPS


def mos_table(folder):
    """{(kind, L_um, temp, vds): (VGS, ID/W in A/um, gm/ID in 1/V)}, magnitudes for both kinds."""
    table = {}
    for temp in MOS_TEMPS:
        for vds in MOS_VDS:
            plot = read_plot(folder, f"m{temp}_{round(vds * 100)}.raw")
            for index, length in enumerate(MOS_LENGTHS_UM):
                for kind, sign in (("p", -1), ("n", 1)):
                    vgs, current = check_table(f"{kind}MOS L={length} um {temp} C", plot.scale,
                                               sign * plot[f"i(vm{kind}{index})"] / MOS_TABLE_W_UM)
                    gm_id = np.gradient(np.log(current), vgs)
                    table[kind, length, temp, vds] = (vgs, current, gm_id)
    return table


def res_deck(corner, length_um):
    # the detector's resistor sits a little above its substrate; bias it the same way
    body = [f".lib MODELS/cornerRES.lib res_{corner}", "VA a 0 1.5", "VB b 0 1.0"]
    for index, length in enumerate((length_um, length_um / 2)):
        body += [f"VMR{index} a a{index} 0", f"XR{index} a{index} b 0 rhigh w={RHIGH_W_UM}u l={length}u"]
    control = []
    for temp in RES_TEMPS:
        control += [f"option temp={temp}", "op", f"write r{temp}.raw i(VMR0) i(VMR1)"]
    return "\n".join(body), control, RES_TEMPS


def res_table(folder, length_um):
    """{temp: (ohm per um of length, end ohm)} from the drawn length and its half."""
    table = {}
    for temp in RES_TEMPS:
        plot = read_plot(folder, f"r{temp}.raw")
        full, half = (0.5 / float(plot[f"i(vmr{index})"][0]) for index in (0, 1))
        per_um = (full - half) / (length_um / 2)
        if not (per_um > 0 and math.isfinite(per_um)):
            raise SizingError(f"rhigh {temp} C: resistance does not grow with length")
        table[temp] = (per_um, full - per_um * length_um)
    return table


# the threshold law and the leakage of the string

def vbe_at(curve, current):
    """Junction voltage at a current, interpolated in log current; outside the table is an error."""
    volts, amps = check_table("junction", *curve)
    if np.any(np.diff(amps) <= 0):
        raise SizingError("junction table's current does not rise with voltage")
    if not amps[0] * (1 - 1e-9) <= current <= amps[-1] * (1 + 1e-9):
        raise SizingError(f"junction current {current:.3g} A lies outside the table ({amps[0]:.3g} to {amps[-1]:.3g} A)")
    return float(np.interp(np.log(current), np.log(amps), volts))


def threshold_law(n, curve, r_det, v_sg):
    """Supply at which the string carries V_SG / R_det: V_T = n V_BE(V_SG / R_det) + V_SG."""
    return n * vbe_at(curve, v_sg / r_det) + v_sg


def string_current(n, curve, r_det, vdd):
    """Current of R_det and n junctions in series across vdd."""
    amps = check_table("junction", *curve)[1]
    excess = lambda log_i: n * vbe_at(curve, math.exp(log_i)) + math.exp(log_i) * r_det - vdd  # noqa: E731
    low, high = math.log(amps[0]), math.log(amps[-1])
    if excess(low) > 0 or excess(high) < 0:
        raise SizingError(f"string of {n} across {vdd} V leaves the junction table's range")
    return math.exp(brentq(excess, low, high, xtol=1e-9))


def at_vgs(entry, vgs, column=1):
    volts, values = entry[0], entry[column]
    if not volts[0] <= vgs <= volts[-1]:
        raise SizingError(f"V_GS {vgs} V lies outside the gate sweep")
    return float(np.exp(np.interp(vgs, volts, np.log(values)))) if column == 1 else float(np.interp(vgs, volts, values))


def vgs_for(entry, per_um):
    """V_GS at which the table carries per_um amperes per um of width."""
    volts, current = entry[0], entry[1]
    if not current[0] < per_um < current[-1]:
        raise SizingError(f"{per_um:.3g} A/um lies outside the gate sweep")
    return float(np.interp(np.log(per_um), np.log(current), volts))


# sizing

def pick_driver(mos):
    """Smallest-area pMOS from the table's lengths that gives TRIGGER_CURRENT at TRIGGER_VSG in every
    corner and stays under its leakage share at 125 C, V_GS = 0, every corner."""
    choices = []
    for length in MOS_LENGTHS_UM:
        on = min(at_vgs(mos[c]["p", length, t, MOS_VDS[0]], TRIGGER_VSG) for c in MOS_CORNERS for t in MOS_TEMPS)
        width = max(W_MIN_UM, W_STEP_UM * math.ceil(TRIGGER_CURRENT / on / W_STEP_UM - 1e-9))
        off = max(mos[c]["p", length, LEAK_TEMP, MOS_VDS[1]][1][0] for c in MOS_CORNERS) * width
        if off <= LEAK_MP_ALLOWED:
            choices.append((width * length, width, length, on * width, off))
    if not choices:
        raise SizingError("no table length gives the driver's on current within its leakage share")
    return min(choices)[1:]


def pick_keeper(mos):
    """Narrowest nMOS, long enough to stay under KEEPER_MAX at KEEPER_VGS in every corner.

    Current falls as W / (L + L_c) with length; L_c comes from the two longest table lengths.
    """
    short, long_ = MOS_LENGTHS_UM[-2:]
    worst, l_c = None, None
    for c in MOS_CORNERS:
        for t in MOS_TEMPS:
            i_short, i_long = (at_vgs(mos[c]["n", length, t, MOS_VDS[1]], KEEPER_VGS) for length in (short, long_))
            k = (long_ - short) / (1 / i_long - 1 / i_short)      # A per um of W times um of length
            if worst is None or k > worst:
                worst, l_c = k, k / i_long - long_
    width = W_MIN_UM
    length = L_STEP_UM * math.ceil((worst * width / KEEPER_MAX - l_c) / L_STEP_UM)
    return width, length, worst * width / (length + l_c)


def pick_string(junction, resistor, v_sg, array_leak, driver_leak):
    """Fewest junctions and a drawn R_det that meet both thresholds and the leakage budget.

    For each n, R_det is the typical 27 C value at which the fast and slow threshold margins are
    equal, raised if the 125 C string current would exceed its share of the budget.
    """
    scale = {(c, t): (resistor[c][t][0] * 1 + resistor[c][t][1] / 1e3) for c in RES_CORNERS for t in RES_TEMPS}
    del scale
    per_um0, end0 = resistor["typ"][27]

    def ohms(corner, temp, r_typ):
        length = (r_typ - end0) / per_um0
        return resistor[corner][temp][0] * length + resistor[corner][temp][1]

    def v_t(n, r_typ, case):
        return threshold_law(n, junction[case["hbt"]][case["temp"]], ohms(case["res"], case["temp"], r_typ),
                             v_sg[case["mos"], case["temp"]])

    string_share = LEAK_TOTAL - array_leak - driver_leak
    for n in range(1, 7):
        def leak(r_typ):
            return max(string_current(n, junction[c][LEAK_TEMP], ohms(r, LEAK_TEMP, r_typ), LEAK_VDD)
                       for c in HBT_CORNERS for r in RES_CORNERS)
        try:
            balance = lambda log_r: (v_t(n, math.exp(log_r), FAST) - V_T_MIN) - (V_T_MAX - v_t(n, math.exp(log_r), SLOW))  # noqa: E731
            r_typ = math.exp(brentq(balance, math.log(1e5), math.log(1e8), xtol=1e-6))
            if leak(r_typ) > string_share:
                r_typ = math.exp(brentq(lambda log_r: leak(math.exp(log_r)) - string_share,
                                        math.log(r_typ), math.log(1e8), xtol=1e-6))
        except (SizingError, ValueError):
            continue
        if v_t(n, r_typ, FAST) >= V_T_MIN and v_t(n, r_typ, SLOW) <= V_T_MAX:
            length = RHIGH_STEP_UM * round((r_typ - end0) / per_um0 / RHIGH_STEP_UM)
            return n, length, ohms, v_t, leak
    raise SizingError("no string of 1 to 6 junctions meets both thresholds and the leakage budget")


# the netlists' sizes

def spice_number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", text.strip().lower())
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
        words = line.split("*")[0].split()
        if words and words[0][0].upper() == "X":
            plain = [word for word in words[1:] if "=" not in word]
            params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            found.append((words[0], [node.upper() for node in plain[:-1]], plain[-1], params))
    return found


def netlist_sizes():
    detector = instances(os.path.join(NETLIST, "katydid_detector.spice"))
    trigger = {name.upper(): (model, params) for name, _, model, params in
               instances(os.path.join(NETLIST, "katydid_trigger.spice"))}
    resistors = [params for _, _, model, params in detector if model == "rhigh"]
    # junctions in series from GATE to VSS: shortest walk over diode-connected npn13G2
    diodes = [(nodes[0], nodes[2]) for _, nodes, model, _ in detector if model == "npn13G2" and nodes[0] == nodes[1]]
    reach, steps = {"GATE"}, 0
    while "VSS" not in reach:
        steps += 1
        reach = {cathode for anode, cathode in diodes if anode in reach}
        if not reach or steps > len(diodes):
            raise SizingError("the detector's junctions do not lead from GATE to VSS")
    array = [params for _, nodes, model, params in instances(os.path.join(NETLIST, "katydid_array.spice"))
             if model == "npn13G2" and nodes[0] == "VDDC"]
    if len(resistors) != 1 or "XMP" not in trigger or "XMN" not in trigger or not array:
        raise SizingError("the netlists lack R_det, MP, MN or the array devices")
    size = lambda params: (spice_number(params["w"]) * 1e6, spice_number(params["l"]) * 1e6)  # noqa: E731
    return {"n": steps, "r_det": size(resistors[0]), "mp": size(trigger["XMP"][1]),
            "mn": size(trigger["XMN"][1]), "array_nx": [int(params.get("nx", 1)) for params in array]}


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
        junction[corner], leak_per_nx = junction_table(folders["junction", corner], array_nx)
        array_leak[corner] = sum(leak_per_nx[nx] for nx in drawn["array_nx"])
    for corner in MOS_CORNERS:
        mos[corner] = mos_table(folders["mos", corner])
    for corner in RES_CORNERS:
        resistor[corner] = res_table(folders["res", corner], drawn["r_det"][1])
    return junction, array_leak, mos, resistor


def size(workdir):
    drawn = netlist_sizes()
    junction, array_leak, mos, resistor = simulate(workdir, drawn)

    mp_w, mp_l, mp_on, mp_off = pick_driver(mos)
    mn_w, mn_l, mn_on = pick_keeper(mos)
    # |V_TP| of the driver by constant current, and the V_SG at which it carries the trigger current
    onset, trigger = {}, {}
    for c in MOS_CORNERS:
        for t in MOS_TEMPS:
            entry = mos[c]["p", mp_l, t, MOS_VDS[0]]
            onset[c, t] = vgs_for(entry, ONSET_CURRENT / mp_l)
            trigger[c, t] = vgs_for(entry, TRIGGER_CURRENT / mp_w)
    array_worst = max(array_leak.values())
    n, length, ohms, v_t, leak = pick_string(junction, resistor, onset, array_worst, LEAK_MP_ALLOWED)
    r_typ = ohms("typ", 27, resistor["typ"][27][0] * length + resistor["typ"][27][1])
    r_drawn = resistor["typ"][27][0] * drawn["r_det"][1] + resistor["typ"][27][1]
    print(f"work folder: {workdir}")
    print(f"{'size':<28}{'computed':>26}{'netlist':>26}")
    print(f"{'junctions n':<28}{n:>26d}{drawn['n']:>26d}")
    print(f"{'R_det, typ 27 C':<28}{r_typ / 1e6:>22.3f} MOhm{r_drawn / 1e6:>22.3f} MOhm")
    print(f"{'R_det rhigh W/L (um)':<28}{f'{RHIGH_W_UM:g}/{length:g}':>26}{'{:g}/{:g}'.format(*drawn['r_det']):>26}")
    print(f"{'MP W/L (um)':<28}{f'{mp_w:g}/{mp_l:g}':>26}{'{:g}/{:g}'.format(*drawn['mp']):>26}")
    print(f"{'MN W/L (um)':<28}{f'{mn_w:g}/{mn_l:g}':>26}{'{:g}/{:g}'.format(*drawn['mn']):>26}")
    print()
    for label, r_case, case in (("computed", r_typ, None), ("netlist", r_drawn, None)):
        del case
        fast_r, slow_r = ohms(FAST["res"], FAST["temp"], r_case), ohms(SLOW["res"], SLOW["temp"], r_case)
        n_case = n if label == "computed" else drawn["n"]
        for name, corner, r_corner in (("fast 125 C", FAST, fast_r), ("slow 27 C", SLOW, slow_r)):
            key = corner["mos"], corner["temp"]
            curve = junction[corner["hbt"]][corner["temp"]]
            low = threshold_law(n_case, curve, r_corner, onset[key])
            high = threshold_law(n_case, curve, r_corner, trigger[key])
            print(f"V_T {label:<9}{name:<11} with |V_TP| {onset[key]:.3f} V: {low:.3f} V;"
                  f" with V_SG {trigger[key]:.3f} V at {TRIGGER_CURRENT * 1e6:g} uA: {high:.3f} V"
                  f"  (limit {'>=' if corner is FAST else '<='} {V_T_MIN if corner is FAST else V_T_MAX} V)")
    print()
    print(f"MP: {mp_on * 1e6:.2f} uA at V_SG = {TRIGGER_VSG} V worst corner; off {mp_off * 1e9:.2f} nA at V_GS = 0,"
          f" {LEAK_VDD} V, {LEAK_TEMP} C worst corner; gm/ID {at_vgs(mos['tt']['p', mp_l, 27, 1.0], TRIGGER_VSG, 2):.1f} /V"
          f" at {TRIGGER_VSG} V, tt 27 C")
    print(f"MN: {mn_on * 1e6:.2f} uA at V_GS = {KEEPER_VGS} V, V_DS = {MOS_VDS[1]} V worst corner")
    print()
    print(f"leakage at {LEAK_VDD} V, {LEAK_TEMP} C (nA): string, MP at V_SG = string drop, array collector, sum")
    for label, n_case, r_case, mp in (("computed", n, r_typ, (mp_w, mp_l)), ("netlist", drawn["n"], r_drawn, drawn["mp"])):
        if mp[1] not in MOS_LENGTHS_UM:
            raise SizingError(f"the netlist's MP length {mp[1]} um is not a table length")
        worst = None
        for h in HBT_CORNERS:
            for r in RES_CORNERS:
                for m in MOS_CORNERS:
                    r_corner = ohms(r, LEAK_TEMP, r_case)
                    i_string = string_current(n_case, junction[h][LEAK_TEMP], r_corner, LEAK_VDD)
                    i_mp = mp[0] * at_vgs(mos[m]["p", mp[1], LEAK_TEMP, MOS_VDS[1]], i_string * r_corner)
                    split = (i_string, i_mp, array_leak[h], i_string + i_mp + array_leak[h])
                    if worst is None or split[-1] > worst[0][-1]:
                        worst = (split, f"hbt {h}, res {r}, mos {m}")
        print(f"  {label:<9}" + "  ".join(f"{value * 1e9:7.2f}" for value in worst[0])
              + f"   worst corner: {worst[1]} (budget {LEAK_TOTAL * 1e9:g})")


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
        size(workdir)
    except (SizingError, raw.RawError, OSError, ValueError, KeyError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
