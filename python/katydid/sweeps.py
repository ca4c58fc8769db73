"""Transistor-level sweeps of the model bench, written as ngspice decks and run in one folder."""

import os
import re
import subprocess

import numpy as np

from . import devices, raw

# the array's devices, whose collector currents add up to the clamp current, from the generated list
DEVICES = devices.array_devices()

# detector sweeps
DETECTOR_TEMPS = [-40, -15, 10, 27, 50, 75, 100, 125]
RDET_VOLTAGE = 0.5

# temperatures of the clamp's sweeps, whatever the run's own
FIT_TEMPS = [-40, 27, 125]
TNOM = 27

# discharge conditions
PULSE_AMPS = 0.5
PULSE_END = 102e-9
RAIL_FROM = 10e-9
NEGATIVE_AMPS = -0.5

# reverse diode sweeps
REVERSE_TOP = 2.0
LEAKAGE_V = 1.32
LEAKAGE_TEMP = 125

ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such command|"
                   r"unable to open|undefined parameter|too (few|many) parameters|"
                   r"could not find|unknown (model|device|subckt)|not a valid", re.I | re.M)


class SimulationError(RuntimeError):
    pass


def pairs(plots):
    """DC sweeps written two to a temperature, the fine part to 4 V and then the coarse part, as pairs."""
    return [plots[index:index + 2] for index in range(0, len(plots), 2)]


def run_temperature(folder):
    """The .temp line of a run folder's kit header, which signoff writes for the run."""
    path = os.path.join(folder, "header.spice")
    with open(path) as stream:
        for line in stream:
            words = line.split()
            if len(words) == 2 and words[0].lower() == ".temp":
                return float(words[1])
    raise SimulationError(f"no .temp line in {path}")


def iv_at_run_temperature(folder, name):
    """The pair of DC sweeps through 50 Ohm that a model bench run wrote into name (iv.raw for the
    transistors, model_iv.raw for the model) at the run's own temperature, one of FIT_TEMPS."""
    return pairs(raw.read(os.path.join(folder, name)))[FIT_TEMPS.index(run_temperature(folder))]


class Run:
    """One folder, one kit header and one netlist of cells, shared by every deck of the bench."""

    def __init__(self, folder, header, netlist, root, bench="model"):
        self.folder = folder
        self.header = header
        self.netlist = netlist
        self.root = root
        self.bench = bench

    def macro_includes(self):
        return "\n".join(f".include {os.path.join(self.root, 'netlist', name)}"
                         for name in ("katydid_metal.spice", "katydid_array.spice", "katydid.spice"))

    def deck(self, name, title, body, macro=True):
        lines = [f"katydid {self.bench} bench: {title}", f".include {self.header}", f".include {self.netlist}"]
        if macro:
            lines.append(self.macro_includes())
        lines += [".option num_threads=1", body.strip(), ".end", ""]
        path = os.path.join(self.folder, f"{name}.sp")
        with open(path, "w") as stream:
            stream.write("\n".join(lines))
        return path

    def simulate(self, name, title, body, macro=True, timeout=1200):
        path = self.deck(name, title, body, macro)
        log = os.path.join(self.folder, f"{name}.log")
        output = os.path.join(self.folder, f"{name}.raw")
        if os.path.exists(output):
            os.remove(output)
        with open(log, "w") as stream:
            result = subprocess.run(["ngspice", "-b", path], cwd=self.folder, stdout=stream,
                                    stderr=subprocess.STDOUT, timeout=timeout)
        with open(log) as stream:
            text = stream.read()
        found = ERROR.search(text)
        if result.returncode != 0 or found:
            reason = found.group(0).strip() if found else f"exit status {result.returncode}"
            raise SimulationError(f"{name}: ngspice failed ({reason}); see {log}")
        return raw.read(output)


def _clamp_current():
    lines = ["let iclamp = 0"]
    lines += [f"let iclamp = iclamp + @{device}[ic]" for device in DEVICES]
    return "\n".join(lines)


def _save_devices():
    return "\n".join(f"save @{device}[ic]" for device in DEVICES)


def detector(run):
    """String current against its voltage, and R_det's current at a fixed drop, at each temperature.

    The string is driven with VDD and GATE tied, so that R_det carries nothing, and R_det with
    GATE and VSS tied, so that the string is off. 1 kOhm in series keeps the string's current
    near a milliampere at the sweep's end, where self-heating would otherwise start.
    """
    loops = "\n".join(f"""option temp={temp}
dc VSTR 0.6 3.2 0.005
let istring = -i(vstr)
let iresistor = -i(vres)
write detector.raw v(s) istring iresistor""" for temp in DETECTOR_TEMPS)
    body = f"""
VSTR SOURCE 0 0
RSTR SOURCE S 1k
XSTR S S STAP 0 katydid_detector
VRES R 0 {RDET_VOLTAGE}
XRES R 0 RTAP 0 katydid_detector
.control
set appendwrite
save v(s) i(vstr) i(vres)
{loops}
.endc
"""
    plots = run.simulate("detector", "detector string and R_det over temperature", body, macro=False)
    if len(plots) != len(DETECTOR_TEMPS):
        raise SimulationError(f"detector: {len(plots)} sweeps written, {len(DETECTOR_TEMPS)} expected")
    return plots


def macro_iv(run):
    """The macro's DC characteristic through 50 Ohm, from below the threshold to 1 A, at each of FIT_TEMPS.

    50 Ohm is more than the negative slope past the snap, so every source level has one operating
    point. 2 mV of source resolves the trigger branch and 20 mV the holding branch. Returns one
    pair of sweeps for each temperature.
    """
    loops = "\n".join(f"""option temp={temp}
dc VSUP 0 4 0.002
{_clamp_current()}
let isupply = -i(vsup)
write iv.raw v(vdd) isupply iclamp v(xdut.xarray.b2)
dc VSUP 4 56 0.02
{_clamp_current()}
let isupply = -i(vsup)
write iv.raw v(vdd) isupply iclamp v(xdut.xarray.b2)""" for temp in FIT_TEMPS)
    body = f"""
VSUP SUP 0 0
RSUP SUP VDD 50
CDEC VDD 0 100p
XDUT VDD 0 katydid
.control
set appendwrite
save v(vdd) i(vsup) v(xdut.xarray.b2)
{_save_devices()}
{loops}
.endc
"""
    plots = run.simulate("iv", "macro DC characteristic through 50 Ohm at three temperatures", body)
    if len(plots) != 2 * len(FIT_TEMPS):
        raise SimulationError(f"iv: {len(plots)} sweeps written, {2 * len(FIT_TEMPS)} expected")
    return pairs(plots)


def driven_iv(run):
    """The clamp's DC characteristic through 50 Ohm with GATE held at VSS, as it lags in a discharge.

    The leaves are wired as in katydid, less the detector. The keeper's TAP lags with GATE, so it is
    held at VSS too, and both routes' detector ends float. One sweep for each of FIT_TEMPS.
    """
    loops = "\n".join(f"""option temp={temp}
dc VSUP 0 30 0.01
let isupply = -i(vsup)
write driven.raw v(vdd) isupply""" for temp in FIT_TEMPS)
    body = f"""
VSUP SUP 0 0
RSUP SUP VDD 50
CDEC VDD 0 100p
VGATE GATE 0 0
XTRIG VDD_TRIG GATE GATE DRIVE BASE_TRIG VSS_TRIG katydid_trigger
XOUT DRIVE_OUT BASE_OUT VSS_OUT katydid_outdiode
XREV VDD_REV VSS_REV katydid_reverse
XARRAY VDDC BASE VSSC VDDF_L VDDF_R katydid_array
XMETAL VDD 0 VDDC VSSC VDDF_L VDDF_R VDD_DET VSS_DET VDD_TRIG VSS_TRIG VSS_OUT VDD_REV VSS_REV
+ GATE_DET GATE TAP_DET GATE DRIVE DRIVE_OUT BASE_TRIG BASE_OUT BASE katydid_metal
.control
set appendwrite
save v(vdd) i(vsup)
{loops}
.endc
"""
    plots = run.simulate("driven", "clamp with GATE held at VSS, through 50 Ohm, at three temperatures", body)
    if len(plots) != len(FIT_TEMPS):
        raise SimulationError(f"driven: {len(plots)} sweeps written, {len(FIT_TEMPS)} expected")
    return plots


def trigger(run):
    """The macro's supply swept directly up to 4 V at each temperature, for the threshold's drift."""
    loops = "\n".join(f"""option temp={temp}
dc VSUP 0 4 0.001
{_clamp_current()}
let isupply = -i(vsup)
write trigger.raw v(vdd) isupply iclamp""" for temp in FIT_TEMPS)
    body = f"""
VSUP SUP 0 0
RSUP SUP VDD 1
CDEC VDD 0 100p
XDUT VDD 0 katydid
.control
set appendwrite
save v(vdd) i(vsup)
{_save_devices()}
* 1 mV steps: coarser ones jump to the holding branch before the trigger has turned on
{loops}
.endc
"""
    plots = run.simulate("trigger", "macro supply swept at three temperatures", body)
    if len(plots) != len(FIT_TEMPS):
        raise SimulationError(f"trigger: {len(plots)} sweeps written, {len(FIT_TEMPS)} expected")
    return plots


# standby split: the supply swept directly up to STANDBY_TOP, the current of each part on its own
STANDBY_TOP = 1.4
STANDBY_STEP = 0.01
REVERSE_DEVICES = ["d.xdut.xrev.xdr.diodevss_2kv", "d.xdut.xrev.xdr.dsub_2kv"]


def standby(run):
    """The macro's standby current split as the leakage bench splits it, at each of FIT_TEMPS.

    The detector and the trigger are taken whole from the currents in their supply routes, because
    Magic renumbers a drawn leaf's MOS and resistors. The card's [ic] leaves out the collector-substrate
    junction, so each array collector is taken from its other three terminals.
    """
    array = ["let iarray = 0"] + [f"let iarray = iarray + @{device}[is] - @{device}[ib] - @{device}[ie]"
                                  for device in DEVICES]
    reverse = ["let ireverse = 0"] + [f"let ireverse = ireverse - @{device}[id]" for device in REVERSE_DEVICES]
    loops = "\n".join(f"""option temp={temp}
dc VSUP 0 {STANDBY_TOP} {STANDBY_STEP}
let isupply = -i(vsup)
let idetector = @r.xdut.xmetal.rvdd_det[i]
let itrigger = @r.xdut.xmetal.rvdd_trig[i]
{chr(10).join(array)}
{chr(10).join(reverse)}
write standby.raw v(vdd) isupply idetector itrigger iarray ireverse""" for temp in FIT_TEMPS)
    saved = "\n".join(f"save @{device}[is] @{device}[ib] @{device}[ie]" for device in DEVICES)
    body = f"""
VSUP VDD 0 0
XDUT VDD 0 katydid
.control
set appendwrite
save v(vdd) i(vsup) @r.xdut.xmetal.rvdd_det[i] @r.xdut.xmetal.rvdd_trig[i]
save {" ".join(f"@{device}[id]" for device in REVERSE_DEVICES)}
{saved}
{loops}
.endc
"""
    plots = run.simulate("standby", "standby split at three temperatures", body)
    if len(plots) != len(FIT_TEMPS):
        raise SimulationError(f"standby: {len(plots)} sweeps written, {len(FIT_TEMPS)} expected")
    return plots


def pulse_stimulus():
    return f"""
VPULSE PULSE 0 PULSE(0 {PULSE_AMPS * 50 + 3.5} 0 2n 2n 100n 10u)
RPULSE PULSE VDD 50
CDEC VDD 0 100p
* breakpoints every 10 ps through the array's turn-on, as in the discharge bench
VGRID GRID 0 PULSE(0 1 0 10p 10p 10p 40p 125)
RGRID GRID 0 1k
"""


def pulse(run, temps):
    """The discharge bench's pulse on the transistors, up to the pulse's end, with the current that
    the trigger's Q1 puts into the array's bases, one run at each of temps."""
    q1 = DEVICES[0]
    loops = "\n".join(f"""option temp={temp}
tran 0.1n 110n 0 0.2n
let itrigger = @{q1}[ic] + @{q1}[ib]
write pulse.raw v(vdd) itrigger""" for temp in temps)
    body = pulse_stimulus() + f"""
XDUT VDD 0 katydid
.control
set appendwrite
save v(vdd) @{q1}[ic] @{q1}[ib]
{loops}
.endc
"""
    plots = run.simulate("pulse", "0.5 A pulse on the transistors", body)
    if len(plots) != len(temps):
        raise SimulationError(f"pulse: {len(plots)} runs written, {len(temps)} expected")
    return plots


def reverse(run):
    """The reverse diode alone, forward from VSS to VDD through 1 Ohm up to about 1 A at 27 C, the
    whole macro the same way, for the metal that the drawn macro puts in series with the diode,
    and the diode's leakage at 1.32 V and 125 C.

    The ESD library has no corners, and at 27 C and below the leakage is mostly ngspice's gmin
    across the junctions, so we take it hot, where it adds to the macro's standby current.
    """
    body = f"""
VFWD SOURCE 0 0
RFWD SOURCE A 1
XFWD 0 A katydid_reverse
VNEG SUPPLY 0 0
RNEG SUPPLY M 1
XNEG 0 M katydid
VLEAK L 0 {LEAKAGE_V}
XLEAK L 0 katydid_reverse
.control
set appendwrite
save v(a) i(vfwd) v(m) i(vneg) i(vleak)
option temp={TNOM}
dc VFWD 0 {REVERSE_TOP} 0.002
let iforward = -i(vfwd)
write reverse.raw v(a) iforward
dc VNEG 0 {REVERSE_TOP} 0.002
let inegative = -i(vneg)
write reverse.raw v(m) inegative
option temp={LEAKAGE_TEMP}
dc VLEAK {LEAKAGE_V} {LEAKAGE_V} 0.01
let ileak = -i(vleak)
write reverse.raw ileak
.endc
"""
    plots = run.simulate("reverse", "reverse diode and negative branch", body)
    if len(plots) != 3:
        raise SimulationError(f"reverse: {len(plots)} sweeps written, 3 expected")
    return plots


def negative_stimulus():
    return f"""
* open-circuit level -({-NEGATIVE_AMPS} * 50 + 1) V, so that about {-NEGATIVE_AMPS} A flows out of a rail near -1 V
VPULSE PULSE 0 PULSE(0 {NEGATIVE_AMPS * 50 - 1} 0 2n 2n 100n 10u)
RPULSE PULSE VDD 50
CDEC VDD 0 100p
"""


def negative_pulse(run):
    """The negative pulse on the whole macro, unpowered, up to the pulse's end."""
    body = negative_stimulus() + """
XDUT VDD 0 katydid
.control
save v(vdd)
tran 0.1n 110n 0 0.2n
write negative.raw v(vdd)
.endc
"""
    return run.simulate("negative", "negative pulse on the transistors", body)[-1]


# the fast path's ramp on VDDC, 1 V/us, so that the current into B2 in microamperes is C in picofarads
COUPLING_SLOPE = 1e6
COUPLING_AT = 0.5e-6


def coupling(run):
    """Capacitances from the rail into the clamp's bases: the drive cell's from VDDC to B2, the fast
    path's capacitor with the cell's own parasitics, and the trigger's from VDD to BASE, its edge
    capacitor with MN's drain. Each comes from the charging current into its node held at VSS under a
    slow ramp on the rail, with MP held off and the keeper's gate and DRIVE at VSS."""
    body = f"""
VRAMP VDDC 0 PWL(0 0 {1 / COUPLING_SLOPE:g} 1)
VB2 B2 0 0
VBASE BASE 0 0
XDRV VDDC 0 B2 0 katydid_drive
XTRG VDDC VDDC 0 0 BASE 0 katydid_trigger
.control
save i(vb2) i(vbase)
tran 10n {1 / COUPLING_SLOPE:g} 0 10n
let icouple = i(vb2)
let ibase = i(vbase)
write coupling.raw icouple ibase
.endc
"""
    plot = run.simulate("coupling", "couplings from the rail into B2 and BASE", body, macro=False)[-1]
    time = plot["time"]
    if time[-1] < COUPLING_AT:
        raise SimulationError(f"coupling: the ramp ends at {time[-1]:g} s, before {COUPLING_AT:g} s")
    capacitances = []
    for vector, node in (("icouple", "B2"), ("ibase", "BASE")):
        capacitance = float(np.interp(COUPLING_AT, time, plot[vector])) / COUPLING_SLOPE
        if not capacitance > 0:
            raise SimulationError(f"coupling: {capacitance:g} F from the rail to {node}")
        capacitances.append(capacitance)
    return tuple(capacitances)
