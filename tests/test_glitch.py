import numpy as np
import pytest

import make_glitch_cases as cases_module
from katydid import benches, figures, raw


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("glitch")
    cases_module.write_all(str(folder))
    return folder


def figures_of(cases, name):
    return benches.glitch(str(cases / name))


# known answers

@pytest.mark.parametrize("order", ["early", "late"])
@pytest.mark.parametrize("condition", list(cases_module.CONDITIONS))
def test_known_glitch_in_both_orders(cases, condition, order):
    values = figures_of(cases, f"glitch_{order}")
    case = cases_module.CONDITIONS[condition]
    standby_ua = 1e6 * cases_module.STANDBY_A
    assert values[f"{condition}_ic_ua"] == pytest.approx(case["ic_ua"] + standby_ua, rel=1e-6)
    assert values[f"{condition}_charge_pc"] == pytest.approx(case["charge_pc"], rel=1e-6)
    assert values[f"{condition}_b2_rise_mv"] == pytest.approx(case["b2_rise_mv"], rel=1e-6)
    assert values[f"{condition}_rise_ns"] == pytest.approx(cases_module.rise_ns(case["edge"]), rel=1e-6)


def test_recovery_window_starts_one_microsecond_after_the_step(cases):
    # the 20 uA spike on the edge lies before the window
    values = figures_of(cases, "glitch_early")
    for condition in cases_module.CONDITIONS:
        assert values[f"{condition}_ic_ua"] < 1e6 * cases_module.EDGE_SPIKE_A / 10


def test_charge_leaves_out_what_came_before_the_step(cases):
    # the 5 uA bump at 50 ns would add 0.089 pC
    values = figures_of(cases, "glitch_early")
    assert values["overshoot_charge_pc"] < 0.07


def test_binary_file_reads_the_same(cases):
    assert figures_of(cases, "glitch_binary") == pytest.approx(figures_of(cases, "glitch_early"), rel=1e-9)


def test_window_integral_of_a_known_current():
    time = np.linspace(0, 4e-6, 401)
    current = 1e-6 + 0.5e-6 * (time > 2e-6)
    assert figures.window_integral(time, current, 0.5e-6, 1.5e-6) == pytest.approx(1e-12, rel=1e-9)
    assert figures.window_integral(time, current, 3e-6, 4e-6) == pytest.approx(1.5e-12, rel=1e-9)
    assert figures.window_mean(time, current, 3e-6, 4e-6) == pytest.approx(1.5e-6, rel=1e-9)


# runs that must fail

@pytest.mark.parametrize("case, message", [
    ("glitch_swapped_edges", "not over an edge of 1 ns"),
    ("glitch_overshoot_from_step", "before the step"),
    ("glitch_low_rail", "at the peak"),
    ("glitch_short", "outside the run"),
])
def test_run_with_the_wrong_stimulus_or_length_fails(cases, case, message):
    with pytest.raises(figures.MeasureError, match=message):
        figures_of(cases, case)


def test_missing_raw_file_fails(cases):
    with pytest.raises(OSError):
        figures_of(cases, "glitch_missing")


def test_truncated_raw_file_fails(cases):
    with pytest.raises(raw.RawError):
        figures_of(cases, "glitch_truncated")


@pytest.mark.parametrize("case", ["glitch_missing", "glitch_truncated", "glitch_swapped_edges"])
def test_post_exits_with_an_error(cases, case, capsys):
    assert benches.main(["post.py", "glitch", str(cases / case)]) == 1
    assert benches.main(["post.py", "glitch", str(cases / "glitch_early")]) == 0
    assert "step_10ns_charge_pc = " in capsys.readouterr().out
