import numpy as np
import pytest

import make_cases
from katydid import fit, model_bench, raw, sweeps

DETECTOR = fit.Detector(r_det=3.0e6, tc1_det=-2.3e-3, tc2_det=2.1e-6, is_str=1.7e-17, nf_str=1.04, eg_str=1.01)

# the gates' tunnelling and a clamp close to those fitted at the slow corner and 27 C
GATED = fit.Detector(**{**DETECTOR.__dict__, "i_gox": 1.6e-9, "v_gox": 0.31, "g_gate": 3.3e-12})
CLAMP = fit.Clamp(vtp=0.62, tc_vtp=1.6e-4, k_trig=1.0, s_trig=0.039, i_trig_max=7.3e-3, i_keep=7.5e-7, is_arr=8.5e-6,
                  nf_arr=4.23, beta=5.06, ise=3.5e-20, ikf=0.77, r_b=88.0, a_av=1.48e4, b_av=26.0, r_on=1.21,
                  i_heat=9.4, t_fit=27.0, eg_arr=1.2, xti_arr=-2.0, tc_bav=-1.0e-3, tc_ron=2.2e-3, tc2_vtp=1.0e-5)
JUNCTION = {name: getattr(CLAMP, name) for name in ("is_arr", "nf_arr", "eg_arr", "xti_arr")}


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

# standby laws close to those fitted at the typical corner
LEAKAGE = fit.Leakage(i_mp=1.0e-12, ea_mp=0.57, n_mp=2.0, i_cs=2.0e-12, ea_cs=0.92, g_cs=6.3e-11)

# the synthetic trigger's largest current during a discharge, below what it can give
TRIGGER_PEAK = 5e-3


def standby_curve(model, temp):
    """16 rails from 0.8 V to 0.2 V below the synthetic threshold, and the supply there, as the bench takes them."""
    rails = np.linspace(0.8, model.threshold(temp) - 0.2, 16)
    return rails, model.supply(rails, temp)


def synthetic_clamp():
    model = fit.Model(GATED, CLAMP, LEAKAGE)
    branch_current = np.geomspace(2e-3, 0.8, 60)
    driven_current = np.geomspace(1e-2, 0.4, 60)
    branch = {temp: (branch_current, model.rail(branch_current, temp)) for temp in sweeps.FIT_TEMPS}
    driven = {temp: (driven_current, model.rail(driven_current, temp, fit.held_gate)) for temp in sweeps.FIT_TEMPS}
    thresholds = {temp: model.threshold(temp) for temp in sweeps.FIT_TEMPS}
    standby = {temp: standby_curve(model, temp) for temp in sweeps.FIT_TEMPS}
    return branch, driven, thresholds, standby


def reversed_points(points):
    """The same points with each sweep backwards and the temperatures in the other order."""
    return {temp: tuple(vector[::-1] for vector in points[temp]) for temp in sorted(points, reverse=True)}


@pytest.fixture(scope="module")
def clamp_fit():
    branch, driven, thresholds, standby = synthetic_clamp()
    fitted, _ = fit.fit_clamp(GATED, branch, driven, thresholds, standby, JUNCTION, TRIGGER_PEAK, leakage=LEAKAGE)
    return fitted, branch, driven, thresholds, standby


def test_clamp_fit_gives_back_the_curves(clamp_fit):
    fitted, branch, driven, thresholds, standby = clamp_fit
    for temp in sweeps.FIT_TEMPS:
        current, rail = branch[temp]
        assert np.max(np.abs(fitted.rail(current, temp) - rail)) < 0.015
        # at 27 C the driven branch's first point sits on the knee where the array takes over from
        # the trigger, 0.1 V below the next one, and the fit places that knee within about 30 mV
        current, rail = driven[temp]
        error = np.abs(fitted.rail(current, temp, fit.held_gate) - rail)
        assert error[0] < 0.03
        assert np.max(error[1:]) < 0.015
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


def test_clamp_fit_gives_back_the_rail_over_temperature(clamp_fit):
    fitted = clamp_fit[0]
    truth = fit.Model(GATED, CLAMP, LEAKAGE)
    for temp in sweeps.FIT_TEMPS + [0, 75]:
        assert fitted.rail(0.5, temp, fit.held_gate) == pytest.approx(truth.rail(0.5, temp, fit.held_gate), abs=0.015)


def test_clamp_fit_gives_back_the_avalanche_drift(clamp_fit):
    # the drift of the critical voltage sets the holding rail's and comes back within a fifth
    assert clamp_fit[0].clamp.tc_bav == pytest.approx(CLAMP.tc_bav, rel=0.2)


def test_clamp_fit_is_the_same_in_both_orders(clamp_fit):
    fitted, branch, driven, thresholds, standby = clamp_fit
    again, _ = fit.fit_clamp(GATED, reversed_points(branch), reversed_points(driven),
                             dict(sorted(thresholds.items(), reverse=True)), reversed_points(standby), JUNCTION,
                             TRIGGER_PEAK, leakage=LEAKAGE)
    for name in fit.CLAMP_FITTED:
        assert getattr(again.clamp, name) == pytest.approx(getattr(fitted.clamp, name), rel=1e-6)


def test_standby_of_a_hundredfold_trigger_is_caught(clamp_fit):
    fitted, _, _, _, standby = clamp_fit
    loose = fit.Model(fitted.detector, fit.Clamp(**{**fitted.clamp.__dict__, "s_trig": 4 * fitted.clamp.s_trig}),
                      fitted.leakage)
    rails, currents = standby[125]
    assert np.max(np.abs(np.log(loose.supply(rails, 125) / currents))) > np.log(2)


def test_clamp_fit_refuses_a_trigger_that_gave_no_current():
    branch, driven, thresholds, standby = synthetic_clamp()
    with pytest.raises(fit.FitError):
        fit.fit_clamp(DETECTOR, branch, driven, thresholds, standby, JUNCTION, 0.0)


def test_clamp_fit_refuses_standby_at_other_temperatures():
    branch, driven, thresholds, standby = synthetic_clamp()
    del standby[125]
    with pytest.raises(fit.FitError):
        fit.fit_clamp(DETECTOR, branch, driven, thresholds, standby, JUNCTION, TRIGGER_PEAK)


def test_clamp_fit_refuses_a_branch_at_one_temperature():
    branch, driven, thresholds, standby = synthetic_clamp()
    with pytest.raises(fit.FitError, match="two temperatures"):
        fit.fit_clamp(DETECTOR, {27: branch[27]}, {27: driven[27]}, thresholds, standby, JUNCTION, TRIGGER_PEAK)


def test_clamp_fit_refuses_a_driven_branch_missing_a_temperature():
    branch, driven, thresholds, standby = synthetic_clamp()
    del driven[-40]
    with pytest.raises(fit.FitError, match="both branches"):
        fit.fit_clamp(DETECTOR, branch, driven, thresholds, standby, JUNCTION, TRIGGER_PEAK)


def test_clamp_fit_refuses_a_short_branch():
    branch, driven, thresholds, standby = synthetic_clamp()
    current, rail = branch[125]
    branch[125] = (current[:8], rail[:8])
    with pytest.raises(fit.FitError, match="fewer than 10 points"):
        fit.fit_clamp(DETECTOR, branch, driven, thresholds, standby, JUNCTION, TRIGGER_PEAK)


def test_clamp_rail_of_a_doubled_series_resistance_is_caught(clamp_fit):
    fitted, branch, _, _, _ = clamp_fit
    doubled = fit.Model(fitted.detector, fit.Clamp(**{**fitted.clamp.__dict__, "r_on": 2 * fitted.clamp.r_on}))
    assert np.max(np.abs(doubled.rail(branch[27][0], 27.0) - branch[27][1])) > 0.1


def test_clamp_rail_without_its_temperature_laws_is_caught(clamp_fit):
    fitted, branch, _, _, _ = clamp_fit
    flat = fit.Model(fitted.detector, fit.Clamp(**{**fitted.clamp.__dict__, "tc_bav": 0.0, "tc_ron": 0.0}))
    assert np.max(np.abs(flat.rail(branch[-40][0], -40.0) - branch[-40][1])) > 0.05


# temperature laws of the conducting branch

def test_branch_laws_hold_their_values_at_27_c():
    assert CLAMP.saturation(27.0) == pytest.approx(CLAMP.is_arr, rel=1e-12)
    assert CLAMP.avalanche_voltage(27.0) == pytest.approx(CLAMP.b_av, rel=1e-12)
    assert CLAMP.on_resistance(27.0) == pytest.approx(CLAMP.r_on, rel=1e-12)
    assert CLAMP.trigger_threshold(27.0) == pytest.approx(CLAMP.vtp, rel=1e-12)


def test_branch_laws_follow_their_coefficients():
    assert CLAMP.avalanche_voltage(127.0) == pytest.approx(CLAMP.b_av * (1 + 100 * CLAMP.tc_bav), rel=1e-12)
    assert CLAMP.on_resistance(-73.0) == pytest.approx(CLAMP.r_on * (1 - 100 * CLAMP.tc_ron), rel=1e-12)
    assert CLAMP.trigger_threshold(127.0) == pytest.approx(CLAMP.vtp + 100 * CLAMP.tc_vtp + 1e4 * CLAMP.tc2_vtp,
                                                           rel=1e-12)
    ratio = (125.0 + fit.KELVIN) / (27.0 + fit.KELVIN)
    expected = (CLAMP.is_arr * ratio ** (CLAMP.xti_arr / CLAMP.nf_arr)
                * np.exp((ratio - 1) * CLAMP.eg_arr / (CLAMP.nf_arr * fit.thermal_voltage(125.0))))
    assert CLAMP.saturation(125.0) == pytest.approx(expected, rel=1e-12)


# array junction

def junction_sweeps(temps=sweeps.FIT_TEMPS):
    """B2 and the clamp current of a known junction law at each temperature, 0.1 to 20 mA."""
    sweeps_by_temp = {}
    for temp in temps:
        current = np.geomspace(1e-4, 2e-2, 50)
        base = CLAMP.nf_arr * fit.thermal_voltage(temp) * np.log(current / CLAMP.saturation(temp))
        sweeps_by_temp[temp] = (base, current)
    return sweeps_by_temp


def test_junction_fit_returns_known_law():
    law, rms = fit.fit_junction(junction_sweeps())
    assert rms < 1e-9
    for name, value in JUNCTION.items():
        assert law[name] == pytest.approx(value, rel=1e-6)


def test_junction_fit_is_the_same_in_both_orders():
    forward, _ = fit.fit_junction(junction_sweeps())
    backward, _ = fit.fit_junction(reversed_points(junction_sweeps()))
    for name in JUNCTION:
        assert backward[name] == pytest.approx(forward[name], rel=1e-9)


def test_junction_fit_needs_three_temperatures():
    with pytest.raises(fit.FitError, match="three temperatures"):
        fit.fit_junction(junction_sweeps([-40, 125]))


def test_junction_fit_refuses_a_short_sweep():
    short = junction_sweeps()
    base, current = short[-40]
    short[-40] = (base[:4], current[:4])
    with pytest.raises(fit.FitError, match="fewer than 5 points"):
        fit.fit_junction(short)


def test_junction_fit_refuses_a_garbled_point():
    garbled = junction_sweeps()
    garbled[27][0][10] = np.nan
    with pytest.raises(fit.FitError):
        fit.fit_junction(garbled)


def test_card_names_every_parameter():
    text = fit.card(fit.Model(DETECTOR, CLAMP))
    assert text.startswith(".model katydid_card katydid")
    for name in fit.names():
        assert f" {name}=" in text


def test_every_card_parameter_is_a_parameter_of_the_verilog_a_model():
    import os
    import re
    path = os.path.join(os.path.dirname(__file__), "..", "model", "katydid.va")
    with open(path) as stream:
        declared = set(re.findall(r"^\s*parameter\s+(?:real|integer)\s+(\w+)", stream.read(), re.M))
    assert set(fit.names()) <= declared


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


# standby laws

# gate loads and a diode gap close to those fitted at the typical corner
LOADED = fit.Detector(**{**DETECTOR.__dict__, "i_gox": 8.0e-13, "v_gox": 0.066, "g_gate": 2.8e-12, "i_cs_str": 8.0e-13,
                         "ea_cs_str": 0.6, "i_gtap": 2.0e-10, "ea_gtap": 0.1, "p_gtap": 2.8})
LEAKY = fit.Reverse(**{**REVERSE.__dict__, "eg_rev": 1.10, "g_rev": 2.0e-12})
STANDBY_TRUTH = fit.Model(LOADED, CLAMP, LEAKAGE, LEAKY)


def split(model=STANDBY_TRUTH):
    """Each part's standby current from 0.8 to 1.32 V at -40, 27 and 125 C, as the bench takes them."""
    grid = np.round(np.arange(0.8, 1.32001, 0.01), 6)
    rails = np.tile(grid, len(sweeps.FIT_TEMPS))
    temps = np.repeat(np.array(sweeps.FIT_TEMPS, dtype=float), len(grid))
    return temps, rails, model.standby_parts(rails, temps)


def standby_file(tmp_path, falling=False):
    path = str(tmp_path / ("falling" if falling else "rising") / "standby.raw")
    make_cases.write_standby(path, STANDBY_TRUTH, sweeps.FIT_TEMPS, falling)
    return path


@pytest.fixture(scope="module")
def standby_laws():
    return fit.fit_standby_laws(DETECTOR, REVERSE, *split())


def test_activation_is_one_at_27_c_and_follows_its_energy():
    assert fit.activation(0.9, 27.0) == pytest.approx(1.0, rel=1e-12)
    ratio = (125.0 + fit.KELVIN) / (27.0 + fit.KELVIN)
    assert fit.activation(0.9, 125.0) == pytest.approx(np.exp(0.9 / fit.thermal_voltage(125.0) * (ratio - 1)),
                                                       rel=1e-12)
    assert fit.activation(0.9, -40.0) < 1e-4 < 1e3 < fit.activation(0.9, 125.0)


def test_standby_laws_return_known_parameters(standby_laws):
    detector, leakage, reverse, rms = standby_laws
    assert max(rms.values()) < 1e-4
    for name in ("i_gox", "v_gox", "g_gate", "i_cs_str", "i_gtap", "p_gtap"):
        assert getattr(detector, name) == pytest.approx(getattr(LOADED, name), rel=0.02)
    for name in ("ea_cs_str", "ea_gtap"):
        assert getattr(detector, name) == pytest.approx(getattr(LOADED, name), abs=0.005)
    for name in ("i_mp", "n_mp", "i_cs", "g_cs"):
        assert getattr(leakage, name) == pytest.approx(getattr(LEAKAGE, name), rel=0.02)
    for name in ("ea_mp", "ea_cs"):
        assert getattr(leakage, name) == pytest.approx(getattr(LEAKAGE, name), abs=0.005)
    assert reverse.eg_rev == pytest.approx(LEAKY.eg_rev, abs=0.005)
    assert reverse.g_rev == pytest.approx(LEAKY.g_rev, rel=0.02)
    # the forward law is held
    assert (reverse.is_rev, reverse.n_rev, reverse.r_rev) == (REVERSE.is_rev, REVERSE.n_rev, REVERSE.r_rev)


def test_standby_laws_give_back_each_part(standby_laws):
    detector, leakage, reverse, _ = standby_laws
    fitted = fit.Model(detector, CLAMP, leakage, reverse)
    for temp in sweeps.FIT_TEMPS:
        truth = STANDBY_TRUTH.standby_parts(np.array([1.08, 1.2, 1.32]), temp)
        for name, currents in fitted.standby_parts(np.array([1.08, 1.2, 1.32]), temp).items():
            assert currents == pytest.approx(truth[name], rel=0.01)


def test_standby_laws_are_the_same_in_both_orders(standby_laws):
    temps, rails, parts = split()
    backward = fit.fit_standby_laws(DETECTOR, REVERSE, temps[::-1], rails[::-1],
                                    {name: currents[::-1] for name, currents in parts.items()})
    for forward, again in zip(standby_laws[:3], backward[:3]):
        for name, value in forward.__dict__.items():
            assert getattr(again, name) == pytest.approx(value, rel=1e-6)


def test_a_doubled_or_inverted_array_law_moves_the_hot_standby_past_the_rows():
    hot = STANDBY_TRUTH.other_standby(1.32, 125.0)
    for changed in ({"i_cs": 2 * LEAKAGE.i_cs}, {"ea_cs": -LEAKAGE.ea_cs}):
        model = fit.Model(LOADED, CLAMP, fit.Leakage(**{**LEAKAGE.__dict__, **changed}), LEAKY)
        assert abs(model.other_standby(1.32, 125.0) / hot - 1) > 0.1


def test_keeper_gate_draws_through_the_upper_junctions():
    voltage = np.array([0.8, 1.0, 1.2, 1.32])
    bare = fit.Detector(**{**LOADED.__dict__, "i_gtap": 0.0})
    slope = DETECTOR.n_str * DETECTOR.nf_str * fit.thermal_voltage(27.0)
    assert bare.string_current(voltage, 27.0) == pytest.approx(DETECTOR.saturation(27.0) * np.expm1(voltage / slope),
                                                               rel=1e-12)
    # at 0.8 V the keeper's gate carries most of the string's current, and TAP gives it less than a third
    loaded = LOADED.string_current(voltage, 27.0)
    assert np.all(loaded > bare.string_current(voltage, 27.0))
    assert loaded[0] > 3 * bare.string_current(voltage[0], 27.0)
    assert LOADED.tap_load(-0.3, 27.0) == pytest.approx(-LOADED.tap_load(0.3, 27.0), rel=1e-12)


def test_driver_law_stops_at_its_ceiling():
    driven = LEAKAGE.driver(np.array([2.0, 4.0]), np.zeros(2), 125.0)
    assert driven == pytest.approx(LEAKAGE.i_mp_max, rel=1e-6)
    assert LEAKAGE.driver(0.0, 0.0, 125.0) == 0.0


def test_standby_laws_refuse_a_missing_part():
    temps, rails, parts = split()
    del parts["array"]
    with pytest.raises(fit.FitError, match="array"):
        fit.fit_standby_laws(DETECTOR, REVERSE, temps, rails, parts)


def test_standby_laws_refuse_a_garbled_point():
    temps, rails, parts = split()
    parts["driver"][7] = np.nan
    with pytest.raises(fit.FitError):
        fit.fit_standby_laws(DETECTOR, REVERSE, temps, rails, parts)


def test_standby_laws_refuse_unequal_vectors():
    temps, rails, parts = split()
    parts["string"] = parts["string"][:-1]
    with pytest.raises(fit.FitError):
        fit.fit_standby_laws(DETECTOR, REVERSE, temps, rails, parts)


def test_standby_laws_need_two_temperatures():
    temps, rails, parts = split()
    with pytest.raises(fit.FitError, match="two temperatures"):
        fit.fit_standby_laws(DETECTOR, REVERSE, np.full_like(temps, 27.0), rails, parts)


def test_standby_split_reads_each_part_in_both_orders(tmp_path):
    for falling in (False, True):
        temps, rails, parts = model_bench.split_points(raw.read(standby_file(tmp_path, falling)))
        assert sorted(set(temps)) == sorted(sweeps.FIT_TEMPS)
        assert rails.min() == pytest.approx(0.8) and rails.max() == pytest.approx(1.32)
        for name, currents in parts.items():
            truth = np.concatenate([STANDBY_TRUTH.standby_parts(rails[temps == temp], temp)[name]
                                    for temp in sweeps.FIT_TEMPS])
            assert currents == pytest.approx(truth, rel=1e-9)


def test_truncated_standby_file_fails(tmp_path):
    path = standby_file(tmp_path)
    with open(path) as stream:
        text = stream.read()
    make_cases.write_cut_text(path, text, 5, 6)
    with pytest.raises(raw.RawError):
        model_bench.split_points(raw.read(path))


def test_standby_file_short_of_a_temperature_fails(tmp_path):
    path = standby_file(tmp_path)
    with open(path) as stream:
        text = stream.read()
    # the third plot starts at the third title line
    cut = [index for index in range(len(text)) if text.startswith("Title:", index)][2]
    make_cases.write_text(path, text[:cut])
    with pytest.raises(fit.FitError, match="2 sweeps"):
        model_bench.split_points(raw.read(path))


def test_garbled_standby_file_fails(tmp_path):
    path = standby_file(tmp_path)
    with open(path) as stream:
        lines = stream.read().splitlines()
    lines[lines.index("Values:") + 12] = "\t1.2x0e-11"
    with open(path, "w") as stream:
        stream.write("\n".join(lines) + "\n")
    with pytest.raises(raw.RawError):
        model_bench.split_points(raw.read(path))


# the model's standby error, the worst over the operating range's supplies

def supply_sweep(scale=None, falling=False):
    rail = np.round(np.arange(0.0, 1.4001, 0.001), 6)
    current = 1e-9 * np.exp(rail / 0.2) * (1.0 if scale is None else scale(rail))
    if falling:
        rail, current = rail[::-1], current[::-1]
    return {"v(vdd)": rail, "isupply": current}


def test_standby_error_picks_the_worst_supply_in_both_orders():
    # 3 % high at 1.08 V, 8 % low at 1.2 V and 1 % high at 1.32 V
    def scale(rail):
        return np.select([np.isclose(rail, 1.08), np.isclose(rail, 1.2), np.isclose(rail, 1.32)], [1.03, 0.92, 1.01], 1)

    for model_falling in (False, True):
        for transistors_falling in (False, True):
            model = supply_sweep(scale, model_falling)
            error = model_bench.standby_error(model, supply_sweep(falling=transistors_falling))
            assert error == pytest.approx(8.0, rel=1e-9)


def test_standby_error_of_a_sweep_that_stops_short_fails():
    short = supply_sweep()
    kept = short["v(vdd)"] <= 1.25
    short = {name: vector[kept] for name, vector in short.items()}
    with pytest.raises(fit.FitError, match="no point near 1.32"):
        model_bench.standby_error(short, supply_sweep())
