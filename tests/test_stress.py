import os

import numpy as np
import pytest

import make_cases
from katydid import benches, figures, raw


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("stress")
    make_cases.write_stress(str(folder))
    return folder


# discharge stress

def test_discharge_stress_of_known_curves(cases):
    values = benches.discharge(str(cases / "discharge_stress"))
    assert values["vce_max_v"] == pytest.approx(make_cases.STRESS_VCE_V, abs=1e-9)
    assert values["ie_max_ma"] == pytest.approx(1e3 * make_cases.STRESS_IE_A, abs=1e-6)
    assert values["ie_finger_max_ma"] == pytest.approx(1e3 * make_cases.STRESS_IE_A / make_cases.STRESS_FINGERS,
                                                       abs=1e-6)
    assert values["mp_gox_max_v"] == pytest.approx(make_cases.STRESS_GOX_V, abs=1e-9)


def test_discharge_keeps_its_earlier_figures(cases):
    values = benches.discharge(str(cases / "discharge_stress"))
    assert values["rail_max_v"] == pytest.approx(2.3)
    assert values["tj_rise_k"] == pytest.approx(80)
    assert values["drive_v"] == pytest.approx(2.28)


def test_whole_pulse_peak_in_both_conditions(cases):
    values = benches.discharge(str(cases / "discharge_stress"))
    assert values["rail_peak_v"] == pytest.approx(2.3)
    # the powered pulse's turn-on peak counts, the spike while the rail settles does not
    assert values["powered_rail_peak_v"] == pytest.approx(make_cases.POWERED_PEAK_V, abs=0.01)
    assert values["powered_rail_max_v"] == pytest.approx(2.3)
    assert values["powered_tj_rise_k"] == pytest.approx(80)
    assert values["powered_ie_finger_max_ma"] == pytest.approx(1e3 * make_cases.STRESS_IE_A / make_cases.STRESS_FINGERS,
                                                               abs=1e-6)


def test_firing_time_in_both_conditions(cases):
    values = benches.discharge(str(cases / "discharge_stress"))
    assert values["fire_ns"] == pytest.approx(make_cases.FIRE_NS, abs=1e-3)
    assert values["powered_fire_ns"] == pytest.approx(make_cases.FIRE_NS, abs=1e-3)
    assert values["rail_at_fire_v"] == pytest.approx(2.3 * make_cases.FIRE_NS / 2, rel=1e-6)


def test_clamp_that_never_carries_half_the_pulse_fails():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(figures.MeasureError, match="never reaches"):
        figures.first_reach(time, np.full(101, 0.2), 0.25, 0)


def test_first_reach_counts_from_its_start():
    time = np.linspace(0, 10e-9, 101)
    value = np.where((time > 1e-9) & (time < 2e-9), 1.0, 0.0) + np.where(time > 5.05e-9, 1.0, 0.0)
    assert figures.first_reach(time, value, 0.5, 3e-9) == pytest.approx(5.05e-9, rel=1e-6)


def test_powered_settle_matches_the_deck():
    assert benches.POWERED_SETTLE == make_cases.POWERED_SETTLE
    with open(os.path.join(os.path.dirname(benches.__file__), "..", "..", "benches", "discharge.sp")) as deck:
        assert ".param settle = {powered * 3u}" in deck.read()


def test_stress_window_is_the_pulse_from_its_start():
    # the turn-on overshoot at 1.4 ns lies before the rail's window and must still count,
    # while the spikes of 3 V, 40 mA and 2.6 V after the pulse must not
    assert benches.RAIL_FROM > 1.4e-9
    assert benches.PULSE_END < 150e-9


def test_gate_oxide_worst_side_in_either_order():
    time = np.linspace(0, 100e-9, 101)
    gate = np.full_like(time, 0.5)
    source = np.full_like(time, 2.3)
    drain = np.full_like(time, 2.2)
    drain[80] = -1.5
    assert figures.gate_oxide_max(time, gate, source, drain, 0, 100e-9) == pytest.approx(2.0)
    assert figures.gate_oxide_max(time, gate, drain, source, 0, 100e-9) == pytest.approx(2.0)
    assert figures.gate_oxide_max(time, gate, source, source - 0.1, 0, 100e-9) == pytest.approx(1.8)
    assert figures.gate_oxide_max(time, gate, source - 0.1, source, 0, 100e-9) == pytest.approx(1.8)


def test_gate_oxide_counts_either_polarity():
    time = np.linspace(0, 10e-9, 11)
    low = np.zeros_like(time)
    assert figures.gate_oxide_max(time, low + 2.0, low, low, 0, 10e-9) == pytest.approx(2.0)
    assert figures.gate_oxide_max(time, low, low + 2.0, low + 2.0, 0, 10e-9) == pytest.approx(2.0)


def test_gate_oxide_of_unequal_vectors_fails():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(figures.MeasureError):
        figures.gate_oxide_max(time, np.zeros(11), np.zeros(11), np.zeros(10), 0, 10e-9)


def test_discharge_without_stress_vector_fails(cases):
    with pytest.raises(raw.RawError):
        benches.discharge(str(cases / "discharge_no_vce"))


def test_garbled_discharge_raw_fails(cases):
    with pytest.raises(raw.RawError):
        benches.discharge(str(cases / "discharge_garbled"))


@pytest.mark.parametrize("bench", ["discharge", "negative"])
def test_missing_raw_fails_in_the_command_line(bench, tmp_path, capsys):
    assert benches.main(["post.py", bench, str(tmp_path)]) == 1
    assert bench in capsys.readouterr().err


# negative discharge

def test_negative_figures_of_known_curves(cases):
    values = benches.negative(str(cases / "negative"))
    assert values["rail_min_v"] == pytest.approx(make_cases.NEGATIVE_RAIL_V, abs=1e-9)
    assert values["rail_floor_v"] == pytest.approx(make_cases.NEGATIVE_FLOOR_V, abs=0.01)
    assert values["pulse_a"] == pytest.approx(0.5)
    assert values["b2_min_v"] == pytest.approx(make_cases.NEGATIVE_B2_V, abs=1e-3)
    # the recovery current is taken by magnitude, so a negative clamp current counts
    assert values["recovery_ic_ua"] == pytest.approx(1e6 * abs(make_cases.NEGATIVE_RECOVERY_A), rel=1e-3)


def test_negative_run_short_of_the_recovery_window_fails(cases):
    with pytest.raises(figures.MeasureError):
        benches.negative(str(cases / "negative_short"))


# holding branch

@pytest.mark.parametrize("case", ["holding_rising", "holding_falling", "holding_binary"])
def test_holding_of_known_curve(cases, case):
    values = benches.holding(str(cases / case))
    assert values["hold_min_v"] == pytest.approx(make_cases.HOLD_MIN_V, abs=1e-9)
    assert values["snap_v"] == pytest.approx(make_cases.SNAP_V, abs=1e-9)
    assert values["snap_ma"] == pytest.approx(1e3 * make_cases.SNAP_A, abs=1e-6)


def test_holding_sees_a_factor_of_two():
    sweep, rail, current = make_cases.holding_curves()
    snap_v, snap_a, hold_v = figures.snapback(sweep, rail, 2 * current)
    assert snap_a == pytest.approx(2 * make_cases.SNAP_A)
    # the holding branch moved half way down to 1.0 V past the snap
    past = current > make_cases.SNAP_A
    deeper = np.where(past, rail - 0.5 * (rail - 1.0) * (current > 12e-3), rail)
    assert figures.snapback(sweep, deeper, current)[2] == pytest.approx(1.5, abs=1e-9)


def test_holding_minimum_below_a_higher_end():
    # at the fast corner and 125 C the rail at 0.5 A ends above the snap, which must still be
    # the first local maximum and not the sweep's highest point
    current = np.array([0, 1e-6, 1e-3, 8e-3, 20e-3, 0.1, 0.3, 0.5])
    rail = np.array([0, 1.5, 1.98, 2.01, 1.90, 1.82, 2.0, 2.14])
    sweep = rail + 50 * current
    assert figures.snapback(sweep, rail, current) == pytest.approx((2.01, 8e-3, 1.82))


def test_holding_ignores_solver_noise_before_the_snap():
    sweep, rail, current = make_cases.holding_curves()
    noisy = rail.copy()
    trigger = np.nonzero(current < make_cases.SNAP_A)[0]
    noisy[trigger[-50]] += 0.005
    noisy[trigger[-200]] -= 0.008
    snap_v, snap_a, hold_v = figures.snapback(sweep, noisy, current)
    assert snap_v == pytest.approx(make_cases.SNAP_V)
    assert hold_v == pytest.approx(make_cases.HOLD_MIN_V)


def test_holding_without_snap_fails():
    current = np.linspace(0, 0.5, 101)
    rail = 2.0 + 0.6 * current
    with pytest.raises(figures.MeasureError, match="no snap"):
        figures.snapback(rail + 50 * current, rail, current)


def test_holding_still_falling_at_the_end_fails():
    sweep, rail, current = make_cases.holding_curves()
    short = current <= 0.1
    with pytest.raises(figures.MeasureError, match="still falling"):
        figures.snapback(sweep[short], rail[short], current[short])


@pytest.mark.parametrize("case", ["holding_truncated", "holding_garbled"])
def test_broken_holding_raw_fails(cases, case):
    with pytest.raises(raw.RawError):
        benches.holding(str(cases / case))


def test_missing_holding_raw_fails_in_the_command_line(tmp_path, capsys):
    assert benches.main(["post.py", "holding", str(tmp_path)]) == 1
    assert "holding" in capsys.readouterr().err


def _holding_case(folder, rail, current):
    sweep = rail + make_cases.HOLD_RESISTANCE * current
    make_cases.write_ascii(str(folder / "holding.raw"), "DC transfer characteristic",
                           ["v-sweep", "v(vdd)", "i(isupply)"], ["voltage", "voltage", "current"],
                           [sweep, rail, current])


def test_holding_of_a_clamp_that_never_snaps(tmp_path):
    # the trigger holds the rail up to the end; a 12 mV dip at 5 uA is its own turn-on, not a snap
    current = np.array([0, 1e-6, 3e-6, 5e-6, 1e-4, 1e-3, 1e-2, 0.1, 0.5])
    rail = np.array([0, 1.69, 1.71, 1.698, 1.75, 1.80, 2.05, 2.17, 2.57])
    _holding_case(tmp_path, rail, current)
    values = benches.holding(str(tmp_path))
    assert values["hold_min_v"] == pytest.approx(1.80)
    assert values["snaps"] == 0
    assert "snap_v" not in values


def test_holding_minimum_of_the_fired_clamp_in_both_orders():
    current = np.array([0, 1e-3, 8e-3, 20e-3, 0.1, 0.3, 0.5])
    rail = np.array([0, 2.3, 2.45, 2.2, 1.9, 2.1, 2.4])
    sweep = rail + 50 * current
    assert figures.fired_minimum(sweep, rail, current) == pytest.approx(1.9)
    assert figures.fired_minimum(sweep[::-1], rail[::-1], current[::-1]) == pytest.approx(1.9)
    # a fired point below the holding branch counts too
    assert figures.fired_minimum(sweep, np.where(current == 1e-3, 1.7, rail), current) == pytest.approx(1.7)


def test_holding_still_falling_at_the_end_fails():
    current = np.array([0, 1e-3, 8e-3, 20e-3, 0.1])
    rail = np.array([0, 2.3, 2.45, 2.2, 2.0])
    with pytest.raises(figures.MeasureError):
        figures.fired_minimum(rail + 50 * current, rail, current)


def test_holding_of_a_clamp_that_never_fires_fails():
    current = np.array([0, 1e-6, 1e-5, 1e-4])
    rail = np.array([0, 1.0, 2.0, 3.0])
    with pytest.raises(figures.MeasureError):
        figures.fired_minimum(rail + 50 * current, rail, current)
