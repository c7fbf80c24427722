# ---------------------------------------------------------------------------
# test_budget.py -- output-error budget from made-up values tables
# ---------------------------------------------------------------------------

import math
import subprocess
import sys
from pathlib import Path

import pytest

from carlumo import budget
from carlumo.budget import BudgetError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
VALUES = CASES / "budget_ok" / "values.csv"


def corner(name):
    values = budget.read_values(VALUES)
    return budget.corner_budget(budget.corner_spreads(values, name))


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "carlumo.budget", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

def test_spreads_from_both_kinds_of_row():
    values = budget.read_values(VALUES)
    offset = values["budget_offset"]["ss_hot"]
    assert (offset.mean, offset.sigma, offset.count) == pytest.approx((2.0, 5.0, 30))
    ratio = values["budget_ratio"]["ss_cold"]
    assert (ratio.mean, ratio.sigma) == pytest.approx((0.5, 1.0))

    load = values["budget_load"]["ss_hot"]
    assert load.count == 30
    assert load.mean == pytest.approx((29 * 1.0 - 1.9) / 30)

    # 28 samples 5 mV and two 9 mV from the mean
    output = values["vout_mismatch"]["ss_cold"]
    assert output.mean == pytest.approx(1.297)
    assert output.sigma == pytest.approx(math.sqrt((28 * 25 + 2 * 81) / 29) * 1e-3)


def test_budget_at_ss_cold():
    # offset -1.5 +- 4 mV, ratio 0.5 +- 1 mV, worst load 2.3 mV (the first sample)
    result = corner("ss_cold")
    assert result["load_worst"] == pytest.approx(2.3)
    assert result["random"] == pytest.approx(math.hypot(12, 3))
    assert result["shift"] == pytest.approx(-1.5 + 0.5 - 2.3)
    assert result["total"] == pytest.approx(math.hypot(12, 3) + 3.3)
    assert result["window"] == pytest.approx((1.3 - 3.3e-3 - math.hypot(12, 3) * 1e-3,
                                              1.3 - 3.3e-3 + math.hypot(12, 3) * 1e-3))
    # blocks alone: offset 0.8 +- 3 mV, ratio -0.2 +- 0.9 mV, with the regulator's load term
    assert result["block_window"] == pytest.approx((1.3 - 1.7e-3 - math.hypot(9, 2.7) * 1e-3,
                                                    1.3 - 1.7e-3 + math.hypot(9, 2.7) * 1e-3))
    # the worst output sample is the first, 12 mV below 1.3 V
    assert result["measured_worst"] == pytest.approx(1.288)
    assert result["measured_worst_sigma"] == pytest.approx(-9 / math.sqrt((700 + 162) / 29))


def test_budget_at_ss_hot():
    # offset 2 +- 5 mV, ratio -1 +- 1.5 mV, worst load -1.9 mV (the last sample)
    result = corner("ss_hot")
    assert result["load_worst"] == pytest.approx(-1.9)
    assert result["random"] == pytest.approx(math.hypot(15, 4.5))
    assert result["shift"] == pytest.approx(2.0 - 1.0 + 1.9)
    assert result["window"][0] == pytest.approx(1.3029 - math.hypot(15, 4.5) * 1e-3)
    # the worst output sample is the last, 12 mV above 1.3 V
    assert result["measured_worst"] == pytest.approx(1.312)
    assert result["measured_window"] == pytest.approx(
        (1.303 - 3 * math.sqrt(862 / 29) * 1e-3, 1.303 + 3 * math.sqrt(862 / 29) * 1e-3))


def test_sigma_bounds_and_largest_deviation_of_30_samples():
    low, high = budget.sigma_bounds(30)
    assert low == pytest.approx(0.796, abs=2e-3)
    assert high == pytest.approx(1.344, abs=2e-3)
    assert budget.largest_deviation(30) == pytest.approx(2.28, abs=0.01)


def test_allowances_come_from_the_rows():
    limits = budget.allowances(budget.read_limits(budget.CONFIG))
    assert (limits["offset"], limits["ratio"], limits["load"]) == (18, 5, 8)
    assert limits["total"] == pytest.approx(math.hypot(18, 5) + 8)
    assert limits["window"] == (1.261, 1.339)


def test_report():
    result = run(VALUES)
    assert result.returncode == 0, result.stderr
    text = result.stdout
    assert "| Quantity | Unit | Allowance | ss_cold | ss_hot |" in text
    assert "| Offset term, 3 sigma about the mean | mV | +-18 | -13.50 to +10.50 | " \
           "-13.00 to +17.00 |" in text
    assert "| Load term, worst sample | mV | +-8 | +2.30 | -1.90 |" in text
    assert "| Predicted VOUT at 5 mA | V | 1.2610 to 1.3390 | 1.2843 to 1.3091 | " \
           "1.2872 to 1.3186 |" in text
    assert "within 0.80 to 1.34 times the measured one at 95% confidence" in text
    assert "near 2.3 sigma" in text
    # 1 mV of mean and 4.5 mV of 3 sigma put the ratio term at ss_hot over its 5 mV
    assert "the ratio term at ss_hot reaches 5.50 mV against 5 mV" in text
    assert "offset term" not in text.split("Over the allowance")[1]


# ---------------------------------------------------------------------------
# Short, garbled and missing tables
# ---------------------------------------------------------------------------

def test_short_table_fails():
    result = run(CASES / "budget_short" / "values.csv")
    assert result.returncode == 1
    assert result.stdout == ""
    assert "row budget_offset has 29 samples at ss_hot, fewer than 30" in result.stderr


def test_garbled_table_fails():
    result = run(CASES / "budget_garbled" / "values.csv")
    assert result.returncode == 1
    assert result.stdout == ""
    assert "'1.29x8' is not a number" in result.stderr


def test_missing_table_fails(tmp_path):
    result = run(tmp_path / "values.csv")
    assert result.returncode == 1
    assert "cannot be read" in result.stderr


def test_missing_corner_fails():
    result = run(VALUES, "--corners", "ss_cold,tt")
    assert result.returncode == 1
    assert "row budget_offset has no samples at tt" in result.stderr


def edited(tmp_path, old, new):
    text = VALUES.read_text()
    assert old in text
    path = tmp_path / "values.csv"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new, message", [
    ("-13.5,mV", "-13.5,V", "in 'V', not mV"),
    ("-13.5,mV", "nan,mV", "is not finite"),
    ("budget_load,ss_cold sample 2,", "budget_load,ss_cold sample 1,", "holds a sample twice"),
    ("budget_load,ss_cold sample 2,", "budget_load,ss_cold load 2,", "neither a sample"),
    ('budget_offset,"ss_cold, 3sigma of 30 samples",-13.5',
     'budget_offset,"ss_cold, 3sigma of 30 samples",-13.5,', "has 6 fields"),
    ("row,where,value,unit,netlist", "row,where,value,unit", "header"),
])
def test_damaged_table_fails(tmp_path, old, new, message):
    with pytest.raises(BudgetError, match=message):
        budget.read_values(edited(tmp_path, old, new))


def test_lone_end_of_3_sigma_fails(tmp_path):
    path = edited(tmp_path, 'budget_offset,"ss_cold, 3sigma of 30 samples",-13.5,mV,configured\n',
                  "")
    with pytest.raises(BudgetError, match="1 ends of 3 sigma"):
        budget.read_values(path)


def test_load_row_without_its_samples_fails(tmp_path):
    text = "".join(line + "\n" for line in VALUES.read_text().splitlines()
                   if not line.startswith("budget_load,ss_cold"))
    text += 'budget_load,"ss_cold, 3sigma of 30 samples",1.9,mV,configured\n'
    text += 'budget_load,"ss_cold, 3sigma of 30 samples",2.1,mV,configured\n'
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(BudgetError, match="keeps only 3 sigma"):
        budget.corner_spreads(budget.read_values(path), "ss_cold")
