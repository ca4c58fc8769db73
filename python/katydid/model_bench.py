"""Model bench: block sweeps at the corner, the fit, and the model against the transistors at 0.5 A."""

import json
import os
import sys

import numpy as np

from . import figures, fit, raw, sweeps

# the fitted part of the conducting branch
BRANCH_POINTS = 60
BRANCH_FROM = 1.2e-3
DRIVEN_FROM = 1e-2

# the fitted standby current: from STANDBY_FROM up to STANDBY_GAP below the threshold, short of
# the trigger's turn-on, whose shape the threshold and the conducting branch set
STANDBY_FROM = 0.8
STANDBY_GAP = 0.2
STANDBY_POINTS = 16

# the standby laws are fitted to the split from STANDBY_FROM to the leakage rows' 1.32 V, and the
# compiled model is held against the transistors at each supply of the operating range
STANDBY_RAILS = (1.08, 1.2, 1.32)
SPLIT_VECTORS = {"string": "idetector", "driver": "itrigger", "array": "iarray", "reverse": "ireverse"}

# points of the fitted equations' branch when the compiled model is held against them; the fit's
# 241 are up to 15 mV off near 1 A, where the self-heating term bends the rail
FINE_POINTS = 2001
FINE_GATE_POINTS = 12001


def detector_fit(plots):
    resistor_currents = [plot["iresistor"][0] for plot in plots]
    r_det, tc1, tc2 = fit.fit_resistor(sweeps.DETECTOR_TEMPS, resistor_currents, sweeps.RDET_VOLTAGE)
    temps = np.concatenate([np.full(len(plot["v(s)"]), temp) for temp, plot in zip(sweeps.DETECTOR_TEMPS, plots)])
    currents = np.concatenate([plot["istring"] for plot in plots])
    voltages = np.concatenate([plot["v(s)"] for plot in plots])
    return fit.fit_string(temps, currents, voltages, r_det, tc1, tc2)


def joined(plots, name):
    return np.concatenate([plot[name] for plot in plots])


def conducting_branch(rail, current, low=BRANCH_FROM):
    """Points of the conducting branch, resampled on a log grid of the clamp current."""
    on = current >= low
    if on.sum() < BRANCH_POINTS:
        raise fit.FitError(f"the I-V has {on.sum()} points above {low:g} A")
    order = np.argsort(current[on], kind="stable")
    current_on, rail_on = current[on][order], rail[on][order]
    grid = np.logspace(np.log10(current_on[0] * 1.01), np.log10(current_on[-1] * 0.99), BRANCH_POINTS)
    return grid, np.interp(grid, current_on, rail_on)


def standby_points(plot, threshold):
    """(rail, supply current) points of a direct supply sweep up to STANDBY_GAP below its threshold."""
    rail, supply = plot["v(vdd)"], plot["isupply"]
    end = threshold - STANDBY_GAP
    if end <= STANDBY_FROM + 0.1:
        raise fit.FitError(f"the threshold {threshold:.3f} V leaves no standby range above {STANDBY_FROM} V")
    # up to the sweep's first pass of the range's end, before any jump to the holding branch
    past = np.nonzero(rail > end + 0.05)[0]
    if len(past) == 0:
        raise fit.FitError(f"the supply sweep never passes {end + 0.05:.3f} V")
    rail, supply = rail[:past[0]], supply[:past[0]]
    used = rail >= STANDBY_FROM - 0.05
    rail, supply = rail[used], supply[used]
    if np.any(np.diff(rail) <= 0) or np.any(supply <= 0):
        raise fit.FitError("the supply sweep below the threshold is not a rising rail with positive current")
    grid = np.linspace(STANDBY_FROM, end, STANDBY_POINTS)
    return grid, np.interp(grid, rail, supply)


def supply_at(plot, level, name="isupply"):
    rail = plot["v(vdd)"]
    index = int(np.argmin(np.abs(rail - level)))
    if abs(rail[index] - level) > 0.005:
        raise fit.FitError(f"the supply sweep has no point near {level} V")
    return plot[name][index]


def standby_error(model, transistors, rails=STANDBY_RAILS):
    """The largest error of the model's supply current against the transistors' at rails, in percent."""
    return max(error_pct(supply_at(model, rail), supply_at(transistors, rail)) for rail in rails)


def split_points(plots):
    """Temperatures, rails and each part's current of the standby split, from STANDBY_FROM to 1.32 V."""
    if len(plots) != len(sweeps.FIT_TEMPS):
        raise fit.FitError(f"the standby split has {len(plots)} sweeps for {len(sweeps.FIT_TEMPS)} temperatures")
    temps, rails, parts = [], [], {name: [] for name in SPLIT_VECTORS}
    for temp, plot in zip(sweeps.FIT_TEMPS, plots):
        rail = plot["v(vdd)"]
        used = (rail >= STANDBY_FROM - 1e-3) & (rail <= sweeps.LEAKAGE_V + 1e-3)
        temps.append(np.full(used.sum(), float(temp)))
        rails.append(rail[used])
        for name, vector in SPLIT_VECTORS.items():
            parts[name].append(plot[vector][used])
    return (np.concatenate(temps), np.concatenate(rails),
            {name: np.concatenate(vectors) for name, vectors in parts.items()})


def rail_peak(plot):
    return figures.window_max(plot["time"], plot["v(vdd)"], sweeps.RAIL_FROM, sweeps.PULSE_END)


def rail_lowest(plot):
    return figures.window_min(plot["time"], plot["v(vdd)"], sweeps.RAIL_FROM, sweeps.PULSE_END)


def reverse_fit(plots, temp):
    """The reverse diode's law from its forward sweep, the macro's metal in series with it from the
    macro's negative sweep, and the diode's measured leakage at 125 C."""
    forward, negative, hot = plots
    diode, rms = fit.fit_reverse(forward["v(a)"], forward["iforward"], temp)
    leaf_ohms = diode.r_rev
    diode, series_rms = fit.fit_series(diode, negative["v(m)"], negative["inegative"], temp)
    leakage = hot["ileak"][0]
    if not leakage > 0:
        raise fit.FitError(f"the reverse diode leaks {leakage:g} A at {sweeps.LEAKAGE_V} V")
    return diode, rms, leakage, diode.r_rev - leaf_ohms, series_rms


def iv_deck(instance, name, top, step, temps):
    """The model's DC characteristic through 50 Ohm at each of temps: 2 mV source steps to 4 V, then
    coarser to top."""
    loops = "\n".join(f"""option temp={temp}
dc VSUP 0 4 0.002
let isupply = -i(vsup)
write {name}.raw v(vdd) isupply
dc VSUP 4 {top} {step}
let isupply = -i(vsup)
write {name}.raw v(vdd) isupply""" for temp in temps)
    return f"""
VSUP SUP 0 0
RSUP SUP VDD 50
CDEC VDD 0 100p
{instance}
.control
set appendwrite
save v(vdd) i(vsup)
{loops}
.endc
"""


def threshold_deck(instance, name, temps):
    """The model's supply swept directly to 4 V in 1 mV steps at each of temps."""
    loops = "\n".join(f"""option temp={temp}
dc VSUP 0 4 0.001
let isupply = -i(vsup)
write {name}.raw v(vdd) isupply""" for temp in temps)
    return f"""
VSUP SUP 0 0
RSUP SUP VDD 1
CDEC VDD 0 100p
{instance}
.control
set appendwrite
save v(vdd) i(vsup)
{loops}
.endc
"""


def pulse_deck(instance, name, temps):
    """The 0.5 A pulse on the model at each of temps."""
    loops = "\n".join(f"""option temp={temp}
tran 0.1n 110n 0 0.2n
write {name}.raw v(vdd)""" for temp in temps)
    return sweeps.pulse_stimulus() + instance + f"""
.control
set appendwrite
save v(vdd)
{loops}
.endc
"""


def counted(plots, name, count):
    if len(plots) != count:
        raise sweeps.SimulationError(f"{name}: {len(plots)} runs written, {count} expected")
    return plots


def model_decks(run, card, temps):
    """The compiled model in the macro's place: DC through 50 Ohm, the threshold sweep and the 0.5 A
    pulse at each of temps, and the negative pulse at the run's temperature."""
    instance = card + "NDUT VDD 0 katydid_card\n"
    iv = run.simulate("model_iv", "model DC characteristic through 50 Ohm",
                      iv_deck(instance, "model_iv", 56, 0.02, temps), macro=False)
    iv = counted(iv, "model_iv", 2 * len(temps))
    threshold = run.simulate("model_threshold", "model supply swept directly",
                             threshold_deck(instance, "model_threshold", temps), macro=False)
    pulse = run.simulate("model_pulse", "0.5 A pulse on the model", pulse_deck(instance, "model_pulse", temps),
                         macro=False)
    negative_deck = sweeps.negative_stimulus() + instance + """
.control
save v(vdd)
tran 0.1n 110n 0 0.2n
write model_negative.raw v(vdd)
.endc
"""
    negative = run.simulate("model_negative", "negative pulse on the model", negative_deck, macro=False)[-1]
    return (sweeps.pairs(iv),
            counted(threshold, "model_threshold", len(temps)), counted(pulse, "model_pulse", len(temps)),
            negative)


def label(temp):
    """A temperature as it stands in a figure's name: m40, 27, 125."""
    return f"m{-temp:g}" if temp < 0 else f"{temp:g}"


def error_pct(model, transistors):
    return 100 * abs(model - transistors) / abs(transistors)


def main():
    folder = os.environ["SIGNOFF_DIR"]
    temp = float(os.environ["SIGNOFF_TEMP"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    run = sweeps.Run(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.getcwd())

    # the fit's sweeps are at FIT_TEMPS whatever the run's temperature; the pulse and the standby
    # figures are at the run's temperature as well, where that is another one
    temps = list(sweeps.FIT_TEMPS)
    run_temps = temps + ([temp] if temp not in temps else [])

    # transistor sweeps
    detector_plots = sweeps.detector(run)
    iv_plots = sweeps.macro_iv(run)
    driven_plots = sweeps.driven_iv(run)
    trigger_plots = sweeps.trigger(run)
    pulses = dict(zip(run_temps, sweeps.pulse(run, run_temps)))
    reverse_plots = sweeps.reverse(run)
    negative = sweeps.negative_pulse(run)
    c_b2, c_base = sweeps.coupling(run)
    # the model has one base node, so the trigger's capacitance into BASE joins the fast path as drawn
    c_fast = c_b2 + c_base
    split = sweeps.standby(run)

    # detector law and reverse diode
    detector, string_rms = detector_fit(detector_plots)
    reverse, reverse_rms, reverse_leakage, reverse_metal, series_rms = reverse_fit(reverse_plots, sweeps.TNOM)

    # standby laws, each from its own part of the split
    detector, leakage, reverse, law_rms = fit.fit_standby_laws(detector, reverse, *split_points(split))

    # clamp branches
    rails = {t: joined(pair, "v(vdd)") for t, pair in zip(temps, iv_plots)}
    clamp_currents = {t: joined(pair, "iclamp") for t, pair in zip(temps, iv_plots)}
    junction, junction_rms = fit.fit_junction({t: (joined(pair, "v(xdut.xarray.b2)"), clamp_currents[t])
                                               for t, pair in zip(temps, iv_plots)})
    branches = {t: conducting_branch(rails[t], clamp_currents[t]) for t in temps}
    driven = {t: conducting_branch(plot["v(vdd)"], plot["isupply"], low=DRIVEN_FROM)
              for t, plot in zip(temps, driven_plots)}
    thresholds = {t: figures.threshold(plot.scale, plot["v(vdd)"], plot["iclamp"])
                  for t, plot in zip(temps, trigger_plots)}
    standby = {t: standby_points(plot, thresholds[t]) for t, plot in zip(temps, trigger_plots)}
    trigger_peak = max(figures.window_max(pulses[t].scale, pulses[t]["itrigger"], 0.0, sweeps.PULSE_END)
                       for t in temps)
    model, _ = fit.fit_clamp(detector, branches, driven, thresholds, standby, junction, trigger_peak, reverse,
                             leakage)
    branch_error = np.concatenate([model.rail(current, t, fit.gate_table(detector, t)) - rail
                                   for t, (current, rail) in branches.items()])

    # the fit's figures, out before any simulation of the compiled model
    print(f"trigger_peak_ma = {1000 * trigger_peak:.4g}")
    print(f"c_fast_pf = {1e12 * c_fast:.4g}")
    print(f"c_b2_pf = {1e12 * c_b2:.4g}")
    print(f"c_base_pf = {1e12 * c_base:.4g}")
    print(f"branch_rms_mv = {1000 * np.sqrt(np.mean(branch_error ** 2)):.4g}")
    print(f"junction_rms_mv = {1000 * junction_rms:.4g}")
    print(f"string_rms_mv = {1000 * string_rms:.4g}")
    print(f"r_det_mohm = {detector.r_det / 1e6:.5g}")
    print(f"reverse_rms_mv = {1000 * reverse_rms:.4g}")
    print(f"reverse_metal_mohm = {1000 * reverse_metal:.4g}")
    print(f"reverse_series_rms_mv = {1000 * series_rms:.4g}")
    print(f"reverse_leak_model_na = {1e9 * reverse.leakage(sweeps.LEAKAGE_V, sweeps.LEAKAGE_TEMP):.4g}")
    print(f"reverse_leak_transistor_na = {1e9 * reverse_leakage:.4g}")
    for name, rms in law_rms.items():
        print(f"standby_{name}_rms_pct = {100 * rms:.4g}")
    for t, plot in zip(temps, split):
        parts = model.standby_parts(sweeps.LEAKAGE_V, t)
        for name, vector in SPLIT_VECTORS.items():
            print(f"standby_{name}_{label(t)}_na = {1e9 * parts[name]:.4g}")
            print(f"standby_{name}_transistors_{label(t)}_na = {1e9 * supply_at(plot, sweeps.LEAKAGE_V, vector):.4g}")
    sys.stdout.flush()

    # compiled model
    # the fast path is set from the drawn capacitances, not fitted
    card = fit.card(model, extra={"c_fast": c_fast})
    with open(os.path.join(folder, "katydid_card.spice"), "w") as stream:
        stream.write("* fitted by python/katydid/model_bench.py; generated\n" + card)
    with open(os.path.join(folder, "fit.json"), "w") as stream:
        json.dump(dict({key: float(value) for key, value in model.parameters().items()}, c_fast=c_fast), stream,
                  indent=1)
    model_iv, model_threshold, model_pulse, model_negative = model_decks(run, card, run_temps)

    # the compiled model's figures, each on its own, so that one it cannot give leaves the others
    # printed and the bench fails only once they are out
    missing = []

    def show(name, measure, digits=5):
        try:
            print(f"{name} = {measure():.{digits}g}")
        except (figures.MeasureError, fit.FitError) as error:
            missing.append(f"{name}: {error}")

    def compiled_threshold(sweep):
        return figures.threshold(sweep.scale, sweep["v(vdd)"], sweep["isupply"])

    # the model against the transistors at each temperature
    for t, sweep in zip(temps, model_threshold):
        name = label(t)
        pulse = model_pulse[run_temps.index(t)]
        show(f"vt_fit_{name}_v", lambda: compiled_threshold(sweep))
        print(f"vt_transistors_{name}_v = {thresholds[t]:.5g}")
        show(f"vt_error_{name}_pct", lambda: error_pct(compiled_threshold(sweep), thresholds[t]), 4)
        show(f"rail_model_{name}_v", lambda: rail_peak(pulse))
        print(f"rail_transistors_{name}_v = {rail_peak(pulses[t]):.5g}")
        show(f"rail_error_{name}_pct", lambda: error_pct(rail_peak(pulse), rail_peak(pulses[t])), 4)

    # standby current at 1.32 V, and the largest error over the operating range's supplies
    for t, sweep in zip(temps, model_threshold):
        name = label(t)
        plot = split[temps.index(t)]
        show(f"standby_model_{name}_na", lambda: 1e9 * supply_at(sweep, sweeps.LEAKAGE_V), 4)
        print(f"standby_transistors_{name}_na = {1e9 * supply_at(plot, sweeps.LEAKAGE_V):.4g}")
        show(f"standby_error_{name}_pct", lambda: standby_error(sweep, plot), 4)

    # the model against the transistors at the run's own temperature
    pulse = model_pulse[run_temps.index(temp)]
    nearest = min(temps, key=lambda t: abs(t - temp))
    show("rail_error_pct", lambda: error_pct(rail_peak(pulse), rail_peak(pulses[temp])), 4)
    show("rail_model_v", lambda: rail_peak(pulse))
    print(f"rail_transistors_v = {rail_peak(pulses[temp]):.5g}")
    show("standby_model_na", lambda: 1e9 * supply_at(model_threshold[run_temps.index(temp)], vdd), 4)
    print(f"standby_transistors_na = {1e9 * supply_at(trigger_plots[temps.index(nearest)], vdd):.4g}")
    show("neg_rail_model_v", lambda: rail_lowest(model_negative))
    print(f"neg_rail_transistor_v = {rail_lowest(negative):.5g}")
    show("neg_rail_error_pct", lambda: error_pct(rail_lowest(model_negative), rail_lowest(negative)), 4)

    # the compiled model against the fitted equations, the largest gap over the fit's temperatures,
    # with the equations on a grid fine enough that its own error stays under a millivolt
    # GATE from a 1 mV table of its exact solution: solving it afresh inside every step of the branch's
    # bisection took minutes once TAP had a law of its own
    gates = {t: fit.gate_table(detector, t, points=FINE_GATE_POINTS) for t in temps}
    risings = {}

    def rail_gap(t, pair):
        current, _ = branches[t]
        check = (current > 5e-3) & (current < 0.9)
        compiled = np.interp(current[check], *_rising(joined(pair, "isupply"), joined(pair, "v(vdd)")))
        curve = model.curve(t, gates[t], points=FINE_POINTS)
        return np.max(np.abs(compiled - model.rail(current[check], t, curve=curve)))

    def rising(t):
        if t not in risings:
            risings[t] = model.rising(t, curve=model.curve(t, gates[t], high=1e-3, points=FINE_POINTS))
        return risings[t]

    def threshold_gap(t, sweep):
        return abs(compiled_threshold(sweep) - model.threshold(t, rising=rising(t)))

    def standby_gap(t, sweep):
        return abs(supply_at(sweep, vdd) / float(model.supply(vdd, t, rising=rising(t))) - 1)

    show("compiled_rail_gap_mv", lambda: 1000 * max(rail_gap(t, pair) for t, pair in zip(temps, model_iv)), 4)
    show("compiled_threshold_gap_mv",
         lambda: 1000 * max(threshold_gap(t, sweep) for t, sweep in zip(temps, model_threshold)), 4)
    show("compiled_standby_gap_pct",
         lambda: 100 * max(standby_gap(t, sweep) for t, sweep in zip(temps, model_threshold)), 4)
    if missing:
        print("model bench: no figure for " + "; ".join(missing), file=sys.stderr)
        return 1
    return 0


def _rising(current, rail):
    """A DC sweep through 50 Ohm as rail against a strictly rising current."""
    order = np.argsort(current, kind="stable")
    current, rail = current[order], rail[order]
    keep = np.concatenate([[True], np.diff(current) > 0])
    return current[keep], rail[keep]


def run_main():
    try:
        return main()
    except (fit.FitError, figures.MeasureError, raw.RawError, sweeps.SimulationError, KeyError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
