# ---------------------------------------------------------------------------
# test_runs.py -- figure tables from signoff sim run folders
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from carlumo import runs
from carlumo.runs import RunError

CASES = Path(__file__).parent / "cases" / "runs"
CORNERS = ["tt", "ss_cold", "ff_hot"]


# ---------------------------------------------------------------------------
# Figure files and run names
# ---------------------------------------------------------------------------

def test_figures_read_as_printed():
    figures, notes = runs.read_figures(CASES / "with_mf/spec/loop/tt_cl_10p_iload_50u/post.log")
    assert figures == {"pm_deg": 61.5, "gm_db": 18.25, "ugf_hz": 428750.0, "crossings": 1.0}
    assert notes == []


def test_post_that_stopped_gives_its_note_and_no_figures():
    figures, notes = runs.read_figures(CASES / "dead/spec/startup/tt_cl_10p_iload_50u/post.log")
    assert figures == {}
    assert notes == ["post startup: final value 0.230034 lies outside 1.261 to 1.339"]


@pytest.mark.parametrize("case", ["garbled", "nan", "empty"])
def test_unreadable_figure_file_fails(case):
    with pytest.raises(RunError):
        runs.read_figures(CASES / case / "spec/loop/tt_cl_10p_iload_50u/post.log")


def test_missing_figure_file_fails(tmp_path):
    with pytest.raises(RunError, match="cannot be read"):
        runs.read_figures(tmp_path / "post.log")


@pytest.mark.parametrize("corners", [["ss", "ss_cold"], ["ss_cold", "ss"]])
def test_run_name_takes_the_longest_corner(corners):
    assert runs.split_case("ss_cold_cl_10p_iload_50u", corners) == ("ss_cold", "cl=10p iload=50u")
    assert runs.split_case("ss_cl_10p", corners) == ("ss", "cl=10p")


def test_run_name_keeps_names_with_underscores():
    assert runs.split_case("tt_en_pin_0.7_iload_5m_range_pin_0.3", CORNERS) == (
        "tt", "en_pin=0.7 iload=5m range_pin=0.3")
    assert runs.split_case("tt_range_pin_-1_cl_10p", CORNERS) == ("tt", "range_pin=-1 cl=10p")


def test_run_name_with_a_value_and_no_name_fails():
    with pytest.raises(RunError, match="no name"):
        runs.split_case("tt_10p_cl_10p", CORNERS)


def test_run_name_without_a_known_corner_fails():
    with pytest.raises(RunError):
        runs.split_case("ff_cold_cl_10p", CORNERS)
    with pytest.raises(RunError, match="pair"):
        runs.split_case("tt_cl_10p_iload", CORNERS)


# ---------------------------------------------------------------------------
# Run folders
# ---------------------------------------------------------------------------

def test_runs_come_in_corner_order():
    found = runs.bench_runs(CASES / "with_mf", "loop", CORNERS)
    assert [(corner, conditions) for corner, conditions, _, _ in found] == [
        ("tt", "cl=10p iload=50u"), ("ss_cold", "cl=10p iload=50u")]


def test_run_without_post_log_has_a_reason():
    [(corner, _, figures, reason)] = runs.bench_runs(CASES / "nolog", "loop", CORNERS)
    assert corner == "tt" and figures == {}
    assert "run.log" in reason


def test_folder_without_runs_fails(tmp_path):
    with pytest.raises(RunError):
        runs.bench_runs(tmp_path, "loop", CORNERS)
    (tmp_path / "spec" / "loop").mkdir(parents=True)
    with pytest.raises(RunError, match="empty"):
        runs.bench_runs(tmp_path, "loop", CORNERS)


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

def test_compare_gives_with_less_without():
    rows, missing = runs.compare_table(CASES / "with_mf", CASES / "without_mf", "loop", CORNERS,
                                       ["pm_deg", "gm_db", "ugf_hz"])
    assert missing == []
    assert rows[0] == ["tt", "cl=10p iload=50u", "61.5", "63", "-1.5", "18.25", "12.75", "5.5",
                       "428.8k", "441.8k", "-13.0k"]
    assert rows[1][2:5] == ["65.75", "65.5", "0.25"]


def test_compare_swapped_flips_the_change():
    rows, _ = runs.compare_table(CASES / "without_mf", CASES / "with_mf", "loop", CORNERS,
                                 ["pm_deg", "gm_db"])
    assert rows[0][2:] == ["63", "61.5", "1.5", "12.75", "18.25", "-5.5"]
    assert rows[1][2:5] == ["65.5", "65.75", "-0.25"]


def test_compare_of_different_runs_fails():
    with pytest.raises(RunError, match="different runs"):
        runs.compare_table(CASES / "with_mf", CASES / "other", "loop", CORNERS, ["pm_deg"])


def test_table_marks_a_run_without_figures():
    rows, missing = runs.figure_table(CASES / "dead", "startup", CORNERS, ["settle_us"])
    assert rows == [["startup", "tt", "cl=10p iload=50u", "none"],
                    ["startup", "ss_cold", "cl=10p iload=50u", "14.9"]]
    assert missing == ["startup tt cl=10p iload=50u: post startup: final value 0.230034 lies "
                       "outside 1.261 to 1.339"]


def test_command_fails_when_a_run_has_no_figures(capsys):
    code = runs.main(["--corners", "tt,ss_cold", "table", f"{CASES / 'dead'}:startup:settle_us"])
    assert code == 1
    assert "no figures: startup tt" in capsys.readouterr().err


def test_command_prints_a_table(capsys):
    code = runs.main(["--corners", "tt,ss_cold", "compare", "loop", "pm_deg",
                      str(CASES / "with_mf"), str(CASES / "without_mf")])
    assert code == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[1].split() == ["corner", "case", "pm_deg", "with", "without", "change"]
    assert lines[3].split() == ["tt", "cl=10p", "iload=50u", "61.5", "63", "-1.5"]


def test_command_with_a_bad_part_fails(capsys):
    assert runs.main(["--corners", "tt", "table", "build/nothing"]) == 1
    assert "FOLDER:BENCH:FIGURES" in capsys.readouterr().err


# ---------------------------------------------------------------------------
# Model card digests
# ---------------------------------------------------------------------------

def test_card_digest_alike_in_every_run():
    rows = runs.card_digests(CASES / "cards", ["tt", "ss_cold"])
    assert rows[0][:2] == ["tt", f"{1555000001:08x}"]
    assert rows[1][:2] == ["ss_cold", f"{4240860074:08x}"]
    assert rows[0][2].count("iload") == 2


def test_card_digest_that_differs_fails():
    with pytest.raises(RunError, match="ss_cold: the card differs"):
        runs.card_digests(CASES / "cards_differ", ["tt", "ss_cold"])


def test_card_digest_of_a_missing_corner_fails():
    with pytest.raises(RunError, match="no run at ff_hot"):
        runs.card_digests(CASES / "cards", ["tt", "ss_cold", "ff_hot"])
