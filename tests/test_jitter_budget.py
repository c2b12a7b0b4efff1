import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "budget"))

from jitter_budget import BudgetError, budget, comparison_factor, read_plan, report  # noqa: E402

CASES = ROOT / "tests" / "cases" / "budget"
PROGRAM = ROOT / "budget" / "jitter_budget.py"


# The comparison factor, worked cases of Li and Qiu, Section 2

def test_twenty_five_times_multiplication():
    assert comparison_factor(25, 5, 25) == pytest.approx(25.0, abs=1e-12)


def test_five_thousand_times_multiplication():
    assert comparison_factor(25, 5, 5000) == pytest.approx(1.77, abs=0.01)


def test_factor_falls_as_root_of_n():
    assert comparison_factor(25, 5, 100) == pytest.approx(comparison_factor(25, 5, 25) / 2)


@pytest.mark.parametrize("alpha, m, n", [(25, 5, 0), (25, 0, 25), (-25, 5, 25), (25, 5, 2.5), (25, "5", 25),
                                         (float("nan"), 5, 25), (25, True, 25)])
def test_bad_factor_inputs_fail(alpha, m, n):
    with pytest.raises(BudgetError):
        comparison_factor(alpha, m, n)


# Sum without accumulation

def test_independent_and_common_sources():
    parts, total = budget(read_plan(CASES / "two_cases.toml"))
    assert parts["stages"] == pytest.approx(3.0)
    assert parts["bias"] == pytest.approx(4.0)
    assert total == pytest.approx(5.0)


def test_order_of_sources_does_not_matter():
    plan = read_plan(CASES / "two_cases.toml")
    plan["source"].reverse()
    assert budget(plan)[1] == pytest.approx(5.0)


def test_committed_plan_sums_to_its_figure():
    lines, total, h = report(read_plan(ROOT / "budget" / "fairtap.toml"))
    assert total == pytest.approx(math.sqrt(62), abs=1e-9)
    assert h == pytest.approx(62.5)


# Bad input

def test_garbled_file_fails_with_a_clear_message():
    done = subprocess.run([sys.executable, str(PROGRAM), str(CASES / "garbled.toml")],
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert "is not valid TOML" in done.stderr
    assert done.stdout == ""


def test_missing_file_fails():
    done = subprocess.run([sys.executable, str(PROGRAM), str(CASES / "no_such_budget.toml")],
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert "cannot read" in done.stderr


@pytest.mark.parametrize("plan, message", [
    ({"comparison": {"alpha": 25, "m": 5, "N": 4}}, "no \\[\\[source\\]\\]"),
    ({"source": [{"name": "line", "ps": 1.5}]}, "no \\[comparison\\]"),
    ({"comparison": {"alpha": 25, "m": 5}, "source": [{"name": "line", "ps": 1.5}]}, "lacks N"),
    ({"comparison": {"alpha": 25, "m": 5, "N": 4}, "source": [{"name": "line"}]}, "no ps"),
    ({"comparison": {"alpha": 25, "m": 5, "N": 4}, "source": [{"name": "line", "ps": "1.5"}]}, "positive number"),
    ({"comparison": {"alpha": 25, "m": 5, "N": 4}, "source": [{"name": "line", "ps": 1.5, "count": 0}]},
     "positive whole"),
    ({"comparison": {"alpha": 25, "m": 5, "N": 4}, "source": [{"name": "line", "ps": 1.5, "cout": 4}]},
     "unknown key"),
    ({"comparison": {"alpha": 25, "m": 5, "N": 4},
      "source": [{"name": "line", "ps": 1.5}, {"name": "line", "ps": 2.0}]}, "twice"),
])
def test_incomplete_plans_fail(plan, message):
    with pytest.raises(BudgetError, match=message):
        report(plan)
