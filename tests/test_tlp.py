import os
import subprocess
import sys

import numpy as np
import pytest

import make_tlp_cases as cases_module
from katydid import figures, raw, tlp


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tlp")
    cases_module.write_all(str(folder))
    return folder


def figures_of(cases, name):
    return tlp.figures_of(tlp.read(str(cases / name)))


# known answers

@pytest.mark.parametrize("name", ["tlp_falling", "tlp_rising", "tlp_ascii"])
def test_known_curve_in_both_orders(cases, name):
    values = figures_of(cases, name)
    low = cases_module.RAIL_LOW_V
    assert values["rail_1ma_v"] == pytest.approx(low + cases_module.LOG_SLOPE_V * np.log(10), abs=1e-9)
    assert values["rail_10ma_v"] == pytest.approx(low + cases_module.LOG_SLOPE_V * np.log(100), abs=1e-9)
    assert values["on_resistance_ohm"] == pytest.approx(cases_module.ON_OHMS, rel=1e-9)
    assert values["current_100k_a"] == pytest.approx(cases_module.RISE_AT_A, rel=1e-6)
    assert values["release_ua"] == pytest.approx(1e6 * cases_module.RELEASE_A, rel=1e-9)
    assert values["current_low_ma"] == pytest.approx(1e3 * min(cases_module.currents()), rel=1e-9)
    assert values["current_high_a"] == pytest.approx(max(cases_module.currents()), rel=1e-9)


def test_levels_come_out_in_rising_current(cases):
    levels = tlp.read(str(cases / "tlp_falling"))
    assert [level.current_a for level in levels] == pytest.approx(sorted(cases_module.currents()), rel=1e-9)
    assert np.array(tlp.read(str(cases / "tlp_rising"))) == pytest.approx(np.array(levels), rel=1e-12)


def test_each_level_reads_its_open_circuit_voltage_and_rise(cases):
    for level in tlp.read(str(cases / "tlp_rising")):
        rail = cases_module.rail_of(level.current_a)
        assert level.rail_v == pytest.approx(rail, rel=1e-9)
        assert level.open_v == pytest.approx(rail + tlp.SOURCE_OHMS * level.current_a, rel=1e-9)
        assert level.rise_k == pytest.approx(cases_module.rise_of(level.current_a), rel=1e-6)


def test_release_window_starts_one_microsecond_after_the_pulse(cases):
    # each level's clamp current is far larger at the pulse's fall than at 1 us
    levels = tlp.read(str(cases / "tlp_falling"))
    assert max(level.release_a for level in levels) == pytest.approx(cases_module.RELEASE_A, rel=1e-9)
    assert sorted(level.release_a for level in levels)[-2] == pytest.approx(cases_module.RELEASE_OTHERS_A, rel=1e-9)


def test_twice_the_heating_is_seen(cases):
    levels = [level._replace(rise_k=2 * level.rise_k) for level in tlp.read(str(cases / "tlp_falling"))]
    assert tlp.rise_crossing(levels) == pytest.approx(cases_module.RISE_AT_A / np.sqrt(2), rel=1e-6)


def test_csv_holds_the_ladder(cases, tmp_path):
    levels = tlp.read(str(cases / "tlp_falling"))
    path = tmp_path / "tlp.csv"
    tlp.write_csv(levels, str(path))
    assert path.read_text().splitlines()[0] == "open_v,rail_v,current_a,rise_k,release_a"
    assert np.array(tlp.read_csv(str(path))) == pytest.approx(np.array(levels), rel=1e-5)


# the ladder itself

def test_ladder_spans_the_range_on_a_log_scale():
    targets = tlp.targets()
    assert targets == sorted(targets, reverse=True)
    assert targets[0] == pytest.approx(2.0)
    assert targets[-1] == pytest.approx(1e-4)
    ratios = np.array(targets[:-1]) / np.array(targets[1:])
    assert ratios.max() < 2
    assert sum(tlp.ON_RANGE[0] <= target <= tlp.ON_RANGE[1] for target in targets) >= tlp.ON_LEVELS


def test_deck_runs_every_target():
    deck = tlp.deck(1.32)
    for target in tlp.targets():
        assert f" {target:.6g}" in deck.split("foreach target")[1].splitlines()[0]
    assert "alterparam vopen" in deck and "reset" in deck
    assert "VHOLD HOLD 0 1.32" in deck


# runs that must fail

@pytest.mark.parametrize("name", ["tlp_stopped", "tlp_short"])
def test_a_level_that_stopped_fails(cases, name):
    with pytest.raises(figures.MeasureError, match="stopped"):
        tlp.read(str(cases / name))


def test_a_missing_level_fails(cases):
    with pytest.raises(figures.MeasureError, match="17 levels ran, 18 expected"):
        tlp.read(str(cases / "tlp_missing_level"))


def test_a_level_written_twice_fails(cases):
    with pytest.raises(figures.MeasureError, match="same current"):
        tlp.read(str(cases / "tlp_repeated"))


def test_a_truncated_file_fails(cases):
    with pytest.raises(raw.RawError):
        tlp.read(str(cases / "tlp_truncated"))


def test_a_missing_run_fails(cases):
    with pytest.raises(FileNotFoundError):
        tlp.read(str(cases / "tlp_no_raw"))


def test_a_ladder_short_of_1ma_fails(cases):
    levels = [level for level in tlp.read(str(cases / "tlp_falling")) if level.current_a > 2e-3]
    with pytest.raises(figures.MeasureError, match="not through 0.001 A"):
        tlp.figures_of(levels)


def test_too_few_levels_for_the_on_resistance_fail(cases):
    levels = [level for level in tlp.read(str(cases / "tlp_falling")) if not 0.6 < level.current_a < 1.2]
    with pytest.raises(figures.MeasureError, match="fewer than 3"):
        tlp.on_resistance(levels)


def test_a_ladder_that_never_heats_100k_fails(cases):
    levels = [level._replace(rise_k=level.rise_k / 10) for level in tlp.read(str(cases / "tlp_falling"))]
    with pytest.raises(figures.MeasureError, match="no level rises 100 K"):
        tlp.rise_crossing(levels)


# the bench's command, with a stand-in for ngspice that leaves a given raw file and log

BENCH = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "python", "tlp.py")


def run_bench(tmp_path, source, log=""):
    tools = tmp_path / "tools"
    tools.mkdir()
    copy = f"cp {source} tlp.raw\n" if source else ""
    (tools / "ngspice").write_text(f"#!/bin/sh\n{copy}printf '%s\\n' '{log}'\n")
    (tools / "ngspice").chmod(0o755)
    folder = tmp_path / "run"
    folder.mkdir()
    environment = dict(os.environ, PATH=f"{tools}:{os.environ['PATH']}", SIGNOFF_DIR=str(folder),
                       SIGNOFF_HEADER=str(tmp_path / "header.spice"), SIGNOFF_NETLIST=str(tmp_path / "cells.spice"),
                       SIGNOFF_VDD="1.32")
    result = subprocess.run([sys.executable, BENCH], cwd=os.path.dirname(os.path.dirname(BENCH)), env=environment,
                            capture_output=True, text=True)
    return result, folder


def test_bench_prints_its_figures_and_writes_the_ladder(cases, tmp_path):
    result, folder = run_bench(tmp_path, cases / "tlp_falling" / "tlp.raw")
    assert result.returncode == 0, result.stderr
    assert "release_ua = 0.3\n" in result.stdout
    assert "on_resistance_ohm = 1.4\n" in result.stdout
    assert len((folder / "tlp.csv").read_text().splitlines()) == 1 + len(tlp.targets())
    assert "alterparam vopen" in (folder / "tlp.sp").read_text()


@pytest.mark.parametrize("log", ["doAnalyses: TRAN:  Timestep too small; time = 4e-08", ""])
def test_bench_fails_on_a_level_that_stopped(cases, tmp_path, log):
    result, folder = run_bench(tmp_path, cases / "tlp_stopped" / "tlp.raw", log)
    assert result.returncode == 1
    assert "tlp bench failed" in result.stderr
    assert not (folder / "tlp.csv").exists()


def test_bench_fails_without_a_raw_file(tmp_path):
    result, _ = run_bench(tmp_path, None)
    assert result.returncode == 1
    assert "tlp.raw" in result.stderr
