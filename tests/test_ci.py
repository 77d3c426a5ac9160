import subprocess

import pytest

from bijou import ROOT

BUDGET = ROOT / ".ci" / "budget.sh"


def budget_line(used, budget="10800"):
    result = subprocess.run(["bash", "-c", f'source "{BUDGET}"; budget_line "$1" "$2"', "budget", used, budget],
                            capture_output=True, text=True)
    return result.returncode, result.stdout, result.stderr


def test_within_the_budget_prints_the_figure_only():
    status, out, _ = budget_line("10800")
    assert status == 0
    assert out == "CPU time 10800 s of the plan's budget of 10800 s\n"


def test_one_second_over_the_budget_is_a_line_and_no_failure():
    status, out, _ = budget_line("10801")
    assert status == 0
    assert out.splitlines() == ["CPU time 10801 s of the plan's budget of 10800 s", "over the plan's CPU budget"]


@pytest.mark.parametrize("used, budget", [("", "10800"), ("12.5", "10800"), ("1336", "three hours")])
def test_a_garbled_figure_fails(used, budget):
    status, out, err = budget_line(used, budget)
    assert status != 0 and out == ""
    assert "is not a whole number of seconds" in err
