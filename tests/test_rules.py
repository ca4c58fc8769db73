import os
import subprocess
import sys

import pytest

import make_layouts
import rules

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "layout", "rules.py")
EXPECTED = {name: counts for name, (_, counts) in make_layouts.all_cases().items()}
UNREADABLE = ["missing_metal3", "missing_psd", "two_top_cells", "truncated", "not_a_layout", "no_such_file"]


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("layouts")
    assert make_layouts.write_all(str(folder)) == EXPECTED
    return folder


def run(path):
    return subprocess.run([sys.executable, SCRIPT, str(path)], capture_output=True, text=True)


# counts

@pytest.mark.parametrize("name", sorted(EXPECTED))
def test_case_count(cases, name):
    assert rules.measure(cases / f"{name}.gds") == EXPECTED[name]


def test_every_rule_has_a_failing_case():
    failing = {rule for counts in EXPECTED.values() for rule, count in counts.items() if count}
    assert failing == set(make_layouts.RULES)


# script

def test_script_passes_a_clean_layout(cases):
    result = run(cases / "lu_13_to_15um.gds")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [f"{rule} = 0" for rule in make_layouts.RULES]


def test_script_fails_on_a_violation(cases):
    result = run(cases / "m2_space_0.23.gds")
    assert result.returncode == 1
    assert "M2.wide_space = 1" in result.stdout.splitlines()


@pytest.mark.parametrize("name", UNREADABLE)
def test_unmeasurable_layout_fails(cases, name):
    path = cases / f"{name}.gds"
    with pytest.raises(rules.RuleError):
        rules.measure(path)
    result = run(path)
    assert result.returncode == 2
    assert " = " not in result.stdout
