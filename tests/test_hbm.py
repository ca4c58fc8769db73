import pytest

import make_hbm_cases as cases_module
from katydid import benches, figures, hbm, raw


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("hbm")
    cases_module.write_all(str(folder))
    return folder


def figures_of(cases, name):
    return hbm.hbm(str(cases / name))


# known answers

@pytest.mark.parametrize("order", ["early", "late"])
@pytest.mark.parametrize("level", [1, -1, 4, -4])
def test_known_event_in_both_orders(cases, level, order):
    values = figures_of(cases, f"hbm_{level}_{order}")
    sign = 1 if level > 0 else -1
    assert values["rail_peak_v"] == pytest.approx(sign * cases_module.RAIL_PEAK_V, rel=1e-6)
    assert values["current_peak_a"] == pytest.approx(cases_module.CURRENT_PEAK_A, rel=1e-6)
    assert values["tj_rise_k"] == pytest.approx(cases_module.TJ_RISE_K, rel=1e-6)
    assert values["release_ma"] == pytest.approx(1e3 * cases_module.RELEASE_A, rel=1e-3)
    assert values["recovery_ic_ua"] == pytest.approx(1e6 * cases_module.RECOVERY_A, abs=1e-4)


def test_negative_event_takes_the_lowest_rail(cases):
    # the positive ring of the negative event and the spike after release are both left out
    values = figures_of(cases, "hbm_-1_early")
    assert values["rail_peak_v"] < -3
    assert values["rail_peak_v"] != pytest.approx(cases_module.RING_V, abs=0.1)


def test_positive_event_ignores_the_held_rail(cases):
    values = figures_of(cases, "hbm_1_early")
    assert values["rail_peak_v"] == pytest.approx(cases_module.RAIL_PEAK_V, rel=1e-6)
    assert values["rail_peak_v"] < cases_module.HELD_SPIKE_V


def test_recovery_window_starts_one_microsecond_after_release(cases):
    # the 5 uA spike at 2.8 us lies before the window
    values = figures_of(cases, "hbm_4_early")
    assert values["recovery_ic_ua"] < 1e6 * cases_module.EARLY_SPIKE_A / 10


def test_binary_file_reads_the_same(cases):
    assert figures_of(cases, "hbm_-4_binary") == pytest.approx(figures_of(cases, "hbm_-4_early"), rel=1e-9)


def test_factor_of_two_in_the_current_is_seen():
    columns = cases_module.hbm_curves(1)
    columns[3] = 2 * columns[3]
    values = hbm.figures_of(*columns)
    assert values["current_peak_a"] == pytest.approx(2 * cases_module.CURRENT_PEAK_A, rel=1e-6)
    assert values["release_ma"] == pytest.approx(2e3 * cases_module.RELEASE_A, rel=1e-3)


# runs that must fail

def test_level_against_the_network_current_fails(cases):
    with pytest.raises(figures.MeasureError, match="against"):
        figures_of(cases, "hbm_wrong_polarity")


@pytest.mark.parametrize("case", ["hbm_zero_level", "hbm_changing_level"])
def test_level_that_is_not_one_signed_constant_fails(cases, case):
    with pytest.raises(figures.MeasureError):
        figures_of(cases, case)


@pytest.mark.parametrize("case", ["hbm_short", "hbm_stopped"])
def test_run_that_ends_before_the_recovery_window_ends_fails(cases, case):
    with pytest.raises(figures.MeasureError, match="before the recovery"):
        figures_of(cases, case)


def test_truncated_raw_file_fails(cases):
    with pytest.raises(raw.RawError):
        figures_of(cases, "hbm_truncated")


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(OSError):
        hbm.hbm(str(tmp_path))


@pytest.mark.parametrize("case", ["hbm_truncated", "hbm_short"])
def test_post_exits_with_an_error(cases, case, capsys):
    assert benches.main(["post.py", "hbm", str(cases / case)]) == 1
    assert benches.main(["post.py", "hbm", str(cases / "hbm_whole")]) == 0
    assert "recovery_ic_ua = " in capsys.readouterr().out
