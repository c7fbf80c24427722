# ---------------------------------------------------------------------------
# test_datasheet.py -- datasheet against its sources, and its readers
# ---------------------------------------------------------------------------

import shutil
import subprocess

import gdstk
import numpy as np
import pytest

from carlumo import datasheet
from carlumo.datasheet import DatasheetError

ROOT = datasheet.ROOT
CASES = ROOT / "tests" / "cases"


# ---------------------------------------------------------------------------
# Digest of the sources
# ---------------------------------------------------------------------------

def test_datasheet_without_digest_fails():
    with pytest.raises(DatasheetError, match="records no digest"):
        datasheet.recorded_digest("# Carlumo\n\nsources digest (SHA-256): `abc`\n")


def copy_sources(target):
    for folder in ("spice", "layout", "benches", "model", "carlumo"):
        shutil.copytree(ROOT / folder, target / folder,
                        ignore=shutil.ignore_patterns("__pycache__"))


@pytest.mark.parametrize("source", ["layout/carlumo_layout.py", "benches/startup.sp",
                                    "benches/ldo_pins.inc", "model/carlumo_ldo_model.va",
                                    "carlumo/post.py", "carlumo/measure.py"])
def test_digest_follows_every_source(tmp_path, source):
    copy_sources(tmp_path)
    first = datasheet.sources_digest(tmp_path)
    assert first == datasheet.sources_digest(ROOT)

    path = tmp_path / source
    path.write_text(path.read_text() + "\n")
    assert datasheet.sources_digest(tmp_path) != first
    shutil.copy(ROOT / source, path)
    assert datasheet.sources_digest(tmp_path) == first


def test_digest_follows_a_renamed_cell(tmp_path):
    copy_sources(tmp_path)
    first = datasheet.sources_digest(tmp_path)
    (tmp_path / "spice" / "carlumo_pass.spice").rename(tmp_path / "spice" / "carlumo_pas.spice")
    assert datasheet.sources_digest(tmp_path) != first


def test_digest_without_sources_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no sources"):
        datasheet.sources_digest(tmp_path)


# ---------------------------------------------------------------------------
# Rows and their values
# ---------------------------------------------------------------------------

WINDOW = {"name": "vout", "min": 1.261, "max": 1.339}
FLOOR = {"name": "pm", "min": 45}
CEILING = {"name": "undershoot", "max": 250}


@pytest.mark.parametrize("values", [[62.0, 60.0, 65.0], [60.0, 65.0, 62.0]])
def test_worst_of_floor_in_both_orders(values):
    assert datasheet.worst(FLOOR, values)[0] == 60.0


@pytest.mark.parametrize("values", [[185.0, 82.0], [82.0, 185.0]])
def test_worst_of_ceiling_in_both_orders(values):
    assert datasheet.worst(CEILING, values)[0] == 185.0


@pytest.mark.parametrize("values", [[1.2874, 1.3136], [1.3136, 1.2874]])
def test_worst_of_window_is_nearest_bound(values):
    # 25.4 mV under the top against 26.4 mV over the bottom
    assert datasheet.worst(WINDOW, values)[0] == 1.3136


def test_row_without_limit_fails():
    with pytest.raises(DatasheetError, match="no limit"):
        datasheet.worst({"name": "odd"}, [1.0])


def test_summary_takes_worst_at_tt():
    entries = [("tt cl=10p", 66.0, "deg"), ("ss_cold cl=10p", 61.0, "deg"),
               ("tt cl=100p", 63.0, "deg"), ("ff_hot cl=100p", 70.0, "deg")]
    assert datasheet.summary(FLOOR, entries) == (61.0, 63.0, 70.0)
    assert datasheet.summary(FLOOR, entries[1:2]) == (61.0, None, 61.0)


def test_conditions_and_limits_in_words():
    row = {"name": "pm", "min": 45, "stretch": True,
           "at": {"iload": ["50u", "5m"], "cl": ["10p", "100p"]}}
    assert datasheet.conditions(row) == "IL 50 uA, 5 mA; CL 10 pF, 100 pF"
    assert datasheet.limit_text(row) == "at least 45 (stretch)"
    row = {"name": "v", "min": 1.261, "max": 1.339, "samples": 30, "corners": ["ss_cold"],
           "at": {"vdd": [1.6, 1.98]}}
    assert datasheet.conditions(row) == "VIN 1.6 V, 1.98 V; 30 mismatch samples; ss_cold only"
    assert datasheet.limit_text(row) == "1.261 to 1.339"
    assert datasheet.conditions({"name": "x", "max": 1}) == "every corner"
    row = {"name": "pm_pins_a", "min": 45, "at": {"range": "0", "range_pin": 0.3, "en_pin": 0.7}}
    assert datasheet.conditions(row) == "range A; RANGE at 0.3 VIN; EN at 0.7 VIN"


def test_case_matches_row_conditions():
    row = {"at": {"iload": ["50u", "5m"], "cl": "100p"}}
    assert datasheet.case_matches(row, "cl=100p iload=5m")
    assert not datasheet.case_matches(row, "cl=10p iload=5m")
    assert datasheet.case_matches(row, "tramp=10u")
    assert datasheet.case_matches(row, "cl=100p iload=5m range=0.0")


def test_case_matches_only_its_range():
    row_b = {"at": {"iload": "5m", "range": "1"}}
    row_a = {"at": {"iload": "5m"}}
    assert datasheet.case_matches(row_b, "iload=5m range=1.0")
    assert not datasheet.case_matches(row_b, "iload=5m")
    assert not datasheet.case_matches(row_b, "iload=5m range=0.0")
    assert datasheet.case_matches(row_a, "iload=5m")
    assert not datasheet.case_matches(row_a, "iload=5m range=1.0")


VALUES = "row,where,value,unit,netlist\npm,tt cl=10p,66.1,deg,configured\n"


@pytest.mark.parametrize("text, message", [
    ("", "header"),
    ("row,where,value\n", "header"),
    (VALUES + "pm,ss_cold cl=10p,abc,deg,configured\n", "line 3 has no number"),
    (VALUES + "pm,ss_cold cl=10p,61.0,deg\n", "line 3 has 4 fields"),
    (VALUES + "pm,ss_cold cl=10p,inf,deg,configured\n", "not finite"),
    ("row,where,value,unit,netlist\n", "no values"),
])
def test_garbled_values_fail(tmp_path, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_values(path)


def test_values_read_and_missing(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    assert datasheet.read_values(path) == {"pm": [("tt cl=10p", 66.1, "deg")]}
    with pytest.raises(DatasheetError, match="cannot be read"):
        datasheet.read_values(tmp_path / "absent.csv")


def crossing_run(root, corner, case, text):
    folder = root / datasheet.CROSSINGS_OUT / "loop" / "spec" / "loop" / f"{corner}_{case}"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(text)


@pytest.mark.parametrize("margins", [(60.1, 62.5), (62.5, 60.1)])
def test_crossing_worst_in_both_orders(tmp_path, margins):
    crossing_run(tmp_path, "ss_hot_low_rc", "cl_100p_iload_50u", f"pm_deg = {margins[0]}\n")
    crossing_run(tmp_path, "ff_hot_low_vin", "cl_100p_iload_50u", f"pm_deg = {margins[1]}\n")
    crossing_run(tmp_path, "ff_hot_low_vin", "cl_1n_iload_50u", "pm_deg = 20\n")
    row = {"name": "pm", "figure": "loop.pm_deg", "min": 45,
           "at": {"iload": "50u", "cl": ["10p", "100p"]}}
    corners = ["ss_hot_low_rc", "ff_hot_low_vin"]
    (value, corner, case), reason = datasheet.crossing_worst(tmp_path, row, corners)
    assert value == 60.1 and case == "cl=100p iload=50u" and reason == ""
    assert corner == ("ss_hot_low_rc" if margins[0] == 60.1 else "ff_hot_low_vin")


def test_crossing_without_runs_or_figure(tmp_path):
    row = {"name": "pm", "figure": "loop.pm_deg", "min": 45}
    assert datasheet.crossing_worst(tmp_path, row, ["tt"]) == (None,
                                                                "loop not run at the crossings")
    sampled = dict(row, samples=30)
    assert datasheet.crossing_worst(tmp_path, sampled, ["tt"])[0] is None
    crossing_run(tmp_path, "tt", "cl_100p", "gm_db = 17\n")
    with pytest.raises(DatasheetError, match="has no pm_deg"):
        datasheet.crossing_worst(tmp_path, row, ["tt"])


# ---------------------------------------------------------------------------
# Model, budget and run records
# ---------------------------------------------------------------------------

def test_model_psrr_of_made_up_file():
    freq, model = datasheet.read_model_psrr(CASES / "datasheet" / "model_psrr.dat")
    assert list(freq) == [1e3, 1e4, 1e5, 1e6, 1e7]
    assert list(model) == [46.0, 40.0, 20.0, 4.0, 0.2]


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("model_5m", "model_5mA"), "header"),
    (lambda text: text.replace("20.0 ", "twenty "), "not numeric"),
    (lambda text: text.replace("1e5 ", "1e2 "), "rising"),
    (lambda text: text.splitlines()[0] + "\n", "rows do not match"),
    (lambda text: text + "1e8 1.0 1.0\n", "not numeric|rows do not match"),
])
def test_garbled_model_file_fails(tmp_path, change, message):
    path = tmp_path / "model_psrr.dat"
    path.write_text(change((CASES / "datasheet" / "model_psrr.dat").read_text()))
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_model_psrr(path)


def test_missing_model_run_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no run of the model bench at tt"):
        datasheet.model_psrr(tmp_path, "tt")
    folder = tmp_path / datasheet.SIGNOFF_OUT / "spec" / "model" / "tt_cl_100p_iload_5m"
    folder.mkdir(parents=True)
    with pytest.raises(DatasheetError, match="cannot be read"):
        datasheet.model_psrr(tmp_path, "tt")
    shutil.copy(CASES / "datasheet" / "model_psrr.dat", folder)
    assert datasheet.model_psrr(tmp_path, "tt")[1][2] == 20.0


def test_missing_budget_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no budget table"):
        datasheet.budget_table(tmp_path)


def test_run_records(tmp_path):
    with pytest.raises(DatasheetError, match="no record of a finished signoff run"):
        datasheet.read_stamp(tmp_path, "signoff")
    with pytest.raises(DatasheetError, match="never started"):
        datasheet.finish_stamp(tmp_path, "signoff")
    folder = tmp_path / datasheet.STAMPS
    folder.mkdir(parents=True)
    (folder / "signoff").write_text("command: signoff run\ncommit: abc1234\n")
    with pytest.raises(DatasheetError, match="garbled"):
        datasheet.read_stamp(tmp_path, "signoff")


def test_run_record_lifecycle(tmp_path):
    copy_sources(tmp_path)
    git = ["git", "-c", "user.name=ci", "-c", "user.email=ci@localhost"]
    subprocess.run(["git", "init", "-q"], cwd=tmp_path, check=True)
    subprocess.run(["git", "add", "."], cwd=tmp_path, check=True)
    subprocess.run(git + ["commit", "-q", "-m", "sources"], cwd=tmp_path, check=True)
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=tmp_path, check=True,
                          capture_output=True, text=True).stdout.strip()

    datasheet.start_stamp(tmp_path, "curves", "signoff sim signoff/carlumo.toml curves")
    with pytest.raises(DatasheetError, match="no record"):
        datasheet.read_stamp(tmp_path, "curves")
    datasheet.finish_stamp(tmp_path, "curves")
    stamp = datasheet.read_stamp(tmp_path, "curves")
    assert stamp["command"] == "signoff sim signoff/carlumo.toml curves"
    assert stamp["commit"] == head
    assert stamp["sources"] == datasheet.sources_digest(ROOT)

    # a run on a tree with changes would name no commit, so it is refused
    (tmp_path / "layout" / "carlumo_layout.py").write_text("# changed\n")
    with pytest.raises(DatasheetError, match="uncommitted changes"):
        datasheet.start_stamp(tmp_path, "curves", "signoff sim signoff/carlumo.toml curves")
    assert datasheet.read_stamp(tmp_path, "curves")["commit"] == head


# ---------------------------------------------------------------------------
# Pins from the layout
# ---------------------------------------------------------------------------

def pin_cell(tmp_path, skip_shape=None):
    cell = gdstk.Cell("carlumo_ldo")
    cell.add(gdstk.rectangle((-10, -5), (90, 195), layer=235, datatype=4))
    for name, layer, centre in (("VIN", 72, (20, 180)), ("VOUT", 72, (5, 170)),
                                ("VREF", 71, (40, -2)), ("VSS", 71, (60, -2)),
                                ("EN", 71, (30, -2)), ("RANGE", 71, (20, -2))):
        if name != skip_shape:
            cell.add(gdstk.rectangle((centre[0] - 3, centre[1] - 3), (centre[0] + 3, centre[1] + 3),
                                     layer=layer, datatype=16))
        cell.add(gdstk.Label(name, centre, layer=layer, texttype=5))
    library = gdstk.Library()
    library.add(cell)
    path = tmp_path / "cell.gds"
    library.write_gds(str(path))
    return path


def test_pins_from_labels(tmp_path):
    found, size = datasheet.pins(pin_cell(tmp_path))
    assert size == pytest.approx((100, 200))
    assert found["VIN"][0] == "met5"
    assert found["VIN"][1:] == pytest.approx((30, 185, 6, 6))
    assert found["VSS"][0] == "met4"
    assert found["VSS"][1:3] == pytest.approx((70, 3))


def test_pin_without_shape_fails(tmp_path):
    with pytest.raises(DatasheetError, match="VREF has no pin shape"):
        datasheet.pins(pin_cell(tmp_path, skip_shape="VREF"))


def test_missing_layout_fails(tmp_path):
    with pytest.raises(DatasheetError, match="cannot be read"):
        datasheet.pins(tmp_path / "absent.gds")


@pytest.mark.parametrize("positions, placed", [
    ([10.0, 15.0, 60.0], [10.0, 32.0, 60.0]),
    ([15.0, 10.0, 60.0], [32.0, 10.0, 60.0]),
])
def test_labels_spread_apart_in_both_orders(positions, placed):
    assert datasheet.spread_labels(positions, 22.0) == placed
    assert np.all(np.diff(sorted(datasheet.spread_labels(positions, 22.0))) >= 22.0)


# ---------------------------------------------------------------------------
# PSRR with the model overlaid
# ---------------------------------------------------------------------------

STAMP = {"command": "signoff run signoff/carlumo.toml", "commit": "abc1234", "date": "2026-12-25",
         "sources": "0" * 64}


def psrr_tree(tmp_path, model):
    run = tmp_path / datasheet.SIGNOFF_OUT / "spec" / "psrr" / f"tt_{datasheet.PSRR_RUN}"
    run.mkdir(parents=True)
    shutil.copy(CASES / "datasheet" / "psrr_ac.dat", run)
    if model:
        folder = tmp_path / datasheet.SIGNOFF_OUT / "spec" / "model" / "tt_cl_100p_iload_5m"
        folder.mkdir(parents=True)
        shutil.copy(CASES / "datasheet" / "model_psrr.dat", folder)
    return tmp_path


def test_psrr_plot_with_model(tmp_path):
    root = psrr_tree(tmp_path, model=True)
    path, missing = datasheet.plot_psrr(root, tmp_path, ["tt"], {"signoff": STAMP}, draft=False)
    assert missing == [] and path.stat().st_size > 1000


def test_psrr_plot_without_model_fails(tmp_path):
    root = psrr_tree(tmp_path, model=False)
    with pytest.raises(DatasheetError, match="no run of the model bench at tt"):
        datasheet.plot_psrr(root, tmp_path, ["tt"], {"signoff": STAMP}, draft=False)
    _, missing = datasheet.plot_psrr(root, tmp_path, ["tt"], {"signoff": STAMP}, draft=True)
    assert missing == ["tt range A"]


def test_psrr_plot_short_of_10_mhz_fails(tmp_path):
    root = psrr_tree(tmp_path, model=True)
    run = root / datasheet.SIGNOFF_OUT / "spec" / "psrr" / f"tt_{datasheet.PSRR_RUN}"
    lines = (CASES / "psrr_ok" / "psrr_ac.dat").read_text().splitlines()
    kept = [lines[0]] + [line for line in lines[1:] if float(line.split()[0]) <= 1.0001e6]
    (run / "psrr_ac.dat").write_text("\n".join(kept) + "\n")
    with pytest.raises(DatasheetError, match="spans 1e\\+03 to 1e\\+06 Hz"):
        datasheet.plot_psrr(root, tmp_path, ["tt"], {"signoff": STAMP}, draft=False)


# ---------------------------------------------------------------------------
# Netlist of each row
# ---------------------------------------------------------------------------

NETLISTS = ("row,where,value,unit,netlist\n"
            "pm,tt cl=10p,66.1,deg,extracted\n"
            "model_iq,tt cl=10p,0.14,%,schematic\n"
            "budget_load,ss_cold sample 1,0.1,mV,extracted\n"
            "budget_load,ss_hot sample 1,0.2,mV,schematic\n")


def test_netlist_of_each_row(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(NETLISTS)
    assert datasheet.read_netlists(path) == {"pm": "extracted", "model_iq": "schematic",
                                             "budget_load": "extracted and schematic"}
    assert datasheet.read_values(path)["model_iq"] == [("tt cl=10p", 0.14, "%")]


def test_row_without_netlist_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(NETLISTS + "pm,ss_cold cl=10p,61.0,deg,\n")
    with pytest.raises(DatasheetError, match="line 6 names no netlist"):
        datasheet.read_netlists(path)


def test_netlist_column_in_the_table(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(NETLISTS)
    rows = [{"name": "pm", "figure": "loop.pm_deg", "min": 45},
            {"name": "model_iq", "figure": "model_step.iq_err_pct", "max": 10}]
    text, _ = datasheet.characteristics(tmp_path, rows, ["tt"], ["tt"],
                                        datasheet.read_values(path), {},
                                        datasheet.read_netlists(path))
    lines = text.splitlines()
    assert "| Netlist |" in lines[0]
    assert "| `pm` | every corner | extracted |" in lines[2]
    assert "| `model_iq` | every corner | schematic |" in lines[3]


# ---------------------------------------------------------------------------
# Pins, line step and the model's change of range
# ---------------------------------------------------------------------------

def signoff_tree(tmp_path, bench, case):
    target = tmp_path / datasheet.SIGNOFF_OUT / "spec" / bench
    shutil.copytree(CASES / case, target)
    return target


def test_pin_currents_take_the_largest(tmp_path):
    signoff_tree(tmp_path, "pins", "datasheet_pins")
    found = datasheet.pin_currents(tmp_path, ["tt", "ff_cold"])
    assert found[("EN", 0.3)] == (0.35, "ff_cold")
    assert found[("EN", 1.0)] == (0.92, "ff_cold")
    assert found[("RANGE", 0.3)] == (0.33, "ff_cold")
    assert found[("RANGE", 1.0)] == (0.97, "ff_cold")
    text = datasheet.pin_level_table(found)
    assert "| EN | 0.3 VIN | 0.7 VIN | 0.35 (ff_cold) | 0.92 (ff_cold) |" in text


def test_pin_currents_in_the_other_order(tmp_path):
    # the tt run now holds the larger EN current at VIN
    folder = signoff_tree(tmp_path, "pins", "datasheet_pins")
    (folder / "ff_cold" / "post.log").write_text(
        "en_current_ua = 0.5\nrange_current_ua = 0.97\npin_current_ua = 0.97\nen_low_ua = 0.35\n"
        "range_low_ua = 0.33\nen_high_ua = 0.5\nrange_high_ua = 0.97\n")
    found = datasheet.pin_currents(tmp_path, ["tt", "ff_cold"])
    assert found[("EN", 1.0)] == (0.64, "tt")


def test_pins_bench_missing_fails(tmp_path):
    with pytest.raises(DatasheetError, match="holds no pins bench"):
        datasheet.pin_currents(tmp_path, ["tt"])


def test_pins_bench_without_a_level_fails(tmp_path):
    # a run that read the pins at VIN only
    folder = signoff_tree(tmp_path, "pins", "datasheet_pins")
    (folder / "tt" / "post.log").write_text(
        "en_current_ua = 0.64\nrange_current_ua = 0.58\npin_current_ua = 0.64\nen_high_ua = 0.64\n"
        "range_high_ua = 0.58\n")
    with pytest.raises(DatasheetError, match="prints no en_low_ua"):
        datasheet.pin_currents(tmp_path, ["tt", "ff_cold"])


@pytest.mark.parametrize("text, message", [
    ("en_low_ua = 0.21\nen_high_ua = 0.64\nrange_high_ua = 0.58\n", "prints no range_low_ua"),
    ("post pins: the pin floats\n", "no figures"),
    ("en_current_ua = zero\n", "has no number"),
])
def test_garbled_pins_run_fails(tmp_path, text, message):
    folder = signoff_tree(tmp_path, "pins", "datasheet_pins")
    (folder / "tt" / "post.log").write_text(text)
    with pytest.raises((DatasheetError, datasheet.RunError), match=message):
        datasheet.pin_currents(tmp_path, ["tt", "ff_cold"])


def test_linestep_table_only_when_run(tmp_path):
    assert datasheet.linestep_table(tmp_path, ["tt", "ss_cold"]) is None
    signoff_tree(tmp_path, "linestep", "datasheet_linestep")
    lines = datasheet.linestep_table(tmp_path, ["tt", "ss_cold"]).splitlines()
    assert lines[0] == "| Corner | Case | dip_pct | peak_pct |"
    assert lines[2] == "| tt | cl_10p_iload_50u | 1.8 | 0.9 |"
    assert lines[3] == "| ss_cold | cl_10p_iload_5m | 3.4 | 1.2 |"


def test_model_range_change_beside_the_transistors(tmp_path):
    folder = signoff_tree(tmp_path, "model_step", "datasheet_model_step")
    shutil.copytree(folder / "tt_cl_10p", folder / "ss_hot_cl_10p")
    lines = datasheet.model_range_rows(tmp_path).splitlines()
    assert len(lines) == 2 + 4 * len(datasheet.MODEL_CORNERS)
    assert lines[2] == "| tt | to range B, no load | 0.66 | 0.68 | 0.37 | 0.33 |"


def test_model_range_change_missing_fails(tmp_path):
    folder = signoff_tree(tmp_path, "model_step", "datasheet_model_step")
    shutil.copytree(folder / "tt_cl_10p", folder / "ss_hot_cl_10p")
    log = folder / "ss_hot_cl_10p" / "command.log"
    log.write_text("".join(line + "\n" for line in log.read_text().splitlines()
                           if "fall_5m_excursion_model" not in line))
    with pytest.raises(DatasheetError, match="ss_hot prints no range_fall_5m_excursion_model_pct"):
        datasheet.model_range_rows(tmp_path)


# ---------------------------------------------------------------------------
# Limits of use
# ---------------------------------------------------------------------------

GLITCH = {"name": "en_glitch", "figure": "glitch.peak_pct", "max": 3, "unit": "%"}


@pytest.mark.parametrize("peaks", [(1.2, 2.4), (2.4, 1.2)])
def test_glitch_words_take_the_worst_in_both_orders(peaks):
    values = {"en_glitch": [("tt cl=10p", peaks[0], "%"), ("ss_cold cl=100p", peaks[1], "%")]}
    words, limit = datasheet.glitch_words([GLITCH], values)
    where = "tt cl=10p" if peaks[0] == 2.4 else "ss_cold cl=100p"
    assert words == f"2.4 % ({where})" and limit == "at most 3"


def test_glitch_row_missing_fails():
    with pytest.raises(DatasheetError, match="has no row en_glitch"):
        datasheet.glitch_words([FLOOR], {})
    with pytest.raises(DatasheetError, match="no values of en_glitch"):
        datasheet.glitch_words([GLITCH], {})


def test_limits_name_the_grid(tmp_path):
    cases = {}
    for cl, held in (("100p", 1), ("220p", 1), ("330p", 0), ("470p", 0)):
        cases[f"tt_cl_{cl}_iload_50u_range_0.0"] = margin_log(60 if held else 35, 20, held)
        cases[f"tt_cl_{cl}_iload_50u_range_1.0"] = margin_log(60, 20, 1)
    found = datasheet.margin_runs(margins_tree(tmp_path, cases), ["tt"])
    held = {number: datasheet.largest_held(found, number) for number in (0, 1)}
    beyond = {number: datasheet.next_grid_point(found, number, held[number]) for number in (0, 1)}
    assert beyond[0] == pytest.approx(330e-12) and beyond[1] is None
    text = datasheet.limits_table({"held": held, "beyond": beyond,
                                   "glitch": ("2.4 % (tt)", "at most 3")})
    assert "| Load capacitance, range A | at most 220 pF |" in text
    assert "The next point, 330 pF, loses them" in text
    assert "| Load capacitance, range B | at most 470 pF |" in text
    assert "en_glitch" in text and "driven by no other source" in text


# ---------------------------------------------------------------------------
# Margins against load capacitance
# ---------------------------------------------------------------------------

def margins_tree(tmp_path, cases):
    for name, text in cases.items():
        run = tmp_path / datasheet.MARGINS_OUT / "spec" / "margins" / name
        run.mkdir(parents=True)
        (run / "post.log").write_text(text)
    return tmp_path


def margin_log(pm, gm, held):
    return f"pm_deg = {pm}\ngm_db = {gm}\nugf_hz = 4e5\ncrossings = 1\nheld = {held}\n"


@pytest.mark.parametrize("order", [1, -1])
def test_largest_held_capacitance_in_both_orders(tmp_path, order):
    # held at 10p and 100p everywhere, lost at 220p on one corner, held again at 470p
    # on both: the limit is 100p, whatever order the runs come in
    cases = {}
    for corner, held in (("tt", (1, 1, 1, 1)), ("ff_hot", (1, 1, 0, 1))):
        for cl, flag in zip(("10p", "100p", "220p", "470p")[::order], held[::order]):
            cases[f"{corner}_cl_{cl}_iload_50u_range_0.0"] = margin_log(60, 20, flag)
    found = datasheet.margin_runs(margins_tree(tmp_path, cases), ["tt", "ff_hot"])
    assert datasheet.largest_held(found, 0) == pytest.approx(100e-12)
    with pytest.raises(DatasheetError, match="no run at range 1"):
        datasheet.largest_held(found, 1)


def test_largest_held_none_when_the_smallest_fails(tmp_path):
    cases = {"tt_cl_1p_iload_5m_range_1.0": margin_log(30, 20, 0),
             "tt_cl_10p_iload_5m_range_1.0": margin_log(60, 20, 1)}
    found = datasheet.margin_runs(margins_tree(tmp_path, cases), ["tt"])
    assert datasheet.largest_held(found, 1) is None


def test_margin_run_without_margins_fails(tmp_path):
    cases = {"tt_cl_1p_iload_5m_range_0.0": "post margins: not regulating\n"}
    with pytest.raises(DatasheetError, match="has no margins"):
        datasheet.margin_runs(margins_tree(tmp_path, cases), ["tt"])


@pytest.mark.parametrize("text, value", [("2.2p", 2.2e-12), ("1n", 1e-9), ("50u", 50e-6),
                                         ("0", 0.0), ("1.5", 1.5)])
def test_spice_numbers(text, value):
    assert datasheet.spice_number(text) == pytest.approx(value)


def test_garbled_spice_number_fails():
    with pytest.raises(DatasheetError, match="not a SPICE value"):
        datasheet.spice_number("2.2 pF")


@pytest.mark.parametrize("case, number", [("cl=10p range=1.0", 1), ("range=0", 0), ("cl=10p", 0)])
def test_range_of_run_conditions(case, number):
    assert datasheet.output_range_of(case) == number


def test_mismatch_samples_by_corner():
    entries = [("ss_cold sample 1", 1.30, "V"), ("ss_hot sample 1", 1.31, "V"),
               ("ss_cold sample 2", 1.29, "V")]
    assert datasheet.mismatch_by_corner(entries) == {"ss_cold": [1.30, 1.29], "ss_hot": [1.31]}


@pytest.mark.parametrize("names", [["tt_cl_10p", "tt_cl_10p_range_1"],
                                   ["tt_cl_10p_range_0", "tt_cl_10p_range_1"]])
def test_run_folder_at_each_range(tmp_path, names):
    # a range A run may name its range or leave it at the default
    for name in names:
        (tmp_path / datasheet.SIGNOFF_OUT / "spec" / "enable" / name).mkdir(parents=True)
    assert datasheet.run_folder(tmp_path, "enable", "tt", "cl_10p").name == names[0]
    assert datasheet.run_folder(tmp_path, "enable", "tt", "cl_10p", 1).name == names[1]
    with pytest.raises(DatasheetError, match="no run tt_cl_100p at range 0"):
        datasheet.run_folder(tmp_path, "enable", "tt", "cl_100p")


def test_missing_curves_run_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no curves run at tt, range 1"):
        datasheet.curve_data(tmp_path, "tt", "curves_noise.dat", 1)


# ---------------------------------------------------------------------------
# The committed datasheet against the sources
# ---------------------------------------------------------------------------

def test_datasheet_follows_its_sources():
    # the datasheet records the digest of spice/ and the layout script that its runs read
    text = (ROOT / datasheet.DOCUMENT).read_text()
    assert datasheet.recorded_digest(text) == datasheet.sources_digest(ROOT), \
        "spice/ or the layout script moved on since the datasheet was made: run make datasheet"
