# ---------------------------------------------------------------------------
# make_budget_values.py -- writes the values tables of the budget cases
# ---------------------------------------------------------------------------
# Generated files: values.csv in budget_ok, budget_short and budget_garbled, in the layout
# of a sign-off run's spec/values.csv.

import csv
from pathlib import Path

HERE = Path(__file__).resolve().parent
SAMPLES = 30

# ---- Rows kept as 3 sigma about the mean: (mean, sigma) in mV ----
SPREADS = {
    "ss_cold": {"budget_offset": (-1.5, 4.0), "budget_ratio": (0.5, 1.0),
                "budget_ea_offset": (0.8, 3.0), "budget_div_ratio": (-0.2, 0.9)},
    "ss_hot":  {"budget_offset": (2.0, 5.0), "budget_ratio": (-1.0, 1.5),
                "budget_ea_offset": (-0.5, 4.0), "budget_div_ratio": (0.3, 1.2)},
}


# ---- Rows that keep every sample ----
# The load term's worst sample is the first at ss_cold and the last, negative, at ss_hot.
# The output's two extremes sit on either side of its mean, the far one from 1.3 V first at
# ss_cold and last at ss_hot.
def load_samples(corner):
    if corner == "ss_cold":
        return [2.3] + [2.0] * (SAMPLES - 1)
    return [1.0] * (SAMPLES - 1) + [-1.9]


def output_samples(corner):
    if corner == "ss_cold":
        return [1.288, 1.306] + [1.292, 1.302] * 13 + [1.292, 1.302]
    return [1.298, 1.308] * 14 + [1.294, 1.312]


def rows(corner, ends_first_high, count=SAMPLES):
    lines = []
    for row, (mean, sigma) in SPREADS[corner].items():
        where = f"{corner}, 3sigma of {count if row == 'budget_offset' else SAMPLES} samples"
        ends = [mean - 3 * sigma, mean + 3 * sigma]
        if ends_first_high:
            ends.reverse()
        lines += [[row, where, repr(value), "mV", "configured"] for value in ends]
    lines += [["budget_load", f"{corner} sample {number}", repr(value), "mV", "configured"]
              for number, value in enumerate(load_samples(corner), start=1)]
    lines += [["vout_mismatch", f"{corner} iload=5m sample {number}", repr(value), "V",
               "configured"]
              for number, value in enumerate(output_samples(corner), start=1)]
    return lines


def table(short=False, garbled=False):
    lines = [["vout_tt", "ss_cold iload=50u", "1.30056", "V", "configured"]]
    lines += rows("ss_cold", ends_first_high=False)
    lines += rows("ss_hot", ends_first_high=True, count=SAMPLES - 1 if short else SAMPLES)
    if garbled:
        lines[-3][2] = "1.29x8"
    return [["row", "where", "value", "unit", "netlist"]] + lines


def write(case, lines):
    folder = HERE / case
    folder.mkdir(exist_ok=True)
    with open(folder / "values.csv", "w", newline="") as stream:
        csv.writer(stream, lineterminator="\n").writerows(lines)


if __name__ == "__main__":
    write("budget_ok", table())
    write("budget_short", table(short=True))
    write("budget_garbled", table(garbled=True))
