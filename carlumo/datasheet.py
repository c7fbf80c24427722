# ---------------------------------------------------------------------------
# datasheet.py -- writes doc/datasheet.md and doc/datasheet/*.png
# ---------------------------------------------------------------------------

import argparse
import csv
import datetime
import hashlib
import json
import math
import re
import subprocess
import sys
import textwrap
import tomllib
from pathlib import Path

import numpy as np

from carlumo import measure, post, runs
from carlumo.measure import MeasureError
from carlumo.runs import RunError

ROOT = Path(__file__).resolve().parent.parent

# ---- Inputs, as make datasheet leaves them ----
CONFIG           = "signoff/carlumo.toml"
CROSSINGS_CONFIG = "signoff/crossings/carlumo_crossings.toml"
SIGNOFF_OUT      = "build/signoff/carlumo"
CROSSINGS_OUT    = "build/crossings"
CURVES_OUT       = "build/datasheet/curves"
MARGINS_OUT      = "build/datasheet/margins"
BUDGET_TABLE     = "build/datasheet/budget.md"
STAMPS           = "build/datasheet/stamps"
GDS              = "build/gds/carlumo_ldo.gds"
README           = "README.md"
SOURCES          = ("spice/*.spice", "layout/*.py", "benches/*.sp", "benches/*.inc",
                    "model/*.va", "carlumo/measure.py", "carlumo/post.py", "carlumo/model.py",
                    "carlumo/noise.py", "carlumo/budget.py", "carlumo/runs.py")

# ---- Outputs ----
DOCUMENT         = "doc/datasheet.md"
FIGURES          = "doc/datasheet"
MAX_FIGURES      = 10

# ---- Runs named in the datasheet, in the order make datasheet makes them ----
RUN_NAMES        = ("signoff", "crossings", "curves", "margins", "budget")

# ---- Plots ----
DPI              = 80
WIDTH            = 7.0       # in
MODEL_HEADER     = ["freq_hz", "model_50u", "model_150u", "model_500u", "model_1.5m",
                    "model_5m", "transistor_50u", "transistor_500u", "transistor_5m"]
MODEL_COLUMN     = "model_5m"
MISMATCH_ROWS    = ("vout_mismatch", "vout_mismatch_b")
PSRR_RUN         = "cl_100p_iload_5m"
LOOP_RUNS        = ("cl_100p_iload_50u", "cl_10p_iload_5m")
LOADSTEP_RUN     = "cl_10p"
STARTUP_RUN      = "cl_10p_iload_50u"
ENABLE_RUN       = "cl_100p_iload_50u"
DISABLE_RUN      = "cl_100p_iload_0"
RANGESTEP_RUN    = "cl_100p_iload_0"
MODEL_STEP_RUN   = "cl_10p"
MODEL_CORNERS    = ("tt", "ss_hot")
PSRR_SPAN        = (1e3, 1e7)          # Hz, the curves drawn
PSRR_MARK        = 1e6                 # Hz, marked
PSRR_BAND        = (1e5, 1e7)          # Hz, marked band
RANGE_CASES      = (("rise", "0", "to range B, no load"), ("rise", "5m", "to range B, 5 mA"),
                    ("fall", "0", "to range A, no load"), ("fall", "5m", "to range A, 5 mA"))
PIN_BENCH        = "pins"
PIN_CURRENTS     = (("EN", "en"), ("RANGE", "range"))
PIN_SHARES       = post.PIN_NAMES      # of VIN, the levels at which the pins bench reads the current
PIN_LOW, PIN_HIGH = 0.3, 0.7           # of VIN, VIL and VIH
LINESTEP_BENCH   = "linestep"
GLITCH_ROW       = "en_glitch"
EDGE_WINDOWS     = ((59e-6, 66e-6), (99e-6, 106e-6))   # s, around the edges of both steps
COLOURS          = {"tt": "#222222", "ss_cold": "#1f5fbf", "ss_hot": "#17a2b8",
                    "ff_cold": "#d9822b", "ff_hot": "#c0392b"}

# ---- Layout view: (layer, datatype), colour, name ----
LAYERS = [
    ((64, 20), "#d8e8d0", "nwell"),
    ((65, 20), "#7fbf7f", "diff"),
    ((66, 20), "#e06666", "poly"),
    ((68, 20), "#6fa8dc", "met1"),
    ((69, 20), "#b4a7d6", "met2"),
    ((70, 20), "#ffd966", "met3"),
    ((89, 44), "#a0a0a0", "capm"),
    ((71, 20), "#93c47d", "met4"),
    ((72, 20), "#c27ba0", "met5"),
]
METALS = {68: "met1", 69: "met2", 70: "met3", 71: "met4", 72: "met5"}
PIN_FUNCTIONS = {
    "VIN":   "input rail, 1.6 to 1.98 V",
    "VOUT":  "regulated output, 1.3 V (range A) or 1.4 V (range B)",
    "VREF":  "0.5 V reference, driven through 10 kOhm",
    "VSS":   "ground and substrate",
    "EN":    "enable, CMOS input: low at most 0.3 VIN, high at least 0.7 VIN, weak pull-down",
    "RANGE": "range select, CMOS input: low selects range A, high range B, weak pull-down",
}
LABEL_SPACE      = 32.0      # um, least distance between two pin names in the view

# ---- Row names in the table ----
PARAMETERS = {
    "vout_tt":          "Output voltage, typical corner",
    "vout":             "Output voltage",
    "vout_mismatch":    "Output voltage, mismatch",
    "pm":               "Phase margin",
    "pm_stretch":       "Phase margin, stretch goal",
    "gain_margin":      "Gain margin",
    "dropout":          "Dropout voltage",
    "psrr_10k":         "PSRR at 10 kHz",
    "psrr_100k":        "PSRR at 100 kHz, stretch goal",
    "undershoot":       "Load-step undershoot",
    "load_settle":      "Load-step settling to 1%",
    "startup":          "Start-up time to 1%",
    "bias_start":       "Bias start-up to 1%",
    "iq":               "Quiescent current",
    "model_psrr_agree": "Model PSRR error at 100 kHz",
    "model_psrr_range": "Model PSRR at 10 kHz over load",
}
PIN_DEFAULTS = {"range": "0", "en_pin": "1", "range_pin": "-1"}   # as benches/ldo_pins.inc
PIN_LEVELS = {"en_pin": "EN", "range_pin": "RANGE"}
CONDITION_NAMES = {"iload": ("IL", "A"), "cl": ("CL", "F"), "vdd": ("VIN", "V"),
                   "tramp": ("ramp", "s")}

# ---- Curves figures in the datasheet: (figure, unit, words) ----
CURVE_FIGURES = [
    ("line_fall_dip_mv",      "mV",     "line step down, dip"),
    ("line_fall_dip_pct",     "%",      "line step down, dip"),
    ("line_fall_recover_us",  "us",     "line step down, recovery to 1%"),
    ("line_rise_peak_mv",     "mV",     "line step up, peak"),
    ("line_rise_dip_mv",      "mV",     "line step up, dip"),
    ("line_rise_recover_us",  "us",     "line step up, recovery to 1%"),
    ("noload_10p_peak_v",     "V",      "power-up without load, 10 pF, peak"),
    ("noload_10p_peak_pct",   "%",      "power-up without load, 10 pF, over final"),
    ("noload_100p_peak_v",    "V",      "power-up without load, 100 pF, peak"),
    ("noload_100p_peak_pct",  "%",      "power-up without load, 100 pF, over final"),
    ("noload_10p_settle_us",  "us",     "power-up without load, 10 pF, settling to 1%"),
    ("sweep_dropout_mv",      "mV",     "dropout on the curve, 5 mA"),
    ("line_reg_mv_v",         "mV/V",   "line regulation, 1.6 to 1.98 V"),
    ("noise_uv",              "uV rms", "output noise, 10 Hz to 1 MHz"),
    ("noise_ldo_uv",          "uV rms", "output noise of the regulator alone"),
    ("noise_1k_nv",           "nV/rtHz", "noise density at 1 kHz"),
    ("noise_100k_nv",         "nV/rtHz", "noise density at 100 kHz"),
    ("poly_share_pct",        "%",      "noise power from poly resistors"),
    ("divider_share_pct",     "%",      "noise power from the divider"),
    ("bias_share_pct",        "%",      "noise power from the bias resistor"),
]


class DatasheetError(Exception):
    """An input of the datasheet that is missing or can't be read."""


# ---------------------------------------------------------------------------
# Provenance
# ---------------------------------------------------------------------------

def sources_digest(root=ROOT):
    """SHA-256 over the circuit and the layout script, names and contents."""
    root = Path(root)
    paths = set()
    for pattern in SOURCES:
        found = set(root.glob(pattern))
        if not found:
            raise DatasheetError(f"no sources {pattern} under {root}")
        paths |= found
    digest = hashlib.sha256()
    for path in sorted(paths):
        digest.update(path.relative_to(root).as_posix().encode() + b"\0")
        digest.update(path.read_bytes() + b"\0")
    return digest.hexdigest()


def recorded_digest(text):
    """The digest that a datasheet records."""
    match = re.search(r"sources digest \(SHA-256\): `([0-9a-f]{64})`", text)
    if not match:
        raise DatasheetError("the datasheet records no digest of its sources")
    return match.group(1)


def commit(root=ROOT):
    """The short commit of the tree, with -dirty when it has changes."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, check=True,
                              capture_output=True, text=True, timeout=60).stdout.strip()
        changes = subprocess.run(["git", "status", "--porcelain"], cwd=root, check=True,
                                 capture_output=True, text=True, timeout=60).stdout.strip()
    except (OSError, subprocess.SubprocessError) as error:
        raise DatasheetError(f"git cannot name the commit ({error})") from None
    return head + ("-dirty" if changes else "")


def today():
    return datetime.datetime.now(datetime.timezone.utc).date().isoformat()


def start_stamp(root, name, command):
    """Record a run as it starts. It counts only once finish_stamp has marked it done.

    The tree must be clean, so that every figure names the commit that made it."""
    made = commit(root)
    if made.endswith("-dirty"):
        raise DatasheetError(f"the tree has uncommitted changes, so the {name} run would "
                             f"name no commit: commit them first")
    folder = Path(root) / STAMPS
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).unlink(missing_ok=True)
    lines = [f"command: {command}", f"commit: {made}", f"date: {today()}",
             f"sources: {sources_digest(root)}"]
    (folder / f"{name}.part").write_text("\n".join(lines) + "\n")


def finish_stamp(root, name):
    part = Path(root) / STAMPS / f"{name}.part"
    if not part.exists():
        raise DatasheetError(f"run {name} was never started")
    part.rename(part.with_suffix(""))


def read_stamp(root, name):
    path = Path(root) / STAMPS / name
    if not path.exists():
        raise DatasheetError(f"{path}: no record of a finished {name} run; make datasheet "
                             f"writes it after the run")
    stamp = {}
    for line in path.read_text().splitlines():
        key, _, value = line.partition(": ")
        stamp[key] = value
    if set(stamp) != {"command", "commit", "date", "sources"} or not all(stamp.values()):
        raise DatasheetError(f"{path}: garbled")
    return stamp


def credit(stamp):
    return f"`{stamp['command']}` on {stamp['commit']}, {stamp['date']}"


# ---------------------------------------------------------------------------
# Rows and their results
# ---------------------------------------------------------------------------

def read_config(root, name):
    """A sign-off configuration with its includes: corners and rows in file order."""
    corners, rows, seen = [], [], set()

    def load(relative):
        if relative in seen:
            return
        seen.add(relative)
        path = Path(root) / relative
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise DatasheetError(f"{path}: cannot be read ({error})") from None
        include = data.get("include", [])
        for child in [include] if isinstance(include, str) else include:
            load(child)
        corners.extend(corner["name"] for corner in data.get("corner", []))
        rows.extend(data.get("spec", []))

    load(name)
    if not corners:
        raise DatasheetError(f"{name} holds no corners")
    return corners, rows


def read_text(path):
    try:
        return measure.read_text(path)
    except MeasureError as error:
        raise DatasheetError(f"{Path(path).parent}/{error}") from None


def read_values(path):
    """{row: [(where, value, unit)]} from a run's spec/values.csv."""
    return {row: [entry[:3] for entry in entries] for row, entries in _value_rows(path).items()}


def read_netlists(path):
    """{row: netlists} from a run's spec/values.csv, such as "extracted" or "schematic"."""
    return {row: " and ".join(sorted({entry[3] for entry in entries}))
            for row, entries in _value_rows(path).items()}


def _value_rows(path):
    path = Path(path)
    reader = csv.reader(read_text(path).splitlines())
    header = next(reader, None)
    if header != ["row", "where", "value", "unit", "netlist"]:
        raise DatasheetError(f"{path}: header {header} is not row,where,value,unit,netlist")
    values = {}
    for number, fields in enumerate(reader, start=2):
        if len(fields) != 5:
            raise DatasheetError(f"{path}: line {number} has {len(fields)} fields")
        try:
            value = float(fields[2])
        except ValueError:
            raise DatasheetError(f"{path}: line {number} has no number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}: line {number} is not finite")
        if not fields[4]:
            raise DatasheetError(f"{path}: line {number} names no netlist")
        values.setdefault(fields[0], []).append((fields[1], value, fields[3], fields[4]))
    if not values:
        raise DatasheetError(f"{path}: no values")
    return values


def worst(row, values):
    """The value of a list that lies nearest the row's limits, with its index."""
    if not values:
        raise DatasheetError(f"row {row['name']}: no values to judge")
    low, high = row.get("min"), row.get("max")

    def margin(value):
        sides = []
        if low is not None:
            sides.append(value - low)
        if high is not None:
            sides.append(high - value)
        return min(sides)

    if low is None and high is None:
        raise DatasheetError(f"row {row['name']} has no limit")
    index = min(range(len(values)), key=lambda number: margin(values[number]))
    return values[index], index


def summary(row, entries):
    """Least, typical (worst at tt, or None) and greatest value of a row."""
    numbers = [value for _, value, _ in entries]
    typical = [value for where, value, _ in entries if where.split()[0] == "tt"]
    return min(numbers), worst(row, typical)[0] if typical else None, max(numbers)


def conditions(row):
    parts = []
    for key, values in row.get("at", {}).items():
        values = values if isinstance(values, list) else [values]
        if key == "range":
            parts.append(", ".join(f"range {'AB'[int(float(value))]}" for value in values))
            continue
        if key in PIN_LEVELS:
            parts.append(", ".join(f"{PIN_LEVELS[key]} at {float(value):g} VIN" for value in values))
            continue
        label, unit = CONDITION_NAMES.get(key, (key, ""))
        parts.append(f"{label} " + ", ".join(spice_value(value, unit) for value in values))
    if "samples" in row:
        parts.append(f"{row['samples']} mismatch samples")
    if "corners" in row:
        parts.append(", ".join(row["corners"]) + " only")
    return "; ".join(parts) if parts else "every corner"


def spice_value(value, unit):
    """A SPICE value such as 50u, as 50 uA."""
    text = str(value)
    match = re.fullmatch(r"([0-9.]+)([fpnumk]?)", text)
    if not match:
        return text
    return f"{match.group(1)} {match.group(2)}{unit}".rstrip()


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    elif low is not None:
        text = f"at least {low:g}"
    else:
        text = f"at most {high:g}"
    return text + (" (stretch)" if row.get("stretch") else "")


def _same_value(first, second):
    try:
        return float(first) == float(second)
    except ValueError:
        return str(first) == str(second)


def case_matches(row, case):
    """Whether a run's conditions (such as "cl=100p iload=5m") lie among the row's.

    The range and the pin levels must agree even where one side leaves them at the
    benches' defaults, so that a run at range A never stands for a row of range B."""
    at = row.get("at", {})
    given = dict(part.partition("=")[::2] for part in case.split())
    for key, default in PIN_DEFAULTS.items():
        wanted = at.get(key, default)
        wanted = wanted if isinstance(wanted, list) else [wanted]
        if not any(_same_value(given.get(key, default), item) for item in wanted):
            return False
    for key, value in given.items():
        if key in at and key not in PIN_DEFAULTS:
            allowed = at[key] if isinstance(at[key], list) else [at[key]]
            if not any(_same_value(value, item) for item in allowed):
                return False
    return True


def crossing_worst(root, row, crossing_corners):
    """The worst value of a row's figure over the corner crossings, or the reason for none."""
    if "samples" in row:
        return None, "no mismatch samples at the crossings"
    bench, _, figure = row["figure"].partition(".")
    folder = Path(root) / CROSSINGS_OUT / bench
    if not folder.is_dir():
        return None, f"{bench} not run at the crossings"
    found = []
    for corner, case, figures, reason in runs.bench_runs(folder, bench, crossing_corners):
        if not case_matches(row, case):
            continue
        if figure not in figures:
            raise DatasheetError(f"crossing run {bench} {corner} {case} has no {figure}"
                                 + (f": {reason}" if reason else ""))
        found.append((figures[figure], corner, case))
    if not found:
        return None, f"no {bench} run at the row's conditions"
    _, index = worst(row, [value for value, _, _ in found])
    return found[index], ""


def spec_items(root):
    path = Path(root) / SIGNOFF_OUT / "report.json"
    try:
        report = json.loads(path.read_text())
        items = report["checks"]["spec"]["items"]
        verdict = report["verdict"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path}: cannot be read ({error})") from None
    return verdict, {item["name"]: item for item in items}


def figure_text(value, unit=""):
    if value is None:
        return "-"
    if unit == "V":
        return f"{value:.5g}"
    return runs.format_value(value)


# ---------------------------------------------------------------------------
# Run data
# ---------------------------------------------------------------------------

def run_folder(root, bench, corner, case="", output_range=0):
    """A sign-off run of a bench, at range A or at a range B row's conditions."""
    name = f"{corner}_{case}" if case else corner
    base = Path(root) / SIGNOFF_OUT / "spec" / bench
    candidates = [base / name] + sorted(base.glob(f"{name}_range_*"))
    found = [folder for folder in candidates if folder.is_dir()
             and output_range_of(runs.split_case(folder.name, [corner])[1]) == output_range]
    if not found:
        raise DatasheetError(f"{base}: no run {name} at range {output_range} in the sign-off")
    return found[0]


def model_psrr(root, corner, output_range=0):
    """Frequencies and the model's PSRR at 5 mA from the model bench's run of a corner."""
    base = Path(root) / SIGNOFF_OUT / "spec" / "model"
    folders = sorted(base.glob(f"{corner}_*")) + sorted(base.glob(corner))
    folders = [folder for folder in folders if folder.is_dir()
               and output_range_of(runs.split_case(folder.name, [corner])[1]) == output_range]
    folders.sort(key=lambda folder: "iload_5m" not in folder.name)
    if not folders:
        raise DatasheetError(f"{base}: no run of the model bench at {corner}, so the model "
                             f"can't be overlaid on PSRR")
    return read_model_psrr(folders[0] / "model_psrr.dat")


def read_model_psrr(path):
    path = Path(path)
    lines = [line.split() for line in read_text(path).splitlines() if line.strip()]
    if not lines or lines[0] != MODEL_HEADER:
        raise DatasheetError(f"{path}: header is not {' '.join(MODEL_HEADER)}")
    try:
        table = np.array([[float(field) for field in fields] for fields in lines[1:]])
    except ValueError:
        raise DatasheetError(f"{path}: a row is not numeric") from None
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != len(MODEL_HEADER):
        raise DatasheetError(f"{path}: rows do not match the header")
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) <= 0):
        raise DatasheetError(f"{path}: frequencies are not finite and rising")
    return table[:, 0], table[:, MODEL_HEADER.index(MODEL_COLUMN)]


def output_range_of(case):
    """The range of a run's conditions such as "range=1.0", range A where none is given."""
    conditions = dict(part.split("=") for part in case.split())
    try:
        return int(float(conditions.get("range", "0")))
    except ValueError:
        raise DatasheetError(f"run conditions {case!r} name no range") from None


def curve_figures(root, corners):
    """{corner: {range: figures}} of the curves runs, at both ranges."""
    found = {}
    for corner, case, figures, reason in runs.bench_runs(Path(root) / CURVES_OUT, "curves",
                                                         corners):
        if not figures:
            raise DatasheetError(f"curves at {corner} {case}: {reason}")
        found.setdefault(corner, {})[output_range_of(case)] = figures
    missing = [f"{corner} range {number}" for corner in corners for number in (0, 1)
               if number not in found.get(corner, {})]
    if missing:
        raise DatasheetError(f"curves not run at {', '.join(missing)}")
    return found


SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "": 1.0}


def spice_number(text):
    """The number of a SPICE value such as 2.2p."""
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?[0-9]+)?)([fpnumk]?)", str(text).strip())
    if not match:
        raise DatasheetError(f"{text!r} is not a SPICE value")
    return float(match.group(1)) * SPICE_SCALE[match.group(2)]


def margin_runs(root, corners):
    """[(range, load, CL in F, corner, figures)] of the margins sweep."""
    found = []
    for corner, case, figures, reason in runs.bench_runs(Path(root) / MARGINS_OUT, "margins",
                                                         corners):
        conditions = dict(part.split("=") for part in case.split())
        if set(conditions) != {"cl", "iload", "range"}:
            raise DatasheetError(f"margins run {corner} {case}: not a run of the sweep")
        if not {"pm_deg", "gm_db", "held"} <= set(figures):
            raise DatasheetError(f"margins run {corner} {case} has no margins: {reason}")
        found.append((int(float(conditions["range"])), conditions["iload"],
                      spice_number(conditions["cl"]), corner, figures))
    return found


def largest_held(found, output_range):
    """Largest CL up to which every run of a range holds its margins, or None."""
    capacitances = sorted({cl for number, _, cl, _, _ in found if number == output_range})
    if not capacitances:
        raise DatasheetError(f"the margins sweep has no run at range {output_range}")
    held = None
    for cl in capacitances:
        if not all(figures["held"] == 1 for number, _, value, _, figures in found
                   if number == output_range and value == cl):
            break
        held = cl
    return held


def next_grid_point(found, output_range, held):
    """The sweep's next load capacitance above the held one, or None at the top of the grid."""
    above = sorted({cl for number, _, cl, _, _ in found
                    if number == output_range and (held is None or cl > held)})
    return above[0] if above else None


def sign_off_runs(root, bench, corners):
    """(folder, corner, figures) of every sign-off run of a bench, from post.log or command.log."""
    base = Path(root) / SIGNOFF_OUT / "spec" / bench
    if not base.is_dir():
        raise DatasheetError(f"{base}: the sign-off run holds no {bench} bench")
    found = []
    for folder in sorted(path for path in base.iterdir() if path.is_dir()):
        try:
            corner, _ = runs.split_case(folder.name, corners)
        except runs.RunError as error:
            raise DatasheetError(f"{folder}: {error}") from None
        logs = [folder / name for name in ("post.log", "command.log") if (folder / name).exists()]
        if not logs:
            raise DatasheetError(f"{folder}: no figures, see its run.log")
        figures, notes = runs.read_figures(logs[0])
        if not figures:
            raise DatasheetError(f"{folder}: no figures ({'; '.join(notes)})")
        found.append((folder, corner, figures))
    if not found:
        raise DatasheetError(f"{base}: no runs")
    return sorted(found, key=lambda item: (corners.index(item[1]), item[0].name))


def pin_currents(root, corners):
    """{(pin, share of VIN): (largest input current in uA, corner)} from the pins bench, whose
    every run holds each pin at both levels in turn."""
    found = sign_off_runs(root, PIN_BENCH, corners)
    result = {}
    for pin, prefix in PIN_CURRENTS:
        for share, level in PIN_SHARES.items():
            figure = f"{prefix}_{level}_ua"
            if any(figure not in figures for _, _, figures in found):
                raise DatasheetError(f"a {PIN_BENCH} run prints no {figure}, so the input current "
                                     f"of {pin} at {share:g} VIN is unknown")
            value, corner = max(((figures[figure], corner) for _, corner, figures in found),
                                key=lambda item: abs(item[0]))
            result[(pin, share)] = (value, corner)
    return result


def pin_level_table(currents):
    rows = []
    for pin, _ in PIN_CURRENTS:
        cells = [f"{figure_text(currents[(pin, share)][0])} ({currents[(pin, share)][1]})"
                 for share in PIN_SHARES]
        rows.append([pin, f"{PIN_LOW:g} VIN", f"{PIN_HIGH:g} VIN", *cells])
    return table(["Pin", "VIL (max)", "VIH (min)", "Input current at 0.3 VIN (uA)",
                  "Input current at VIN (uA)"], rows)


def linestep_table(root, corners):
    """Every figure of the sign-off run's linestep bench, or None where the run has none."""
    if not (Path(root) / SIGNOFF_OUT / "spec" / LINESTEP_BENCH).is_dir():
        return None
    found = sign_off_runs(root, LINESTEP_BENCH, corners)
    names = sorted({name for _, _, figures in found for name in figures})
    rows = [[corner, folder.name[len(corner) + 1:] or "-"]
            + [figure_text(figures.get(name)) for name in names]
            for folder, corner, figures in found]
    return table(["Corner", "Case"] + names, rows)


def model_range_rows(root):
    """Settling and excursion of the model and the transistors after each change of range."""
    rows = []
    for corner in MODEL_CORNERS:
        folder = run_folder(root, "model_step", corner, MODEL_STEP_RUN)
        figures, notes = runs.read_figures(folder / "command.log")
        for direction, load, words in RANGE_CASES:
            names = [f"range_{direction}_{load}_{kind}_{side}_{unit}"
                     for kind, unit in (("settle", "us"), ("excursion", "pct"))
                     for side in ("transistor", "model")]
            lost = [name for name in names if name not in figures]
            if lost:
                raise DatasheetError(f"model_step at {corner} prints no {', '.join(lost)}"
                                     + (f" ({'; '.join(notes)})" if notes else ""))
            rows.append([corner, words] + [figure_text(figures[name]) for name in names])
    return table(["Corner", "Edge", "Settling, transistors (us)", "Settling, model (us)",
                  "Excursion, transistors (%)", "Excursion, model (%)"], rows)


def glitch_words(rows, values):
    """What the en_glitch row holds, from the configuration and the run."""
    row = next((row for row in rows if row["name"] == GLITCH_ROW), None)
    if row is None:
        raise DatasheetError(f"the configuration has no row {GLITCH_ROW}, which holds the peak "
                             f"after an EN low pulse")
    entries = values.get(GLITCH_ROW)
    if not entries:
        raise DatasheetError(f"the sign-off run holds no values of {GLITCH_ROW}")
    value, index = worst(row, [value for _, value, _ in entries])
    where, unit = entries[index][0], entries[index][2]
    return f"{figure_text(value, unit)}{' ' + unit if unit else ''} ({where})", limit_text(row)


def curve_data(root, corner, name, output_range=0):
    base = Path(root) / CURVES_OUT / "spec" / "curves"
    for folder in sorted(base.glob(f"{corner}_range_*")):
        _, case = runs.split_case(folder.name, [corner])
        if output_range_of(case) == output_range:
            return measure.read_wrdata(folder / name)
    raise DatasheetError(f"{base}: no curves run at {corner}, range {output_range}")


def pins(gds):
    """Top-level pin labels: {name: (metal, centre x, centre y, width, height)} in um from
    the lower-left corner of the cell, with the cell's width and height."""
    import gdstk

    try:
        library = gdstk.read_gds(str(gds))
    except (OSError, RuntimeError) as error:
        raise DatasheetError(f"{gds}: cannot be read ({error})") from None
    tops = library.top_level()
    if len(tops) != 1:
        raise DatasheetError(f"{gds}: {len(tops)} top cells")
    top = tops[0]
    (x0, y0), (x1, y1) = top.bounding_box()
    found = {}
    for label in top.labels:
        if label.layer not in METALS:
            raise DatasheetError(f"{gds}: label {label.text} on layer {label.layer}, no metal")
        x, y = label.origin
        boxes = [polygon.bounding_box() for polygon in top.polygons
                 if polygon.layer == label.layer and polygon.datatype == 16
                 and polygon.contain(label.origin)]
        if not boxes:
            raise DatasheetError(f"{gds}: label {label.text} has no pin shape")
        (bx0, by0), (bx1, by1) = boxes[0]
        found[label.text] = (METALS[label.layer], x - x0, y - y0, bx1 - bx0, by1 - by0)
    if set(found) != set(PIN_FUNCTIONS):
        raise DatasheetError(f"{gds}: pins {sorted(found)}, not {sorted(PIN_FUNCTIONS)}")
    return found, (x1 - x0, y1 - y0)


def block_diagram(root):
    text = (Path(root) / README).read_text()
    match = re.search(r"## 1\. Block diagram\n.*?```\n(.*?)```", text, re.S)
    if not match:
        raise DatasheetError(f"{README}: no block diagram under its section 1")
    return match.group(1)


def budget_table(root):
    path = Path(root) / BUDGET_TABLE
    text = path.read_text() if path.exists() else ""
    if "|" not in text:
        raise DatasheetError(f"{path}: no budget table; make datasheet writes it with "
                             f"python -m carlumo.budget")
    return text.strip()


# ---------------------------------------------------------------------------
# Plots
# ---------------------------------------------------------------------------

def _figure(rows, height, columns=1, width=WIDTH):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(rows, columns, figsize=(width, height), squeeze=False)
    return figure, [axis for row in axes for axis in row]


def _save(figure, folder, name, *stamps):
    import matplotlib.pyplot as plt

    made = [line for stamp in stamps
            for line in textwrap.wrap(f"{stamp['command']} on {stamp['commit']}, {stamp['date']}",
                                      int(figure.get_figwidth() * 18))]
    figure.text(0.01, 0.005, "\n".join(made), fontsize=6, color="#555555", va="bottom")
    height = figure.get_figheight()
    figure.tight_layout(rect=(0, 0.12 * len(made) / height, 1, 1))
    path = Path(folder) / name
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    return path


def _window(t, values, start, stop, step=None):
    keep = (t >= start) & (t <= stop)
    t, values = t[keep], values[keep]
    if step and t.size > 2:
        grid = np.arange(t[0], t[-1], step)
        return grid, np.interp(grid, t, values)
    return t, values


def plot_psrr(root, folder, corners, stamps, draft, ranges=(0,)):
    figure, axes = _figure(len(ranges), 3.2 * len(ranges))
    missing = []
    for axis, output_range in zip(axes, ranges):
        for corner in corners:
            freq, rejection = post.psrr_curve(run_folder(root, "psrr", corner, PSRR_RUN,
                                                         output_range))
            if freq[0] > PSRR_SPAN[0] * 1.001 or freq[-1] < PSRR_SPAN[1] * 0.999:
                raise DatasheetError(f"psrr at {corner}, range {'AB'[output_range]}: the sweep "
                                     f"spans {freq[0]:.3g} to {freq[-1]:.3g} Hz, not "
                                     f"{PSRR_SPAN[0]:.3g} to {PSRR_SPAN[1]:.3g} Hz")
            axis.semilogx(freq, rejection, color=COLOURS[corner], label=corner)
            try:
                model_freq, model = model_psrr(root, corner, output_range)
            except DatasheetError:
                if not draft:
                    raise
                missing.append(f"{corner} range {'AB'[output_range]}")
                continue
            axis.semilogx(model_freq, model, color=COLOURS[corner], linestyle="--")
        axis.axvspan(*PSRR_BAND, color="#f2e6c9", alpha=0.5, zorder=0)
        axis.axvline(PSRR_MARK, color="#c0392b", linestyle=":", linewidth=1)
        axis.set_xlim(*PSRR_SPAN)
        axis.set_xlabel("frequency (Hz)")
        axis.set_ylabel("PSRR (dB)")
        name = f"range {'AB'[output_range]}"
        title = f"PSRR, {name}, 5 mA, 100 pF: transistors (solid), model (dashed)"
        axis.set_title(title if not missing else
                       f"PSRR, {name}, 5 mA, 100 pF: transistors (model not built)", fontsize=9)
        axis.grid(True, which="both", alpha=0.3)
        axis.legend(fontsize=7, ncol=5)
    return _save(figure, folder, "psrr.png", stamps["signoff"]), missing


def plot_loop(root, folder, corners, stamps):
    figure, (gain_axis, phase_axis) = _figure(2, 4.6)
    for corner in corners:
        for case, style in zip(LOOP_RUNS, ("-", ":")):
            freq, gain = post.loop_gain(run_folder(root, "loop", corner, case))
            label = f"{corner}" if style == "-" else None
            gain_axis.semilogx(freq, 20 * np.log10(np.abs(gain)), color=COLOURS[corner],
                               linestyle=style, label=label)
            phase_axis.semilogx(freq, measure.loop_phase_deg(freq, gain), color=COLOURS[corner],
                                linestyle=style)
    gain_axis.set_ylabel("|T| (dB)")
    gain_axis.set_ylim(-60, 100)
    gain_axis.set_title("Loop gain: 50 uA, 100 pF (solid) and 5 mA, 10 pF (dotted)", fontsize=9)
    gain_axis.legend(fontsize=7, ncol=5)
    phase_axis.set_ylabel("phase of T (deg)")
    phase_axis.set_ylim(-270, 30)
    phase_axis.set_xlabel("frequency (Hz)")
    for axis in (gain_axis, phase_axis):
        axis.set_xlim(1, 1e9)
        axis.grid(True, which="both", alpha=0.3)
    return _save(figure, folder, "loop.png", stamps["signoff"])


def plot_transients(root, folder, corners, stamps):
    figure, axes = _figure(2, 5.0, columns=2)
    for corner in corners:
        load = measure.read_wrdata(run_folder(root, "loadstep", corner, LOADSTEP_RUN)
                                   / "loadstep.dat")
        line = curve_data(root, corner, "curves_line.dat")
        for row, columns in enumerate((load, line)):
            for column, (start, stop) in enumerate(EDGE_WINDOWS):
                t, vout = _window(columns["time"], columns["v(vout)"], start, stop, 10e-9)
                axes[2 * row + column].plot(t * 1e6, vout, color=COLOURS[corner],
                                            label=corner if row == column == 0 else None)
    axes[0].set_title("Load 50 uA to 5 mA in 1 us, 10 pF", fontsize=9)
    axes[1].set_title("Load 5 mA to 50 uA in 1 us, 10 pF", fontsize=9)
    axes[2].set_title("VIN 1.98 to 1.6 V in 1 us, 5 mA, 10 pF", fontsize=9)
    axes[3].set_title("VIN 1.6 to 1.98 V in 1 us, 5 mA, 10 pF", fontsize=9)
    for index, axis in enumerate(axes):
        axis.grid(True, alpha=0.3)
        if index % 2 == 0:
            axis.set_ylabel("VOUT (V)")
        if index >= 2:
            axis.set_xlabel("time (us)")
    axes[0].legend(fontsize=7)
    return _save(figure, folder, "transients.png", stamps["signoff"], stamps["curves"])


def plot_startup(root, folder, corners, stamps):
    figure, (load_axis, bare_axis) = _figure(2, 4.8)
    for corner in corners:
        columns = measure.read_wrdata(run_folder(root, "startup", corner, STARTUP_RUN)
                                      / "startup.dat")
        t, vout = _window(columns["time"], columns["v(vout)"], 0, 60e-6, 50e-9)
        load_axis.plot(t * 1e6, vout, color=COLOURS[corner], label=corner)
        columns = curve_data(root, corner, "curves_powerup_10p.dat")
        t, vout = _window(columns["time"], columns["v(vout)"], 0, 60e-6, 50e-9)
        bare_axis.plot(t * 1e6, vout, color=COLOURS[corner])
    load_axis.set_title("Start-up after a 10 us supply ramp, 50 uA, 10 pF", fontsize=9)
    bare_axis.set_title("Start-up after the same ramp with no external load, 10 pF", fontsize=9)
    for axis in (load_axis, bare_axis):
        axis.set_ylabel("VOUT (V)")
        axis.grid(True, alpha=0.3)
    bare_axis.set_xlabel("time (us)")
    load_axis.legend(fontsize=7, ncol=5)
    return _save(figure, folder, "startup.png", stamps["signoff"], stamps["curves"])


def plot_dropout_noise(root, folder, corners, stamps):
    figure, (sweep_axis, noise_axis) = _figure(2, 5.0)
    for corner in corners:
        columns = curve_data(root, corner, "curves_dropout.dat")
        vin, vout = columns["v(vin)"], columns["v(vout)"]
        keep = columns["time"] >= measure.plateau_end(columns["time"], columns["v(vsrc)"])
        step = max(1, int(keep.sum() // 400))
        sweep_axis.plot(vin[keep][::step], vout[keep][::step], color=COLOURS[corner], label=corner)
        for output_range, style in ((0, "-"), (1, "--")):
            columns = curve_data(root, corner, "curves_noise.dat", output_range)
            noise_axis.loglog(columns["frequency"], columns["onoise_spectrum"] * 1e9,
                              color=COLOURS[corner], linestyle=style)
    sweep_axis.set_title("VOUT against VIN at the pin, 5 mA, swept down at 60 V/s", fontsize=9)
    sweep_axis.set_xlabel("VIN (V)")
    sweep_axis.set_ylabel("VOUT (V)")
    sweep_axis.set_ylim(1.2, 1.35)
    sweep_axis.legend(fontsize=7, ncol=5)
    noise_axis.set_title("Output noise density, 5 mA, 100 pF, range A (solid) and B (dashed)",
                         fontsize=9)
    noise_axis.set_xlabel("frequency (Hz)")
    noise_axis.set_ylabel("noise (nV/rtHz)")
    for axis in (sweep_axis, noise_axis):
        axis.grid(True, which="both", alpha=0.3)
    return _save(figure, folder, "dropout_noise.png", stamps["curves"])


def plot_margins(found, folder, corners, stamp):
    figure, axes = _figure(2, 5.2, columns=2)
    for column, output_range in enumerate((0, 1)):
        for corner in corners:
            for load, style in (("50u", "-"), ("5m", ":")):
                points = sorted((cl, figures) for number, current, cl, where, figures in found
                                if number == output_range and current == load and where == corner)
                if not points:
                    continue
                cls = [cl * 1e12 for cl, _ in points]
                axes[column].semilogx(cls, [figures["pm_deg"] for _, figures in points],
                                      color=COLOURS[corner], linestyle=style,
                                      label=corner if style == "-" else None)
                axes[2 + column].semilogx(cls, [figures["gm_db"] for _, figures in points],
                                          color=COLOURS[corner], linestyle=style)
        name = "A, 1.3 V" if output_range == 0 else "B, 1.4 V"
        axes[column].set_title(f"Range {name}: phase margin", fontsize=8)
        axes[2 + column].set_title(f"Range {name}: gain margin", fontsize=8)
        axes[column].axhline(post.HELD_PM, color="#c0392b", linestyle="--")
        axes[2 + column].axhline(post.HELD_GM, color="#c0392b", linestyle="--")
    for index, axis in enumerate(axes):
        axis.grid(True, which="both", alpha=0.3)
        axis.set_ylabel("deg" if index < 2 else "dB")
        if index >= 2:
            axis.set_xlabel("load capacitance (pF)")
    axes[0].legend(fontsize=7)
    return _save(figure, folder, "margins.png", stamp)


def _edge_plot(axis, root, bench, corner, case, name, edge_column, output_range, style):
    """VOUT of one sign-off run against time from the edge of its control, in us."""
    columns = measure.read_wrdata(run_folder(root, bench, corner, case, output_range) / name)
    direction = "rise" if columns[edge_column][-1] > columns[edge_column][0] else "fall"
    edge, _ = measure.edge_span(columns["time"], columns[edge_column], direction)
    t, vout = _window(columns["time"], columns["v(vout)"], edge - 5e-6, edge + 40e-6, 20e-9)
    axis.plot((t - edge) * 1e6, vout, color=COLOURS[corner], linestyle=style,
              label=corner if style == "-" else None)


def plot_modes(root, folder, corners, stamps):
    """Enable, disable and range change from the sign-off runs, and the model's power-up."""
    figure, axes = _figure(2, 5.6, columns=2)
    for corner in corners:
        for output_range, style in ((0, "-"), (1, "--")):
            _edge_plot(axes[0], root, "enable", corner, ENABLE_RUN, "enable.dat", "v(enlevel)",
                       output_range, style)
            _edge_plot(axes[1], root, "disable", corner, DISABLE_RUN, "disable.dat",
                       "v(enlevel)", output_range, style)
            _edge_plot(axes[2], root, "rangestep", corner, RANGESTEP_RUN, "rangestep.dat",
                       "v(sel)", output_range, style)
    for corner in MODEL_CORNERS:
        base = run_folder(root, "model_step", corner, MODEL_STEP_RUN)
        for side, style in (("step_regulator", "-"), ("step_card", "--")):
            columns = measure.read_wrdata(base / side / "loadstep.dat")
            t, vout = _window(columns["time"], columns["v(vout)"], 0, 40e-6, 50e-9)
            axes[3].plot(t * 1e6, vout, color=COLOURS[corner], linestyle=style,
                         label=f"{corner}, {'model' if side == 'step_card' else 'transistors'}")
    axes[0].set_title("EN rises, 50 uA, 100 pF", fontsize=8)
    axes[1].set_title("EN falls, no external load, 100 pF", fontsize=8)
    axes[2].set_title("RANGE falls and rises, no external load, 100 pF", fontsize=8)
    axes[3].set_title("Power-up in 10 us, 50 uA, 10 pF, range A", fontsize=8)
    for index, axis in enumerate(axes):
        axis.grid(True, alpha=0.3)
        axis.set_ylabel("VOUT (V)")
        axis.set_xlabel("time from the edge (us)" if index < 3 else "time (us)")
    axes[0].legend(fontsize=6, ncol=2)
    axes[3].legend(fontsize=6)
    return _save(figure, folder, "modes.png", stamps["signoff"])


def mismatch_by_corner(entries):
    """{corner: values} of a sampled row, in the order the run lists them."""
    by_corner = {}
    for where, value, _ in entries:
        by_corner.setdefault(where.split()[0], []).append(value)
    return by_corner


def plot_mismatch(rows, values, folder, stamps):
    """One histogram for each corner and range of the mismatch rows. The corners of a row
    share their draws, so each panel holds the same samples at another corner."""
    panels = [(row, corner, samples) for row in rows
              for corner, samples in mismatch_by_corner(values[row["name"]]).items()]
    figure, axes = _figure((len(panels) + 1) // 2, 2.4 * ((len(panels) + 1) // 2), columns=2)
    for axis, (row, corner, samples) in zip(axes, panels):
        axis.hist(samples, bins=12, color=COLOURS.get(corner, "#777777"))
        for bound in (row.get("min"), row.get("max")):
            if bound is not None:
                axis.axvline(bound, color="#c0392b", linestyle="--")
        axis.set_xlabel("VOUT (V)")
        axis.set_ylabel("samples")
        axis.set_title(f"{row['name']}, {corner}: {len(samples)} draws, 1.6 V, 5 mA",
                       fontsize=8)
    for axis in axes[len(panels):]:
        axis.set_visible(False)
    return _save(figure, folder, "mismatch.png", stamps["signoff"])


def spread_labels(positions, space):
    """Positions along one edge moved apart by at least space, in their own order."""
    order = sorted(range(len(positions)), key=lambda index: positions[index])
    placed = list(positions)
    for previous, current in zip(order, order[1:]):
        placed[current] = max(placed[current], placed[previous] + space)
    return placed


def plot_layout(gds, folder, stamp):
    import gdstk
    from matplotlib.collections import PolyCollection

    library = gdstk.read_gds(str(gds))
    top = library.top_level()[0]
    flat = top.copy("view")
    flat.flatten()
    (x0, y0), (x1, y1) = top.bounding_box()
    pin_shapes, size = pins(gds)

    # drawn from the lower-left corner of the outline, as the pin table gives positions
    figure, (axis,) = _figure(1, 6.4, width=6.0)
    origin = np.array([x0, y0])
    for key, colour, name in LAYERS:
        shapes = [polygon.points - origin for polygon in flat.polygons
                  if (polygon.layer, polygon.datatype) == key]
        if shapes:
            axis.add_collection(PolyCollection(shapes, facecolor=colour, edgecolor="none",
                                               alpha=0.55, label=name))

    # pin names stand outside the cell, above or below it, spread apart
    width_um, height_um = size
    for side, edge in (("top", height_um), ("bottom", 0.0)):
        names = [name for name, shape in pin_shapes.items()
                 if (shape[2] > height_um / 2) == (side == "top")]
        xs = spread_labels([pin_shapes[name][1] for name in names], LABEL_SPACE)
        for name, x in zip(names, xs):
            metal, px, py, width, height = pin_shapes[name]
            axis.add_patch(_rectangle(px - width / 2, py - height / 2, width, height))
            offset = 10 if side == "top" else -10
            axis.annotate(f"{name}\n{metal}", (px, py), (x, edge + offset),
                          ha="center", va="bottom" if side == "top" else "top", fontsize=8,
                          arrowprops={"arrowstyle": "-", "color": "#333333", "lw": 0.8})
    axis.set_xlim(-20, width_um + 20)
    axis.set_ylim(-40, height_um + 40)
    axis.set_aspect("equal")
    axis.set_xlabel("x (um)")
    axis.set_ylabel("y (um)")
    axis.set_title(f"carlumo_ldo, {size[0]:.0f} x {size[1]:.0f} um", fontsize=9)
    axis.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.02, 1.0))
    return _save(figure, folder, "layout.png", stamp)


def _rectangle(x, y, width, height):
    from matplotlib.patches import Rectangle

    return Rectangle((x, y), width, height, fill=False, edgecolor="#000000", linewidth=1.2)


# ---------------------------------------------------------------------------
# Document
# ---------------------------------------------------------------------------

def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "|".join("---" for _ in header) + "|"]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def characteristics(root, rows, corners, crossing_corners, values, items, netlists):
    lines = []
    not_measured = []
    for number, row in enumerate(rows, start=1):
        entries = values.get(row["name"], [])
        unit = row.get("unit", "")
        crossing, reason = crossing_worst(root, row, crossing_corners)
        crossing_text = reason
        if crossing:
            value, corner, case = crossing
            crossing_text = f"{figure_text(value, unit)} ({', '.join(filter(None, (corner, case)))})"
        if entries:
            least, typical, greatest = summary(row, entries)
            cells = [figure_text(least, unit), figure_text(typical, unit),
                     figure_text(greatest, unit)]
        else:
            item = items.get(row["name"], {})
            not_measured.append((row["name"], item.get("text", "no value in the run")))
            cells = ["not measured"] * 3
        lines.append([number, PARAMETERS.get(row["name"], row.get("about", row["name"])),
                      f"`{row['name']}`", conditions(row), netlists.get(row["name"], "-"),
                      *cells, unit, limit_text(row), crossing_text])
    header = ["No.", "Parameter", "Row", "Conditions", "Netlist", "Min", "Typ (tt)", "Max", "Unit",
              "Limit", "Worst crossing"]
    return table(header, lines), not_measured


def limits_table(context):
    held, beyond = context["held"], context["beyond"]
    glitch, glitch_limit = context["glitch"]
    rows = [
        ["VOUT with EN low", "driven by no other source",
         "The discharge device holds VOUT at VSS while EN is low."],
        ["VREF", "valid before EN rises", "The loop starts from the reference as EN rises."],
        ["EN low pulse", "at least 50 ns",
         f"The pulse starts a power-down, and the regulator re-enters regulation as after an "
         f"enable. The row {GLITCH_ROW} holds the peak above the target ({glitch_limit} %, "
         f"worst {glitch}). A narrower pulse is not a complete power-down, and with no external "
         f"load it was seen to lift VOUT more than 3 % above its target."],
    ]
    for number in (0, 1):
        words = ("The largest point of the margins sweep's grid at which every corner and both "
                 "loads keep 45 degrees and 10 dB.")
        if beyond[number] is not None:
            words += (f" The next point, {_capacitance(beyond[number])}, loses them, and the "
                      f"grid does not resolve the limit between the two.")
        rows.append([f"Load capacitance, range {'AB'[number]}",
                     f"at most {_capacitance(held[number])}", words])
    return table(["Condition", "Limit", "Reason"], rows)


def _capacitance(value):
    return "none of the sweep" if value is None else f"{value * 1e12:.0f} pF"


def curves_table(figures, corners, output_range):
    rows = []
    for name, unit, words in CURVE_FIGURES:
        rows.append([words, unit] + [figure_text(figures[corner][output_range].get(name), unit)
                                     for corner in corners])
    return table(["Figure", "Unit"] + corners, rows)


def write(root=ROOT, draft=False):
    root = Path(root)
    made = {"commit": commit(root), "date": today()}
    missing_parts = []
    stamps = {name: read_stamp(root, name) for name in RUN_NAMES if name != "budget"}
    try:
        stamps["budget"] = read_stamp(root, "budget")
        budget = budget_table(root)
    except DatasheetError:
        if not draft:
            raise
        missing_parts.append("the error budget, which has no finished run of carlumo.budget")
        budget = None

    digest = sources_digest(root)
    for name, stamp in stamps.items():
        if stamp["sources"] != digest:
            raise DatasheetError(f"the {name} run was made on other sources than the tree's")

    corners, rows = read_config(root, CONFIG)
    if not rows:
        raise DatasheetError(f"{CONFIG} holds no rows")
    crossing_corners, _ = read_config(root, CROSSINGS_CONFIG)
    values = read_values(root / SIGNOFF_OUT / "spec" / "values.csv")
    netlists = read_netlists(root / SIGNOFF_OUT / "spec" / "values.csv")
    verdict, items = spec_items(root)
    currents = pin_currents(root, corners)
    glitch = glitch_words(rows, values)
    curves = curve_figures(root, corners)
    pin_shapes, size = pins(root / GDS)

    folder = root / FIGURES
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.png"):
        old.unlink()
    psrr_png, model_missing = plot_psrr(root, folder, corners, stamps, draft, ranges=(0, 1))
    if model_missing:
        missing_parts.append("the model's PSRR, as the model bench has no run at "
                             + ", ".join(model_missing))
    mismatch_rows = [row for row in rows if row["name"] in MISMATCH_ROWS]
    if [row["name"] for row in mismatch_rows] != list(MISMATCH_ROWS) or \
            not all(name in values for name in MISMATCH_ROWS):
        raise DatasheetError(f"the sign-off run holds no samples of {', '.join(MISMATCH_ROWS)}")
    margins = margin_runs(root, corners)
    pngs = [psrr_png, plot_loop(root, folder, corners, stamps),
            plot_transients(root, folder, corners, stamps),
            plot_startup(root, folder, corners, stamps),
            plot_dropout_noise(root, folder, corners, stamps),
            plot_mismatch(mismatch_rows, values, folder, stamps),
            plot_margins(margins, folder, corners, stamps["margins"]),
            plot_modes(root, folder, corners, stamps),
            plot_layout(root / GDS, folder, {"command": "make gds", **made})]
    if len(pngs) > MAX_FIGURES:
        raise DatasheetError(f"{len(pngs)} figures, more than {MAX_FIGURES}")

    electrical, not_measured = characteristics(root, rows, corners, crossing_corners, values, items,
                                               netlists)
    held = {output_range: largest_held(margins, output_range) for output_range in (0, 1)}
    beyond = {output_range: next_grid_point(margins, output_range, held[output_range])
              for output_range in (0, 1)}
    text = document(root, made, stamps, digest, draft, missing_parts, pin_shapes, size,
                    electrical, not_measured, verdict, values, budget, curves, corners,
                    {"rows": rows, "crossings": crossing_corners, "held": held,
                     "beyond": beyond, "pins": pin_level_table(currents), "glitch": glitch,
                     "linestep": linestep_table(root, corners),
                     "model_range": model_range_rows(root)})
    (root / DOCUMENT).write_text(text)
    return missing_parts


def document(root, made, stamps, digest, draft, missing_parts, pin_shapes, size, electrical,
             not_measured, verdict, values, budget, curves, corners, context):
    command = ("`python -m carlumo.datasheet write --draft`" if draft
               else "`make datasheet` (`python -m carlumo.datasheet write`)")
    rows = {row["name"]: row for row in context["rows"]}

    def span(names):
        found = [value for name in names for _, value, _ in values.get(name, [])]
        if not found:
            raise DatasheetError(f"the sign-off run holds no values of {', '.join(names)}")
        return min(found), max(found)

    def worst_of(name, extra=()):
        """Worst of a row's run and of any other runs of the same figure, with where."""
        row = rows[name]
        found = [(value, where) for where, value, _ in values.get(name, [])]
        crossing, _ = crossing_worst(root, row, context["crossings"])
        if crossing:
            found.append((crossing[0], f"crossing {crossing[1]}"))
        found += list(extra)
        if not found:
            raise DatasheetError(f"the sign-off run holds no values of {name}")
        value, index = worst(row, [value for value, _ in found])
        return value, found[index][1]

    low_a, high_a = span(("vout", "vout_tt", "vout_mismatch", "vout_pins_a"))
    low_b, high_b = span(("vout_b", "vout_tt_b", "vout_mismatch_b", "vout_pins_b"))
    samples = [value for _, value, _ in values["vout_mismatch"]]
    mean, sigma = float(np.mean(samples)), float(np.std(samples, ddof=1))
    by_corner = mismatch_by_corner(values["vout_mismatch"])
    draws = len(next(iter(by_corner.values())))
    curve_dropouts = [(figures[0]["sweep_dropout_mv"], f"curves {corner}")
                      for corner, figures in curves.items() if "sweep_dropout_mv" in figures[0]]
    dropout, dropout_where = worst_of("dropout", curve_dropouts)
    psrr, psrr_where = worst_of("psrr_10k")
    crossing, _ = crossing_worst(root, rows["iq"], context["crossings"])
    iq_tt = min(value for _, value, _ in values.get("iq", [("", math.nan, "")]))
    _, off_high = span(("shutdown_iq",))
    _, off_all = span(("shutdown_iq_all",))
    held = context["held"]

    out = [
        "# Carlumo capacitor-less LDO regulator on SKY130, 1.3 V and 1.4 V",
        "",
        f"*Generated by {command} on {made['commit']}, {made['date']}, from the "
        f"runs listed in section 9. Do not edit by hand.*",
        "",
    ]
    if draft:
        lacks = " ".join(f"It lacks {part}." for part in missing_parts)
        out += [f"**Draft.** {lacks} `make datasheet` fails until every input is present.", ""]
    out += [
        "Carlumo holds 1.3 V (range A, for clock and data recovery) or 1.4 V (range B, for the "
        "transimpedance amplifier) at 50 uA to 5 mA from a 1.6 to 1.98 V rail with only the "
        "load's own 10 to 100 pF of on-chip decoupling. Nested Miller compensation with a "
        "feedforward PMOS (NMCF) keeps the three-stage loop stable without an external "
        "capacitor, and a self-biased beta multiplier with its own start-up sets every bias "
        "current. EN turns the regulator off, with its bias stopped and its output discharged. "
        "Each row of section 4 names the netlist that it ran on, as the run records it: the "
        "extracted layout, or the schematic where the row's bench simulates blocks alone.",
        "",
        "## 1. Features",
        "",
        f"- Range A output {low_a:.4f} to {high_a:.4f} V and range B output {low_b:.4f} to "
        f"{high_b:.4f} V, worst over the output rows of each range: every corner (tt, ss and ff), "
        f"1.6 and 1.98 V input, 50 uA and 5 mA, the pins at their weakest legal levels, and "
        f"{draws} mismatch samples at 1.6 V, 5 mA, ss_cold and ss_hot (the windows are "
        f"1.261 to 1.339 V and 1.358 to 1.442 V)",
        "- 1.6 to 1.98 V input, -20 to 95 C",
        "- 50 uA to 5 mA load into 10 to 100 pF, no external capacitor; phase and gain margin "
        f"held (45 degrees, 10 dB) at every corner up to {_capacitance(held[0])} at range A and "
        f"{_capacitance(held[1])} at range B, the largest points of the sweep's grid that hold",
        f"- Dropout at most {figure_text(dropout)} mV at 5 mA, range A ({dropout_where}), worst "
        f"of the dropout row and the dropout curves of every corner",
        f"- PSRR at least {figure_text(psrr)} dB at 10 kHz, 5 mA, 100 pF, range A "
        f"({psrr_where}), worst over the corners and their crossings",
        f"- Quiescent current {figure_text(iq_tt)} uA at 50 uA load, tt, range A"
        + (f"; {figure_text(crossing[0])} uA at the crossing {crossing[1]}" if crossing else ""),
        f"- Off current with EN low at most {figure_text(off_high)} uA at tt and ss_cold, and "
        f"at most {figure_text(off_all)} uA at every corner",
        f"- {size[0]:.0f} x {size[1]:.0f} um on SKY130, drawn with the kit's own devices",
        "",
        "## 2. Block diagram",
        "",
        "The signal path is shown below. VREF enters through 10 kOhm from the system.",
        "",
        "```",
        block_diagram(root).rstrip("\n"),
        "```",
        "",
        "The modes are set by EN and RANGE as listed in the following table.",
        "",
        table(["EN", "RANGE", "Mode", "VOUT"],
              [["low", "any", "off: bias stopped, stages and sink off, VOUT discharged", "0 V"],
               ["high", "low", "range A", "1.3 V"],
               ["high", "high", "range B", "1.4 V"]]),
        "",
        "RANGE may change while the regulator runs. An undriven EN keeps the regulator off, and "
        "an undriven RANGE selects range A. Section 7 gives the limits of use.",
        "",
        "## 3. Pins",
        "",
        f"The pins of the cell carlumo_ldo are listed in the following table, with their positions "
        f"from the lower-left corner of its {size[0]:.1f} x {size[1]:.1f} um outline, as read "
        f"from the labels of build/gds/carlumo_ldo.gds.",
        "",
        table(["Pin", "Metal", "x (um)", "y (um)", "Pin shape (um)", "Function"],
              [[name, metal, f"{x:.2f}", f"{y:.2f}", f"{width:.2f} x {height:.2f}",
                PIN_FUNCTIONS[name]]
               for name, (metal, x, y, width, height) in sorted(pin_shapes.items())]),
        "",
        f"EN and RANGE are static CMOS inputs. Their levels and their largest input current "
        f"over the corners at each level are listed in the following table, from the pins "
        f"bench of {credit(stamps['signoff'])}. The current flows into the pin's weak pull-down.",
        "",
        context["pins"],
        "",
        "## 4. Electrical characteristics",
        "",
        f"Each row of the sign-off configuration is listed in the following table, with the least, "
        f"the typical and the greatest value over the five corners (tt, ss_cold, ss_hot, ff_cold, "
        f"ff_hot) and every condition of the row, on the netlist that its column names. The "
        f"model rows run the card fitted to the blocks as schematics, and the budget rows of "
        f"the amplifier and the divider alone run those blocks as schematics. Where a row holds "
        f"several conditions, the typical value is the one at tt nearest the limit. The last "
        f"column is the worst value of the same figure over the corner crossings of the "
        f"crossings record (section 2), at the row's conditions. The figures come from "
        f"{credit(stamps['signoff'])}, whose verdict was SIGNOFF {verdict}, and from "
        f"{credit(stamps['crossings'])}.",
        "",
        electrical,
        "",
    ]
    if not_measured:
        out += ["The following rows have no value in that run, for the reason that it gives.", ""]
        out += [table(["Row", "Reason"], [[f"`{name}`", reason] for name, reason in not_measured]),
                ""]
    out += [
        "## 5. Error budget and mismatch",
        "",
        f"The output of the row vout_mismatch ({draws} mismatch samples at each of "
        f"{', '.join(by_corner)}, range A, 1.6 V, 5 mA) has a mean of {mean:.4f} V and a sigma "
        f"of {sigma * 1e3:.2f} mV over its {len(samples)} values. The histograms below give each "
        f"range at each slow corner. Both corners of a row take the same {draws} draws, so their "
        f"two panels show the same samples at another temperature, not {2 * draws} samples.",
        "",
        "![Mismatch histograms](datasheet/mismatch.png)",
        "",
        f"The samples come from {credit(stamps['signoff'])}.",
        "",
    ]
    if budget is None:
        out += ["The error budget is not in this build, so its table is missing.", ""]
    else:
        out += [f"The error budget of the same run is given in the following table, as "
                f"{credit(stamps['budget'])} printed it.", "", budget, ""]
    signoff, curves_run = credit(stamps["signoff"]), credit(stamps["curves"])
    model_words = ("the model of the model bench of the same run dashed"
                   if not any("model" in part for part in missing_parts)
                   else "no model, as the model bench is not in this build")
    out += [
        "## 6. Typical curves",
        "",
        "Each curve is drawn at the five corners in the colours of the legend.",
        "",
        "### 6.1 Supply rejection",
        "",
        "![PSRR](datasheet/psrr.png)",
        "",
        f"PSRR at 5 mA and 100 pF from 1 kHz to 10 MHz, from the psrr bench of {signoff}, with "
        f"{model_words}. The dotted line marks 1 MHz and the shaded band 100 kHz to 10 MHz, "
        f"where the supply ripple of the clock-and-data-recovery slice lies.",
        "",
        "### 6.2 Loop gain",
        "",
        "![Loop gain](datasheet/loop.png)",
        "",
        f"Loop gain at 50 uA, 100 pF and at 5 mA, 10 pF, from the loop bench of {signoff}.",
        "",
        "### 6.3 Load and line transients",
        "",
        "![Transients](datasheet/transients.png)",
        "",
        f"The load step comes from the loadstep bench of {signoff}, and the line step from "
        f"{curves_run}.",
        "",
    ]
    if context["linestep"] is not None:
        out += [f"The figures of the linestep bench of {signoff} are listed in the following "
                f"table.", "", context["linestep"], ""]
    out += [
        "### 6.4 Start-up",
        "",
        "![Start-up](datasheet/startup.png)",
        "",
        f"Start-up at 50 uA comes from the startup bench of {signoff}, and start-up without "
        f"load from {curves_run}.",
        "",
        "### 6.5 Dropout and output noise",
        "",
        "![Dropout and noise](datasheet/dropout_noise.png)",
        "",
        f"Both come from {curves_run}. The noise runs with KLU switched off, and the curves "
        f"bench fails when the poly resistors of the divider or the bias make no noise.",
        "",
        "The line step runs at 5 mA and 10 pF, the power-up without load after the 10 us ramp "
        "of the start-up row, the dropout curve at 5 mA, and the noise at 5 mA and 100 pF. The "
        "total noise holds that of the 10 kOhm through which VREF is driven, and the figure of "
        "the regulator alone leaves it out. The figures of the curves bench at each corner are "
        f"listed in the following table, from {credit(stamps['curves'])}.",
        "",
        curves_table(curves, corners, 0),
        "",
        "The same figures at range B are listed in the following table, from the same run.",
        "",
        curves_table(curves, corners, 1),
        "",
        "The line step dips most at the slow corners and the power-up without load peaks most "
        "at ff_hot. Their causes are recorded in the notes on the output dip on a falling input "
        "step and on the start-up overshoot with no external load.",
        "",
        "### 6.6 Enable, disable, range change and the model's power-up",
        "",
        "![Modes](datasheet/modes.png)",
        "",
        f"In the first two panels range A is drawn solid and range B dashed, and in the third "
        f"the fall to range A solid and the rise to range B dashed. The model is dashed in the "
        f"last. The enable, disable and range-change runs are those of the rows enable_settle, "
        f"disable_discharge and range_settle in {signoff}, drawn from the edge of EN or RANGE. "
        f"The reference is present before EN rises. The last panel sets the model's power-up "
        f"beside the transistors' from the model_step bench of the same run. The model's "
        f"stages follow the bias core's current against VIN, fitted to the core alone, so "
        f"nothing in the model conducts at the start of the ramp. It holds no start-up "
        f"circuit, and must not be used to study start-up time.",
        "",
        f"The model's change of range beside the transistors' is listed in the following "
        f"table, from the model_step bench of {signoff} at 10 pF. Settling is to 1% of the new "
        f"target, and the excursion is taken past it after it is first reached.",
        "",
        context["model_range"],
        "",
        "### 6.7 Margins against load capacitance",
        "",
        "![Margins](datasheet/margins.png)",
        "",
        f"Phase and gain margin at 50 uA (solid) and 5 mA (dotted) from 1 pF to 1 nF at every "
        f"corner, both ranges, from {credit(stamps['margins'])}, with the limits of use dashed. "
        f"The margins come from the crossings of the "
        f"loop gain alone. Section 7 gives the limit of use that they set.",
        "",
        "## 7. Limits of use",
        "",
        "The regulator must be used within the limits listed in the following table.",
        "",
        limits_table(context),
        "",
        "## 8. Layout",
        "",
        "The view below shows the drawn cell with its pins.",
        "",
        "![Layout](datasheet/layout.png)",
        "",
        f"The view is drawn from build/gds/carlumo_ldo.gds of `make gds` on {made['commit']}, "
        f"{made['date']}.",
        "",
        "## 9. Runs",
        "",
        "The runs behind this datasheet are listed in the following table.",
        "",
        table(["Run", "Command", "Commit", "Date"],
              [[name, f"`{stamp['command']}`", stamp["commit"], stamp["date"]]
               for name, stamp in stamps.items()]),
        "",
        f"The circuit, layout script, benches, model and measurement code of these runs "
        f"({', '.join(SOURCES)}) have the sources digest (SHA-256): `{digest}`. A test fails "
        f"once they change.",
        "",
    ]
    return "\n".join(out)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m carlumo.datasheet",
                                     description="Write the datasheet from the runs of "
                                                 "make datasheet, or record one of those runs.")
    commands = parser.add_subparsers(dest="command", required=True)
    stamp = commands.add_parser("stamp", help="record a run of make datasheet")
    stamp.add_argument("name", choices=RUN_NAMES)
    stamp.add_argument("--done", action="store_true", help="mark the run as finished")
    stamp.add_argument("run", nargs="*", help="the command of the run, when it starts")
    writer = commands.add_parser("write", help="write doc/datasheet.md and its figures")
    writer.add_argument("--draft", action="store_true",
                        help="write the sections whose inputs are missing as missing")
    args = parser.parse_args(argv)

    try:
        if args.command == "stamp":
            if args.done:
                finish_stamp(ROOT, args.name)
            elif not args.run:
                raise DatasheetError("stamp needs the command of the run")
            else:
                start_stamp(ROOT, args.name, " ".join(args.run))
        else:
            missing = write(ROOT, args.draft)
            for part in missing:
                print(f"datasheet: draft without {part}", file=sys.stderr)
    except (DatasheetError, MeasureError, RunError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
