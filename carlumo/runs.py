# ---------------------------------------------------------------------------
# runs.py -- tables of bench figures from signoff sim run folders
# ---------------------------------------------------------------------------

import argparse
import math
import re
import sys
from pathlib import Path

FIGURE_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")
NOTE_LINE   = re.compile(r"^post [a-z]+: ")


class RunError(Exception):
    """A run folder or figure file that can't be read."""


# ---------------------------------------------------------------------------
# Run folders
# ---------------------------------------------------------------------------

def read_figures(path):
    """Figures and notes of one post.log: ({name: value}, [note lines]).

    A post script that stops with a reason prints only notes, and then the figures are empty.
    Any other line that is not "name = number" is an error.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise RunError(f"{path}: cannot be read ({error.strerror or error})") from None

    figures, notes = {}, []
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line:
            continue
        if NOTE_LINE.match(line):
            notes.append(line)
            continue
        match = FIGURE_LINE.match(line)
        if not match:
            raise RunError(f"{path}: line {number} is neither a figure nor a note: {line!r}")
        name, text_value = match.groups()
        try:
            value = float(text_value)
        except ValueError:
            raise RunError(f"{path}: line {number} has no number: {line!r}") from None
        if not math.isfinite(value):
            raise RunError(f"{path}: line {number} is not finite: {line!r}")
        if name in figures:
            raise RunError(f"{path}: figure {name} appears twice")
        figures[name] = value
    if not figures and not notes:
        raise RunError(f"{path}: empty")
    return figures, notes


def _conditions(run, text):
    """NAME=VALUE pairs of a folder name's tail; a name may hold underscores (en_pin), a value never
    starts with a letter."""
    pairs = []
    name = []
    for word in text.split("_") if text else []:
        if name and (word[0].isdigit() or word[0] in "-+."):
            pairs.append(f"{'_'.join(name)}={word}")
            name = []
        elif word[0].isdigit() or word[0] in "-+.":
            raise RunError(f"run {run}: value {word} has no name")
        else:
            name.append(word)
    if name:
        raise RunError(f"run {run}: conditions {text} do not pair up")
    return pairs


def split_case(run, corners):
    """Corner and conditions of a run folder name such as ss_cold_cl_10p_iload_50u."""
    for corner in sorted(corners, key=len, reverse=True):
        if run == corner or run.startswith(corner + "_"):
            return corner, " ".join(_conditions(run, run[len(corner) + 1:]))
    raise RunError(f"run {run} starts with none of the corners {', '.join(corners)}")


def bench_runs(folder, bench, corners, log_name="post.log"):
    """Every run of one bench under a signoff sim output folder, in corner order.

    Returns (corner, conditions, figures, reason) tuples. A run without figures has its reason:
    the post script's notes, or the missing log of a simulation that failed. A command bench
    prints its figures into command.log.
    """
    base = Path(folder) / "spec" / bench
    if not base.is_dir():
        raise RunError(f"{base}: no runs of bench {bench}")
    runs = []
    for run in sorted(path for path in base.iterdir() if path.is_dir()):
        corner, conditions = split_case(run.name, corners)
        log = run / log_name
        if not log.exists():
            runs.append((corner, conditions, {}, f"no {log_name}, see {run / 'run.log'}"))
            continue
        figures, notes = read_figures(log)
        runs.append((corner, conditions, figures, "; ".join(notes) if not figures else ""))
    if not runs:
        raise RunError(f"{base}: empty")
    order = {corner: index for index, corner in enumerate(corners)}
    return sorted(runs, key=lambda item: (order[item[0]], item[1]))


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

def format_value(value, name=""):
    """A figure for a table: frequencies in kHz, everything else to four digits."""
    if value is None:
        return "none"
    if name.endswith("_hz"):
        return f"{value / 1e3:.1f}k"
    if value != 0 and (abs(value) >= 1e5 or abs(value) < 1e-2):
        return f"{value:.3g}"
    return f"{value:.4g}"


def simple_table(header, rows):
    """A reStructuredText simple table."""
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(f"{cell:<{width}}" for cell, width in zip(header, widths)), rule]
    lines += ["  ".join(f"{cell:<{width}}" for cell, width in zip(row, widths)) for row in rows]
    lines.append(rule)
    return "\n".join(line.rstrip() for line in lines)


def figure_table(folder, bench, corners, names):
    """Rows of chosen figures, one per run, and the runs that gave none."""
    rows, missing = [], []
    for corner, conditions, figures, reason in bench_runs(folder, bench, corners):
        if not figures:
            missing.append(f"{bench} {corner} {conditions}: {reason}")
        rows.append([bench, corner, conditions or "-"]
                    + [format_value(figures.get(name), name) for name in names])
    return rows, missing


def compare_table(with_folder, without_folder, bench, corners, names):
    """Rows of chosen figures of two versions side by side, with their difference."""
    present = {(corner, conditions): (figures, reason)
               for corner, conditions, figures, reason in bench_runs(with_folder, bench, corners)}
    absent = {(corner, conditions): (figures, reason)
              for corner, conditions, figures, reason in bench_runs(without_folder, bench, corners)}
    if present.keys() != absent.keys():
        raise RunError("the two folders hold different runs: "
                       + ", ".join(" ".join(case) for case in present.keys() ^ absent.keys()))

    rows, missing = [], []
    for case in present:
        row = [case[0], case[1] or "-"]
        for label, (figures, reason) in (("with", present[case]), ("without", absent[case])):
            if not figures:
                missing.append(f"{label} {' '.join(case)}: {reason}")
        for name in names:
            first, second = present[case][0].get(name), absent[case][0].get(name)
            change = None if first is None or second is None else first - second
            row += [format_value(first, name), format_value(second, name),
                    format_value(change, name)]
        rows.append(row)
    return rows, missing


def card_digests(folder, corners):
    """Rows of the model card's digest at each corner, which every load's run must share."""
    digests = {}
    for corner, conditions, figures, reason in bench_runs(folder, "model", corners,
                                                          "command.log"):
        if "card_digest" not in figures:
            raise RunError(f"model {corner} {conditions}: no card digest ({reason or 'not printed'})")
        digests.setdefault(corner, {})[conditions or "-"] = int(figures["card_digest"])
    rows = []
    for corner in corners:
        if corner not in digests:
            raise RunError(f"model: no run at {corner}")
        cases = digests[corner]
        if len(set(cases.values())) != 1:
            raise RunError(f"model {corner}: the card differs between runs: "
                           + ", ".join(f"{case} {value:08x}" for case, value in cases.items()))
        rows.append([corner, f"{next(iter(cases.values())):08x}", ", ".join(cases)])
    return rows


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m carlumo.runs",
                                     description="Tables of figures from signoff sim runs.")
    parser.add_argument("--corners", required=True, help="corner names, with commas")
    commands = parser.add_subparsers(dest="command", required=True)

    table = commands.add_parser("table", help="figures of one or more benches")
    table.add_argument("part", nargs="+", help="FOLDER:BENCH:FIGURE,FIGURE")

    compare = commands.add_parser("compare", help="one bench with and without a change")
    compare.add_argument("bench")
    compare.add_argument("figures", help="figure names, with commas")
    compare.add_argument("with_folder")
    compare.add_argument("without_folder")

    digests = commands.add_parser("digests", help="the model card of each corner, alike in every run")
    digests.add_argument("folder")

    args = parser.parse_args(argv)
    corners = args.corners.split(",")
    try:
        missing = []
        if args.command == "table":
            for part in args.part:
                fields = part.split(":")
                if len(fields) != 3:
                    raise RunError(f"{part}: not FOLDER:BENCH:FIGURES")
                folder, bench, names = fields[0], fields[1], fields[2].split(",")
                rows, lost = figure_table(folder, bench, corners, names)
                missing += lost
                print(simple_table(["bench", "corner", "case"] + names, rows))
                print()
        elif args.command == "digests":
            print(simple_table(["corner", "card digest", "runs"], card_digests(args.folder, corners)))
        else:
            names = args.figures.split(",")
            rows, missing = compare_table(args.with_folder, args.without_folder, args.bench,
                                          corners, names)
            header = ["corner", "case"]
            for name in names:
                header += [f"{name} with", "without", "change"]
            print(simple_table(header, rows))
    except RunError as error:
        print(f"runs: {error}", file=sys.stderr)
        return 1

    for line in missing:
        print(f"no figures: {line}", file=sys.stderr)
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
