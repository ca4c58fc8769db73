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


def supply_at(plot, level):
    rail = plot["v(vdd)"]
    index = int(np.argmin(np.abs(rail - level)))
    if abs(rail[index] - level) > 0.005:
        raise fit.FitError(f"the supply sweep has no point near {level} V")
    return plot["isupply"][index]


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


def iv_deck(instance, name, top, step):
    """The model's DC characteristic through 50 Ohm: 2 mV source steps to 4 V, then coarser to top."""
    return f"""
VSUP SUP 0 0
RSUP SUP VDD 50
CDEC VDD 0 100p
{instance}
.control
set appendwrite
save v(vdd) i(vsup)
dc VSUP 0 4 0.002
let isupply = -i(vsup)
write {name}.raw v(vdd) isupply
dc VSUP 4 {top} {step}
let isupply = -i(vsup)
write {name}.raw v(vdd) isupply
.endc
"""


def model_decks(run, card):
    """The compiled model in the macro's place: DC through 50 Ohm, the threshold sweep, both pulses."""
    instance = card + "NDUT VDD 0 katydid_card\n"
    iv = run.simulate("model_iv", "model DC characteristic through 50 Ohm", iv_deck(instance, "model_iv", 56, 0.02),
                      macro=False)
    threshold = run.simulate("model_threshold", "model supply swept directly", f"""
VSUP SUP 0 0
RSUP SUP VDD 1
CDEC VDD 0 100p
{instance}
.control
save v(vdd) i(vsup)
dc VSUP 0 4 0.001
let isupply = -i(vsup)
write model_threshold.raw v(vdd) isupply
.endc
""", macro=False)[-1]
    pulse = run.simulate("model_pulse", "0.5 A pulse on the model", sweeps.pulse_stimulus() + instance + """
.control
save v(vdd)
tran 0.1n 110n 0 0.2n
write model_pulse.raw v(vdd)
.endc
""", macro=False)[-1]
    negative_deck = sweeps.negative_stimulus() + instance + """
.control
save v(vdd)
tran 0.1n 110n 0 0.2n
write model_negative.raw v(vdd)
.endc
"""
    negative = run.simulate("model_negative", "negative pulse on the model", negative_deck, macro=False)[-1]
    return iv, threshold, pulse, negative


def main():
    folder = os.environ["SIGNOFF_DIR"]
    temp = float(os.environ["SIGNOFF_TEMP"])
    run = sweeps.Run(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.getcwd())

    # transistor sweeps
    detector_plots = sweeps.detector(run)
    iv_plots = sweeps.macro_iv(run)
    driven = sweeps.driven_iv(run)
    trigger_plots = sweeps.trigger(run)
    pulse = sweeps.pulse(run)
    reverse_plots = sweeps.reverse(run)
    negative = sweeps.negative_pulse(run)

    # detector law and reverse diode
    detector, string_rms = detector_fit(detector_plots)
    reverse, reverse_rms, reverse_leakage, reverse_metal, series_rms = reverse_fit(reverse_plots, temp)

    # clamp branches
    rail = joined(iv_plots, "v(vdd)")
    clamp_current = joined(iv_plots, "iclamp")
    is_arr, nf_arr = fit.fit_junction(joined(iv_plots, "v(xdut.xarray.b2)"), clamp_current, temp)
    branch_current, branch_rail = conducting_branch(rail, clamp_current)
    thresholds = {t: figures.threshold(plot.scale, plot["v(vdd)"], plot["iclamp"])
                  for t, plot in zip(sweeps.TRIGGER_TEMPS, trigger_plots)}
    driven_branch = conducting_branch(driven["v(vdd)"], driven["isupply"], low=DRIVEN_FROM)
    standby = {t: standby_points(plot, thresholds[t]) for t, plot in zip(sweeps.TRIGGER_TEMPS, trigger_plots)}
    trigger_peak = figures.window_max(pulse.scale, pulse["itrigger"], 0.0, sweeps.PULSE_END)
    model, result = fit.fit_clamp(detector, (branch_current, branch_rail), driven_branch, temp, thresholds, standby,
                                  is_arr, nf_arr, trigger_peak, reverse)

    # compiled model
    card = fit.card(model)
    with open(os.path.join(folder, "katydid_card.spice"), "w") as stream:
        stream.write("* fitted by python/katydid/model_bench.py; generated\n" + card)
    with open(os.path.join(folder, "fit.json"), "w") as stream:
        json.dump({key: float(value) for key, value in model.parameters().items()}, stream, indent=1)
    model_iv, model_threshold, model_pulse, model_negative = model_decks(run, card)

    # the compiled model against the fitted equations, printed as figures with the others, so that
    # a slip in the model file still leaves every figure to judge
    model_rail = joined(model_iv, "v(vdd)")
    model_current = joined(model_iv, "isupply")
    check = (branch_current > 5e-3) & (branch_current < 0.9)
    compiled = np.interp(branch_current[check], *_rising(model_current, model_rail))
    rail_gap = float(np.max(np.abs(compiled - model.rail(branch_current[check], temp))))
    vt_fit = figures.threshold(model_threshold.scale, model_threshold["v(vdd)"], model_threshold["isupply"])
    threshold_gap = abs(vt_fit - model.threshold(temp))
    vdd = float(os.environ["SIGNOFF_VDD"])
    standby_compiled = supply_at(model_threshold, vdd)
    standby_gap = abs(standby_compiled / float(model.supply(vdd, temp)) - 1)
    nearest = min(sweeps.TRIGGER_TEMPS, key=lambda t: abs(t - temp))
    standby_transistors = supply_at(trigger_plots[sweeps.TRIGGER_TEMPS.index(nearest)], vdd)

    # figures
    transistor_rail = rail_peak(pulse)
    model_peak = rail_peak(model_pulse)
    branch_error = result.fun[:len(branch_current)]
    negative_transistors = rail_lowest(negative)
    negative_model = rail_lowest(model_negative)
    print(f"rail_error_pct = {100 * abs(model_peak - transistor_rail) / transistor_rail:.4g}")
    print(f"vt_fit_v = {vt_fit:.5g}")
    print(f"rail_model_v = {model_peak:.5g}")
    print(f"rail_transistors_v = {transistor_rail:.5g}")
    print(f"vt_transistors_v = {thresholds[min(thresholds, key=lambda t: abs(t - temp))]:.5g}")
    print(f"standby_model_na = {1e9 * standby_compiled:.4g}")
    print(f"standby_transistors_na = {1e9 * standby_transistors:.4g}")
    print(f"trigger_peak_ma = {1000 * trigger_peak:.4g}")
    print(f"branch_rms_mv = {1000 * np.sqrt(np.mean(branch_error ** 2)):.4g}")
    print(f"string_rms_mv = {1000 * string_rms:.4g}")
    print(f"r_det_mohm = {detector.r_det / 1e6:.5g}")
    print(f"neg_rail_model_v = {negative_model:.5g}")
    print(f"neg_rail_transistor_v = {negative_transistors:.5g}")
    print(f"neg_rail_error_pct = {100 * abs(negative_model - negative_transistors) / abs(negative_transistors):.4g}")
    print(f"reverse_rms_mv = {1000 * reverse_rms:.4g}")
    print(f"reverse_metal_mohm = {1000 * reverse_metal:.4g}")
    print(f"reverse_series_rms_mv = {1000 * series_rms:.4g}")
    print(f"reverse_leak_model_na = {1e9 * reverse.leakage(sweeps.LEAKAGE_V, sweeps.LEAKAGE_TEMP):.4g}")
    print(f"reverse_leak_transistor_na = {1e9 * reverse_leakage:.4g}")
    print(f"compiled_rail_gap_mv = {1000 * rail_gap:.4g}")
    print(f"compiled_threshold_gap_mv = {1000 * threshold_gap:.4g}")
    print(f"compiled_standby_gap_pct = {100 * standby_gap:.4g}")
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
