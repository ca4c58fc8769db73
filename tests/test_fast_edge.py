import numpy as np
import pytest

import make_fast_edge_cases as cases_module
from katydid import benches, fast_edge, figures, raw


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("fast_edge")
    cases_module.write_all(str(folder))
    return folder


def figures_of(cases, name):
    return fast_edge.fast_edge(str(cases / name))


# known answers

@pytest.mark.parametrize("level", [1, 2])
def test_known_pulse(cases, level):
    values = figures_of(cases, f"fast_edge_{level}")
    assert values["rail_peak_v"] == pytest.approx(cases_module.RAIL_PEAK_V, rel=1e-9)
    assert values["rail_1ns_v"] == pytest.approx(cases_module.RAIL_1NS_V, rel=1e-9)
    assert values["rail_2ns_v"] == pytest.approx(cases_module.RAIL_2NS_V, rel=1e-9)
    assert values["half_current_ps"] == pytest.approx(cases_module.HALF_CURRENT_PS, abs=0.01)
    assert values["trigger_ps"] == pytest.approx(cases_module.TRIGGER_PS, abs=0.01)
    assert values["line_a"] == pytest.approx(level, rel=1e-9)
    assert values["b2_min_v"] == pytest.approx(cases_module.B2_MIN_V, rel=1e-9)


def test_binary_file_reads_the_same(cases):
    assert figures_of(cases, "fast_edge_binary") == pytest.approx(figures_of(cases, "fast_edge_2"), rel=1e-9)


def test_rail_spike_after_the_pulse_is_left_out(cases):
    assert figures_of(cases, "fast_edge_1")["rail_peak_v"] < cases_module.RAIL_SPIKE_V


def test_edge_coupled_time_interpolates_between_points():
    # the clamp's share of the line crosses a half between the points at 30 and 40 ps
    time = np.array([0, 10, 20, 30, 40, 1000]) * 1e-12
    line = np.array([0, 0.1, 0.2, 0.3, 0.4, 1.0])
    clamp = line * np.array([0, 0, 0.1, 0.3, 0.7, 1.0])
    # clamp - line / 2 is -0.06 at 30 ps and 0.08 at 40 ps
    assert fast_edge.edge_coupled_time(time, line, clamp) == pytest.approx(30e-12 + 10e-12 * 0.06 / 0.14)


def test_trigger_time_follows_the_settled_current():
    columns = cases_module.fast_edge_curves()
    doubled = fast_edge.trigger_time(columns[0], 2 * columns[4])
    assert doubled == pytest.approx(1e-12 * cases_module.TRIGGER_PS, abs=1e-14)
    # a settled current half as large is reached earlier on the same ramp
    time, current = columns[0], columns[4].copy()
    current[time >= 3.5e-9] = current[time >= 3.5e-9] / 2
    assert fast_edge.trigger_time(time, current) < 1.4e-9


def test_first_reach_at_its_start_and_between_points():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 2.0, 1.0, 4.0])
    assert figures.first_reach(time, value, 1.5, 0) == pytest.approx(0.75)
    assert figures.first_reach(time, value, 1.5, 1.5) == pytest.approx(1.5)
    assert figures.first_reach(time, value, 3.0, 1.5) == pytest.approx(2 + 2 / 3)
    with pytest.raises(figures.MeasureError, match="never reaches"):
        figures.first_reach(time, value, 5.0, 0)
    with pytest.raises(figures.MeasureError, match="outside"):
        figures.first_reach(time, value, 1.0, 4.0)


# runs that must fail

@pytest.mark.parametrize("case", ["fast_edge_stopped", "fast_edge_short"])
def test_run_that_stops_before_its_end_fails(cases, case):
    with pytest.raises(figures.MeasureError, match="before its stop"):
        figures_of(cases, case)


def test_trigger_that_never_conducts_fails(cases):
    with pytest.raises(figures.MeasureError, match="never conducts"):
        figures_of(cases, "fast_edge_no_trigger")


def test_clamp_that_never_carries_half_the_line_fails(cases):
    with pytest.raises(figures.MeasureError, match="never reaches"):
        figures_of(cases, "fast_edge_no_clamp")


@pytest.mark.parametrize("case", ["fast_edge_truncated", "fast_edge_binary_truncated"])
def test_truncated_raw_file_fails(cases, case):
    with pytest.raises(raw.RawError):
        figures_of(cases, case)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(OSError):
        fast_edge.fast_edge(str(tmp_path))


@pytest.mark.parametrize("case", ["fast_edge_truncated", "fast_edge_stopped", "fast_edge_no_trigger"])
def test_post_exits_with_an_error(cases, case, capsys):
    assert benches.main(["post.py", "fast_edge", str(cases / case)]) == 1
    assert benches.main(["post.py", "fast_edge", str(cases / "fast_edge_whole")]) == 0
    output = capsys.readouterr().out
    for name in ("rail_peak_v", "rail_1ns_v", "rail_2ns_v", "half_current_ps", "trigger_ps", "line_a"):
        assert f"{name} = " in output
