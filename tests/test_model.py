# ---------------------------------------------------------------------------
# test_model.py -- model card fits and model figures
# ---------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from carlumo import model
from carlumo.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
UT = 0.02585


# ---------------------------------------------------------------------------
# Values and laws
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("text, value", [("50u", 50e-6), ("1.5m", 1.5e-3), ("100p", 1e-10),
                                         ("2meg", 2e6), ("0.5", 0.5)])
def test_spice_number(text, value):
    assert model.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "5x", "m5"])
def test_spice_number_garbled(text):
    with pytest.raises(MeasureError):
        model.spice_number(text)


def test_mos_law_reverses_with_the_drain():
    params = (1e-3, 0.5, 1.3, 0.05, 0.5, 2.0)
    forward = model.mos_law(params, 1.2, 0.6, UT)
    reverse = model.mos_law(params, 1.2 - 0.6, -0.6, UT)
    assert forward > 0
    assert reverse < 0


def test_mos_fit_gives_the_small_signal_back():
    truth = (2e-3, 0.55, 1.4, 0.06, 0.8, 0.3)
    vgs, vds = np.meshgrid(np.arange(0.3, 1.6, 0.05), np.arange(0.05, 0.8, 0.05))
    current = model.mos_law(truth, vgs.ravel(), vds.ravel(), UT)
    params, error = model.fit_mos(vgs.ravel(), vds.ravel(), current, UT)
    assert error < 1e-3

    for point in [(0.7, 0.3), (1.2, 0.5)]:
        step = 1e-4
        for axis in range(2):
            shift = np.array(point) + step * np.eye(2)[axis]
            slope = lambda p: (model.mos_law(p, *shift, UT) - model.mos_law(p, *point, UT)) / step
            assert slope(params) == pytest.approx(slope(truth), rel=0.02)


@pytest.mark.parametrize("sig", [0.05, -0.05])
@pytest.mark.parametrize("slope", [2e-7, 1.2e-6])
def test_drain_modulation_keeps_the_current_and_sets_the_slope(sig, slope):
    fitted = (3e-6, 0.55, 1.4, sig, 0.5, 0.4)
    vgs, vds, step = 0.65, 1.05, 1e-4
    params = model.drain_modulation(fitted, vgs, vds, slope, UT)
    assert model.mos_law(params, vgs, vds, UT) == pytest.approx(
        model.mos_law(fitted, vgs, vds, UT), rel=1e-9)
    measured = (model.mos_law(params, vgs, vds + step, UT)
                - model.mos_law(params, vgs, vds - step, UT)) / (2 * step)
    assert measured == pytest.approx(slope, rel=0.01)
    assert params[3] == 0


@pytest.mark.parametrize("slope", [-1e-7, 0.0, 5e-5])
def test_drain_modulation_refuses_a_falling_or_unreachable_slope(slope):
    with pytest.raises(MeasureError):
        model.drain_modulation((3e-6, 0.55, 1.4, 0.0, 0.5, 0.4), 0.65, 1.05, slope, UT)


def pass_sweep(params):
    vsg, vsd = np.meshgrid(np.arange(0.2, 1.6, 0.02), np.arange(0.02, 0.9, 0.02), indexing="ij")
    return vsg.ravel(), vsd.ravel(), model.mos_law(params, vsg.ravel(), vsd.ravel(), UT)


def test_pass_fit_holds_the_band():
    truth = (7e-4, 0.58, 1.9, 0.1, 1.2, 0.9)
    vsg, vsd, current = pass_sweep(truth)
    params, band, sweep = model.fit_pass(vsg, vsd, current, UT, (0.2, 0.3))
    assert band < 0.02
    assert sweep < 0.02
    step = 1e-4
    for point in [(0.8, 0.25), (1.0, 0.3)]:
        for axis in np.eye(2) * step:
            slope = lambda p: (model.mos_law(p, *(np.array(point) + axis), UT)
                               - model.mos_law(p, *(np.array(point) - axis), UT)) / (2 * step)
            assert slope(params) == pytest.approx(slope(truth), rel=0.02)


def test_pass_fit_refuses_a_device_it_cannot_follow():
    vsg, vsd, current = pass_sweep((7e-4, 0.58, 1.9, 0.1, 1.2, 0.9))
    current = current * (1 + 3 * np.sin(vsd * 40) ** 2)
    with pytest.raises(MeasureError):
        model.fit_pass(vsg, vsd, current, UT, (0.2, 0.3))


def test_pass_fit_needs_a_whole_grid():
    vsg, vsd, current = pass_sweep((7e-4, 0.58, 1.9, 0.1, 1.2, 0.9))
    with pytest.raises(MeasureError):
        model.fit_pass(vsg[1:], vsd[1:], current[1:], UT, (0.2, 0.3))


@pytest.mark.parametrize("lam", [0.04, 0.3])
def test_tanh_at_takes_the_current_and_slope(lam):
    truth, v, step = (3.5e-6, 0.15, lam), 1.2, 1e-4
    current = model.tanh_law(truth, v)
    slope = (model.tanh_law(truth, v + step) - model.tanh_law(truth, v - step)) / (2 * step)
    params = model.tanh_at((2e-6, 0.15, 0.2), v, current, slope)
    assert params == pytest.approx(truth, rel=1e-6)


@pytest.mark.parametrize("current, slope", [(3e-6, 3e-6), (0.0, 1e-7), (-3e-6, 1e-7)])
def test_tanh_at_refuses_a_slope_beyond_the_law(current, slope):
    with pytest.raises(MeasureError):
        model.tanh_at((3e-6, 0.15, 0.1), 1.2, current, slope)


def test_tanh_fit():
    v = np.linspace(0, 1.5, 60)
    current = model.tanh_law((3e-6, 0.12, 0.08), v)
    params, error = model.fit_tanh(v, current)
    assert params == pytest.approx((3e-6, 0.12, 0.08), rel=1e-3)
    assert error < 1e-6


def test_fits_refuse_short_sweeps():
    with pytest.raises(MeasureError):
        model.fit_tanh(np.linspace(0, 1, 5), np.linspace(0, 1e-6, 5))
    with pytest.raises(MeasureError):
        model.fit_mos(np.ones(5), np.ones(5), np.ones(5), UT)


INJECTION = (6.7e-12, 1.7e-12, 19e6, 4.1e-12, 2.2e-6, 17e-15, 2e-12, 2.7e-6, 14e-15)


@pytest.mark.parametrize("response, fit, truth, freq", [
    (model.gate_network, model.fit_gate_network,
     (6.7e-12, 1.8e-12, 1.2e6, 0.35e-12, 0.04e-12, 430e-6), np.logspace(2, 7, 51)),
    (model.injection, model.fit_injection, INJECTION, np.logspace(4, 9, 101)),
])
def test_small_signal_fit_gives_the_block_back(response, fit, truth, freq):
    params, error = fit(freq, response(truth, 2 * np.pi * freq))
    assert params == pytest.approx(truth, rel=1e-3)
    assert error < 1e-6


def test_gate_network_fit_beside_the_bleeder():
    # a block with a 120 uS bleeder: at 100 Hz VOUT's current from V1 is the bleeder's alone
    truth = (6.7e-12, 1.8e-12, 1.2e6, 0.35e-12, 0.04e-12, 430e-6)
    freq = np.logspace(2, 7, 51)
    measured = model.gate_network(truth, 2 * np.pi * freq, gmb=120e-6)
    assert measured["i_vout"][0].real == pytest.approx(-120e-6, rel=0.02)
    params, error = model.fit_gate_network(freq, measured, gmb=120e-6)
    assert params == pytest.approx(truth, rel=1e-3)
    assert error < 1e-6
    # the same response fitted as if there were no bleeder is wrong
    _, error = model.fit_gate_network(freq, measured)
    assert error > 0.1


def test_gate_network_needs_every_response():
    freq = np.logspace(2, 7, 51)
    measured = model.gate_network((6.7e-12, 1.8e-12, 1.2e6, 0.35e-12, 0.04e-12, 4e-4),
                                  2 * np.pi * freq)
    del measured["vf_vin"]
    with pytest.raises(MeasureError):
        model.fit_gate_network(freq, measured)


# ---------------------------------------------------------------------------
# Supply injection
# ---------------------------------------------------------------------------

INJECTOR_OP = {"vin": 1.8, "vbn": 0.75}


def test_injection_fit_refuses_the_wrong_sense():
    freq = np.logspace(4, 9, 101)
    measured = model.injection(INJECTION, 2 * np.pi * freq)
    for name in ("vg", "vf"):
        flipped = dict(measured, **{name: -measured[name]})
        with pytest.raises(MeasureError, match="wrong sense"):
            model.fit_injection(freq, flipped)
        flipped = dict(measured, **{f"{name}_admittance": -measured[f"{name}_admittance"]})
        with pytest.raises(MeasureError, match="no capacitance"):
            model.fit_injection(freq, flipped)


def test_injection_fit_refuses_a_shape_it_cannot_follow():
    # a resonance at 3 MHz with Q 2 inside the fitted band
    freq = np.logspace(4, 9, 101)
    measured = model.injection(INJECTION, 2 * np.pi * freq)
    ratio = freq / 3e6
    peaked = {name: value / (1 - ratio ** 2 + 1j * ratio / 2) for name, value in measured.items()}
    with pytest.raises(MeasureError, match="off the block"):
        model.fit_injection(freq, peaked)


def test_injection_fit_needs_both_outputs_and_the_band():
    freq = np.logspace(4, 9, 101)
    measured = model.injection(INJECTION, 2 * np.pi * freq)
    for name in model.INJECTION_RESPONSES:
        with pytest.raises(MeasureError, match="missing"):
            model.fit_injection(freq, {key: value for key, value in measured.items()
                                       if key != name})
    high = np.logspace(7, 9, 41)
    with pytest.raises(MeasureError):
        model.fit_injection(high, model.injection(INJECTION, 2 * np.pi * high))


def test_read_injection():
    card, error = model.read_injection(CASES / "model_injection_ok", INJECTOR_OP)
    assert [card[name] for name in model.INJECTION_NAMES] == pytest.approx(INJECTION, rel=1e-3)
    assert card["ipsr"] == pytest.approx(20e-6)
    assert error < 1e-3


def test_read_injection_refuses_a_dead_or_inverted_block(tmp_path):
    with pytest.raises(MeasureError, match="output device is off"):
        model.read_injection(CASES / "model_injection_dead", INJECTOR_OP)
    with pytest.raises(MeasureError, match="wrong sense"):
        model.read_injection(CASES / "model_injection_inverted", INJECTOR_OP)
    with pytest.raises(MeasureError, match="bias core"):
        model.read_injection(CASES / "model_injection_ok", dict(INJECTOR_OP, vbn=0.0))


def test_read_bias_ripple():
    ripple = model.read_bias_ripple(CASES / "model_bias_ok")
    assert ripple == pytest.approx({"vbn": 0.01, "vbp": 0.98, "v1_from_vbp": -2.4e-6,
                                    "vg_from_vbn": -2.5e-5, "sink_from_vbn": 4e-4})


def test_read_bias_ripple_refuses_a_dead_core_or_a_missing_run(tmp_path):
    with pytest.raises(MeasureError, match="not regulating"):
        model.read_bias_ripple(CASES / "model_bias_dead")
    with pytest.raises(MeasureError):
        model.read_bias_ripple(tmp_path)
    (tmp_path / "blocks_bias.dat").write_text("frequency v(i1_vbn)\n1e2 oops\n")
    with pytest.raises(MeasureError):
        model.read_bias_ripple(tmp_path)


def test_read_injection_refuses_a_missing_or_garbled_run(tmp_path):
    with pytest.raises(MeasureError):
        model.read_injection(tmp_path, INJECTOR_OP)
    for name in ("blocks_op.dat", "blocks_psr.dat"):
        (tmp_path / name).write_text((CASES / "model_injection_ok" / name).read_text())
    text = (tmp_path / "blocks_psr.dat").read_text().splitlines()
    text[5] = text[5].replace("e", "x", 1)
    (tmp_path / "blocks_psr.dat").write_text("\n".join(text) + "\n")
    with pytest.raises(MeasureError):
        model.read_injection(tmp_path, INJECTOR_OP)


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def flat(level_10k, level_100k):
    freq = np.logspace(3, 7, 161)
    return freq, np.interp(np.log10(freq), [3, 4, 5, 7], [level_10k, level_10k, level_100k, 0])


def test_figures_pick_the_worst_load():
    model_curves = {"50u": flat(45, 25), "150u": flat(41, 24), "500u": flat(44, 26),
                    "1.5m": flat(46, 26), "5m": flat(43, 22)}
    transistors = {"50u": flat(44, 24.5), "500u": flat(44.5, 27), "5m": flat(41, 26)}
    result = model.figures(model_curves, transistors, "5m")
    assert result["psrr_10k_min_db"] == pytest.approx(41)
    assert result["psrr_10k_transistor_min_db"] == pytest.approx(41)
    assert result["psrr_10k_err_max_db"] == pytest.approx(2)
    assert result["psrr_100k_err_max_db"] == pytest.approx(4)
    assert result["psrr_100k_err_db"] == pytest.approx(4)
    assert model.figures(model_curves, transistors, "50u")["psrr_100k_err_db"] == pytest.approx(0.5)


def test_figures_take_the_absolute_error():
    low = {"50u": flat(40, 20), "500u": flat(40, 20), "5m": flat(40, 20)}
    high = {"50u": flat(42, 23), "500u": flat(42, 23), "5m": flat(42, 23)}
    one = model.figures(low, high, "5m")
    other = model.figures(high, low, "5m")
    for name in ("psrr_10k_err_max_db", "psrr_100k_err_max_db", "psrr_100k_err_db"):
        assert one[name] == pytest.approx(other[name])
    assert one["psrr_100k_err_db"] == pytest.approx(3)


def test_figures_refuse_an_unknown_row_load():
    curves = {"50u": flat(40, 20), "5m": flat(40, 20)}
    with pytest.raises(MeasureError):
        model.figures(curves, curves, "2m")


def test_read_psrr():
    freq, psrr = model.read_psrr(CASES / "model_ok", "model", "5m")
    assert np.interp(4, np.log10(freq), psrr) == pytest.approx(40, abs=0.01)
    assert np.interp(5, np.log10(freq), psrr) == pytest.approx(20, abs=0.01)


def test_read_psrr_refuses_a_dead_output():
    with pytest.raises(MeasureError, match="not regulating"):
        model.read_psrr(CASES / "model_dead", "model", "5m")


def test_read_psrr_refuses_a_missing_file():
    with pytest.raises(MeasureError):
        model.read_psrr(CASES / "model_ok", "model", "50u")


def test_extracted_caps(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(
        ".subckt carlumo_core VIN VOUT\nC0 VIN VOUT 1f\nC1 VOUT 0 2f\nXM1 a b c d nfet\n.ends\n"
        ".subckt carlumo_ea VIN V1\nC9 VIN V1 1f\n.ends\n")
    assert model.extracted_caps(netlist) == 2
    netlist.write_text(".subckt carlumo_core VIN VOUT\nXM1 a b c d nfet\n.ends\n")
    assert model.extracted_caps(netlist) == 0


CORE_NETS = "VIN VOUT VSS v1 vg vf xpsr_z xpsr_z2"


def test_layout_couplings_add_both_orders_and_skip_other_cells(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(
        ".subckt carlumo_core VIN VOUT VREF VSS\n"
        f"X1 {CORE_NETS} carlumo_probe\n"
        "Cw0 VOUT vg 200f\nCw1 vg VOUT 50f\nCw2 vg xpsr_z 0.1p\nCw3 VIN vf 3e-14\n.ends\n"
        ".subckt carlumo_comp VOUT vg\nC9 VOUT vg 1p\n.ends\n")
    couplings = model.layout_couplings(netlist)
    assert couplings["cm2"] == pytest.approx(250e-15)
    assert couplings["cpyg"] == pytest.approx(100e-15)
    assert couplings["cgsf"] == pytest.approx(30e-15)
    assert couplings["cgin"] == 0
    assert set(couplings) == set(model.LAYOUT_COUPLINGS)


def test_layout_couplings_of_a_schematic_are_empty(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f".subckt carlumo_core VIN VOUT VREF VSS\nX1 {CORE_NETS} probe\n.ends\n")
    assert model.layout_couplings(netlist) == {}


@pytest.mark.parametrize("body", ["X1 VIN VOUT VSS v1 vg vf xpsr_z probe\nCw0 VOUT vg 1f\n",
                                  f"X1 {CORE_NETS} probe\nCw0 VOUT vg\n",
                                  f"X1 {CORE_NETS} probe\nCw0 VOUT vg 1q\n"])
def test_layout_couplings_refuse_a_lost_net_or_a_garbled_line(tmp_path, body):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f".subckt carlumo_core VIN VOUT VREF VSS\n{body}.ends\n")
    with pytest.raises(MeasureError):
        model.layout_couplings(netlist)


def test_layout_couplings_need_the_netlist(tmp_path):
    with pytest.raises(MeasureError):
        model.layout_couplings(tmp_path / "missing.spice")


def test_card_digest_follows_the_card():
    card = {"gm1": 5e-5, "cm1": 6.7e-12}
    text = model.card_text(card)
    assert model.card_digest(text) == model.card_digest(model.card_text(dict(card)))
    assert model.card_digest(text) != model.card_digest(model.card_text({**card, "gm1": 5.1e-5}))


# ---------------------------------------------------------------------------
# Pins, clamp and the power-down laws
# ---------------------------------------------------------------------------

def test_switch_fit():
    share = np.linspace(0, 1, 501)
    output = model.switch_law((0.4, 0.004), share)
    (level, width), error = model.fit_switch(share, output)
    assert level == pytest.approx(0.4, abs=1e-4)
    assert width == pytest.approx(0.004, rel=0.02)
    assert error < 1e-3


def test_switch_fit_refuses_a_stuck_output():
    share = np.linspace(0, 1, 101)
    with pytest.raises(MeasureError, match="never switches"):
        model.fit_switch(share, np.full_like(share, 0.5))
    with pytest.raises(MeasureError, match="never switches"):
        model.fit_switch(share, 1 - model.switch_law((0.4, 0.01), share))
    with pytest.raises(MeasureError):
        model.fit_switch(share[:5], share[:5])


def test_source_fit():
    truth = (3e-3, 0.6, 0.004)
    v = np.linspace(0.45, 0.68, 47)
    params, error = model.fit_source(v, model.source_law(truth, v))
    assert params == pytest.approx(truth, rel=0.01)
    assert error < 1e-4
    # the law sources below the knee and nothing above it
    assert model.source_law(truth, 0.55) == pytest.approx(3e-3 * 0.05, rel=0.01)
    assert model.source_law(truth, 0.65) < 1e-8


def test_source_fit_refuses_a_dead_clamp():
    v = np.linspace(0.45, 0.68, 47)
    with pytest.raises(MeasureError, match="no current"):
        model.fit_source(v, np.zeros_like(v))


def test_mos_fit_refuses_a_dead_device():
    vgs, vds = np.meshgrid(np.linspace(0, 1.8, 10), np.linspace(0, 1.8, 10))
    with pytest.raises(MeasureError, match="no current"):
        model.fit_mos(vgs.ravel(), vds.ravel(), np.zeros(100), UT)


# ---------------------------------------------------------------------------
# Load step
# ---------------------------------------------------------------------------

def test_idle_current_before_the_step():
    assert model.idle_current(CASES / "model_step_low") == pytest.approx(90e-6, rel=1e-6)
    assert model.idle_current(CASES / "model_step_high") == pytest.approx(99e-6, rel=1e-6)


def test_idle_current_refuses_a_drift():
    with pytest.raises(MeasureError, match="not settled"):
        model.idle_current(CASES / "model_step_creep")


def test_idle_current_refuses_a_missing_run(tmp_path):
    with pytest.raises(MeasureError):
        model.idle_current(tmp_path)


def test_relative_error_is_taken_against_the_transistors():
    assert model.relative_error_pct(110, 100) == pytest.approx(10)
    assert model.relative_error_pct(100, 110) == pytest.approx(100 / 11)
    assert model.relative_error_pct(80, 100) == pytest.approx(20)
    with pytest.raises(MeasureError):
        model.relative_error_pct(1, 0)


def test_step_figures_in_both_orders():
    low, high = CASES / "model_step_low", CASES / "model_step_high"
    result = model.step_figures(high, low)
    assert result["undershoot_model_mv"] == pytest.approx(120, abs=0.01)
    assert result["undershoot_transistor_mv"] == pytest.approx(100, abs=0.01)
    assert result["undershoot_err_pct"] == pytest.approx(20, abs=0.01)
    assert result["iq_err_pct"] == pytest.approx(10, abs=1e-3)

    result = model.step_figures(low, high)
    assert result["undershoot_err_pct"] == pytest.approx(100 * 20 / 120, abs=0.01)
    assert result["iq_err_pct"] == pytest.approx(100 * 9 / 99, abs=1e-3)


def test_step_figures_refuse_a_garbled_run(tmp_path):
    (tmp_path / "loadstep.dat").write_text("time v(vout) v(iset)\n0 1.3\n")
    with pytest.raises(MeasureError):
        model.step_figures(tmp_path, CASES / "model_step_low")


# ---------------------------------------------------------------------------
# Divider, power-up and change of range
# ---------------------------------------------------------------------------

def test_divider_fit_gives_its_capacitors_back():
    freq = np.logspace(2, 7, 51)
    response = model.divider_response(0.68e-12, 0.25e-12, 5 / 13, 5.75e-6, 2 * np.pi * freq)
    cff, cfb = model.fit_divider(freq, response, 5 / 13, 5.75e-6)
    assert cff == pytest.approx(0.68e-12, rel=1e-6)
    assert cfb == pytest.approx(0.25e-12, rel=1e-6)


def test_divider_without_capacitors_fails():
    freq = np.logspace(2, 7, 51)
    with pytest.raises(MeasureError, match="not a capacitive divider"):
        model.fit_divider(freq, np.full(51, 5 / 13 + 0j), 5 / 13, 5.75e-6)
    with pytest.raises(MeasureError, match="at least 12 points"):
        model.fit_divider(freq[:5], np.full(5, 5 / 13 + 0j), 5 / 13, 5.75e-6)


def test_powerup_lowest_stops_at_the_load_step(tmp_path):
    # the load step's dip comes after the rise of ISET and is not part of the power-up
    assert model.powerup_lowest(CASES / "model_step_high") == 0.0
    lines = (CASES / "model_step_low" / "loadstep.dat").read_text().splitlines()
    fields = lines[2].split()
    fields[1] = "-2.6000000e-01"
    lines[2] = " ".join(fields)
    (tmp_path / "loadstep.dat").write_text("\n".join(lines) + "\n")
    assert model.powerup_lowest(tmp_path) == pytest.approx(-0.26)


RANGE_RUN = {"settle_us": 0.6, "excursion_pct": 0.3, "vout_final": 1.4}


def test_range_figures_side_by_side():
    results = {("rise_0", "model"): dict(RANGE_RUN, settle_us=0.5),
               ("rise_0", "transistor"): RANGE_RUN}
    figures = model.range_figures(results)
    assert figures["range_rise_0_settle_model_us"] == 0.5
    assert figures["range_rise_0_settle_transistor_us"] == 0.6
    assert figures["range_rise_0_settle_err_pct"] == pytest.approx(-100 / 6)


def test_range_figures_unsettled_or_missing_fail():
    unsettled = {"settle_us": 60.0, "vout_end": 1.35}
    with pytest.raises(MeasureError, match="model output never settles"):
        model.range_figures({("fall_0", "model"): unsettled, ("fall_0", "transistor"): RANGE_RUN})
    with pytest.raises(MeasureError, match="no transistor run"):
        model.range_figures({("fall_0", "model"): RANGE_RUN})
