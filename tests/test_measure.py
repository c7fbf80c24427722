# ---------------------------------------------------------------------------
# test_measure.py -- known answers for the waveform measurements
# ---------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from carlumo import measure
from carlumo.measure import MeasureError

CASES = Path(__file__).parent / "cases"
US = 1e-6


# ---------------------------------------------------------------------------
# wrdata files
# ---------------------------------------------------------------------------

def test_wrdata_transient_of_rc_ramp():
    # 1 kOhm, 1 nF driven by a 0 to 1 V ramp over 1 us: v(out) at 1 us is exp(-1)
    columns = measure.read_wrdata(CASES / "wrdata" / "rc_tran.dat")
    assert list(columns) == ["time", "v(out)", "i(v1)"]
    t = columns["time"]
    vout = columns["v(out)"]
    assert not np.iscomplexobj(vout)
    assert np.interp(1e-6, t, vout) == pytest.approx(math.exp(-1), abs=1e-3)
    assert columns["i(v1)"][-1] == pytest.approx(-(1 - vout[-1]) / 1e3, rel=1e-6)


def test_wrdata_ac_pairs_real_and_imaginary():
    columns = measure.read_wrdata(CASES / "wrdata" / "rc_ac.dat")
    assert list(columns) == ["frequency", "v(out)", "v(in)"]
    freq = columns["frequency"]
    expected = 1 / (1 + 2j * math.pi * freq * 1e-6)
    assert np.iscomplexobj(columns["v(out)"])
    assert np.allclose(columns["v(out)"], expected, atol=1e-6)
    assert measure.vector(columns, "v(in)", True)[0] == 1


def test_wrdata_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="cannot be read"):
        measure.read_wrdata(tmp_path / "absent.dat")


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (" time v(out)\n", "no data"),
    (" 0.0 1.0\n 1.0 2.0\n", "no header"),
    (" time v(out)\n 0.0 1.0\n 1.0\n", "fields"),
    (" time v(out)\n 0.0 1.0\n 1.0 Error\n", "not numeric"),
    (" time v(out)\n 0.0 1.0\n 1.0 nan\n", "nan"),
    (" time v(out)\n 1.0 1.0\n 0.5 2.0\n", "monotonic"),
    (" time v(a) v(b) v(a)\n 0.0 1.0 2.0 3.0\n", "twice"),
])
def test_wrdata_garbled(tmp_path, text, message):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        measure.read_wrdata(path)


def test_vector_missing_or_wrong_kind():
    columns = measure.read_wrdata(CASES / "wrdata" / "rc_ac.dat")
    with pytest.raises(MeasureError, match="missing"):
        measure.vector(columns, "v(vout)")
    with pytest.raises(MeasureError, match="not real"):
        measure.vector(columns, "v(out)")


# ---------------------------------------------------------------------------
# Levels and windows
# ---------------------------------------------------------------------------

def test_window_mean_of_ramp():
    t = np.array([0.0, 10.0])
    y = np.array([0.0, 10.0])
    assert measure.window_mean(t, y, 2.0, 6.0) == pytest.approx(4.0)


def test_window_mean_is_time_weighted():
    t = np.array([0.0, 1.0, 1.001, 10.0])
    y = np.array([1.0, 1.0, 3.0, 3.0])
    assert measure.window_mean(t, y, 0.0, 10.0) == pytest.approx(2.8, abs=1e-3)


def test_window_outside_run_fails():
    with pytest.raises(MeasureError):
        measure.window_mean([0.0, 1.0], [0.0, 1.0], -0.5, 1.0)


@pytest.mark.parametrize("dips", [(1.20, 1.25), (1.25, 1.20)])
def test_window_extremes_in_both_orders(dips):
    t = np.arange(7.0)
    y = np.array([1.3, dips[0], 1.3, 1.4, 1.3, dips[1], 1.3])
    assert measure.window_extremes(t, y, 0.0, 6.0) == (1.20, 1.4)


def test_window_extremes_interpolate_at_edges():
    assert measure.window_extremes([0.0, 2.0], [0.0, 2.0], 0.5, 1.5) == (0.5, 1.5)


def test_crossings_interpolated_with_direction():
    x = np.array([0.0, 1.0, 2.0, 3.0])
    y = np.array([0.0, 2.0, 0.0, 2.0])
    assert measure.crossings(x, y, 0.5) == [(0.25, 1), (1.75, -1), (2.25, 1)]
    assert measure.first_crossing(x, y, 0.5, "fall") == 1.75
    assert measure.first_crossing(x, y, 0.5, "rise", after=1.0) == 2.25
    with pytest.raises(MeasureError, match="no fall"):
        measure.first_crossing(x, y, 3.0, "fall")


def test_edge_span_of_load_step():
    t = np.array([0, 70, 71, 130, 131, 160]) * US
    load = np.array([50e-6, 50e-6, 5e-3, 5e-3, 50e-6, 50e-6])
    assert measure.edge_span(t, load, "rise") == (70 * US, 71 * US)
    assert measure.edge_span(t, load, "fall", after=71 * US) == (130 * US, 131 * US)


def test_plateau_end():
    t = np.array([0.0, 10.0, 60.0, 1060.0])
    assert measure.plateau_end(t, [0.0, 1.8, 1.8, 1.2]) == 60.0


def test_plateau_start():
    t = np.array([0.0, 10.0, 60.0, 61.0, 100.0, 101.0])
    assert measure.plateau_start(t, [0.0, 1.98, 1.98, 1.6, 1.6, 1.98]) == 10.0


# ---------------------------------------------------------------------------
# Settling
# ---------------------------------------------------------------------------

def first_order_step(start, tau, stop, target=1.3):
    t = np.linspace(0, stop, 20001)
    y = np.where(t < start, 0.0, target * (1 - np.exp(-(t - start) / tau)))
    return t, y


def test_settling_of_first_order_step():
    # 1% of a first-order step is reached tau ln(100) after the edge
    t, y = first_order_step(10 * US, 2 * US, 100 * US)
    settle = measure.settling_time(t, y, 1.3, 0.013, 10 * US)
    assert settle == pytest.approx(2 * US * math.log(100), rel=2e-3)


def test_settling_counts_from_the_given_edge():
    t, y = first_order_step(10 * US, 2 * US, 100 * US)
    early = measure.settling_time(t, y, 1.3, 0.013, 0.0)
    late = measure.settling_time(t, y, 1.3, 0.013, 10 * US)
    assert early - late == pytest.approx(10 * US, rel=1e-6)


def test_settling_band_scales_with_share():
    t, y = first_order_step(0.0, 1 * US, 50 * US)
    one = measure.settling_time(t, y, 1.3, 0.013, 0.0)
    two = measure.settling_time(t, y, 1.3, 0.026, 0.0)
    assert one - two == pytest.approx(1 * US * math.log(2), rel=5e-3)


@pytest.mark.parametrize("excursions", [(0.1, 0.02), (0.02, 0.1)])
def test_settling_takes_last_excursion_in_both_orders(excursions):
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0])
    y = np.array([1.0, 1.0 + excursions[0], 1.0, 1.0, 1.0 - excursions[1], 1.0, 1.0])
    # the last excursion leaves the 0.01 band between t = 4 and 5
    leave = 4.0 + (excursions[1] - 0.01) / excursions[1]
    assert measure.settling_time(t, y, 1.0, 0.01, 0.0) == pytest.approx(leave)


def test_settling_inside_band_is_zero():
    t = np.array([0.0, 1.0, 2.0])
    assert measure.settling_time(t, [1.0, 1.005, 1.0], 1.0, 0.01, 0.0) == 0.0


def test_settling_fails_when_run_ends_outside():
    t = np.array([0.0, 1.0, 2.0])
    with pytest.raises(MeasureError, match="not settled"):
        measure.settling_time(t, [0.0, 0.5, 0.9], 1.0, 0.01, 0.0)


def test_time_above_of_exponential_discharge():
    # 1.3 V falling with tau 2 us from 10 us passes 0.1 V at 10 us + tau ln 13
    t = np.linspace(0, 50 * US, 50001)
    y = np.where(t < 10 * US, 1.3, 1.3 * np.exp(-(t - 10 * US) / (2 * US)))
    assert measure.time_above(t, y, 0.1, 10 * US) == pytest.approx(2 * US * math.log(13),
                                                                   rel=1e-4)


@pytest.mark.parametrize("bumps", [(0.5, 0.2), (0.2, 0.5)])
def test_time_above_takes_last_excursion_in_both_orders(bumps):
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0])
    y = np.array([0.0, bumps[0], 0.0, 0.0, bumps[1], 0.0, 0.0])
    # the last bump passes 0.1 on its way down between t = 4 and 5
    leave = 4.0 + (bumps[1] - 0.1) / bumps[1]
    assert measure.time_above(t, y, 0.1, 0.5) == pytest.approx(leave - 0.5)


def test_time_above_ignores_what_lies_before_start():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    assert measure.time_above(t, [1.0, 1.0, 0.0, 0.0], 0.1, 2.0) == 0.0
    assert measure.time_above(t, [1.0, 1.0, 0.0, 0.0], 0.1, 0.0) == pytest.approx(1.9)


def test_time_above_fails_when_run_ends_above():
    t = np.array([0.0, 1.0, 2.0])
    with pytest.raises(MeasureError, match="ends at 0.5"):
        measure.time_above(t, [1.0, 0.5, 0.5], 0.1, 0.0)
    with pytest.raises(MeasureError, match="outside the run"):
        measure.time_above(t, [1.0, 0.0, 0.0], 0.1, 3.0)

@pytest.mark.parametrize("peaks, excursion", [((1.41, 1.37), 0.01), ((1.37, 1.41), 0.01),
                                               ((1.42, 1.405), 0.02), ((1.405, 1.42), 0.02)])
def test_excursion_past_rising_level(peaks, excursion):
    # only travel above 1.4 V counts, wherever the largest peak falls
    t = np.arange(6.0)
    y = np.array([1.3, 1.3, peaks[0], 1.39, peaks[1], 1.4])
    assert measure.excursion_past(t, y, 1.4, "rise", 0.5) == pytest.approx(excursion)


@pytest.mark.parametrize("dips", [(1.29, 1.26), (1.26, 1.29)])
def test_excursion_past_falling_level(dips):
    t = np.arange(7.0)
    y = np.array([1.4, 1.4, dips[0], 1.32, dips[1], 1.30, 1.30])
    assert measure.excursion_past(t, y, 1.3, "fall", 0.5) == pytest.approx(0.04)


def test_excursion_counts_from_first_crossing_after_start():
    # the peak at t = 1 comes before the start, the level is reached at t = 3.5
    t = np.arange(6.0)
    y = np.array([1.3, 1.5, 1.3, 1.3, 1.5, 1.45])
    assert measure.excursion_past(t, y, 1.4, "rise", 2.0) == pytest.approx(0.1)
    assert measure.excursion_past(t, [1.3, 1.3, 1.3, 1.3, 1.45, 1.42], 1.4, "rise",
                                  2.0) == pytest.approx(0.05)


def test_excursion_without_crossing_is_zero():
    t = np.arange(4.0)
    assert measure.excursion_past(t, [1.3, 1.35, 1.39, 1.395], 1.4, "rise", 0.0) == 0.0
    assert measure.excursion_past(t, [1.3, 1.35, 1.39, 1.395], 1.3, "fall", 0.0) == 0.0


def test_settled_final_of_settled_trace():
    t, y = first_order_step(0.0, 5 * US, 100 * US)
    final = measure.settled_final(t, y, 5 * US, 20 * US, 0.01, 1.261, 1.339)
    assert final == pytest.approx(1.3, abs=1e-6)


def test_settled_final_fails_on_flat_zero():
    t = np.linspace(0, 100 * US, 101)
    with pytest.raises(MeasureError, match="outside"):
        measure.settled_final(t, np.zeros(101), 5 * US, 20 * US, 0.01, 1.261, 1.339)


def test_settled_final_fails_on_creeping_trace():
    # ends inside the window, but still moves 2.7 mV over the last 20 us
    t = np.linspace(0, 100 * US, 1001)
    y = 1.3 - 0.05 * np.exp(-t / (40 * US))
    with pytest.raises(MeasureError, match="not settled at the end"):
        measure.settled_final(t, y, 5 * US, 20 * US, 0.01, 1.261, 1.339)


# ---------------------------------------------------------------------------
# Loop gain
# ---------------------------------------------------------------------------

def sweep(points_per_decade=40):
    freq = np.logspace(0, 9, 9 * points_per_decade + 1)
    return freq, 2j * np.pi * freq


def test_two_pole_phase_margin():
    # A0 / ((1 + s/p1)(1 + s/p2)): |T| = 1 solves a quadratic in w^2
    a0, p1, p2 = 1e4, 2 * math.pi * 100, 2 * math.pi * 1e6
    freq, s = sweep()
    gain = a0 / ((1 + s / p1) * (1 + s / p2))
    b = 1 / p1 ** 2 + 1 / p2 ** 2
    c = 1 - a0 ** 2
    w2 = (-b + math.sqrt(b * b - 4 * c / (p1 * p2) ** 2)) / (2 / (p1 * p2) ** 2)
    wc = math.sqrt(w2)
    margin = 180 - math.degrees(math.atan(wc / p1) + math.atan(wc / p2))

    phase = measure.loop_phase_deg(freq, gain)
    assert phase[0] == pytest.approx(-math.degrees(math.atan(1 / 100)), abs=1e-3)
    assert len(measure.unity_crossings(freq, gain)) == 1
    ugf, pm = measure.phase_margin(freq, gain)
    assert ugf == pytest.approx(wc / (2 * math.pi), rel=0.01)
    assert pm == pytest.approx(margin, abs=0.3)
    with pytest.raises(MeasureError, match="never reaches -180"):
        measure.loop_figures(freq, gain)


def cubic_loop(a0):
    # A0 / (1 + s/p)^3 with p at 100 kHz: phase -180 deg at sqrt(3) p, where |T| = A0 / 8
    freq, s = sweep()
    return freq, a0 / (1 + s / (2 * math.pi * 1e5)) ** 3


def test_three_pole_margins():
    freq, gain = cubic_loop(2)
    x = math.sqrt(2 ** (2 / 3) - 1)
    figures = measure.loop_figures(freq, gain)
    assert figures["dc_gain_db"] == pytest.approx(20 * math.log10(2), abs=1e-3)
    assert figures["ugf_hz"] == pytest.approx(x * 1e5, rel=0.01)
    assert figures["pm_deg"] == pytest.approx(180 - 3 * math.degrees(math.atan(x)), abs=0.3)
    assert figures["gm_db"] == pytest.approx(20 * math.log10(4), abs=0.1)
    assert figures["crossings"] == 1


def test_dominant_pole_loop_margins():
    a0, p1, p2, p3 = 1e3, 2 * math.pi * 1e3, 2 * math.pi * 2e6, 2 * math.pi * 20e6
    freq, s = sweep()
    gain = a0 / ((1 + s / p1) * (1 + s / p2) * (1 + s / p3))

    def magnitude(w):
        return a0 / math.sqrt((1 + (w / p1) ** 2) * (1 + (w / p2) ** 2) * (1 + (w / p3) ** 2))

    def phase(w):
        return -sum(math.degrees(math.atan(w / p)) for p in (p1, p2, p3))

    from scipy.optimize import brentq
    wc = brentq(lambda w: magnitude(w) - 1, p1, p3)
    w180 = brentq(lambda w: phase(w) + 180, p2, 100 * p3)
    figures = measure.loop_figures(freq, gain)
    assert figures["pm_deg"] == pytest.approx(180 + phase(wc), abs=0.3)
    assert figures["gm_db"] == pytest.approx(-20 * math.log10(magnitude(w180)), abs=0.1)
    assert figures["ugf_hz"] == pytest.approx(wc / (2 * math.pi), rel=0.01)
    assert figures["dc_gain_db"] == pytest.approx(60, abs=0.01)


def test_peaked_loop_has_no_phase_margin():
    # a resonance of Q = 10 at 5 MHz lifts |T| over unity again after the first crossing;
    # the first crossing alone would read a healthy margin on a loop with poles in the
    # right half plane
    a0, p1, w0 = 1e3, 2 * math.pi * 1e3, 2 * math.pi * 5e6
    freq, s = sweep(80)
    gain = a0 / (1 + s / p1) * w0 ** 2 / (s ** 2 + s * w0 / 10 + w0 ** 2)

    def response(w):
        s = 1j * w
        return a0 / (1 + s / p1) * w0 ** 2 / (s ** 2 + s * w0 / 10 + w0 ** 2)

    from scipy.optimize import brentq
    wc = brentq(lambda w: abs(response(w)) - 1, p1, 0.5 * w0)
    directions = [edge for _, edge in measure.unity_crossings(freq, gain)]
    assert directions == [-1, 1, -1]
    ugf, margin = measure.phase_margin(freq, gain)
    assert ugf == pytest.approx(wc / (2 * math.pi), rel=0.01)
    assert margin == pytest.approx(180 + math.degrees(np.angle(response(wc))), abs=0.3)
    assert measure.gain_margin(freq, gain) < 0
    with pytest.raises(MeasureError, match="3 unity-gain crossings"):
        measure.loop_figures(freq, gain)


def test_loop_with_negative_gain_margin_fails():
    # one unity crossing, but |T| = 2.5 where the phase is -180 deg
    freq, gain = cubic_loop(20)
    assert len(measure.unity_crossings(freq, gain)) == 1
    assert measure.gain_margin(freq, gain) == pytest.approx(-20 * math.log10(2.5), abs=0.1)
    with pytest.raises(MeasureError, match="gain margin -7.9"):
        measure.loop_figures(freq, gain)


def test_positive_feedback_fails():
    freq, s = sweep()
    gain = -1e3 / (1 + s / (2 * math.pi * 1e3)) ** 3
    with pytest.raises(MeasureError, match="not negative feedback"):
        measure.loop_figures(freq, gain)


def test_loop_below_unity_fails():
    freq, s = sweep()
    gain = 0.5 / (1 + s / (2 * math.pi * 1e3)) ** 3
    with pytest.raises(MeasureError, match="below unity"):
        measure.loop_figures(freq, gain)


# ---------------------------------------------------------------------------
# Loop gain from two injections
# ---------------------------------------------------------------------------

def injection_runs(y11, y12, y21, y22):
    """Both injection runs of a two-port seen from the break, solved from its admittances.

    Returns the forward and return voltages of the series run (1 V across the break) and
    the currents into the forward and return sides of the shunt run (1 A into the break).
    """
    # v1 - v2 = 1 and i1 + i2 = 0
    v2 = -(y11 + y21) / (y11 + y12 + y21 + y22)
    v1 = 1 + v2
    # v1 = v2 = v and i1 + i2 = 1
    v = 1 / (y11 + y12 + y21 + y22)
    return v1, v2, (y11 + y12) * v, (y21 + y22) * v


def loaded_loop(freq):
    # amplifier A = 1e4 / ((1 + s/p1)(1 + s/p2)) from the forward side to the return side,
    # which drives through 60 kOhm into a forward side of 1 MOhm || 0.5 pF
    s = 2j * math.pi * freq
    amplifier = 1e4 / ((1 + s / (2 * math.pi * 100)) * (1 + s / (2 * math.pi * 3e6)))
    source = 1 / 60e3
    load = 1 / 1e6 + s * 0.5e-12
    truth = amplifier * source / (source + load)
    return (load, 0 * s, amplifier * source, source), truth


def test_injected_loop_gain_of_loaded_loop():
    freq = np.logspace(0, 9, 91)
    admittances, truth = loaded_loop(freq)
    v1, v2, i1, i2 = injection_runs(*admittances)
    gain = measure.injected_loop_gain(v1, v2, i1, i2)
    assert np.allclose(gain, truth, rtol=1e-6, atol=0)
    assert np.degrees(np.angle(gain)) == pytest.approx(np.degrees(np.angle(truth)), abs=1e-6)

    # either injection alone is off by more than 5% somewhere in the sweep
    for single in (-v2 / v1, i2 / i1):
        assert np.max(np.abs(single / truth - 1)) > 0.05


def test_injected_loop_gain_catches_swapped_runs_and_signs():
    freq = np.logspace(0, 9, 91)
    admittances, truth = loaded_loop(freq)
    v1, v2, i1, i2 = injection_runs(*admittances)
    wrong = [
        measure.injected_loop_gain(i1, i2, v1, v2),
        measure.injected_loop_gain(v2, v1, i1, i2),
        measure.injected_loop_gain(v1, v2, i2, i1),
        measure.injected_loop_gain(v1, -v2, i1, i2),
        measure.injected_loop_gain(v1, v2, -i1, i2),
    ]
    for gain in wrong:
        assert np.max(np.abs(gain / truth - 1)) > 0.1


def test_injected_loop_gain_with_reverse_transmission():
    # a 20 fF bridge from the return side back into the forward side adds y12 and changes
    # y21; the combination is (y21 - y12) / (y11 + y22 + 2 y12) of the two-port
    freq = np.logspace(0, 9, 91)
    (y11, y12, y21, y22), _ = loaded_loop(freq)
    bridge = 2j * math.pi * freq * 20e-15
    y11, y12, y21, y22 = y11 + bridge, y12 - bridge, y21 - bridge, y22 + bridge
    gain = measure.injected_loop_gain(*injection_runs(y11, y12, y21, y22))
    assert np.allclose(gain, (y21 - y12) / (y11 + y22 + 2 * y12), rtol=1e-6, atol=0)


def test_injected_loop_gain_of_passive_network_is_zero():
    # reciprocal RC network with unequal sides: no loop gain, though each injection reads one
    freq = np.logspace(0, 9, 91)
    s = 2j * math.pi * freq
    bridge = 1 / 10e3 + s * 1e-12
    y11, y12, y21, y22 = 1 / 50e3 + bridge, -bridge, -bridge, s * 2e-12 + bridge
    v1, v2, i1, i2 = injection_runs(y11, y12, y21, y22)
    assert np.max(np.abs(-v2 / v1)) > 0.1
    gain = measure.injected_loop_gain(v1, v2, i1, i2)
    assert np.max(np.abs(gain)) < 1e-9


def test_injected_loop_gain_of_damaged_runs_fails():
    freq = np.logspace(0, 9, 91)
    admittances, _ = loaded_loop(freq)
    v1, v2, i1, i2 = injection_runs(*admittances)
    with pytest.raises(MeasureError, match="different lengths"):
        measure.injected_loop_gain(v1, v2, i1[:-1], i2[:-1])
    with pytest.raises(MeasureError, match="reads zero"):
        measure.injected_loop_gain(0 * v1, v2, i1, i2)


def known_loop(freq):
    # zeros at -63 kHz, -4 MHz and +6 MHz; poles at -24 Hz, -62 kHz, a pair of 1.4 MHz
    # with damping 0.7, and -30 MHz
    s = 2j * math.pi * freq
    w = [2 * math.pi * f for f in (63e3, 4e6, 6e6, 24, 62e3, 1.4e6, 30e6)]
    numerator = (1 + s / w[0]) * (1 + s / w[1]) * (1 - s / w[2])
    denominator = (1 + s / w[3]) * (1 + s / w[4]) * (1 + 1.4 * s / w[5] + (s / w[5]) ** 2) \
        * (1 + s / w[6])
    return 1e4 * numerator / denominator


def test_rational_fit_finds_known_zeros_and_poles():
    freq = np.logspace(0, 7, 281)
    zeros, poles, error = measure.rational_fit(freq, known_loop(freq), 3, 5)
    assert error < 1e-3
    assert measure.signed_roots(zeros) == pytest.approx([-63e3, -4e6, 6e6], rel=0.01)
    assert measure.signed_roots(poles) == pytest.approx([-24, -62e3, -1.4e6, -30e6], rel=0.01)


def test_signed_roots_sorts_by_size_in_both_orders():
    roots = np.array([3.0, -1.0 + 0j, -2 + 2j, -2 - 2j])
    expected = [-1.0, -math.hypot(2, 2), 3.0]
    assert measure.signed_roots(roots) == pytest.approx(expected)
    assert measure.signed_roots(roots[::-1]) == pytest.approx(expected)


def test_cancel_pairs_removes_only_coincident_roots():
    zeros = np.array([-1000.0, -63e3])
    poles = np.array([-62e3, -1000.2, -24.0])
    kept_zeros, kept_poles = measure.cancel_pairs(zeros, poles)
    assert list(kept_zeros) == [-63e3]
    assert sorted(kept_poles.real) == [-62e3, -24.0]


def test_rational_fit_too_few_points_fails():
    freq = np.logspace(0, 7, 10)
    with pytest.raises(MeasureError, match="too few"):
        measure.rational_fit(freq, known_loop(freq), 3, 5)


def test_rational_fit_falling_sweep_fails():
    freq = np.logspace(7, 0, 281)
    with pytest.raises(MeasureError, match="rising"):
        measure.rational_fit(freq, known_loop(freq), 3, 5)


def test_gain_db_at_interpolates_in_log_frequency():
    freq = np.array([1e3, 1e4, 1e5])
    ratio = np.array([1.0, 0.1, 0.01])
    assert measure.gain_db_at(freq, ratio, 10 ** 3.5) == pytest.approx(-10.0)
    with pytest.raises(MeasureError):
        measure.gain_db_at(freq, ratio, 1e6)


# ---------------------------------------------------------------------------
# Dropout
# ---------------------------------------------------------------------------

def dropout_sweep(knee, nominal=1.3):
    # VIN falls from 1.8 to 1.2 V, and VOUT is exactly 1% low at VIN = knee
    t = np.linspace(0, 1e-3, 6001)
    vin = 1.8 - 0.6 * t / 1e-3
    vout = nominal * (1 - 0.01 * np.exp((knee - vin) / 0.03))
    return t, vin, vout


@pytest.mark.parametrize("knee", [1.437, 1.49])
def test_dropout_of_known_curves(knee):
    t, vin, vout = dropout_sweep(knee)
    assert vout[0] == pytest.approx(1.3, abs=1e-5)
    value = measure.dropout(t, vin, vout, 1.3)
    assert value == pytest.approx(knee - 0.99 * 1.3, abs=1e-4)


def test_dropout_takes_first_crossing_from_above():
    t = np.arange(6.0)
    vin = np.array([1.8, 1.7, 1.6, 1.5, 1.4, 1.3])
    vout = np.array([1.30, 1.30, 1.28, 1.30, 1.20, 1.10])
    # falls through 1.287 between 1.7 and 1.6 V input, at 1.635 V
    assert measure.dropout(t, vin, vout, 1.3) == pytest.approx(1.635 - 1.287)


def test_dropout_ignores_a_start_below_the_level():
    t = np.arange(5.0)
    vin = np.array([1.8, 1.8, 1.6, 1.5, 1.4])
    vout = np.array([0.0, 1.30, 1.30, 1.28, 1.10])
    assert measure.dropout(t, vin, vout, 1.3, after=1.0) == pytest.approx(1.535 - 1.287)


def test_dropout_without_crossing_fails():
    t, vin, vout = dropout_sweep(1.0)
    with pytest.raises(MeasureError, match="no fall"):
        measure.dropout(t, vin, vout, 1.3)


# ---------------------------------------------------------------------------
# Noise
# ---------------------------------------------------------------------------

def test_integrated_white_noise():
    # 100 nV per root hertz from 10 Hz to 1 MHz
    freq = np.logspace(1, 6, 21)
    total = measure.integrated_noise(freq, np.full(freq.size, 100e-9))
    assert total == pytest.approx(100e-9 * math.sqrt(1e6 - 10), rel=1e-9)


def test_integrated_flicker_noise():
    # 1 uV per root hertz at 1 Hz falling as 1/f: the power is 1e-12 ln(f2/f1)
    freq = np.logspace(1, 6, 11)
    total = measure.integrated_noise(freq, 1e-6 / np.sqrt(freq))
    assert total == pytest.approx(1e-6 * math.sqrt(math.log(1e5)), rel=1e-9)


def test_integrated_noise_falling_as_f():
    # density 1e-4/f: the power is 1e-8 (1/f1 - 1/f2)
    freq = np.logspace(1, 3, 5)
    total = measure.integrated_noise(freq, 1e-4 / freq)
    assert total == pytest.approx(1e-4 * math.sqrt(1 / 10 - 1 / 1000), rel=1e-9)


@pytest.mark.parametrize("freq, density, message", [
    ([10.0, 10.0, 100.0], [1e-8, 1e-8, 1e-8], "rising"),
    ([10.0, 100.0], [1e-8, 0.0], "zero or negative"),
    ([10.0], [1e-8], "rising"),
])
def test_integrated_noise_of_damaged_sweep_fails(freq, density, message):
    with pytest.raises(MeasureError, match=message):
        measure.integrated_noise(freq, density)


def test_density_at_interpolates_in_log_log():
    # 1/f power between decades: sqrt(10) below at the geometric middle
    freq = np.array([1e2, 1e3])
    density = np.array([1e-6, 1e-6 / math.sqrt(10)])
    assert measure.density_at(freq, density, math.sqrt(1e5)) == pytest.approx(
        1e-6 / 10 ** 0.25, rel=1e-9)
    with pytest.raises(MeasureError, match="outside"):
        measure.density_at(freq, density, 1e4)


# ---- Drift of a mean ----

def test_drift_ignores_noise_about_a_steady_mean():
    # +-0.6 of alternating noise on 74: the extremes move 1.2, the means not at all
    t = np.linspace(0, 300e-6, 3001)
    y = 74.0 + 0.6 * np.where(np.arange(t.size) % 2, 1.0, -1.0)
    measure.check_drift(t, y, 20e-6, 5e-6, 0.1)
    with pytest.raises(MeasureError, match="moves"):
        measure.check_quiet(t, y, 20e-6, 0.1)


@pytest.mark.parametrize("slope", [1e4, -1e4])
def test_drift_of_a_ramp_fails_either_way(slope):
    # 1e4 per second moves the mean by 0.2 over 20 us
    t = np.linspace(0, 300e-6, 3001)
    with pytest.raises(MeasureError, match="its mean moves"):
        measure.check_drift(t, 74.0 + slope * t, 20e-6, 5e-6, 0.1)
    measure.check_drift(t, 74.0 + slope * t, 20e-6, 5e-6, 0.3)


def test_drift_of_a_short_run_fails():
    t = np.linspace(0, 10e-6, 101)
    with pytest.raises(MeasureError, match="shorter than"):
        measure.check_drift(t, np.ones_like(t), 20e-6, 5e-6, 0.1)


# ---------------------------------------------------------------------------
# Band, injected capacitance and plateaus
# ---------------------------------------------------------------------------

BAND_FREQ = np.array([1e4, 1e5, 1e6, 1e7, 1e8])


@pytest.mark.parametrize("values, lowest, at", [
    ([-9.0, 3.0, 5.0, 7.0, -9.0], 3.0, 1e5),
    ([-9.0, 7.0, 5.0, 3.0, -9.0], 3.0, 1e7),
])
def test_band_lowest_in_both_orders(values, lowest, at):
    # the -9 outside the band must not count
    assert measure.band_lowest(BAND_FREQ, values, 1e5, 1e7) == pytest.approx((lowest, at))


def test_band_lowest_of_a_sweep_short_of_the_band_fails():
    with pytest.raises(MeasureError, match="does not span"):
        measure.band_lowest(BAND_FREQ[:3], [1.0, 2.0, 3.0], 1e5, 1e7)


def first_order(freq, capacitance, corner):
    return 2j * math.pi * freq * capacitance / (1 + 1j * freq / corner)


def test_capacitance_of_a_first_order_injection():
    freq = 10 ** np.arange(4, 9.0001, 1 / 40)
    level, phase = measure.capacitance_at(freq, first_order(freq, 6.5e-12, 20e6), 1e6)
    assert level == pytest.approx(6.5e-12 / abs(1 + 1j / 20), rel=1e-4)
    assert phase == pytest.approx(-math.degrees(math.atan(1 / 20)), rel=1e-3)
    corner = measure.capacitance_corner(freq, first_order(freq, 6.5e-12, 20e6), 1e6)
    assert corner == pytest.approx(20.0499e6, rel=1e-3)


def test_capacitance_of_an_inverted_injection_is_half_a_turn_off():
    freq = 10 ** np.arange(4, 9.0001, 1 / 40)
    _, phase = measure.capacitance_at(freq, -first_order(freq, 6.5e-12, 20e6), 1e6)
    assert abs(phase) == pytest.approx(180 - math.degrees(math.atan(1 / 20)), rel=1e-3)


def test_capacitance_corner_of_a_pure_capacitor_fails():
    freq = 10 ** np.arange(4, 9.0001, 1 / 40)
    with pytest.raises(MeasureError, match="never falls"):
        measure.capacitance_corner(freq, 2j * math.pi * freq * 3e-12, 1e6)


def test_capacitance_outside_the_sweep_fails():
    freq = np.array([1e7, 1e8])
    with pytest.raises(MeasureError, match="outside the sweep"):
        measure.capacitance_at(freq, 2j * math.pi * freq * 3e-12, 1e6)


def test_plateaus_of_a_staircase():
    # flat 0 to 10 us, a 1 us edge, flat to 20 us, a 1 us edge, flat 3 us to the end
    t = np.arange(0, 24.0001, 0.25) * US
    y = np.interp(t, np.array([0, 10, 11, 20, 21, 24]) * US, [0, 0, 1, 1, 2, 2])
    spans = measure.plateaus(t, y, 2 * US, 1e3)
    assert np.array(spans) == pytest.approx(np.array([(0, 9.75), (11.25, 19.75), (21.25, 24)]) * US)
    assert len(measure.plateaus(t, y, 5 * US, 1e3)) == 2
