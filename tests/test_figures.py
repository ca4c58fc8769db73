import os
import subprocess

import numpy as np
import pytest

import make_cases
from katydid import benches, figures, raw


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cases")
    make_cases.write_all(str(folder))
    return folder


# threshold

def test_threshold_of_exponential_diode(cases):
    values = benches.threshold(str(cases / "threshold_rising"))
    assert values["vdd_1ma_v"] == pytest.approx(make_cases.THRESHOLD_V, abs=1e-4)


def test_threshold_same_in_both_sweep_orders(cases):
    rising = benches.threshold(str(cases / "threshold_rising"))["vdd_1ma_v"]
    falling = benches.threshold(str(cases / "threshold_falling"))["vdd_1ma_v"]
    binary = benches.threshold(str(cases / "threshold_binary"))["vdd_1ma_v"]
    assert rising == pytest.approx(falling, abs=1e-9)
    assert rising == pytest.approx(binary, abs=1e-9)


def test_threshold_sees_a_factor_of_two():
    supply = np.linspace(0, 3, 301)
    current = 1e-3 * 10 ** ((supply - 2.0) / 0.09)
    doubled = figures.threshold(supply, supply, 2 * current)
    # twice the current reaches 1 mA one 0.09 * log10(2) earlier
    assert doubled == pytest.approx(2.0 - 0.09 * np.log10(2), abs=1e-4)
    assert abs(doubled - 2.0) > 0.02


def test_threshold_follows_the_sweep_through_snapback():
    # the rail rises to 2.55 V at 0.8 mA, then snaps back to 2.3 V at 0.3 A
    sweep = np.array([0.0, 1.0, 2.0, 2.5, 2.6, 3.0, 4.0])
    supply = np.array([0.0, 1.0, 2.0, 2.5, 2.55, 2.3, 2.35])
    current = np.array([0.0, 1e-9, 1e-7, 1e-4, 8e-4, 0.3, 0.5])
    assert figures.threshold(sweep, supply, current) == 2.55
    assert figures.threshold(sweep[::-1], supply[::-1], current[::-1]) == 2.55


def test_threshold_snap_from_far_below_the_level():
    # a jump from 1 uA straight to the holding branch must not be read as a point on a curve
    sweep = np.array([0.0, 2.40, 2.42, 2.44])
    supply = np.array([0.0, 2.40, 2.42, 2.20])
    current = np.array([0.0, 1e-7, 1e-6, 0.3])
    assert figures.threshold(sweep, supply, current) == 2.42


def test_threshold_interpolates_a_rising_curve_before_the_snap():
    sweep = np.array([0.0, 1.9, 2.0, 2.1, 2.2])
    supply = np.array([0.0, 1.9, 2.0, 2.05, 1.9])
    current = np.array([0.0, 1e-5, 1e-4, 1e-2, 0.2])
    # 1 mA is half way between 0.1 and 10 mA in log current
    assert figures.threshold(sweep, supply, current) == pytest.approx(2.025, abs=1e-9)


def test_threshold_never_reached_fails():
    supply = np.linspace(0, 3, 31)
    with pytest.raises(figures.MeasureError):
        figures.threshold(supply, supply, 1e-6 * np.ones_like(supply))


def test_threshold_reached_at_start_fails():
    supply = np.linspace(0, 3, 31)
    with pytest.raises(figures.MeasureError):
        figures.threshold(supply, supply, 1e-2 * np.ones_like(supply))


@pytest.mark.parametrize("case", ["threshold_truncated", "threshold_binary_truncated", "threshold_garbled"])
def test_broken_raw_file_fails(cases, case):
    with pytest.raises(raw.RawError):
        benches.threshold(str(cases / case))


def test_missing_raw_file_fails_in_the_command_line(tmp_path, capsys):
    assert benches.main(["post.py", "threshold", str(tmp_path)]) == 1
    assert "threshold" in capsys.readouterr().err


def test_missing_vector_fails(cases):
    plot = raw.read(str(cases / "threshold_rising" / "threshold.raw"))[0]
    with pytest.raises(raw.RawError):
        plot["v(gate)"]


# leakage

def test_leakage_of_settled_hold(cases):
    values = benches.leakage(str(cases / "leakage_hold"))
    assert values["supply_na"] == pytest.approx(make_cases.LEAKAGE_NA, rel=1e-3)


def test_leakage_split_of_settled_hold(cases):
    values = benches.leakage(str(cases / "leakage_hold"))
    split = make_cases.LEAKAGE_SPLIT_NA
    assert values["detector_na"] == pytest.approx(split["idetector"], rel=1e-6)
    assert values["trigger_na"] == pytest.approx(split["itrigger"], rel=1e-6)
    assert values["string_na"] == pytest.approx(split["istring"], rel=1e-6)
    assert values["array_na"] == pytest.approx(split["iarray"], rel=1e-6)
    assert values["reverse_na"] == pytest.approx(split["ireverse"], rel=1e-6)
    assert values["rest_na"] == pytest.approx(make_cases.LEAKAGE_REST_NA, abs=0.05)


def test_leakage_without_its_split_fails(cases, capsys):
    assert benches.main(["post.py", "leakage", str(cases / "leakage_no_split")]) == 1
    assert "idetector" in capsys.readouterr().err


def test_leakage_keeps_its_sign():
    time = np.linspace(0, 1e-3, 101)
    assert figures.window_mean(time, -5e-9 * np.ones_like(time), 0.5e-3, 1e-3) == pytest.approx(-5e-9)


def test_leakage_window_past_the_run_fails():
    time = np.linspace(0, 40e-6, 41)
    with pytest.raises(figures.MeasureError):
        figures.window_mean(time, np.ones_like(time), -10e-6, 40e-6)


# windows

def test_window_max_finds_the_worst_in_either_place():
    time = np.linspace(0, 10, 11)
    early = np.array([0, 5, 1, 1, 1, 1, 1, 1, 1, 2, 0], dtype=float)
    assert figures.window_max(time, early, 0.5, 9.5) == 5
    assert figures.window_max(time, early[::-1], 0.5, 9.5) == 5


def test_window_excludes_points_outside():
    time = np.linspace(0, 10, 11)
    value = np.array([9, 0, 0, 0, 0, 0, 0, 0, 0, 0, 9], dtype=float)
    assert figures.window_max(time, value, 2, 8) == 0


def test_window_past_run_end_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(figures.MeasureError):
        figures.window_max(time, np.zeros_like(time), 0.1e-6, 2e-6)


def test_value_at_outside_run_fails():
    with pytest.raises(figures.MeasureError):
        figures.value_at([0, 1], [0, 1], 2)


# loop gain

def _bilateral_runs(frequency, gain, input_impedance, output_impedance):
    """Tian's two runs on a loop whose back side is a Thevenin source gain * v(fwd) behind
    output_impedance and whose forward side loads the break with input_impedance."""
    # voltage run: v(fwd) = v(back) + 1 and (gain v(fwd) - v(back)) / Zo = v(fwd) / Zi
    forward_v = (1 / output_impedance) / (1 / output_impedance + 1 / input_impedance - gain / output_impedance)
    back_v = forward_v - 1
    # current run: 1 A into the back node, series source shorted, so v(fwd) = v(back) = v
    node = 1 / (1 / input_impedance + (1 - gain) / output_impedance)
    forward_i = node / input_impedance
    back_i = 1 - forward_i
    ones = np.ones_like(frequency)
    return forward_v * ones, back_v * ones, forward_i * ones, back_i * ones


def test_tian_recovers_a_loaded_loop():
    frequency = np.logspace(3, 9, 61)
    s = 2j * np.pi * frequency
    gain = -1000 / ((1 + s / 2e4) * (1 + s / 5e6))
    input_impedance = 2e3 / (1 + s * 2e3 * 1e-12)
    output_impedance = 500.0
    expected = -gain * input_impedance / (input_impedance + output_impedance)
    runs = _bilateral_runs(frequency, gain, input_impedance, output_impedance)
    assert np.allclose(figures.tian_loop_gain(*runs), expected, rtol=1e-9)


# release after a power-up step

RELEASE_TAU = 50e-9


def _decay(scale=1.0, points=2001, stop=2e-6):
    time = np.linspace(0, stop, points)
    return time, scale * 1e-3 * np.exp(-time / RELEASE_TAU)


def test_release_of_an_exponential_decay():
    time, current = _decay()
    # 1 mA falls to 1 uA after tau * ln(1000)
    assert figures.release_time(time, current, 1e-6, 0) == pytest.approx(RELEASE_TAU * np.log(1e3), rel=2e-3)


def test_release_sees_a_factor_of_two():
    time, current = _decay(scale=2.0)
    assert figures.release_time(time, current, 1e-6, 0) == pytest.approx(RELEASE_TAU * np.log(2e3), rel=2e-3)


def test_release_of_a_current_that_never_reaches_the_level():
    time, current = _decay(scale=1e-4)
    assert figures.release_time(time, current, 1e-6, 0) == 0


def test_release_after_a_second_rise():
    # the last crossing counts, not the first
    time = np.array([0, 1e-7, 2e-7, 3e-7, 4e-7, 5e-7])
    current = np.array([0, 2e-6, 0, 3e-6, 1e-6 / 2, 0])
    assert figures.release_time(time, current, 1e-6, 0) == pytest.approx(3e-7 + 0.8e-7)


@pytest.mark.parametrize("current", [np.full(11, 2e-6), np.array([0.0] * 5 + [np.nan] + [0.0] * 5)])
def test_release_fails_on_a_current_held_on_or_garbled(current):
    with pytest.raises(figures.MeasureError):
        figures.release_time(np.linspace(0, 1e-6, 11), current, 1e-6, 0)


def _powerup_case(folder, scales):
    for name, scale in scales.items():
        stop = 0.2e-3 if name == "powerup_ramp" else 12e-6
        time, current = _decay(scale=scale, stop=stop, points=12001)
        make_cases.write_ascii(str(folder / f"{name}.raw"), "Transient Analysis", ["time", "iclamp"],
                               ["time", "current"], [time, current])


def test_powerup_figures_of_known_curves(tmp_path):
    _powerup_case(tmp_path, {"powerup_step": 1.0, "powerup_step_wcs": 2.0, "powerup_ramp": 1e-3})
    values = benches.powerup(str(tmp_path))
    assert values["step_release_ns"] == pytest.approx(1e9 * RELEASE_TAU * np.log(1e3), rel=2e-3)
    assert values["step_wcs_release_ns"] == pytest.approx(1e9 * RELEASE_TAU * np.log(2e3), rel=2e-3)
    assert values["step_wcs_ic_ua"] == pytest.approx(2e3 * np.exp(-1e-6 / RELEASE_TAU), rel=1e-3)
    assert values["ramp_ic_ua"] == pytest.approx(1.0, rel=1e-9)
    assert values["step_ic_ua"] < values["step_wcs_ic_ua"]
    # the peak during the step is the decay's start, 1 mA scaled
    assert values["step_peak_ma"] == pytest.approx(1.0, rel=1e-9)
    assert values["step_wcs_peak_ma"] == pytest.approx(2.0, rel=1e-9)


def test_powerup_without_the_worst_case_step_fails(tmp_path, capsys):
    _powerup_case(tmp_path, {"powerup_step": 1.0, "powerup_ramp": 1e-3})
    assert benches.main(["post.py", "powerup", str(tmp_path)]) == 1
    assert "powerup" in capsys.readouterr().err


@pytest.mark.parametrize("current", [np.array([1e-9] + [0.0] * 10), np.full(11, 1e-9)])
def test_waveform_fails_on_one_value(current):
    with pytest.raises(figures.MeasureError, match="not a waveform"):
        figures.waveform(np.linspace(0, 1e-6, 11), current, "iclamp")


def test_waveform_of_a_moving_current():
    time, current = _decay(scale=1.0)
    assert np.array_equal(figures.waveform(time, current, "iclamp")[1], current)


def test_powerup_fails_on_a_ramp_read_after_a_reset_without_save(tmp_path):
    # ngspice runs the bench's sequence on two diodes; both steps are saved, the ramp is not
    deck = os.path.join(os.path.dirname(make_cases.__file__), "powerup_unsaved_ramp.sp")
    result = subprocess.run(["ngspice", "-b", deck], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    for name in ("powerup_step.raw", "powerup_step_wcs.raw"):
        plot = raw.last_plot(str(tmp_path), name)
        figures.waveform(plot["time"], plot["iclamp"], name)
    with pytest.raises(figures.MeasureError, match="powerup_ramp.raw"):
        benches.powerup(str(tmp_path))
