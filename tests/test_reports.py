import os
import subprocess
import sys

ROOT = os.path.join(os.path.dirname(__file__), "..")
DENSITY = os.path.join(ROOT, "layout", "density.py")
COMPARE = os.path.join(ROOT, "python", "compare.py")

DENSITY_LOG = """Density Report
Activ      Density % = 13.11%  [Min = 35.00%,  Max = 55.00%]
Metal1     Density % = 13.46%  [Min = 35.00%,  Max = 60.00%]
TopMetal2  Density % = 48.36%  [Min = 25.00%,  Max = 70.00%]
"""


def run(script, *arguments):
    return subprocess.run([sys.executable, script, *arguments], capture_output=True, text=True)


# densities from the kit's deck

def write_density(folder, violated):
    (folder / "katydid_density.log").write_text(DENSITY_LOG)
    (folder / "drc_run.log").write_text(f"Violated rules are : {{{violated}}}\n")


def test_density_prints_each_layer_and_the_missed_fill(tmp_path):
    write_density(tmp_path, "'AFil.g', 'M1.j'")
    result = run(DENSITY, str(tmp_path))
    assert result.returncode == 0
    assert "Activ = 13.11 %" in result.stdout
    assert "TopMetal2 = 48.36 %" in result.stdout
    assert "missed fill minima: AFil.g, M1.j" in result.stdout


def test_density_fails_on_another_rule(tmp_path):
    write_density(tmp_path, "'M1.j', 'M2.b'")
    result = run(DENSITY, str(tmp_path))
    assert result.returncode == 1
    assert "M2.b" in result.stderr


def test_density_fails_without_its_report(tmp_path):
    (tmp_path / "drc_run.log").write_text("Violated rules are : {'M1.j'}\n")
    result = run(DENSITY, str(tmp_path))
    assert result.returncode == 1
    assert "no density report" in result.stderr


# schematic against extracted figures

def write_run(folder, bench, run_name, figures):
    path = folder / "spec" / bench / run_name
    path.mkdir(parents=True)
    (path / "post.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))


def write_views(root, threshold):
    for view, shift in (("schematic", 0.0), ("extracted", 0.01)):
        folder = root / view
        write_run(folder, "threshold", "slow_temp_27", {"vdd_1ma_v": threshold + shift})
        write_run(folder, "discharge", "slow_ipulse_0.5", {
            "rail_max_v": 3.0 + shift, "rail_peak_v": 3.6, "powered_rail_max_v": 3.1,
            "powered_rail_peak_v": 4.4, "gate_v": 0.1})
        write_run(folder, "powerup", "slow", {"step_ic_ua": 0.002, "step_release_ns": 400.0 - 100 * shift,
                                               "step_wcs_release_ns": 800.0})


def test_compare_lists_each_figure_with_its_change(tmp_path):
    write_views(tmp_path, 2.341)
    result = run(COMPARE, str(tmp_path / "schematic"), str(tmp_path / "extracted"))
    assert result.returncode == 0
    assert "| 1 mA threshold | slow temp 27 | 2.341 V | 2.351 V | +0.01 V |" in result.stdout
    assert "| release after a step | slow | 400 ns | 399 ns | -1 ns |" in result.stdout


def test_compare_fails_on_a_missing_figure(tmp_path):
    write_views(tmp_path, 2.341)
    log = tmp_path / "extracted" / "spec" / "powerup" / "slow" / "post.log"
    log.write_text("step_ic_ua = 0.002\n")
    result = run(COMPARE, str(tmp_path / "schematic"), str(tmp_path / "extracted"))
    assert result.returncode == 1
    assert "step_release_ns" in result.stderr
