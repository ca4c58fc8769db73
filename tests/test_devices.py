import shutil

import pytest

import make_device_list_cases as cases_module
import make_hbm_cases
from katydid import benches, devices


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("devices")
    cases_module.write_all(str(folder))
    return folder


def test_lists_that_name_every_unit_pass(cases):
    assert devices.check_deck(str(cases / "matching.sp")) == cases_module.UNITS


def test_deck_without_lists_has_nothing_to_check(cases):
    assert devices.check_deck(str(cases / "no_lists.sp")) is None


@pytest.mark.parametrize("case, message", [
    ("one_unit_short", "counts 3 units, katydid_array holds 4"),
    ("one_unit_over", "counts 3 units, katydid_array holds 2"),
    ("units_short", "missing xq2_3"),
    ("units_over", "naming xq2_4 as well"),
    ("thermal_short", "missing xq2_3"),
    ("emitter_renamed", "no array unit"),
    ("collectors_without_driver", "does not start with Q1"),
    ("collector_swapped", "no unit's collector"),
    ("wired_short", "missing xq2_3"),
    ("count_wrong", "counts 4 units"),
    ("no_array", "holds no katydid_array"),
])
def test_lists_that_disagree_with_the_array_fail(cases, case, message):
    with pytest.raises(devices.DeviceListError, match=message):
        devices.check_deck(str(cases / f"{case}.sp"))


def test_committed_lists_agree_with_the_committed_array():
    listed = devices.array_devices()
    assert listed[0] == "q.xdut.xarray.xdrive.xq1.qnpn13g2"
    assert len(listed) == len(set(listed)) > 2


def test_bench_figures_fail_on_a_deck_whose_list_disagrees(cases, tmp_path):
    make_hbm_cases.write_all(str(tmp_path))
    run = tmp_path / "hbm_whole"
    shutil.copy(cases / "matching.sp", run / "run.sp")
    assert benches.main(["post.py", "hbm", str(run)]) == 0
    shutil.copy(cases / "one_unit_short.sp", run / "run.sp")
    assert benches.main(["post.py", "hbm", str(run)]) == 1


def test_signoff_run_without_its_deck_fails(tmp_path, monkeypatch):
    make_hbm_cases.write_all(str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "hbm_whole"))
    assert benches.main(["post.py", "hbm"]) == 1
