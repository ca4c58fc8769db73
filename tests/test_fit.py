import numpy as np
import pytest

import make_cases
from katydid import fit, model_bench, raw, sweeps

DETECTOR = fit.Detector(r_det=3.0e6, tc1_det=-2.3e-3, tc2_det=2.1e-6, is_str=1.7e-17, nf_str=1.04, eg_str=1.01)

# a clamp close to the one fitted at the typical corner
CLAMP = fit.Clamp(vtp=0.26, tc_vtp=-0.7e-3, k_trig=4.5e-3, s_trig=0.04, i_trig_max=0.03, is_arr=8.2e-6,
                  nf_arr=4.1, beta=180.0, ise=1.4e-18, ikf=2.4, r_b=1070.0, a_av=22.7, b_av=20.7,
                  r_on=0.35, i_heat=0.23, t_fit=27.0)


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

def synthetic_clamp():
    model = fit.Model(DETECTOR, CLAMP)
    branch_current = np.geomspace(2e-3, 0.8, 60)
    driven_current = np.geomspace(1e-2, 0.4, 60)
    branch = (branch_current, model.rail(branch_current, 27.0))
    driven = (driven_current, model.rail(driven_current, 27.0, fit.held_gate))
    thresholds = {temp: model.threshold(temp) for temp in sweeps.TRIGGER_TEMPS}
    return branch, driven, thresholds


@pytest.fixture(scope="module")
def clamp_fit():
    branch, driven, thresholds = synthetic_clamp()
    fitted, _ = fit.fit_clamp(DETECTOR, branch, driven, 27.0, thresholds, CLAMP.is_arr, CLAMP.nf_arr)
    return fitted, branch, driven, thresholds


def test_clamp_fit_gives_back_the_curves(clamp_fit):
    fitted, branch, driven, thresholds = clamp_fit
    model = fit.Model(DETECTOR, fitted)
    assert np.max(np.abs(model.rail(branch[0], 27.0) - branch[1])) < 0.01
    assert np.max(np.abs(model.rail(driven[0], 27.0, fit.held_gate) - driven[1])) < 0.01
    for temp, threshold in thresholds.items():
        assert model.threshold(temp) == pytest.approx(threshold, abs=0.01)


def test_clamp_fit_gives_back_the_series_resistance(clamp_fit):
    fitted = clamp_fit[0]
    assert fitted.r_on == pytest.approx(CLAMP.r_on, rel=0.2)
    assert fitted.tc_vtp < 0


def test_clamp_fit_is_the_same_in_both_orders(clamp_fit):
    fitted, branch, driven, thresholds = clamp_fit
    reverse = tuple(vector[::-1] for vector in branch)
    again, _ = fit.fit_clamp(DETECTOR, reverse, tuple(v[::-1] for v in driven), 27.0, thresholds,
                             CLAMP.is_arr, CLAMP.nf_arr)
    for name in fit.CLAMP_FITTED:
        assert getattr(again, name) == pytest.approx(getattr(fitted, name), rel=1e-6)


def test_clamp_rail_of_a_doubled_series_resistance_is_caught(clamp_fit):
    fitted, branch, _, _ = clamp_fit
    doubled = fit.Model(DETECTOR, fit.Clamp(**{**fitted.__dict__, "r_on": 2 * fitted.r_on}))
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
