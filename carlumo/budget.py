# ---------------------------------------------------------------------------
# budget.py -- output-error budget from the mismatch samples
# ---------------------------------------------------------------------------

import argparse
import csv
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import stats

ROOT = Path(__file__).resolve().parent.parent

NOMINAL       = 1.3      # V, regulated output
LEAST_SAMPLES = 30
CONFIDENCE    = 0.95
CORNERS       = "ss_cold,ss_hot"
CONFIG        = ROOT / "signoff" / "carlumo.toml"
HEADER        = ["row", "where", "value", "unit", "netlist"]

# ---- Rows read from the run ----
OFFSET    = "budget_offset"
RATIO     = "budget_ratio"
LOAD      = "budget_load"
EA_OFFSET = "budget_ea_offset"
DIV_RATIO = "budget_div_ratio"
MISMATCH  = "vout_mismatch"
UNITS = {OFFSET: "mV", RATIO: "mV", LOAD: "mV", EA_OFFSET: "mV", DIV_RATIO: "mV", MISMATCH: "V"}
SAMPLED = (LOAD, MISMATCH)      # rows whose worst sample is read

# "ss_cold iload=5m sample 7" for a row that keeps every sample, and
# "ss_cold, 3sigma of 30 samples" for the two ends of 3 sigma about the mean
SAMPLE_WHERE    = re.compile(r"^(?P<corner>[A-Za-z0-9_]+)(?P<conditions>(?: [^,]+?)?) "
                             r"sample (?P<number>\d+)$")
STATISTIC_WHERE = re.compile(r"^(?P<corner>[A-Za-z0-9_]+)(?P<conditions>(?: [^,]+?)?), "
                             r"3sigma of (?P<count>\d+) samples$")


class BudgetError(Exception):
    """A values table or configuration that can't carry the budget."""


@dataclass
class Spread:
    """Mean and sample sigma of one row at one corner, and its samples where they are kept."""
    mean: float
    sigma: float
    count: int
    samples: tuple = ()

    def worst(self, centre=0.0):
        """The sample farthest from centre."""
        values = np.array(self.samples)
        return float(values[np.argmax(np.abs(values - centre))])


# ---------------------------------------------------------------------------
# Values table
# ---------------------------------------------------------------------------

def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise BudgetError(f"{where}: value {text!r} is not a number") from None
    if not math.isfinite(value):
        raise BudgetError(f"{where}: value {text!r} is not finite")
    return value


def _parse_where(where):
    """(corner, conditions, sample number or None, 3 sigma count or None), or None."""
    match = SAMPLE_WHERE.match(where)
    if match:
        return match["corner"], match["conditions"].strip(), int(match["number"]), None
    match = STATISTIC_WHERE.match(where)
    if match:
        return match["corner"], match["conditions"].strip(), None, int(match["count"])
    return None


def read_values(path, rows=UNITS):
    """Spread of each named row at each corner: {row: {corner: Spread}}.

    A row either keeps its samples (every sample judged) or the two ends of 3 sigma about
    its mean (statistic "3sigma"), from which the mean and the sample sigma follow.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise BudgetError(f"{path}: cannot be read ({error.strerror or error})") from None

    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != HEADER:
        raise BudgetError(f"{path}: the header is not {','.join(HEADER)}")

    found = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(HEADER):
            raise BudgetError(f"{path}: line {number} has {len(fields)} fields, "
                              f"not {len(HEADER)}")
        row, where, value, unit, _ = fields
        if row not in rows:
            continue
        if unit != rows[row]:
            raise BudgetError(f"{path}: line {number}: row {row} is in {unit!r}, "
                              f"not {rows[row]}")
        parsed = _parse_where(where)
        if parsed is None:
            raise BudgetError(f"{path}: line {number}: row {row} at {where!r} is neither a "
                              f"sample nor 3 sigma about the mean")
        corner, conditions, sample, count = parsed
        found.setdefault(row, {}).setdefault(corner, []).append(
            (conditions, sample, count, _number(value, f"{path}: line {number}")))

    return {row: {corner: _spread(row, corner, entries) for corner, entries in corners.items()}
            for row, corners in found.items()}


def _spread(row, corner, entries):
    place = f"row {row} at {corner}"
    if len({conditions for conditions, _, _, _ in entries}) > 1:
        raise BudgetError(f"{place} holds more than one set of conditions")

    samples = [(sample, value) for _, sample, _, value in entries if sample is not None]
    ends = [(count, value) for _, sample, count, value in entries if sample is None]
    if samples and ends:
        raise BudgetError(f"{place} mixes samples and 3 sigma about the mean")

    if ends:
        counts = {count for count, _ in ends}
        if len(ends) != 2 or len(counts) != 1:
            raise BudgetError(f"{place} has {len(ends)} ends of 3 sigma about the mean, not two "
                              f"of one sample count")
        low, high = sorted(value for _, value in ends)
        return Spread((low + high) / 2, (high - low) / 6, counts.pop())

    numbers = [sample for sample, _ in samples]
    if len(set(numbers)) != len(numbers):
        raise BudgetError(f"{place} holds a sample twice")
    values = np.array([value for _, value in sorted(samples)])
    sigma = float(np.std(values, ddof=1)) if len(values) > 1 else 0.0
    return Spread(float(np.mean(values)), sigma, len(values), tuple(values))


def corner_spreads(values, corner):
    """The spread of every row at one corner, each from at least LEAST_SAMPLES samples."""
    spreads = {}
    for row in UNITS:
        spread = values.get(row, {}).get(corner)
        if spread is None:
            raise BudgetError(f"row {row} has no samples at {corner}")
        if spread.count < LEAST_SAMPLES:
            raise BudgetError(f"row {row} has {spread.count} samples at {corner}, "
                              f"fewer than {LEAST_SAMPLES}")
        if row in SAMPLED and not spread.samples:
            raise BudgetError(f"row {row} keeps only 3 sigma about its mean at {corner}, "
                              f"not its samples")
        spreads[row] = spread
    return spreads


# ---------------------------------------------------------------------------
# Allowances
# ---------------------------------------------------------------------------

def read_limits(config):
    """(min, max) of every [[spec]] row of a configuration and of the files that it includes."""
    limits, pending, seen = {}, [Path(config)], set()
    while pending:
        path = pending.pop()
        if path in seen:
            continue
        seen.add(path)
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise BudgetError(f"{path}: cannot be read ({error})") from None
        include = data.get("include", [])
        pending += [ROOT / name for name in ([include] if isinstance(include, str) else include)]
        for spec in data.get("spec", []):
            limits[spec["name"]] = (spec.get("min"), spec.get("max"))
    return limits


def allowances(limits):
    """Allowances at VOUT (mV) of the terms, and the output window (V) of the mismatch row."""
    def bound(row, index):
        value = limits.get(row, (None, None))[index]
        if value is None:
            raise BudgetError(f"the configuration has no {('min', 'max')[index]} "
                              f"for row {row}")
        return value

    offset, ratio, load = bound(OFFSET, 1), bound(RATIO, 1), bound(LOAD, 1)
    return {
        "offset": offset,
        "ratio": ratio,
        "load": load,
        "total": math.hypot(offset, ratio) + load,
        "window": (bound(MISMATCH, 0), bound(MISMATCH, 1)),
    }


# ---------------------------------------------------------------------------
# Budget
# ---------------------------------------------------------------------------

def prediction(offset, ratio, load):
    """Root sum of two random terms at 3 sigma, the systematic shift at 5 mA, both in mV,
    and the predicted window of VOUT at 5 mA in V.

    The shift is the mean offset and ratio terms less the load term at its worst sample.
    """
    random = math.hypot(3 * offset.sigma, 3 * ratio.sigma)
    shift = offset.mean + ratio.mean - load.worst()
    centre = NOMINAL + shift * 1e-3
    return random, shift, (centre - random * 1e-3, centre + random * 1e-3)


def corner_budget(spreads):
    """Every figure of the budget at one corner."""
    offset, ratio, load = spreads[OFFSET], spreads[RATIO], spreads[LOAD]
    random, shift, window = prediction(offset, ratio, load)
    _, block_shift, block_window = prediction(spreads[EA_OFFSET], spreads[DIV_RATIO], load)
    measured = spreads[MISMATCH]
    worst = measured.worst(NOMINAL)

    return {
        "offset": offset,
        "ratio": ratio,
        "load": load,
        "load_worst": load.worst(),
        "random": random,
        "shift": shift,
        "total": random + abs(shift),
        "window": window,
        "ea_offset": spreads[EA_OFFSET],
        "div_ratio": spreads[DIV_RATIO],
        "block_window": block_window,
        "measured": measured,
        "measured_worst": worst,
        "measured_worst_sigma": (worst - measured.mean) / measured.sigma,
        "measured_window": (measured.mean - 3 * measured.sigma,
                            measured.mean + 3 * measured.sigma),
    }


def sigma_bounds(count, confidence=CONFIDENCE):
    """Range of the true sigma, as multiples of the one measured from count samples."""
    tail = (1 - confidence) / 2
    freedom = count - 1
    return (math.sqrt(freedom / stats.chi2.ppf(1 - tail, freedom)),
            math.sqrt(freedom / stats.chi2.ppf(tail, freedom)))


def largest_deviation(count):
    """Median of the largest deviation from the mean among count normal draws, in sigma."""
    return float(stats.norm.ppf((1 + 0.5 ** (1 / count)) / 2))


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def _mv(value):
    return f"{value:+.2f}"


def _span(low, high, digits=2):
    return f"{low:+.{digits}f} to {high:+.{digits}f}"


def _volts(window):
    return f"{window[0]:.4f} to {window[1]:.4f}"


def report(path, corners, budgets, limits):
    """The budget as Markdown: a table with one column for each corner and its notes."""
    count = min(spread.count for budget in budgets.values()
                for spread in (budget["offset"], budget["ratio"], budget["load"],
                               budget["ea_offset"], budget["div_ratio"], budget["measured"]))
    low_bound, high_bound = sigma_bounds(count)
    largest = largest_deviation(count)

    def three_sigma(spread):
        return _span(spread.mean - 3 * spread.sigma, spread.mean + 3 * spread.sigma)

    lines = [
        ("Offset term, mean", "mV", "", lambda b: _mv(b["offset"].mean)),
        ("Offset term, sigma", "mV", "", lambda b: f"{b['offset'].sigma:.2f}"),
        ("Offset term, 3 sigma about the mean", "mV", f"+-{limits['offset']:g}",
         lambda b: three_sigma(b["offset"])),
        ("Ratio term, mean", "mV", "", lambda b: _mv(b["ratio"].mean)),
        ("Ratio term, sigma", "mV", "", lambda b: f"{b['ratio'].sigma:.2f}"),
        ("Ratio term, 3 sigma about the mean", "mV", f"+-{limits['ratio']:g}",
         lambda b: three_sigma(b["ratio"])),
        ("Load term, mean", "mV", "", lambda b: _mv(b["load"].mean)),
        ("Load term, worst sample", "mV", f"+-{limits['load']:g}",
         lambda b: _mv(b["load_worst"])),
        ("Root sum of the random terms at 3 sigma", "mV", "", lambda b: f"{b['random']:.2f}"),
        ("Systematic shift at 5 mA", "mV", "", lambda b: _mv(b["shift"])),
        ("Root sum plus systematic", "mV", f"{limits['total']:.1f}",
         lambda b: f"{b['total']:.2f}"),
        ("Predicted VOUT at 5 mA", "V", _volts(limits["window"]), lambda b: _volts(b["window"])),
        ("Amplifier alone: offset term, mean and sigma", "mV", "",
         lambda b: f"{_mv(b['ea_offset'].mean)}, {b['ea_offset'].sigma:.2f}"),
        ("Divider alone: ratio term, mean and sigma", "mV", "",
         lambda b: f"{_mv(b['div_ratio'].mean)}, {b['div_ratio'].sigma:.2f}"),
        ("Predicted VOUT at 5 mA from the blocks alone", "V", _volts(limits["window"]),
         lambda b: _volts(b["block_window"])),
        ("vout_mismatch, mean", "V", "", lambda b: f"{b['measured'].mean:.4f}"),
        ("vout_mismatch, sigma", "mV", "", lambda b: f"{b['measured'].sigma * 1e3:.2f}"),
        ("vout_mismatch, 3 sigma about the mean", "V", _volts(limits["window"]),
         lambda b: _volts(b["measured_window"])),
        ("vout_mismatch, worst sample", "V", _volts(limits["window"]),
         lambda b: f"{b['measured_worst']:.4f} ({b['measured_worst_sigma']:+.2f} sigma)"),
    ]

    header = ["Quantity", "Unit", "Allowance"] + list(corners)
    table = [header, ["---"] * len(header)]
    for name, unit, allowance, cell in lines:
        table.append([name, unit, allowance] + [cell(budgets[corner]) for corner in corners])

    over = []
    for corner in corners:
        budget = budgets[corner]
        for label, spread, allowance in (
                ("offset term", budget["offset"], limits["offset"]),
                ("ratio term", budget["ratio"], limits["ratio"]),
                ("offset term of the amplifier alone", budget["ea_offset"], limits["offset"]),
                ("ratio term of the divider alone", budget["div_ratio"], limits["ratio"])):
            reach = abs(spread.mean) + 3 * spread.sigma
            if reach > allowance:
                over.append(f"the {label} at {corner} reaches {reach:.2f} mV against "
                            f"{allowance:g} mV")
        if abs(budget["load_worst"]) > limits["load"]:
            over.append(f"the load term at {corner} reaches {abs(budget['load_worst']):.2f} mV "
                        f"against {limits['load']:g} mV")
        if budget["total"] > limits["total"]:
            over.append(f"the root sum plus systematic at {corner} is {budget['total']:.2f} mV "
                        f"against {limits['total']:.1f} mV")

    text = [
        f"The output error is split in the following table, from {count} mismatch samples of "
        f"each row in {path}. The terms are taken at 50 uA and the prediction at 5 mA, the "
        f"load of vout_mismatch. The blocks alone take the load term of the regulator.",
        "",
    ]
    text += ["| " + " | ".join(cells) + " |" for cells in table]
    text += [
        "",
        f"From {count} samples the true sigma lies within {low_bound:.2f} to {high_bound:.2f} "
        f"times the measured one at {CONFIDENCE:.0%} confidence, and the largest deviation of "
        f"{count} samples from their mean is near {largest:.1f} sigma. In a sign-off run the "
        f"blocks alone draw other devices than the regulator under the same seeds, so they "
        f"compare with it in mean and sigma, not sample by sample.",
    ]
    if over:
        text += ["", "Over the allowance: " + "; ".join(over) + "."]
    else:
        text += ["", "Every term lies within its allowance."]
    return "\n".join(text)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m carlumo.budget",
                                     description="Print the output-error budget of a run.")
    parser.add_argument("values", help="spec/values.csv of a signoff run")
    parser.add_argument("--corners", default=CORNERS, help="corner names, with commas")
    parser.add_argument("--config", default=CONFIG, help="configuration with the budget rows")
    args = parser.parse_args(argv)

    corners = args.corners.split(",")
    try:
        limits = allowances(read_limits(args.config))
        values = read_values(args.values)
        budgets = {corner: corner_budget(corner_spreads(values, corner)) for corner in corners}
    except BudgetError as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1

    print(report(args.values, corners, budgets, limits))
    return 0


if __name__ == "__main__":
    sys.exit(main())
