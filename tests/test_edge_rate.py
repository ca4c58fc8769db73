import pytest

import make_edge_rate_cases as cases_module
from katydid import benches


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("edge_rate")
    cases_module.write_all(str(folder))
    return folder


@pytest.mark.parametrize("order", ["early", "late"])
@pytest.mark.parametrize("edge_ns", [10, 50])
def test_known_pulse_in_both_conditions_and_orders(cases, edge_ns, order):
    values = benches.edge_rate(str(cases / f"edge_{edge_ns}_{order}"))
    assert values["edge_ns"] == edge_ns
    for prefix, case in (("", cases_module.CONDITIONS[0]), ("powered_", cases_module.CONDITIONS[1])):
        assert values[f"{prefix}rail_peak_v"] == pytest.approx(case["peak_v"], rel=1e-9)
        assert values[f"{prefix}fire_ns"] == pytest.approx(case["fire_ns"], rel=1e-3)
        assert values[f"{prefix}recovery_ic_ua"] == pytest.approx(case["recovery_ua"], rel=1e-3)


def test_windows_follow_the_edge(cases):
    # the rail's spike 50 ns after the fall and the current spike 0.5 us after it lie outside the
    # windows at either edge, so they must not show
    for edge_ns in (10, 50):
        values = benches.edge_rate(str(cases / f"edge_{edge_ns}_early"))
        assert values["rail_peak_v"] < cases_module.LATE_RAIL_V
        assert values["recovery_ic_ua"] < 1e6 * cases_module.EARLY_CURRENT_A / 100


@pytest.mark.parametrize("case", ["edge_mixed", "edge_short", "edge_one_condition"])
def test_broken_runs_fail(cases, case):
    assert benches.main(["post.py", "edge_rate", str(cases / case)]) == 1
