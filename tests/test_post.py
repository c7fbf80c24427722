# ---------------------------------------------------------------------------
# test_post.py -- bench figures from small waveform files
# ---------------------------------------------------------------------------

import cmath
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from carlumo import post

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def run(monkeypatch, capsys, bench, folder):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = post.main([bench])
    output = capsys.readouterr()
    figures = {}
    for line in output.out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return code, figures, output.err


def passes(monkeypatch, capsys, bench, case):
    code, figures, error = run(monkeypatch, capsys, bench, CASES / case)
    assert code == 0, error
    return figures


def fails(monkeypatch, capsys, bench, case, message):
    folder = case if isinstance(case, Path) else CASES / case
    code, figures, error = run(monkeypatch, capsys, bench, folder)
    assert code != 0
    assert figures == {}
    assert message in error


# ---------------------------------------------------------------------------
# Figures with known answers
# ---------------------------------------------------------------------------

def test_reg(monkeypatch, capsys):
    figures = passes(monkeypatch, capsys, "reg", "reg_ok")
    assert figures == pytest.approx({"vout": 1.301, "vg": 0.6})


def test_oppoint(monkeypatch, capsys):
    figures = passes(monkeypatch, capsys, "oppoint", "oppoint_ok")
    assert figures["pass_ua"] == pytest.approx(4995)
    assert figures["gmp_us"] == pytest.approx(51e3)
    assert figures["mf_ua"] == pytest.approx(5.0)
    assert figures["gmf_us"] == pytest.approx(210)
    assert figures["gm2_ua"] == pytest.approx(4.2)
    assert figures["gm2_us"] == pytest.approx(61)
    assert figures["pass_share"] == pytest.approx(0.999)
    assert figures["psr_vg_na"] == pytest.approx(-0.02)


def test_oppoint_dead_output_fails(monkeypatch, capsys):
    fails(monkeypatch, capsys, "oppoint", "oppoint_dead", "outside 1.261 to 1.339")


def test_startup(monkeypatch, capsys):
    # VOUT leaves the 13 mV band last at 35.667 us and peaks at 1.35 V; the unit copy
    # leaves 5 uA +- 50 nA last at 27.8125 us, and the ramp ends at 10 us
    figures = passes(monkeypatch, capsys, "startup", "startup_ok")
    assert figures["settle_us"] == pytest.approx(35.6667, abs=1e-3)
    assert figures["vout_min"] == pytest.approx(-0.02)
    assert figures["vout_peak"] == pytest.approx(1.35)
    assert figures["overshoot_pct"] == pytest.approx(0.05 / 1.3 * 100)
    assert figures["peak_pct"] == pytest.approx(0.05 / 1.3 * 100)
    assert figures["bias_settle_us"] == pytest.approx(27.8125 - 10, abs=1e-3)
    assert figures["bias_ua"] == pytest.approx(5.0)


def test_startup_peak_is_taken_above_the_target(monkeypatch, capsys, tmp_path):
    # the same run 10 mV higher: it settles at 1.31 V and peaks at 1.36 V, 4.6% above the
    # 1.3 V target of range A but only 3.8% above its own final value
    def raise_output(text):
        lines = text.splitlines()
        column = lines[0].split().index("v(vout)")
        rows = [line.split() for line in lines[1:]]
        for row in rows:
            row[column] = f"{float(row[column]) + 0.01:.8e}"
        return "\n".join([lines[0]] + ["  ".join(row) for row in rows]) + "\n"
    folder = copy_case(tmp_path, "startup_ok", "startup.dat", raise_output)
    code, figures, error = run(monkeypatch, capsys, "startup", folder)
    assert code == 0, error
    assert figures["peak_pct"] == pytest.approx(0.06 / 1.3 * 100, rel=1e-5)
    assert figures["overshoot_pct"] == pytest.approx(0.05 / 1.31 * 100, rel=1e-5)


def test_startup_without_bias_current_fails(monkeypatch, capsys):
    # VOUT regulates, but the unit copy carries 1 pA, as with its gate on a missing net
    fails(monkeypatch, capsys, "startup", "startup_nobias", "unit copy of the bias")


def test_startup_dead_prints_run(monkeypatch, capsys):
    # the ramp starts at 0 us and the run ends at 100 us with VOUT flat at zero
    code, figures, error = run(monkeypatch, capsys, "startup", CASES / "startup_dead")
    assert code == 0, error
    assert "never starts" in error
    assert figures == pytest.approx({"settle_us": 100.0, "vout_min": 0.0, "vout_peak": 0.0})


def test_startup_dead_short_run_fails(monkeypatch, capsys):
    # the same dead output, watched for only 40 us: too short a run to bound the row
    fails(monkeypatch, capsys, "startup", "startup_dead_short", "watches 40 us")


def test_startup_high_end_fails(monkeypatch, capsys):
    # VOUT ends flat at 1.40 V, above the window: a fault, not a late start
    fails(monkeypatch, capsys, "startup", "startup_high", "outside 1.261 to 1.339")


def test_startup_creeping_fails(monkeypatch, capsys):
    fails(monkeypatch, capsys, "startup", "startup_creep", "not settled at the end")


def copy_case(tmp_path, case, name, change):
    """A copy of one case folder with one of its files changed."""
    folder = tmp_path / case
    shutil.copytree(CASES / case, folder)
    (folder / name).write_text(change((folder / name).read_text()))
    return folder


def replace_row(time, row):
    """A change that puts a whole row in place of the one at a time, or adds it in order."""
    def change(text):
        lines = text.splitlines()
        rows = {float(line.split()[0]): line for line in lines[1:]}
        rows[time] = "  " + "  ".join(f"{value: .8e}" for value in (time, *row)) + " "
        return "\n".join([lines[0]] + [rows[key] for key in sorted(rows)]) + "\n"
    return change


def replace_rows(rows):
    """A change that puts several whole rows in place, keyed by their times."""
    def change(text):
        for time, row in rows.items():
            text = replace_row(time, row)(text)
        return text
    return change


def rewrite_rows(change):
    """A change that passes every row, as numbers, through a function of its columns."""
    def rewrite(text):
        lines = text.splitlines()
        rows = [change(*(float(field) for field in line.split())) for line in lines[1:]]
        body = ["  " + "  ".join(f"{value: .8e}" for value in row) + " " for row in rows]
        return "\n".join([lines[0]] + body) + "\n"
    return rewrite


def test_shutdown(monkeypatch, capsys):
    # the ramp ends at 10 us, VOUT peaks at 60 mV on it, and the input settles at 50 nA
    figures = passes(monkeypatch, capsys, "shutdown", "shutdown_ok")
    assert figures == pytest.approx({"iq_ua": 0.05, "vout_peak": 0.06, "vout_end": 0.001})


def test_shutdown_takes_peak_after_the_ramp(monkeypatch, capsys):
    # the same run with a larger bump at 100 us than on the ramp
    figures = passes(monkeypatch, capsys, "shutdown", "shutdown_late")
    assert figures["vout_peak"] == pytest.approx(0.08)


def test_shutdown_drift_below_a_nanoampere_is_quiet(monkeypatch, capsys, tmp_path):
    # 0.1 nA rising to 0.6 nA at 200 us moves 0.2 nA over the last 20 us, far more than
    # 0.1% of itself but less than 1 nA; the mean of the last 5 us is 0.575 nA
    def drift(text):
        return replace_row(200e-6, (0.001, 1.8, 6e-10))(text.replace("5.00000000e-08",
                                                                     "1.00000000e-10"))
    folder = copy_case(tmp_path, "shutdown_ok", "shutdown.dat", drift)
    figures = passes(monkeypatch, capsys, "shutdown", folder)
    assert figures["iq_ua"] == pytest.approx(5.75e-4)


def test_shutdown_creeping_current_fails(monkeypatch, capsys):
    # the input current still climbs 12 nA over the last 20 us
    fails(monkeypatch, capsys, "shutdown", "shutdown_creep", "not settled at the end")


def test_shutdown_short_hold_fails(monkeypatch, capsys):
    fails(monkeypatch, capsys, "shutdown", "shutdown_short", "watches 50 us")


def test_enable(monkeypatch, capsys):
    # EN rises at 20 us, VOUT peaks at 1.34 V and leaves 1.3 V +- 13 mV last at 29.5 us
    figures = passes(monkeypatch, capsys, "enable", "enable_ok")
    assert figures["settle_us"] == pytest.approx(9.5, abs=1e-3)
    assert figures["overshoot_pct"] == pytest.approx(0.04 / 1.3 * 100)
    assert figures["vout_peak"] == pytest.approx(1.34)
    assert figures["vout_final"] == pytest.approx(1.301)


def test_enable_at_range_b(monkeypatch, capsys, tmp_path):
    # the same waveform scaled by 14/13 is read against 1.4 V +- 14 mV
    def scale(text):
        lines = text.splitlines()
        rows = [line.split() for line in lines[1:]]
        scaled = [f"  {float(t): .8e}  {float(v) * 14 / 13: .8e}  {float(e): .8e} "
                  for t, v, e in rows]
        return "\n".join([lines[0]] + scaled) + "\n"
    folder = copy_case(tmp_path, "enable_ok", "enable.dat", scale)
    monkeypatch.setenv("SIGNOFF_RANGE", "1")
    figures = passes(monkeypatch, capsys, "enable", folder)
    assert figures["settle_us"] == pytest.approx(9.5, abs=1e-3)
    assert figures["overshoot_pct"] == pytest.approx(0.04 / 1.3 * 100)
    assert figures["vout_final"] == pytest.approx(1.301 * 14 / 13, rel=1e-5)


def test_enable_of_range_a_output_at_range_b_never_starts(monkeypatch, capsys):
    # 1.301 V lies below 1.358 V less 1%, so at range B the output has not come up
    monkeypatch.setenv("SIGNOFF_RANGE", "1")
    code, figures, error = run(monkeypatch, capsys, "enable", CASES / "enable_ok")
    assert code == 0, error
    assert "never starts" in error
    assert figures == pytest.approx({"settle_us": 80.0, "vout_peak": 1.34})


def test_enable_high_end_fails(monkeypatch, capsys, tmp_path):
    # VOUT ends flat at 1.40 V at range A, above the window: a fault, not a late start
    folder = copy_case(tmp_path, "enable_ok", "enable.dat",
                       lambda text: text.replace("1.30100000e+00", "1.40000000e+00"))
    fails(monkeypatch, capsys, "enable", folder, "outside 1.261 to 1.339")


def test_enable_takes_the_later_larger_peak(monkeypatch, capsys, tmp_path):
    # a second excursion to 1.36 V at 40 us, back at 1.301 V by 45 us: it leaves the band
    # last at 43.983 us
    change = replace_row(40e-6, (1.36, 1.0))
    folder = copy_case(tmp_path, "enable_ok", "enable.dat",
                       lambda text: replace_row(45e-6, (1.301, 1.0))(change(text)))
    figures = passes(monkeypatch, capsys, "enable", folder)
    assert figures["overshoot_pct"] == pytest.approx(0.06 / 1.3 * 100)
    assert figures["settle_us"] == pytest.approx(40 + 5 * 0.047 / 0.059 - 20, abs=1e-3)


def test_enable_from_a_live_output_fails(monkeypatch, capsys):
    fails(monkeypatch, capsys, "enable", "enable_early", "before EN rises")


def test_enable_dead_prints_run(monkeypatch, capsys):
    code, figures, error = run(monkeypatch, capsys, "enable", CASES / "enable_dead")
    assert code == 0, error
    assert "never starts" in error
    assert figures == pytest.approx({"settle_us": 80.0, "vout_peak": 0.001})


def test_enable_on_a_falling_edge_fails(monkeypatch, capsys, tmp_path):
    folder = tmp_path / "falling"
    folder.mkdir()
    shutil.copy(CASES / "disable_ok" / "disable.dat", folder / "enable.dat")
    fails(monkeypatch, capsys, "enable", folder, "no rise")


def test_disable(monkeypatch, capsys):
    # EN falls at 60 us, VOUT jumps to 1.75 V and passes 0.1 V for good at 62.667 us
    figures = passes(monkeypatch, capsys, "disable", "disable_ok")
    assert figures["discharge_us"] == pytest.approx(2 + 0.1 / 0.15, abs=1e-3)
    assert figures["vout_on"] == pytest.approx(1.3)
    assert figures["vout_peak"] == pytest.approx(1.75)


def test_disable_takes_the_last_excursion(monkeypatch, capsys, tmp_path):
    # a later, smaller bump to 0.15 V at 70 us passes 0.1 V last at 70.667 us
    change = replace_row(70e-6, (0.15, 0.0))
    folder = copy_case(tmp_path, "disable_ok", "disable.dat",
                       lambda text: replace_row(72e-6, (0.0, 0.0))(change(text)))
    figures = passes(monkeypatch, capsys, "disable", folder)
    assert figures["discharge_us"] == pytest.approx(10 + 2 / 3, abs=1e-3)
    assert figures["vout_peak"] == pytest.approx(1.75)


def test_disable_stuck_output_prints_run(monkeypatch, capsys):
    code, figures, error = run(monkeypatch, capsys, "disable", CASES / "disable_stuck")
    assert code == 0, error
    assert "never discharged" in error
    assert figures == pytest.approx({"discharge_us": 40.0, "vout_on": 1.3, "vout_peak": 1.75})


def test_disable_from_an_unregulated_output_fails(monkeypatch, capsys):
    fails(monkeypatch, capsys, "disable", "disable_unregulated", "outside 1.261 to 1.339")


def test_disable_on_a_rising_edge_fails(monkeypatch, capsys, tmp_path):
    folder = tmp_path / "rising"
    folder.mkdir()
    shutil.copy(CASES / "enable_ok" / "enable.dat", folder / "disable.dat")
    fails(monkeypatch, capsys, "disable", folder, "no fall")


def test_glitch(monkeypatch, capsys):
    # a 50 ns pulse at 30 us peaks at 1.33 V, and a 1 us pulse at 70 us at 1.34 V
    figures = passes(monkeypatch, capsys, "glitch", "glitch_ok")
    assert figures["peak_pct"] == pytest.approx(0.04 / 1.3 * 100)
    assert figures["vout_peak"] == pytest.approx(1.34)
    assert figures["worst_width_us"] == pytest.approx(1.0)
    assert figures["pulses"] == 2


def test_glitch_takes_the_larger_first_peak(monkeypatch, capsys, tmp_path):
    # the peaks swapped: 1.34 V after the 50 ns pulse, 1.33 V after the 1 us pulse
    folder = copy_case(tmp_path, "glitch_ok", "glitch.dat",
                       replace_rows({35e-6: (1.34, 1.0), 75e-6: (1.33, 1.0)}))
    figures = passes(monkeypatch, capsys, "glitch", folder)
    assert figures["peak_pct"] == pytest.approx(0.04 / 1.3 * 100)
    assert figures["worst_width_us"] == pytest.approx(0.05)


def test_glitch_at_range_b(monkeypatch, capsys, tmp_path):
    # every level raised by 0.1 V is read against 1.4 V: the 1.44 V peak is 2.86% above it
    folder = copy_case(tmp_path, "glitch_ok", "glitch.dat",
                       rewrite_rows(lambda t, vout, level: (t, vout + 0.1, level)))
    monkeypatch.setenv("SIGNOFF_RANGE", "1")
    figures = passes(monkeypatch, capsys, "glitch", folder)
    assert figures["peak_pct"] == pytest.approx(0.04 / 1.4 * 100, rel=1e-5)


def test_glitch_of_range_a_output_at_range_b_fails(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_RANGE", "1")
    fails(monkeypatch, capsys, "glitch", "glitch_ok", "outside 1.358 to 1.442")


def test_glitch_pulse_on_a_moving_output_fails(monkeypatch, capsys, tmp_path):
    # VOUT is still 20 mV high at 60 us, within 20 us of the second pulse
    folder = copy_case(tmp_path, "glitch_ok", "glitch.dat", replace_row(60e-6, (1.321, 1.0)))
    fails(monkeypatch, capsys, "glitch", folder, "before the pulse at 70 us: not settled")


def test_glitch_unsettled_end_fails(monkeypatch, capsys, tmp_path):
    # VOUT climbs to 1.33 V over the last 30 us of the run
    folder = copy_case(tmp_path, "glitch_ok", "glitch.dat", replace_row(110e-6, (1.33, 1.0)))
    fails(monkeypatch, capsys, "glitch", folder, "after the last pulse")


def test_glitch_dead_output_fails(monkeypatch, capsys, tmp_path):
    # an output that never comes up fails before the first pulse, not with a low peak
    folder = copy_case(tmp_path, "glitch_ok", "glitch.dat",
                       rewrite_rows(lambda t, vout, level: (t, 0.0, level)))
    fails(monkeypatch, capsys, "glitch", folder, "before the pulse at 30 us")


def test_glitch_without_a_pulse_fails(monkeypatch, capsys, tmp_path):
    folder = copy_case(tmp_path, "glitch_ok", "glitch.dat",
                       rewrite_rows(lambda t, vout, level: (t, vout, 1.0)))
    fails(monkeypatch, capsys, "glitch", folder, "never falls")


def test_glitch_pulse_left_low_fails(monkeypatch, capsys, tmp_path):
    # EN falls at 70 us and never returns
    folder = copy_case(tmp_path, "glitch_ok", "glitch.dat",
                       rewrite_rows(lambda t, vout, level: (t, vout,
                                                            0.0 if t > 70e-6 else level)))
    fails(monkeypatch, capsys, "glitch", folder, "does not return high")


def test_pins(monkeypatch, capsys):
    # EN draws 0.25 uA at VIN and 0.19 uA at 0.3 VIN, RANGE 0.20 and 0.30 uA
    figures = passes(monkeypatch, capsys, "pins", "pins_ok")
    assert figures == pytest.approx({"en_current_ua": 0.25, "range_current_ua": 0.30,
                                     "pin_current_ua": 0.30, "en_high_ua": 0.25, "en_low_ua": 0.19,
                                     "range_high_ua": 0.20, "range_low_ua": 0.30})


def test_pins_takes_the_larger_pin_either_way(monkeypatch, capsys, tmp_path):
    # the two pins' columns swapped, so that EN is the larger
    folder = copy_case(tmp_path, "pins_ok", "pins.dat",
                       rewrite_rows(lambda t, level, en, rng: (t, level, rng, en)))
    figures = passes(monkeypatch, capsys, "pins", folder)
    assert figures == pytest.approx({"en_current_ua": 0.30, "range_current_ua": 0.25,
                                     "pin_current_ua": 0.30, "en_high_ua": 0.20, "en_low_ua": 0.30,
                                     "range_high_ua": 0.25, "range_low_ua": 0.19})


def test_pins_current_out_of_a_pin_counts(monkeypatch, capsys, tmp_path):
    # 0.4 uA out of EN at 0.3 VIN is larger than any current into a pin
    folder = copy_case(tmp_path, "pins_ok", "pins.dat",
                       replace_rows({60.01e-6: (0.3, -0.4e-6, 0.3e-6),
                                     120e-6: (0.3, -0.4e-6, 0.3e-6)}))
    figures = passes(monkeypatch, capsys, "pins", folder)
    assert figures["en_current_ua"] == pytest.approx(0.4)
    assert figures["pin_current_ua"] == pytest.approx(0.4)


def test_pins_missing_level_fails(monkeypatch, capsys, tmp_path):
    # the second level is 0.5 VIN, so the pins never rest at 0.3 VIN
    folder = copy_case(tmp_path, "pins_ok", "pins.dat",
                       replace_rows({60.01e-6: (0.5, 0.19e-6, 0.3e-6),
                                     120e-6: (0.5, 0.19e-6, 0.3e-6)}))
    fails(monkeypatch, capsys, "pins", folder, "never rest at 0.3 VIN")


def test_pins_short_level_fails(monkeypatch, capsys, tmp_path):
    # the run ends 10 us after the pins fall to 0.3 VIN
    def cut(text):
        lines = text.splitlines()
        return "\n".join(lines[:-1] + ["  7.00100000e-05  3.00000000e-01  1.90000000e-07  "
                                        "3.00000000e-07 "]) + "\n"
    folder = copy_case(tmp_path, "pins_ok", "pins.dat", cut)
    fails(monkeypatch, capsys, "pins", folder, "for 10 us, less than 20 us")


def test_pins_creeping_current_fails(monkeypatch, capsys, tmp_path):
    # RANGE's current climbs from 0.3 to 0.4 uA over the last 10 us
    folder = copy_case(tmp_path, "pins_ok", "pins.dat",
                       replace_rows({110e-6: (0.3, 0.19e-6, 0.3e-6),
                                     120e-6: (0.3, 0.19e-6, 0.4e-6)}))
    fails(monkeypatch, capsys, "pins", folder, "range current at 0.3 VIN moves")


@pytest.mark.parametrize("bench", ["shutdown", "enable", "disable", "glitch", "pins"])
def test_power_down_garbled_row_fails(monkeypatch, capsys, tmp_path, bench):
    def cut(text):
        lines = text.splitlines(True)
        lines[3] = " ".join(lines[3].split()[:-1]) + "\n"
        return "".join(lines)
    folder = copy_case(tmp_path, f"{bench}_ok", f"{bench}.dat", cut)
    fails(monkeypatch, capsys, bench, folder, "line 4 has")


def test_loadstep(monkeypatch, capsys):
    # the step starts at 70 us, and VOUT leaves 1.295 V +- 12.95 mV last at 74.547 us; the
    # release starts at 130 us, peaks at 1.40 V over the 1.300 V it settles to, and VOUT
    # leaves 1.300 V +- 13 mV last at 132.74 us
    figures = passes(monkeypatch, capsys, "loadstep", "loadstep_ok")
    assert figures["undershoot_mv"] == pytest.approx(100.0)
    assert figures["settle_us"] == pytest.approx(4.5467, abs=1e-3)
    assert figures["rise_peak_mv"] == pytest.approx(15.0)
    assert figures["overshoot_mv"] == pytest.approx(100.0)
    assert figures["fall_settle_us"] == pytest.approx(2.74, abs=1e-3)
    assert figures["vout_final"] == pytest.approx(1.295)
    assert figures["vout_released"] == pytest.approx(1.300)


def test_loadstep_release_against_released_output(monkeypatch, capsys):
    # 1.302 V before the step, 1.290 V under 5 mA, a peak of 1.45 V on the release and
    # 1.300 V after it: the overshoot is 150 mV, not 148 (before the step) or 160 (under load)
    figures = passes(monkeypatch, capsys, "loadstep", "loadstep_release")
    assert figures["overshoot_mv"] == pytest.approx(150.0)
    assert figures["undershoot_mv"] == pytest.approx(82.0)
    assert figures["vout_released"] == pytest.approx(1.300)


def test_loadstep_final_out_of_window_fails(monkeypatch, capsys):
    fails(monkeypatch, capsys, "loadstep", "loadstep_low", "outside 1.261 to 1.339")


def test_loadstep_unsettled_release_fails(monkeypatch, capsys):
    # after the release VOUT ends at 1.33 V, 30 mV above the light-load output
    fails(monkeypatch, capsys, "loadstep", "loadstep_unsettled", "not settled")


@pytest.mark.parametrize("level, case, settle, excursion, final", [
    # range A to B at 60 us: VOUT reaches 1.4 V, peaks at 1.41 V, dips to 1.37 V and
    # leaves 1.4 V +- 14 mV last at 63.0667 us
    ("1", "rangestep_rise", 3.0667, 0.01 / 1.4 * 100, 1.40),
    # range B to A at 60 us: VOUT passes 1.3 V, dips to 1.29 V and later 1.26 V, rings to
    # 1.32 V and leaves 1.3 V +- 13 mV last at 66.7 us
    ("0", "rangestep_fall", 6.7, 0.04 / 1.3 * 100, 1.30),
])
def test_rangestep(monkeypatch, capsys, level, case, settle, excursion, final):
    monkeypatch.setenv("SIGNOFF_RANGE", level)
    figures = passes(monkeypatch, capsys, "rangestep", case)
    assert figures["settle_us"] == pytest.approx(settle, abs=1e-3)
    assert figures["excursion_pct"] == pytest.approx(excursion)
    assert figures["vout_final"] == pytest.approx(final)


@pytest.mark.parametrize("level, case, message", [
    ("0", "rangestep_rise", "no fall"),
    ("1", "rangestep_fall", "no rise"),
])
def test_rangestep_edge_against_row_range_fails(monkeypatch, capsys, level, case, message):
    monkeypatch.setenv("SIGNOFF_RANGE", level)
    fails(monkeypatch, capsys, "rangestep", case, message)


def test_rangestep_stuck_prints_window(monkeypatch, capsys):
    # VOUT stops at 1.33 V after the edge at 60 us, and the run ends at 120 us
    monkeypatch.setenv("SIGNOFF_RANGE", "1")
    code, figures, error = run(monkeypatch, capsys, "rangestep", CASES / "rangestep_stuck")
    assert code == 0, error
    assert "lower bound" in error
    assert figures == pytest.approx({"settle_us": 60.0, "vout_end": 1.33})


def test_rangestep_short_run_fails(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_RANGE", "1")
    fails(monkeypatch, capsys, "rangestep", "rangestep_short", "watches 30 us")


def test_rangestep_dead_before_edge_fails(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_RANGE", "1")
    fails(monkeypatch, capsys, "rangestep", "rangestep_dead", "outside 1.261 to 1.339")


@pytest.mark.parametrize("change, message", [
    (None, "rangestep.dat: cannot be read"),
    (lambda text: text.replace("1.41000000e+00", "1.41.0000e+00"), "line 6 is not numeric"),
    (lambda text: text.replace("v(sel)", "v(rng)"), "vector v(sel) missing"),
    (lambda text: "".join(text.splitlines(True)[:1]), "header but no data"),
])
def test_rangestep_damaged_run_fails(monkeypatch, capsys, tmp_path, change, message):
    monkeypatch.setenv("SIGNOFF_RANGE", "1")
    if change:
        text = (CASES / "rangestep_rise" / "rangestep.dat").read_text()
        (tmp_path / "rangestep.dat").write_text(change(text))
    fails(monkeypatch, capsys, "rangestep", tmp_path, message)


def test_rangestep_unknown_range_fails(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_RANGE", "2")
    fails(monkeypatch, capsys, "rangestep", "rangestep_rise", "neither 0")


def test_dropout(monkeypatch, capsys):
    # VOUT = VIN - 150 mV below the knee crosses 1.287 V at VIN = 1.437 V
    figures = passes(monkeypatch, capsys, "dropout", "dropout_ok")
    assert figures["dropout_mv"] == pytest.approx(150.0, abs=1e-3)
    assert figures["dropout_fast_mv"] == pytest.approx(150.5, abs=1e-3)
    assert figures["vout_nom"] == pytest.approx(1.3)


def test_dropout_without_crossing_fails(monkeypatch, capsys):
    fails(monkeypatch, capsys, "dropout", "dropout_none", "never falls")


def test_dropout_rate_dependent_fails(monkeypatch, capsys):
    fails(monkeypatch, capsys, "dropout", "dropout_rate", "not quasi-static")


def test_loop(monkeypatch, capsys):
    # T = 1000 / ((1 + s/p1)(1 + s/p2)(1 + s/p3)), poles at 1 kHz, 2 MHz and 20 MHz, behind
    # 100 kOhm on the divider side and 1 MOhm || 0.44 pF on the amplifier side; VG over VIN
    # is 1.2 with a pole at 10 kHz
    from scipy.optimize import brentq
    poles = [1e3, 2e6, 20e6]

    def magnitude(f):
        return 1000 / math.prod(math.hypot(1, f / p) for p in poles)

    def phase(f):
        return -sum(math.degrees(math.atan(f / p)) for p in poles)

    ugf = brentq(lambda f: magnitude(f) - 1, 1e3, 20e6)
    inversion = brentq(lambda f: phase(f) + 180, 2e6, 1e9)
    figures = passes(monkeypatch, capsys, "loop", "loop_ok")
    assert figures["pm_deg"] == pytest.approx(180 + phase(ugf), abs=1.0)
    assert figures["gm_db"] == pytest.approx(-20 * math.log10(magnitude(inversion)), abs=0.5)
    assert figures["ugf_hz"] == pytest.approx(ugf, rel=0.03)
    assert figures["crossings"] == 1
    assert figures["dc_gain_db"] == pytest.approx(60, abs=0.01)
    assert figures["pole1_hz"] == pytest.approx(-1e3, rel=0.01)
    assert figures["pole2_hz"] == pytest.approx(-2e6, rel=0.01)
    assert "pole3_hz" not in figures and "zero1_hz" not in figures
    assert figures["k_open"] == pytest.approx(1.2 / math.sqrt(2), rel=1e-3)


def test_loop_with_three_crossings_fails(monkeypatch, capsys):
    # Q = 10 at 5 MHz: the first crossing alone reads a phase margin near 89 deg
    fails(monkeypatch, capsys, "loop", "loop_peaked", "3 unity-gain crossings")


def test_loop_with_negative_gain_margin_fails(monkeypatch, capsys):
    # 20 / (1 + s/p)^3: one crossing, and |T| = 2.5 where the phase is -180 deg
    fails(monkeypatch, capsys, "loop", "loop_inverted", "gain margin -7.8")


def test_margins_of_a_held_loop(monkeypatch, capsys):
    # the three-pole loop of test_loop, from its crossings alone
    figures = passes(monkeypatch, capsys, "margins", "loop_ok")
    loop = passes(monkeypatch, capsys, "loop", "loop_ok")
    for name in ("pm_deg", "gm_db", "ugf_hz", "crossings"):
        assert figures[name] == pytest.approx(loop[name])
    assert figures["held"] == 1


def test_margins_of_a_loop_with_three_crossings(monkeypatch, capsys):
    figures = passes(monkeypatch, capsys, "margins", "loop_peaked")
    assert figures["crossings"] == 3
    assert figures["held"] == 0


def test_margins_of_an_unstable_loop(monkeypatch, capsys):
    # 20 / (1 + s/p)^3: |T| = 2.5 where the phase is -180 deg
    figures = passes(monkeypatch, capsys, "margins", "loop_inverted")
    assert figures["gm_db"] == pytest.approx(-20 * math.log10(2.5), abs=0.2)
    assert figures["pm_deg"] < 0
    assert figures["held"] == 0


def test_margins_dead_operating_point_fails(monkeypatch, capsys):
    fails(monkeypatch, capsys, "margins", "loop_dead", "not regulating")


def test_margins_missing_run_fails(monkeypatch, capsys, tmp_path):
    for path in (CASES / "loop_ok").iterdir():
        if path.name != "loop_iinj.dat":
            shutil.copy(path, tmp_path)
    fails(monkeypatch, capsys, "margins", tmp_path, "loop_iinj.dat: cannot be read")


def test_loop_dead_operating_point_fails(monkeypatch, capsys):
    fails(monkeypatch, capsys, "loop", "loop_dead", "not regulating")


@pytest.mark.parametrize("name, message", [
    ("loop_vinj.dat", "loop_vinj.dat: cannot be read"),
    ("loop_iinj.dat", "loop_iinj.dat: cannot be read"),
    ("loop_supply.dat", "loop_supply.dat: cannot be read"),
])
def test_loop_missing_run_fails(monkeypatch, capsys, tmp_path, name, message):
    for path in (CASES / "loop_ok").iterdir():
        if path.name != name:
            shutil.copy(path, tmp_path)
    fails(monkeypatch, capsys, "loop", tmp_path, message)


def test_loop_runs_of_different_sweeps_fail(monkeypatch, capsys, tmp_path):
    for path in (CASES / "loop_ok").iterdir():
        shutil.copy(path, tmp_path)
    current_run = tmp_path / "loop_iinj.dat"
    current_run.write_text("".join(current_run.read_text().splitlines(True)[:-1]))
    fails(monkeypatch, capsys, "loop", tmp_path, "different frequencies")


def test_loop_bench_on_known_loop(monkeypatch, capsys, tmp_path):
    # The loop bench itself, run by ngspice on a linear stand-in of the core: amplifier
    # gain 1000 with poles at 1 kHz and 2 MHz, 100 kOhm on the divider side, 1 MOhm || 2 pF
    # on the amplifier side (a third pole at 875 kHz and 0.909 at DC), and VG = 0.8 VIN
    # with the loop open.
    from scipy.optimize import brentq
    (tmp_path / "benches").mkdir()
    (tmp_path / "spice").mkdir()
    for name in ("loop.sp", "ldo_env.inc", "ldo_pins.inc"):
        shutil.copy(ROOT / "benches" / name, tmp_path / "benches")
    shutil.copy(CASES / "known_loop" / "carlumo_core.spice", tmp_path / "spice")
    result = subprocess.run(["ngspice", "-b", "benches/loop.sp"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr

    load_pole = 1.1 / (2 * math.pi * 100e3 * 2e-12)

    def response(f):
        s = 2j * math.pi * f
        return 909.0909 / ((1 + s / (2 * math.pi * 1e3)) * (1 + s / (2 * math.pi * 2e6))
                           * (1 + s / (2 * math.pi * load_pole)))

    ugf = brentq(lambda f: abs(response(f)) - 1, 1e3, 1e8)
    inversion = brentq(lambda f: response(f).imag, 1e6, 1e8)
    figures = passes(monkeypatch, capsys, "loop", tmp_path)
    assert figures["pm_deg"] == pytest.approx(180 + math.degrees(cmath.phase(response(ugf))),
                                              abs=0.1)
    assert figures["gm_db"] == pytest.approx(-20 * math.log10(abs(response(inversion))),
                                             abs=0.1)
    assert figures["ugf_hz"] == pytest.approx(ugf, rel=1e-3)
    assert figures["crossings"] == 1
    assert figures["pole2_hz"] == pytest.approx(-load_pole, rel=1e-3)
    assert figures["pole3_hz"] == pytest.approx(-2e6, rel=1e-3)
    assert figures["k_open"] == pytest.approx(0.8, rel=1e-6)


def test_psrr(monkeypatch, capsys):
    # VOUT over VIN is 0.01 at 10 kHz, 0.1 at 100 kHz, 0.5 at 1 MHz, 1.2 at 3 MHz and 0.1 at
    # 10 MHz, so the band's worst is the gain at 3 MHz
    figures = passes(monkeypatch, capsys, "psrr", "psrr_ok")
    assert figures["psrr_10k_db"] == pytest.approx(40.0)
    assert figures["psrr_100k_db"] == pytest.approx(20.0)
    assert figures["psrr_1m_db"] == pytest.approx(-20 * math.log10(0.5), rel=1e-5)
    assert figures["psrr_band_db"] == pytest.approx(-20 * math.log10(1.2), rel=1e-5)
    assert figures["psrr_band_hz"] == pytest.approx(3e6)
    assert "k_10k" not in figures


def test_psrr_sweep_short_of_the_band_fails(monkeypatch, capsys, tmp_path):
    for path in (CASES / "psrr_ok").iterdir():
        shutil.copy(path, tmp_path)
    data = tmp_path / "psrr_ac.dat"
    data.write_text("".join(data.read_text().splitlines(True)[:-1]))
    fails(monkeypatch, capsys, "psrr", tmp_path, "does not span")


def test_psrr_dead_operating_point_fails(monkeypatch, capsys):
    fails(monkeypatch, capsys, "psrr", "psrr_dead", "not regulating")


def test_iq(monkeypatch, capsys):
    figures = passes(monkeypatch, capsys, "iq", "iq_ok")
    assert figures["iq_ua"] == pytest.approx(80.0)


def test_iq_dead_output_fails(monkeypatch, capsys):
    fails(monkeypatch, capsys, "iq", "iq_dead", "outside 1.261 to 1.339")


def test_biasstart(monkeypatch, capsys):
    # 10 uA forced on; the ramp run leaves 10 uA +- 0.1 uA last at 28 us, the ramp ends at 10 us
    figures = passes(monkeypatch, capsys, "biasstart", "biasstart_ok")
    assert figures["settle_us"] == pytest.approx(18.0, abs=1e-3)
    assert figures["i_on_ua"] == pytest.approx(10.0)
    assert figures["i_final_ua"] == pytest.approx(10.0)


def test_biasstart_dead_prints_window(monkeypatch, capsys):
    # the ramp ends at 10 us and the run at 200 us; the core stays at 1 nA of 10 uA
    code, figures, error = run(monkeypatch, capsys, "biasstart", CASES / "biasstart_dead")
    assert code == 0, error
    assert "never starts" in error
    assert figures["settle_us"] == pytest.approx(190.0)
    assert figures["i_final_ua"] == pytest.approx(0.001, rel=0.1)


def test_biasstart_short_window_fails(monkeypatch, capsys):
    # the ramp ends at 150 us and the run at 200 us: too short a watch to judge
    fails(monkeypatch, capsys, "biasstart", "biasstart_short", "watches 50 us")


def test_budget(monkeypatch, capsys):
    # VFB sits 0.8 mV above VREF at 50 uA, and VOUT falls from 1.304 V to 1.2995 V at 5 mA
    figures = passes(monkeypatch, capsys, "budget", "budget_ok")
    assert figures["offset_mv"] == pytest.approx(0.8e-3 * 13 / 5 * 1e3)
    assert figures["ratio_mv"] == pytest.approx(0.5 * (1.304 / 0.5008 - 13 / 5) * 1e3, rel=1e-5)
    assert figures["load_mv"] == pytest.approx(4.5)
    assert figures["vout_50u"] == pytest.approx(1.304)
    assert figures["vout_5m"] == pytest.approx(1.2995)
    assert figures["v1_50u"] == pytest.approx(0.7)


def test_budget_dead_output_fails(monkeypatch, capsys):
    fails(monkeypatch, capsys, "budget", "budget_dead", "outside 1.261 to 1.339")


def test_budget_ea(monkeypatch, capsys):
    # the servo holds VFB 1 mV below VREF
    figures = passes(monkeypatch, capsys, "budget_ea", "budget_ea_ok")
    assert figures == pytest.approx({"offset_mv": -2.6, "v1": 0.7, "vg": 0.75})


def test_budget_ea_open_servo_fails(monkeypatch, capsys):
    fails(monkeypatch, capsys, "budget_ea", "budget_ea_open", "servo leaves VG")


def test_budget_div(monkeypatch, capsys):
    figures = passes(monkeypatch, capsys, "budget_div", "budget_div_ok")
    assert figures["ratio_mv"] == pytest.approx(0.5 * (1.3 / 0.4995 - 13 / 5) * 1e3)
    assert figures["ratio_mv"] == pytest.approx(1.3013, abs=1e-4)
    assert figures["vfb"] == pytest.approx(0.4995)


def test_budget_div_off_output_fails(monkeypatch, capsys):
    fails(monkeypatch, capsys, "budget_div", "budget_div_low", "outside 1.261 to 1.339")


def test_budget_div_range_b(monkeypatch, capsys):
    # the range B tap at 1.4 V, 0.4 mV above its 5/14 share of VOUT
    monkeypatch.setenv("SIGNOFF_RANGE", "1")
    figures = passes(monkeypatch, capsys, "budget_div", "budget_div_b")
    assert figures["ratio_mv"] == pytest.approx(0.5 * (1.4 / 0.5004 - 14 / 5) * 1e3, rel=1e-5)
    assert figures["ratio_mv"] == pytest.approx(-1.1191, abs=1e-4)


def test_budget_div_range_a_output_at_range_b_fails(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_RANGE", "1")
    fails(monkeypatch, capsys, "budget_div", "budget_div_ok", "outside 1.358 to 1.442")

def test_curves(monkeypatch, capsys):
    # Line step: VOUT 1.300 V before the fall at 60 us, down to 1.150 V, over to 1.320 V and
    # back to 1.299 V, leaving 1.299 V +- 12.99 mV last at 63.763 us; 1.299 V before the rise
    # at 100 us, up to 1.339 V, down to 1.280 V and back to 1.3005 V, leaving its band last
    # at 102.048 us. Power-up: peaks of 1.50 V over 1.300 V and 1.45 V over 1.302 V, each
    # settling on the way down. Dropout curve: VOUT 1.30041 V at a 1.8 V source, 0.5 mV/V,
    # 100 mV of headroom below the knee. Noise: 100 nV per root hertz with its 1/f corner at
    # 10 kHz, 10% of the power from the divider, 1% from the bias resistor, 2% from RB and
    # 4% from the reference resistor of the bench.
    power = 1e-14 * ((1e6 - 10) + 1e4 * math.log(1e5))
    figures = passes(monkeypatch, capsys, "curves", "curves_ok")
    assert figures == pytest.approx({
        "line_fall_dip_mv": 150.0,
        "line_fall_peak_mv": 20.0,
        "line_fall_recover_us": 3.7629,
        "line_fall_dip_pct": 150 / 13,
        "line_rise_dip_mv": 19.0,
        "line_rise_peak_mv": 40.0,
        "line_rise_recover_us": 2.0484,
        "line_deviation_pct": 150 / 13,
        "noload_10p_peak_v": 1.50,
        "noload_10p_peak_pct": 0.2 / 1.3 * 100,
        "noload_10p_settle_us": 28.7,
        "noload_100p_peak_v": 1.45,
        "noload_100p_peak_pct": 0.148 / 1.302 * 100,
        "noload_100p_settle_us": 30.2405,
        "sweep_dropout_mv": 100.0,
        "sweep_vout_nom": 1.30041,
        "line_reg_mv_v": 0.5,
        "noise_uv": math.sqrt(power) * 1e6,
        "noise_ldo_uv": math.sqrt(0.96 * power) * 1e6,
        "noise_1k_nv": math.sqrt(11e-14) * 1e9,
        "noise_100k_nv": math.sqrt(1.1e-14) * 1e9,
        "poly_share_pct": 13.0,
        "divider_share_pct": 10.0,
        "bias_share_pct": 1.0,
    }, rel=1e-4)


def curves_copy(tmp_path, name, change):
    for path in (CASES / "curves_ok").iterdir():
        shutil.copy(path, tmp_path)
    path = tmp_path / name
    path.write_text(change(path.read_text()))
    return tmp_path


def test_curves_quiet_bias_resistor_fails(monkeypatch, capsys, tmp_path):
    # the bias resistor's power moved to the transistor, so the devices still add up
    def silence(text):
        lines = dict(line.split(" = ") for line in text.splitlines())
        bias = "onoise_total_r.xdut.xcore.x9.x0.rbody"
        transistor = "onoise_total.m.xdut.xcore.x1.msky130_fd_pr__nfet_01v8"
        lines[transistor] = f"{math.hypot(float(lines[transistor]), float(lines[bias])):.10e}"
        lines[bias] = "0.0"
        return "\n".join(f"{name} = {value}" for name, value in lines.items()) + "\n"
    folder = curves_copy(tmp_path, "curves_noise_total.txt", silence)
    fails(monkeypatch, capsys, "curves", folder, "poly resistors of the bias make no noise")


@pytest.mark.parametrize("name, change, message", [
    ("curves_noise_total.txt",
     lambda text: "".join(line for line in text.splitlines(True) if ".x1." not in line),
     "add up"),
    ("curves_noise_total.txt", lambda text: text + "Error: no such vector\n", "is not \"name"),
    ("curves_noise.dat", lambda text: "".join(text.splitlines(True)[:-1]), "not 10 to 1e+06"),
    ("curves_noise.dat", lambda text: text.replace("e-07 ", "e-06 "), "integrates to"),
    ("curves_noise_op.dat", lambda text: text.replace("1.30000000e+00", "2.0e-02"),
     "not regulating"),
    ("cells.spice", lambda text: text.replace("res_high_po", "res_generic"), "no sky130"),
    ("curves_powerup_10p.dat", lambda text: text.replace("1.30000000e+00", "1.35000000e+00"),
     "outside 1.261 to 1.339"),
    ("curves_line.dat", lambda text: "1.30300000e+00".join(text.rsplit("1.30050000e+00", 1)),
     "not settled"),
    ("curves_dropout.dat", lambda text: text.replace("1.09500000e+00", "1.29500000e+00"),
     "never falls"),
])
def test_curves_damaged_run_fails(monkeypatch, capsys, tmp_path, name, change, message):
    folder = curves_copy(tmp_path, name, change)
    assert (folder / name).read_text() != (CASES / "curves_ok" / name).read_text()
    fails(monkeypatch, capsys, "curves", folder, message)


def test_curves_missing_netlist_fails(monkeypatch, capsys, tmp_path):
    folder = curves_copy(tmp_path, "cells.spice", lambda text: text)
    (folder / "cells.spice").unlink()
    fails(monkeypatch, capsys, "curves", folder, "cells.spice: cannot be read")


# ---------------------------------------------------------------------------
# Damaged or missing inputs
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("bench", sorted(post.BENCHES))
def test_missing_files_fail(monkeypatch, capsys, tmp_path, bench):
    fails(monkeypatch, capsys, bench, tmp_path, "cannot be read")


def test_garbled_file_fails(monkeypatch, capsys):
    fails(monkeypatch, capsys, "reg", "garbled", "line 3 has 4 fields")


def test_empty_file_fails(monkeypatch, capsys):
    fails(monkeypatch, capsys, "startup", "empty", "empty")


def test_missing_run_folder_fails(monkeypatch, capsys, tmp_path):
    fails(monkeypatch, capsys, "reg", tmp_path / "absent", "does not exist")


def test_command_line(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(CASES / "iq_ok"))
    result = subprocess.run([sys.executable, "-m", "carlumo.post", "iq"], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "iq_ua = 80\n"

    environment["SIGNOFF_DIR"] = str(tmp_path)
    result = subprocess.run([sys.executable, "-m", "carlumo.post", "iq"], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "iq.dat" in result.stderr


# ---------------------------------------------------------------------------
# Ripple injector, line step and noise
# ---------------------------------------------------------------------------

def test_psr_block(monkeypatch, capsys):
    # 6.5 pF behind a first-order corner at 20 MHz: 6.4919 pF and -2.862 deg at 1 MHz, and
    # 3 dB below that at 20.05 MHz; 3 pF into VF
    figures = passes(monkeypatch, capsys, "psr_block", "psr_block_ok")
    assert figures["ceff_pf"] == pytest.approx(6.5 / abs(1 + 1j / 20), rel=1e-4)
    assert figures["corner_mhz"] == pytest.approx(20.0499, rel=1e-3)
    assert figures["phase_1m_deg"] == pytest.approx(-math.degrees(math.atan(1 / 20)), rel=1e-3)
    assert figures["cvf_pf"] == pytest.approx(3.0, rel=1e-4)
    assert figures["output_drop_v"] == pytest.approx(0.35)


def test_psr_block_with_its_output_off_fails(monkeypatch, capsys):
    fails(monkeypatch, capsys, "psr_block", "psr_block_dead", "output device is off")


def test_psr_block_in_the_wrong_sense_fails(monkeypatch, capsys, tmp_path):
    for path in (CASES / "psr_block_ok").iterdir():
        shutil.copy(path, tmp_path)
    run_file = tmp_path / "psr_block_ac.dat"
    lines = run_file.read_text().splitlines()
    flipped = [lines[0]]
    for line in lines[1:]:
        values = [float(value) for value in line.split()]
        values[1:3] = [-values[1], -values[2]]
        flipped.append(" " + "".join(f"{value: .8e} " for value in values))
    run_file.write_text("\n".join(flipped) + "\n")
    fails(monkeypatch, capsys, "psr_block", tmp_path, "wrong sense")


def test_psr_block_garbled_run_fails(monkeypatch, capsys, tmp_path):
    for path in (CASES / "psr_block_ok").iterdir():
        shutil.copy(path, tmp_path)
    run_file = tmp_path / "psr_block_ac.dat"
    run_file.write_text(run_file.read_text().replace("e-0", "x-0", 1))
    fails(monkeypatch, capsys, "psr_block", tmp_path, "not numeric")


@pytest.mark.parametrize("case, ratio, level, largest", [
    # 0.3 uA into VG at the first level against 1 uA of sink
    ("psr_balance_ok", 0.3, 0.05, 300),
    # 0.8 uA out of VG at the last level against 2 uA of sink
    ("psr_balance_top", 0.4, 1.5, 800),
])
def test_psr_balance(monkeypatch, capsys, case, ratio, level, largest):
    figures = passes(monkeypatch, capsys, "psr_balance", case)
    assert figures["ratio"] == pytest.approx(ratio, rel=1e-4)
    assert figures["ratio_vg"] == pytest.approx(level, rel=1e-4)
    assert figures["net_na"] == pytest.approx(largest, rel=1e-4)
    assert figures["sink_min_ua"] == pytest.approx(1.0, rel=1e-4)


@pytest.mark.parametrize("change, message", [
    # the run ends before the last level is reached
    (lambda lines: lines[:1 + int(310e-6 / 0.25e-6)], "not 16"),
    # no current in the sink copy: the bias never ran
    (lambda lines: [lines[0]] + [line[:-16] + f"{0: .8e} " for line in lines[1:]], "sink copy"),
])
def test_psr_balance_damaged_run_fails(monkeypatch, capsys, tmp_path, change, message):
    run_file = tmp_path / "psr_balance.dat"
    lines = (CASES / "psr_balance_ok" / "psr_balance.dat").read_text().splitlines()
    run_file.write_text("\n".join(change(lines)) + "\n")
    fails(monkeypatch, capsys, "psr_balance", tmp_path, message)


def test_psr_balance_missing_run_fails(monkeypatch, capsys, tmp_path):
    fails(monkeypatch, capsys, "psr_balance", tmp_path, "cannot be read")


def test_linestep(monkeypatch, capsys):
    # the curves case's line step: 1.150 V at its lowest against 1.3 V, its highest 1.339 V
    figures = passes(monkeypatch, capsys, "linestep", "linestep_ok")
    assert figures["line_deviation_pct"] == pytest.approx(150 / 13, rel=1e-4)
    assert figures["line_fall_dip_mv"] == pytest.approx(150.0, rel=1e-4)
    assert figures["line_rise_peak_mv"] == pytest.approx(40.0, rel=1e-4)


def test_linestep_takes_the_larger_side(monkeypatch, capsys, tmp_path):
    # the peak after the rise moved to 1.5 V outlasts the 150 mV dip
    text = (CASES / "linestep_ok" / "linestep.dat").read_text()
    (tmp_path / "linestep.dat").write_text(text.replace("1.33900000e+00", "1.50000000e+00"))
    figures = passes(monkeypatch, capsys, "linestep", tmp_path)
    assert figures["line_deviation_pct"] == pytest.approx(200 / 13, rel=1e-4)


def test_linestep_of_range_a_output_at_range_b_fails(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_RANGE", "1")
    fails(monkeypatch, capsys, "linestep", "linestep_ok", "outside 1.358 to 1.442")


def test_noise(monkeypatch, capsys):
    # the curves case's noise run under the bench's own names
    power = 1e-14 * ((1e6 - 10) + 1e4 * math.log(1e5))
    figures = passes(monkeypatch, capsys, "noise", "noise_ok")
    assert figures["noise_uv"] == pytest.approx(math.sqrt(power) * 1e6, rel=1e-4)
    assert figures["divider_share_pct"] == pytest.approx(10.0, rel=1e-4)


def test_noise_missing_totals_fails(monkeypatch, capsys, tmp_path):
    for path in (CASES / "noise_ok").iterdir():
        if path.name != "noise_total.txt":
            shutil.copy(path, tmp_path)
    fails(monkeypatch, capsys, "noise", tmp_path, "cannot be read")
