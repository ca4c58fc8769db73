import numpy as np
import pytest

import make_cases
from katydid import fit, model_bench, raw, sweeps

DETECTOR = fit.Detector(r_det=3.0e6, tc1_det=-2.3e-3, tc2_det=2.1e-6, is_str=1.7e-17, nf_str=1.04, eg_str=1.01)

# the gates' tunnelling and a clamp close to those fitted at the slow corner and 27 C
GATED = fit.Detector(**{**DETECTOR.__dict__, "i_gox": 1.6e-9, "v_gox": 0.31})
CLAMP = fit.Clamp(vtp=0.62, tc_vtp=1.6e-4, k_trig=1.0, s_trig=0.039, i_trig_max=7.3e-3, i_keep=7.5e-7, is_arr=8.5e-6,
                  nf_arr=4.23, beta=5.06, ise=3.5e-20, ikf=0.77, r_b=88.0, a_av=1.48e4, b_av=26.0, r_on=1.21,
                  i_heat=9.4, t_fit=27.0)


def detector_file(tmp_path, falling=False):
    path = str(tmp_path / ("falling" if falling else "rising") / "detector.raw")
    make_cases.write_detector(path, DETECTOR, sweeps.DETECTOR_TEMPS, sweeps.RDET_VOLTAGE, falling)
    return path


# detector law

def test_detector_fit_returns_known_parameters(tmp_path):
    fitted, rms = model_bench.detector_fit(raw.read(detector_file(tmp_path)))
    assert rms < 1e-4
    assert fitted.r_det == pytest.approx(DETECTOR.r_det, rel=1e-6)
    assert fitted.tc1_det == pytest.approx(DETECTOR.tc1_det, rel=1e-4)
    assert fitted.tc2_det == pytest.approx(DETECTOR.tc2_det, rel=1e-3)
    assert fitted.is_str == pytest.approx(DETECTOR.is_str, rel=0.05)
    assert fitted.nf_str == pytest.approx(DETECTOR.nf_str, rel=0.005)
    assert fitted.eg_str == pytest.approx(DETECTOR.eg_str, abs=0.01)


def test_detector_fit_is_the_same_in_both_sweep_orders(tmp_path):
    rising, _ = model_bench.detector_fit(raw.read(detector_file(tmp_path)))
    falling, _ = model_bench.detector_fit(raw.read(detector_file(tmp_path, falling=True)))
    for name in ("r_det", "tc1_det", "is_str", "nf_str", "eg_str"):
        assert getattr(falling, name) == pytest.approx(getattr(rising, name), rel=1e-6)


def test_threshold_law_moves_with_r_det():
    slow = DETECTOR.threshold_law(0.45, 27)
    small = fit.Detector(**{**DETECTOR.__dict__, "r_det": DETECTOR.r_det / 1000}).threshold_law(0.45, 27)
    assert small - slow > 0.4


def test_truncated_detector_file_fails(tmp_path):
    path = detector_file(tmp_path)
    with open(path) as stream:
        text = stream.read()
    with open(path, "w") as stream:
        stream.write(text[: len(text) * 2 // 3])
    with pytest.raises(raw.RawError):
        model_bench.detector_fit(raw.read(path))


def test_garbled_detector_file_fails(tmp_path):
    path = detector_file(tmp_path)
    with open(path) as stream:
        lines = stream.read().splitlines()
    lines[lines.index("Values:") + 10] = "\t2.4x0e-07"
    with open(path, "w") as stream:
        stream.write("\n".join(lines) + "\n")
    with pytest.raises(raw.RawError):
        model_bench.detector_fit(raw.read(path))


def test_string_fit_refuses_an_empty_range():
    currents = np.full(20, 1.0)
    with pytest.raises(fit.FitError):
        fit.fit_string(np.full(20, 27.0), currents, np.linspace(2, 3, 20), 3e6, 0.0, 0.0)


# clamp

LEAKAGE = dict(i_leak=2.0e-9, ea_leak=0.4)

# the synthetic trigger's largest current during a discharge, below what it can give
TRIGGER_PEAK = 5e-3


def standby_curve(model, temp):
    """16 rails from 0.8 V to 0.2 V below the synthetic threshold, and the supply there, as the bench takes them."""
    rails = np.linspace(0.8, model.threshold(temp) - 0.2, 16)
    return rails, model.supply(rails, temp)


def synthetic_clamp():
    model = fit.Model(GATED, CLAMP, **LEAKAGE)
    branch_current = np.geomspace(2e-3, 0.8, 60)
    driven_current = np.geomspace(1e-2, 0.4, 60)
    branch = (branch_current, model.rail(branch_current, 27.0))
    driven = (driven_current, model.rail(driven_current, 27.0, fit.held_gate))
    thresholds = {temp: model.threshold(temp) for temp in sweeps.TRIGGER_TEMPS}
    standby = {temp: standby_curve(model, temp) for temp in sweeps.TRIGGER_TEMPS}
    return branch, driven, thresholds, standby


@pytest.fixture(scope="module")
def clamp_fit():
    branch, driven, thresholds, standby = synthetic_clamp()
    fitted, _ = fit.fit_clamp(DETECTOR, branch, driven, 27.0, thresholds, standby, CLAMP.is_arr, CLAMP.nf_arr,
                              TRIGGER_PEAK)
    return fitted, branch, driven, thresholds, standby


def test_clamp_fit_gives_back_the_curves(clamp_fit):
    fitted, branch, driven, thresholds, standby = clamp_fit
    assert np.max(np.abs(fitted.rail(branch[0], 27.0) - branch[1])) < 0.015
    assert np.max(np.abs(fitted.rail(driven[0], 27.0, fit.held_gate) - driven[1])) < 0.015
    for temp, threshold in thresholds.items():
        assert fitted.threshold(temp) == pytest.approx(threshold, abs=0.01)


def test_clamp_fit_gives_back_the_standby_current(clamp_fit):
    fitted, _, _, _, standby = clamp_fit
    for temp, (rails, currents) in standby.items():
        assert np.max(np.abs(np.log(fitted.supply(rails, temp) / currents))) < np.log(1.25)


def test_clamp_fit_gives_back_the_series_resistance_and_the_trigger(clamp_fit):
    fitted = clamp_fit[0]
    # the series resistance shares the drop with self-heating and high injection, so it comes back
    # only within 40 %, which still tells a factor of 2
    assert fitted.clamp.r_on == pytest.approx(CLAMP.r_on, rel=0.4)
    assert fitted.clamp.vtp == pytest.approx(CLAMP.vtp, abs=0.05)


def test_clamp_fit_gives_back_the_leakage(clamp_fit):
    fitted = clamp_fit[0]
    assert fitted.i_leak == pytest.approx(LEAKAGE["i_leak"], rel=0.3)
    assert fitted.leakage(1.32, 125.0) == pytest.approx(fit.Model(GATED, CLAMP, **LEAKAGE).leakage(1.32, 125.0),
                                                        rel=0.3)


def test_clamp_fit_gives_back_the_gate_tunnelling(clamp_fit):
    fitted = clamp_fit[0]
    assert fitted.detector.gate_leakage(1.32) == pytest.approx(GATED.gate_leakage(1.32), rel=0.3)


def test_clamp_fit_is_the_same_in_both_orders(clamp_fit):
    fitted, branch, driven, thresholds, standby = clamp_fit
    reverse = tuple(vector[::-1] for vector in branch)
    backward = {temp: tuple(vector[::-1] for vector in points) for temp, points in standby.items()}
    again, _ = fit.fit_clamp(DETECTOR, reverse, tuple(v[::-1] for v in driven), 27.0, thresholds, backward,
                             CLAMP.is_arr, CLAMP.nf_arr, TRIGGER_PEAK)
    for name in fit.CLAMP_FITTED:
        assert getattr(again.clamp, name) == pytest.approx(getattr(fitted.clamp, name), rel=1e-6)
    for name in ("i_leak", "ea_leak"):
        assert getattr(again, name) == pytest.approx(getattr(fitted, name), rel=1e-6)


def test_standby_of_a_hundredfold_trigger_is_caught(clamp_fit):
    fitted, _, _, _, standby = clamp_fit
    loose = fit.Model(fitted.detector, fit.Clamp(**{**fitted.clamp.__dict__, "s_trig": 4 * fitted.clamp.s_trig}),
                      fitted.i_leak, fitted.ea_leak)
    rails, currents = standby[125]
    assert np.max(np.abs(np.log(loose.supply(rails, 125) / currents))) > np.log(2)


def test_clamp_fit_refuses_a_trigger_that_gave_no_current():
    branch, driven, thresholds, standby = synthetic_clamp()
    with pytest.raises(fit.FitError):
        fit.fit_clamp(DETECTOR, branch, driven, 27.0, thresholds, standby, CLAMP.is_arr, CLAMP.nf_arr, 0.0)


def test_clamp_fit_refuses_standby_at_other_temperatures():
    branch, driven, thresholds, standby = synthetic_clamp()
    del standby[125]
    with pytest.raises(fit.FitError):
        fit.fit_clamp(DETECTOR, branch, driven, 27.0, thresholds, standby, CLAMP.is_arr, CLAMP.nf_arr,
                              TRIGGER_PEAK)


def test_clamp_rail_of_a_doubled_series_resistance_is_caught(clamp_fit):
    fitted, branch, _, _, _ = clamp_fit
    doubled = fit.Model(fitted.detector, fit.Clamp(**{**fitted.clamp.__dict__, "r_on": 2 * fitted.clamp.r_on}))
    assert np.max(np.abs(doubled.rail(branch[0], 27.0) - branch[1])) > 0.1


# junction and leakage

def test_junction_fit_returns_known_law():
    temp = 27.0
    base = np.linspace(0.4, 1.0, 200)
    current = 8e-6 * np.exp(base / (4.1 * fit.thermal_voltage(temp)))
    is_arr, nf_arr = fit.fit_junction(base[::-1], current[::-1], temp)
    assert is_arr == pytest.approx(8e-6, rel=1e-6)
    assert nf_arr == pytest.approx(4.1, rel=1e-6)


def test_leakage_fit_returns_known_law():
    model = fit.Model(DETECTOR, CLAMP, i_leak=2.5e-9, ea_leak=0.45)
    temps = np.array([-40.0, 27.0, 125.0])
    rails = np.full(3, 1.2)
    gates = DETECTOR.gate(rails, temps)
    standby = (rails - gates) / DETECTOR.resistance(temps) + model.leakage(rails, temps)
    i_leak, ea_leak = fit.fit_leakage(temps, rails, standby, DETECTOR)
    assert i_leak == pytest.approx(2.5e-9, rel=1e-4)
    assert ea_leak == pytest.approx(0.45, rel=1e-4)


def test_leakage_fit_refuses_a_string_that_draws_more():
    temps = np.array([-40.0, 27.0, 125.0])
    with pytest.raises(fit.FitError):
        fit.fit_leakage(temps, np.full(3, 2.6), np.full(3, 1e-12), DETECTOR)


def test_card_names_every_parameter():
    text = fit.card(fit.Model(DETECTOR, CLAMP))
    assert text.startswith(".model katydid_card katydid")
    for name in list(fit.names()) + ["i_leak", "ea_leak"]:
        assert f" {name}=" in text


def test_every_card_parameter_is_a_parameter_of_the_verilog_a_model():
    import os
    import re
    path = os.path.join(os.path.dirname(__file__), "..", "model", "katydid.va")
    with open(path) as stream:
        declared = set(re.findall(r"^\s*parameter\s+(?:real|integer)\s+(\w+)", stream.read(), re.M))
    assert set(fit.names()) | {"i_leak", "ea_leak"} <= declared


# reverse diode

REVERSE = fit.Reverse(is_rev=4.0e-14, n_rev=1.02, r_rev=0.04)


def forward_curve(diode, temp):
    """The diode's forward drop through 1 Ohm, as the bench sweeps it: 2 mV source steps to 2 V."""
    source = np.arange(0.0, 2.0001, 0.002)
    currents = fit.bisect(lambda current: current + diode.voltage(current, temp) - source,
                          np.zeros_like(source), source)
    return source - currents, currents


@pytest.mark.parametrize("temp", [-40.0, 27.0, 125.0])
def test_reverse_fit_returns_known_diode(temp):
    voltages, currents = forward_curve(REVERSE, temp)
    fitted, rms = fit.fit_reverse(voltages, currents, temp)
    assert rms < 1e-4
    assert fitted.is_rev == pytest.approx(REVERSE.is_rev, rel=0.05)
    assert fitted.n_rev == pytest.approx(REVERSE.n_rev, rel=2e-3)
    assert fitted.r_rev == pytest.approx(REVERSE.r_rev, rel=0.05)


def test_reverse_fit_is_the_same_in_both_orders():
    voltages, currents = forward_curve(REVERSE, 27.0)
    rising, _ = fit.fit_reverse(voltages, currents, 27.0)
    falling, _ = fit.fit_reverse(voltages[::-1], currents[::-1], 27.0)
    for name in ("is_rev", "n_rev", "r_rev"):
        assert getattr(falling, name) == pytest.approx(getattr(rising, name), rel=1e-9)


def test_reverse_leakage_follows_the_junction_law():
    # a reverse-biased junction draws its saturation current, which the gap law raises a
    # thousandfold or more from 27 to 125 C
    cold = REVERSE.leakage(1.32, 27.0)
    hot = REVERSE.leakage(1.32, 125.0)
    assert cold == pytest.approx(REVERSE.is_rev, rel=1e-9)
    assert hot == pytest.approx(REVERSE.saturation(125.0), rel=1e-9)
    assert hot / cold > 1e3


def test_reverse_diode_of_doubled_resistance_is_caught():
    voltages, currents = forward_curve(REVERSE, 27.0)
    doubled = fit.Reverse(**{**REVERSE.__dict__, "r_rev": 2 * REVERSE.r_rev})
    assert np.max(np.abs(doubled.voltage(currents, 27.0) - voltages)) > 0.02


def test_reverse_fit_refuses_a_truncated_sweep():
    voltages, currents = forward_curve(REVERSE, 27.0)
    short = currents < 0.05
    with pytest.raises(fit.FitError):
        fit.fit_reverse(voltages[short], currents[short], 27.0)


def test_reverse_fit_refuses_a_garbled_point():
    voltages, currents = forward_curve(REVERSE, 27.0)
    voltages[600] = np.nan
    with pytest.raises(fit.FitError):
        fit.fit_reverse(voltages, currents, 27.0)


def test_reverse_fit_refuses_unequal_vectors():
    voltages, currents = forward_curve(REVERSE, 27.0)
    with pytest.raises(fit.FitError):
        fit.fit_reverse(voltages[:-1], currents, 27.0)


# metal in series with the reverse diode

def test_series_fit_returns_the_added_metal():
    macro = fit.Reverse(**{**REVERSE.__dict__, "r_rev": REVERSE.r_rev + 0.15})
    voltages, currents = forward_curve(macro, 27.0)
    fitted, rms = fit.fit_series(REVERSE, voltages, currents, 27.0)
    assert rms < 1e-4
    assert fitted.r_rev == pytest.approx(REVERSE.r_rev + 0.15, rel=1e-3)
    assert (fitted.is_rev, fitted.n_rev) == (REVERSE.is_rev, REVERSE.n_rev)


def test_series_fit_is_the_same_in_both_orders():
    macro = fit.Reverse(**{**REVERSE.__dict__, "r_rev": REVERSE.r_rev + 0.15})
    voltages, currents = forward_curve(macro, 27.0)
    rising, _ = fit.fit_series(REVERSE, voltages, currents, 27.0)
    falling, _ = fit.fit_series(REVERSE, voltages[::-1], currents[::-1], 27.0)
    assert falling.r_rev == pytest.approx(rising.r_rev, rel=1e-9)


def test_series_fit_of_a_short_sweep_fails():
    voltages, currents = forward_curve(REVERSE, 27.0)
    short = currents < 0.1
    with pytest.raises(fit.FitError, match="short of"):
        fit.fit_series(REVERSE, voltages[short], currents[short], 27.0)


def test_series_fit_below_the_leaf_fails():
    voltages, currents = forward_curve(REVERSE, 27.0)
    with pytest.raises(fit.FitError, match="drops less"):
        fit.fit_series(REVERSE, voltages - 0.05 * currents, currents, 27.0)
