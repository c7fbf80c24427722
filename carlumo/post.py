# ---------------------------------------------------------------------------
# post.py -- figures from the benches' waveform files
# ---------------------------------------------------------------------------

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from carlumo import measure, noise
from carlumo.measure import MeasureError

# ---- Output ranges, by the level of RANGE ----
# Each target is VREF times the ratio of its divider tap, and the row's range sets it.
RANGES         = {0: (1.3, 13 / 5), 1: (1.4, 14 / 5)}   # V, VOUT over VFB
WINDOW_SHARE   = 0.03       # regulation window, share of the target

# ---- Windows of the transient benches ----
SETTLE_SHARE   = 0.01       # settling band, share of the target
DROPOUT_SHARE  = 0.01       # dropout level, share below nominal
FINAL_SPAN     = 5e-6       # s, mean taken as a final value
QUIET_SPAN     = 20e-6      # s, a final value must be at rest over this span
RATE_AGREEMENT = 1.0        # mV, dropout at the slow and the fast ramp
BIAS_FINAL     = 0.05       # share of a biasstart run averaged at its end
BIAS_ALIVE     = 0.9        # least final current, share of the forced-on one
BIAS_WINDOW    = 60e-6      # s, least run after the ramp: a dead core's lower bound
                            # must exceed the 40 us of the bias start-up row
BIAS_LEAST     = 1e-6       # A, least current of a unit copy of a running core
STARTUP_WINDOW = 60e-6      # s, least run after the ramp starts: a dead output's lower
                            # bound must exceed the 50 us of the start-up row
OFF_LEVEL      = 0.1        # V, highest output of a regulator that is off
SHUTDOWN_HOLD  = 100e-6     # s, least hold after the ramp before the off current is read
SHUTDOWN_QUIET = 1e-9       # A, least drift allowed to the mean off current over the quiet span
ENABLE_WINDOW  = 60e-6      # s, least run after EN rises: beyond the 50 us of the enable row
DISABLE_WINDOW = 30e-6      # s, least run after EN falls: beyond the 20 us of the discharge row
PIN_LEVELS     = (0.3, 1.0) # pin levels as shares of VIN at which the pin current is read
PIN_NAMES      = {0.3: "low", 1.0: "high"}
PIN_SPAN       = 5e-6       # s, end of each level over which the pin current is averaged
PIN_HOLD       = 20e-6      # s, least time at each level
PIN_QUIET      = 1e-9       # A, least drift allowed to a pin current between two spans
RANGE_WINDOW   = 40e-6      # s, least run after a range edge: an unsettled output's lower
                            # bound must exceed the 20 us of the range change rows
LINE_TOP       = 1.98       # V, levels of the line step and the dropout curve
LINE_LOW       = 1.6        # V
DROPOUT_FROM   = 1.8        # V, source level of the nominal output
NOISE_LOW      = 10.0       # Hz, band of the integrated output noise
NOISE_HIGH     = 1e6        # Hz
NOISE_SUM      = 0.02       # integral against ngspice's own, share
CORE_PATH      = "xdut.xcore."
POLY_BLOCKS    = {"divider": "VOUT", "bias": "VIN"}
FIT_TOP        = 10e6       # Hz, top of the band of the pole-zero fit
FIT_ZEROS      = 5
FIT_POLES      = 7
FIT_ERROR      = 0.15       # largest error of the fit, relative to |T|
K_FREQUENCY    = 1e4        # Hz, where VG over VIN is read with the loop open
HELD_PM        = 45.0       # deg, least phase margin of a held load capacitance
HELD_GM        = 10.0       # dB, least gain margin of a held load capacitance
SERVO_ERROR    = 1e-3       # V, largest VG error left by the offset servo
SERVO_QUIET    = 10e-6      # V, largest drift of the servoed input over the quiet span
PSRR_SPOT      = 1e6        # Hz, spot frequency of the lane's band
BAND_LOW       = 1e5        # Hz, band over which the worst PSRR is taken
BAND_HIGH      = 1e7        # Hz
INJECT_AT      = 1e6        # Hz, where the injector's capacitance is read
INJECT_ALIVE   = 0.1        # V, least drop from VIN to the injector's output node
BALANCE_STEPS  = 16         # levels of the swept pass gate
BALANCE_HOLD   = 5e-6       # s, least flat span of one level
BALANCE_READ   = 2e-6       # s, end of each level that is averaged
BALANCE_FLAT   = 1e3        # V/s, largest slope of a level
BALANCE_LOW    = 0.06       # V, highest first level: 0.05 V and its tolerance
BALANCE_TOP    = 0.31       # V, largest gap from VIN to the last level: 0.3 V and its tolerance
SINK_LEAST     = 0.5e-6     # A, least current of the sink copy at the top level


def range_level(environ=None):
    """Level of RANGE that the row sets (0 for range A, 1 for range B); 0 where it sets none."""
    environ = os.environ if environ is None else environ
    text = environ.get("SIGNOFF_RANGE", "0").strip()
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"range {text!r} is not a number") from None
    if value not in RANGES:
        raise MeasureError(f"range {text!r} is neither 0 (range A) nor 1 (range B)")
    return int(value)


def output_range(environ=None):
    """Target and divider ratio of the range that the row sets; range A where it sets none."""
    return RANGES[range_level(environ)]


def target_window(target):
    """Lowest and highest regulated output about a target."""
    return round(target * (1 - WINDOW_SHARE), 6), round(target * (1 + WINDOW_SHARE), 6)


def vout_window(environ=None):
    """Lowest and highest regulated output of the row's range."""
    target, _ = output_range(environ)
    return target_window(target)


def _load(folder, name):
    return measure.read_wrdata(Path(folder) / name)


def _regulating(value, what):
    low, high = vout_window()
    if not low <= value <= high:
        raise MeasureError(f"{what} {value:.4f} V lies outside {low} to {high} V, "
                           f"so the regulator is not regulating")
    return value


def _operating_point(folder, name):
    columns = _load(folder, name)
    return _regulating(float(measure.vector(columns, "v(vout)")[0]), "operating-point VOUT")


def _means(columns, names, start, stop):
    t = measure.vector(columns, "time")
    return [measure.window_mean(t, measure.vector(columns, name), start, stop) for name in names]


def _until(t, values, stop):
    keep = t <= stop
    return t[keep], values[keep]


def _watched(t, start, least, what):
    """The run's length from start, which must be at least least."""
    window = t[-1] - start
    if window < least:
        raise MeasureError(f"the run watches {window * 1e6:.3g} us from {what}, "
                           f"less than {least * 1e6:.3g} us")
    return window


def _never_starts(bench, t, vout, window, what):
    """True, with a note, when VOUT ends below every regulated value less the band.

    Such an output has not settled within the run, so its settling time is at least the
    whole window, which the bench prints as a lower bound.
    """
    end = measure.window_mean(t, vout, t[-1] - FINAL_SPAN, t[-1])
    low, _ = vout_window()
    if end >= low * (1 - SETTLE_SHARE):
        return False
    print(f"post {bench}: VOUT ends at {end:.4f} V, below {low} V less {SETTLE_SHARE:.0%}: "
          f"the regulator never starts, and settle_us is the whole run from {what}, "
          f"{window * 1e6:.3g} us, a lower bound", file=sys.stderr)
    return True


def _output_run(folder, name):
    """A transient run's columns, its time and VOUT."""
    columns = _load(folder, name)
    return columns, measure.vector(columns, "time"), measure.vector(columns, "v(vout)")


def _enable_edge(columns, direction):
    return measure.edge_span(measure.vector(columns, "time"),
                             measure.vector(columns, "v(enlevel)"), direction)[0]


def _regulated_until(t, vout, stop):
    kept_t, kept_vout = _until(t, vout, stop)
    return measure.settled_final(kept_t, kept_vout, FINAL_SPAN, QUIET_SPAN, SETTLE_SHARE,
                                 *vout_window())


# ---------------------------------------------------------------------------
# Benches
# ---------------------------------------------------------------------------

def reg(folder):
    columns = _load(folder, "reg.dat")
    t = measure.vector(columns, "time")
    vout = measure.vector(columns, "v(vout)")

    final = measure.settled_final(t, vout, FINAL_SPAN, QUIET_SPAN, SETTLE_SHARE)
    vg = measure.window_mean(t, measure.vector(columns, "vg"), t[-1] - FINAL_SPAN, t[-1])
    return {"vout": final, "vg": vg}


def oppoint(folder):
    columns = _load(folder, "oppoint.dat")
    t = measure.vector(columns, "time")
    measure.settled_final(t, measure.vector(columns, "v(vout)"), FINAL_SPAN, QUIET_SPAN,
                          SETTLE_SHARE, *vout_window())

    start, stop = t[-1] - FINAL_SPAN, t[-1]
    values = {name: measure.window_mean(t, measure.vector(columns, name), start, stop)
              for name in ("ipass", "gmpass", "imf", "gmf", "igm2", "gm2", "ipsr")}
    if values["ipass"] + values["imf"] <= 0:
        raise MeasureError(f"pass device and Mf carry no current "
                           f"({values['ipass'] + values['imf']:.3g} A)")

    return {
        "pass_ua": values["ipass"] * 1e6,
        "gmp_us": values["gmpass"] * 1e6,
        "mf_ua": values["imf"] * 1e6,
        "gmf_us": values["gmf"] * 1e6,
        "gm2_ua": values["igm2"] * 1e6,
        "gm2_us": values["gm2"] * 1e6,
        "pass_share": values["ipass"] / (values["ipass"] + values["imf"]),
        "psr_vg_na": values["ipsr"] * 1e9,
    }


def loop_gain(folder):
    """Frequencies and loop gain of a loop run, from its two injections."""
    voltage_run = _load(folder, "loop_vinj.dat")
    current_run = _load(folder, "loop_iinj.dat")
    freq = measure.vector(voltage_run, "frequency")
    if not np.array_equal(freq, measure.vector(current_run, "frequency")):
        raise MeasureError("the voltage and current injection runs have different frequencies")

    # i(vinj) flows from the amplifier side into the break, i(vsense) on into the divider
    return freq, measure.injected_loop_gain(measure.vector(voltage_run, "v(vfbi)", True),
                                            measure.vector(voltage_run, "v(vfbo)", True),
                                            -measure.vector(current_run, "i(vinj)", True),
                                            measure.vector(current_run, "i(vsense)", True))


def psrr_curve(folder):
    """Frequencies and PSRR in dB of a psrr run, positive where the supply is rejected."""
    columns = _load(folder, "psrr_ac.dat")
    freq = measure.vector(columns, "frequency")
    ratio = measure.vector(columns, "v(vout)", True) / measure.vector(columns, "v(vin)", True)
    return freq, -20 * np.log10(np.abs(ratio))


def loop(folder):
    _operating_point(folder, "loop_op.dat")
    freq, gain = loop_gain(folder)

    figures = measure.loop_figures(freq, gain)
    result = {name: figures[name]
              for name in ("pm_deg", "gm_db", "ugf_hz", "crossings", "dc_gain_db")}

    band = freq <= FIT_TOP
    zeros, poles, error = measure.rational_fit(freq[band], gain[band], FIT_ZEROS, FIT_POLES)
    if error > FIT_ERROR:
        raise MeasureError(f"the pole-zero fit is {error:.1%} off the loop gain, "
                           f"beyond {FIT_ERROR:.0%}")
    result["fit_error"] = error
    zeros, poles = measure.cancel_pairs(zeros, poles)
    for kind, roots in (("zero", zeros), ("pole", poles)):
        in_band = [value for value in measure.signed_roots(roots) if abs(value) <= FIT_TOP]
        for number, value in enumerate(in_band, start=1):
            result[f"{kind}{number}_hz"] = value

    supply_run = _load(folder, "loop_supply.dat")
    supply_freq = measure.vector(supply_run, "frequency")
    follow = measure.vector(supply_run, "vg", True) / measure.vector(supply_run, "v(vin)", True)
    result["k_open"] = 10 ** (measure.gain_db_at(supply_freq, follow, K_FREQUENCY) / 20)
    return result


def margins(folder):
    """Margins of a loop run from its crossings alone, also where the loop fails them."""
    _operating_point(folder, "loop_op.dat")
    freq, gain = loop_gain(folder)
    ugf, phase_margin = measure.phase_margin(freq, gain)
    gain_margin = measure.gain_margin(freq, gain)
    crossings = len(measure.unity_crossings(freq, gain))
    held = crossings == 1 and phase_margin >= HELD_PM and gain_margin >= HELD_GM
    return {"pm_deg": phase_margin, "gm_db": gain_margin, "ugf_hz": ugf,
            "crossings": crossings, "held": int(held)}


def psrr(folder):
    _operating_point(folder, "psrr_op.dat")
    columns = _load(folder, "psrr_ac.dat")
    freq = measure.vector(columns, "frequency")
    vin = measure.vector(columns, "v(vin)", True)
    vout = measure.vector(columns, "v(vout)", True)

    rejection = -20 * np.log10(np.abs(vout / vin))
    band, band_at = measure.band_lowest(freq, rejection, BAND_LOW, BAND_HIGH)
    return {
        "psrr_10k_db": -measure.gain_db_at(freq, vout / vin, 1e4),
        "psrr_100k_db": -measure.gain_db_at(freq, vout / vin, 1e5),
        "psrr_1m_db": -measure.gain_db_at(freq, vout / vin, PSRR_SPOT),
        "psrr_band_db": band,
        "psrr_band_hz": band_at,
    }


def psr_block(folder):
    op = _load(folder, "psr_block_op.dat")
    drop = float(measure.vector(op, "v(vin)")[0] - measure.vector(op, "v(xpsr.z)")[0])
    if drop < INJECT_ALIVE:
        raise MeasureError(f"the injector's output sits {drop * 1e3:.0f} mV below VIN, less "
                           f"than {INJECT_ALIVE * 1e3:.0f} mV, so its output device is off")

    columns = _load(folder, "psr_block_ac.dat")
    freq = measure.vector(columns, "frequency")
    # a held source's current flows from the node into it, so it is what the block drives in
    current = measure.vector(columns, "i(vvg)", True)
    level, phase = measure.capacitance_at(freq, current, INJECT_AT)
    if abs(phase) > 90:
        raise MeasureError(f"the current into VG lags a capacitance from VIN by {-phase:.0f} deg, "
                           f"so the block injects in the wrong sense")
    feedforward, _ = measure.capacitance_at(freq, measure.vector(columns, "i(vvf)", True),
                                            INJECT_AT)
    return {
        "ceff_pf": level * 1e12,
        "corner_mhz": measure.capacitance_corner(freq, current, INJECT_AT) / 1e6,
        "phase_1m_deg": phase,
        "cvf_pf": feedforward * 1e12,
        "output_drop_v": drop,
    }


def psr_balance(folder):
    columns = _load(folder, "psr_balance.dat")
    t = measure.vector(columns, "time")
    vg = measure.vector(columns, "v(vg)")
    spans = measure.plateaus(t, vg, BALANCE_HOLD, BALANCE_FLAT)
    if len(spans) != BALANCE_STEPS:
        raise MeasureError(f"the swept gate has {len(spans)} levels, not {BALANCE_STEPS}")

    worst = None
    largest = 0.0
    weakest = math.inf
    for start, stop in spans:
        begin = max(start, stop - BALANCE_READ)
        level, through, sink = _means(columns, ("v(vg)", "i(vblock)", "i(vsink)"), begin, stop)
        # Vblock carries the bench's current into the block, so the block drives the opposite
        net = -through
        if sink <= 0:
            raise MeasureError(f"the sink copy carries {sink * 1e6:.3g} uA at VG {level:.3f} V")
        ratio = abs(net) / sink
        if worst is None or ratio > worst[0]:
            worst = (ratio, level)
        largest = max(largest, abs(net))
        weakest = min(weakest, sink)

    first = _means(columns, ("v(vg)",), *spans[0])[0]
    last, supply = _means(columns, ("v(vg)", "v(vin)"), *spans[-1])
    if first > BALANCE_LOW or supply - last > BALANCE_TOP:
        raise MeasureError(f"the gate sweeps {first:.3f} to {last:.3f} V with VIN at {supply:.3f} V, "
                           f"short of {BALANCE_LOW} V to VIN less {BALANCE_TOP} V")
    top_sink = _means(columns, ("i(vsink)",), spans[-1][1] - BALANCE_READ, spans[-1][1])[0]
    if top_sink < SINK_LEAST:
        raise MeasureError(f"the sink copy carries {top_sink * 1e6:.3g} uA at the top level, so "
                           f"the bias is not running")
    return {
        "ratio": worst[0],
        "ratio_vg": worst[1],
        "net_na": largest * 1e9,
        "sink_min_ua": weakest * 1e6,
    }


def _sweep(folder, name):
    """A falling input sweep: its vectors, the start of the fall and the output before it."""
    columns = _load(folder, name)
    t = measure.vector(columns, "time")
    source = measure.vector(columns, "v(vsrc)")
    vin = measure.vector(columns, "v(vin)")
    vout = measure.vector(columns, "v(vout)")

    fall = measure.plateau_end(t, source)
    before_t, before_vout = _until(t, vout, fall)
    top = measure.settled_final(before_t, before_vout, FINAL_SPAN, QUIET_SPAN,
                                DROPOUT_SHARE, *vout_window())
    return t, source, vin, vout, fall, top


def _dropout_mv(name, t, vin, vout, nominal, fall):
    try:
        return measure.dropout(t, vin, vout, nominal, DROPOUT_SHARE, after=fall) * 1e3
    except MeasureError:
        raise MeasureError(f"{name}: VOUT never falls {DROPOUT_SHARE:.0%} below "
                           f"{nominal:.4f} V") from None


def _dropout_run(folder, name):
    t, _, vin, vout, fall, nominal = _sweep(folder, name)
    return _dropout_mv(name, t, vin, vout, nominal, fall), nominal


def dropout(folder):
    slow, nominal = _dropout_run(folder, "dropout_slow.dat")
    fast, _ = _dropout_run(folder, "dropout_fast.dat")
    if abs(slow - fast) > RATE_AGREEMENT:
        raise MeasureError(f"dropout {slow:.1f} mV on the slow ramp and {fast:.1f} mV on the "
                           f"fast one, so the sweep is not quasi-static")
    return {"dropout_mv": slow, "vout_nom": nominal, "dropout_fast_mv": fast}


def loadstep(folder):
    columns = _load(folder, "loadstep.dat")
    t = measure.vector(columns, "time")
    vout = measure.vector(columns, "v(vout)")
    load = measure.vector(columns, "v(iset)")

    rise, _ = measure.edge_span(t, load, "rise")
    fall, _ = measure.edge_span(t, load, "fall", after=rise)

    before = _regulated_until(t, vout, rise)
    final = _regulated_until(t, vout, fall)
    light = _regulated_until(t, vout, t[-1])
    heavy_t, heavy_vout = _until(t, vout, fall)

    lowest, rise_highest = measure.window_extremes(t, vout, rise, fall)
    _, fall_highest = measure.window_extremes(t, vout, fall, t[-1])
    settle = measure.settling_time(heavy_t, heavy_vout, final, SETTLE_SHARE * final, rise)

    # after the release VOUT returns to its light-load level, so it settles against that
    released = t >= fall
    fall_settle = measure.settling_time(t[released], vout[released], before,
                                        SETTLE_SHARE * before, fall)

    return {
        "undershoot_mv": (before - lowest) * 1e3,
        "settle_us": settle * 1e6,
        "rise_peak_mv": (rise_highest - final) * 1e3,
        "overshoot_mv": (fall_highest - light) * 1e3,
        "fall_settle_us": fall_settle * 1e6,
        "vout_final": final,
        "vout_released": light,
    }


def startup(folder):
    columns = _load(folder, "startup.dat")
    t = measure.vector(columns, "time")
    vout = measure.vector(columns, "v(vout)")
    unit = measure.vector(columns, "i(vunit)")

    ramp_start, ramp_end = measure.edge_span(t, measure.vector(columns, "v(vsrc)"), "rise")
    lowest, highest = measure.window_extremes(t, vout, t[0], t[-1])

    window = _watched(t, ramp_start, STARTUP_WINDOW, "the start of the ramp")
    if _never_starts("startup", t, vout, window, "the start of the ramp"):
        return {"settle_us": window * 1e6, "vout_min": lowest, "vout_peak": highest}

    final = measure.settled_final(t, vout, FINAL_SPAN, QUIET_SPAN, SETTLE_SHARE,
                                  *vout_window())
    settle = measure.settling_time(t, vout, final, SETTLE_SHARE * final, ramp_start)
    target, _ = output_range()

    bias = measure.window_mean(t, unit, t[-1] - FINAL_SPAN, t[-1])
    if bias < BIAS_LEAST:
        raise MeasureError(f"the unit copy of the bias ends at {bias * 1e6:.3g} uA, below "
                           f"{BIAS_LEAST * 1e6:.3g} uA, so it does not mirror a running core")
    bias = measure.settled_final(t, unit, FINAL_SPAN, QUIET_SPAN, SETTLE_SHARE)
    bias_settle = measure.settling_time(t, unit, bias, SETTLE_SHARE * bias, ramp_end)

    return {
        "settle_us": settle * 1e6,
        "vout_min": lowest,
        "vout_peak": highest,
        "overshoot_pct": (highest - final) / final * 100,
        "peak_pct": (highest - target) / target * 100,
        "bias_settle_us": bias_settle * 1e6,
        "bias_ua": bias * 1e6,
    }


def rangestep(folder, level=None):
    columns, t, vout = _output_run(folder, "rangestep.dat")
    select = measure.vector(columns, "v(sel)")

    # the row's range is the one after the edge, unless the caller names it
    level = range_level() if level is None else level
    target, _ = RANGES[level]
    direction = "rise" if level else "fall"
    edge, _ = measure.edge_span(t, select, direction)

    before_t, before_vout = _until(t, vout, edge)
    measure.settled_final(before_t, before_vout, FINAL_SPAN, QUIET_SPAN, SETTLE_SHARE,
                          *target_window(RANGES[1 - level][0]))

    window = _watched(t, edge, RANGE_WINDOW, "the range edge")
    band = SETTLE_SHARE * target
    lowest, highest = measure.window_extremes(t, vout, t[-1] - QUIET_SPAN, t[-1])
    if lowest < target - band or highest > target + band:
        # An output still outside the band at the end of the run has not settled: its
        # settling time is at least the whole window after the edge, which is printed.
        end = measure.window_mean(t, vout, t[-1] - FINAL_SPAN, t[-1])
        print(f"post rangestep: VOUT spans {lowest:.4f} to {highest:.4f} V over the last "
              f"{QUIET_SPAN * 1e6:.3g} us, outside {target} V +- {SETTLE_SHARE:.0%}: "
              f"settle_us is the whole window after the edge, a lower bound", file=sys.stderr)
        return {"settle_us": window * 1e6, "vout_end": end}

    final = measure.settled_final(t, vout, FINAL_SPAN, QUIET_SPAN, SETTLE_SHARE,
                                  *target_window(target))
    after = t >= edge
    settle = measure.settling_time(t[after], vout[after], target, band, edge)
    excursion = measure.excursion_past(t, vout, target, direction, edge)

    return {
        "settle_us": settle * 1e6,
        "excursion_pct": excursion / target * 100,
        "vout_final": final,
    }


def iq(folder):
    columns = _load(folder, "iq.dat")
    t = measure.vector(columns, "time")
    vout = measure.vector(columns, "v(vout)")
    idle = measure.vector(columns, "iin") - measure.vector(columns, "iload")

    measure.settled_final(t, vout, FINAL_SPAN, QUIET_SPAN, SETTLE_SHARE, *vout_window())
    current = measure.settled_final(t, idle, FINAL_SPAN, QUIET_SPAN, SETTLE_SHARE)
    return {"iq_ua": current * 1e6}


def shutdown(folder):
    columns, t, vout = _output_run(folder, "shutdown.dat")
    current = measure.vector(columns, "iin")

    _, ramp_end = measure.edge_span(t, measure.vector(columns, "v(vsrc)"), "rise")
    _watched(t, ramp_end, SHUTDOWN_HOLD, "the end of the ramp")

    final = measure.window_mean(t, current, t[-1] - FINAL_SPAN, t[-1])
    measure.check_drift(t, current, QUIET_SPAN, FINAL_SPAN,
                        max(0.1 * SETTLE_SHARE * abs(final), SHUTDOWN_QUIET))
    _, highest = measure.window_extremes(t, vout, t[0], t[-1])
    end = measure.window_mean(t, vout, t[-1] - FINAL_SPAN, t[-1])
    return {"iq_ua": final * 1e6, "vout_peak": highest, "vout_end": end}


def enable(folder):
    columns, t, vout = _output_run(folder, "enable.dat")

    edge = _enable_edge(columns, "rise")
    _, before = measure.window_extremes(t, vout, t[0], edge)
    if before >= OFF_LEVEL:
        raise MeasureError(f"VOUT reaches {before:.4f} V before EN rises, so the run does not "
                           f"start from the off state")

    window = _watched(t, edge, ENABLE_WINDOW, "the EN edge")
    _, highest = measure.window_extremes(t, vout, edge, t[-1])
    if _never_starts("enable", t, vout, window, "the EN edge"):
        return {"settle_us": window * 1e6, "vout_peak": highest}

    # both figures are taken against the range's target, not the final value
    target, _ = output_range()
    final = measure.settled_final(t, vout, FINAL_SPAN, QUIET_SPAN, SETTLE_SHARE,
                                  *vout_window())
    settle = measure.settling_time(t, vout, target, SETTLE_SHARE * target, edge)
    return {
        "settle_us": settle * 1e6,
        "overshoot_pct": (highest - target) / target * 100,
        "vout_peak": highest,
        "vout_final": final,
    }


def disable(folder):
    columns, t, vout = _output_run(folder, "disable.dat")

    edge = _enable_edge(columns, "fall")
    regulated = _regulated_until(t, vout, edge)
    window = _watched(t, edge, DISABLE_WINDOW, "the EN edge")
    _, highest = measure.window_extremes(t, vout, edge, t[-1])

    end = measure.window_mean(t, vout, t[-1] - FINAL_SPAN, t[-1])
    if end >= OFF_LEVEL:
        print(f"post disable: VOUT ends at {end:.4f} V, not below {OFF_LEVEL} V: the output "
              f"is never discharged, and discharge_us is the whole run from the EN edge, "
              f"{window * 1e6:.3g} us, a lower bound", file=sys.stderr)
        return {"discharge_us": window * 1e6, "vout_on": regulated, "vout_peak": highest}

    discharge = measure.time_above(t, vout, OFF_LEVEL, edge)
    return {"discharge_us": discharge * 1e6, "vout_on": regulated, "vout_peak": highest}


def glitch(folder):
    columns, t, vout = _output_run(folder, "glitch.dat")
    level = measure.vector(columns, "v(enlevel)")
    target, _ = output_range()

    edges = measure.crossings(t, level, 0.5)
    falls = [position for position, sign in edges if sign < 0]
    rises = [position for position, sign in edges if sign > 0]
    if not falls:
        raise MeasureError("EN never falls, so the run holds no pulse")
    if len(rises) != len(falls) or any(rise <= fall for fall, rise in zip(falls, rises)):
        raise MeasureError("EN does not return high after every low pulse")

    # each pulse must find the output settled in the window, and the run must settle after
    # the last one, so that a peak is never read on an output that is still moving
    worst, worst_width = None, None
    for index, (fall, rise) in enumerate(zip(falls, rises)):
        before_t, before_vout = _until(t, vout, fall)
        try:
            measure.settled_final(before_t, before_vout, FINAL_SPAN, QUIET_SPAN, SETTLE_SHARE,
                                  *vout_window())
        except MeasureError as error:
            raise MeasureError(f"before the pulse at {fall * 1e6:.3g} us: {error}") from None
        stop = falls[index + 1] if index + 1 < len(falls) else t[-1]
        _, highest = measure.window_extremes(t, vout, fall, stop)
        if worst is None or highest > worst:
            worst, worst_width = highest, rise - fall
    try:
        measure.settled_final(t, vout, FINAL_SPAN, QUIET_SPAN, SETTLE_SHARE, *vout_window())
    except MeasureError as error:
        raise MeasureError(f"after the last pulse: {error}") from None

    return {
        "peak_pct": (worst - target) / target * 100,
        "vout_peak": worst,
        "worst_width_us": worst_width * 1e6,
        "pulses": len(falls),
    }


def _level_ends(t, level):
    """Each level of a stepped stimulus, with the times at which it starts and ends."""
    changes = np.flatnonzero(np.abs(np.diff(level)) > 1e-9)
    starts = np.concatenate(([0], changes + 1))
    stops = np.concatenate((changes, [len(t) - 1]))
    steps = []
    for start, stop in zip(starts, stops):
        if stop > start and np.ptp(level[start:stop + 1]) <= 1e-9:
            steps.append((float(level[stop]), float(t[start]), float(t[stop])))
    return steps


def pins(folder):
    columns = _load(folder, "pins.dat")
    t = measure.vector(columns, "time")
    level = measure.vector(columns, "v(level)")
    currents = {"en": measure.vector(columns, "i(vien)"),
                "range": measure.vector(columns, "i(virng)")}

    steps = _level_ends(t, level)
    for wanted in PIN_LEVELS:
        if not any(abs(share - wanted) < 1e-6 for share, _, _ in steps):
            raise MeasureError(f"the pins never rest at {wanted} VIN")

    worst = {name: 0.0 for name in currents}
    figures = {}
    for share, start, stop in steps:
        if not any(abs(share - wanted) < 1e-6 for wanted in PIN_LEVELS):
            continue
        if stop - start < PIN_HOLD:
            raise MeasureError(f"the pins rest at {share} VIN for {(stop - start) * 1e6:.3g} us, "
                               f"less than {PIN_HOLD * 1e6:.3g} us")
        # means, not extremes, because the solver rings on a current this small
        for name, current in currents.items():
            mean = measure.window_mean(t, current, stop - PIN_SPAN, stop)
            before = measure.window_mean(t, current, stop - 2 * PIN_SPAN, stop - PIN_SPAN)
            if abs(mean - before) > max(0.01 * abs(mean), PIN_QUIET):
                raise MeasureError(f"the {name} current at {share} VIN moves {mean - before:.3g} A "
                                   f"between the last two {PIN_SPAN * 1e6:.3g} us spans, so it "
                                   f"is not at rest")
            worst[name] = max(worst[name], abs(mean))
            level = PIN_NAMES[min(PIN_LEVELS, key=lambda wanted: abs(wanted - share))]
            key = f"{name}_{level}_ua"
            figures[key] = max(figures.get(key, 0.0), abs(mean) * 1e6)

    return {
        "en_current_ua": worst["en"] * 1e6,
        "range_current_ua": worst["range"] * 1e6,
        "pin_current_ua": max(worst.values()) * 1e6,
        **figures,
    }


def biasstart(folder):
    forced = _load(folder, "biasstart_on.dat")
    forced_t = measure.vector(forced, "time")
    forced_i = measure.vector(forced, "i(vmeas)")
    span = BIAS_FINAL * (forced_t[-1] - forced_t[0])
    on = measure.window_mean(forced_t, forced_i, forced_t[-1] - span, forced_t[-1])
    if on <= 0:
        raise MeasureError(f"the forced-on run carries {on:.3g} A")

    ramp = _load(folder, "biasstart_ramp.dat")
    t = measure.vector(ramp, "time")
    current = measure.vector(ramp, "i(vmeas)")
    marker = measure.vector(ramp, "v(tend)")
    if np.ptp(marker) > 1e-9 * abs(marker[0]):
        raise MeasureError("v(tend) is not constant")
    ramp_end = float(marker[0])

    window = t[-1] - ramp_end
    if window < BIAS_WINDOW:
        raise MeasureError(f"the ramp run watches {window * 1e6:.3g} us after the ramp, "
                           f"less than {BIAS_WINDOW * 1e6:.3g} us")

    span = BIAS_FINAL * (t[-1] - t[0])
    final = measure.window_mean(t, current, t[-1] - span, t[-1])
    if final < BIAS_ALIVE * on:
        # A core that never starts has not settled by the end of the run: its settling
        # time is at least the whole window after the ramp, which is printed.
        print(f"post biasstart: the ramp run ends at {final * 1e6:.3f} uA, below "
              f"{BIAS_ALIVE:.0%} of the forced-on {on * 1e6:.3f} uA: the core never starts, "
              f"and settle_us is the whole window after the ramp, a lower bound",
              file=sys.stderr)
        return {"settle_us": window * 1e6, "i_on_ua": on * 1e6, "i_final_ua": final * 1e6}

    band = SETTLE_SHARE * on
    measure.check_quiet(t, current, span, 0.1 * band)
    settle = measure.settling_time(t, current, on, band, ramp_end)

    return {"settle_us": settle * 1e6, "i_on_ua": on * 1e6, "i_final_ua": final * 1e6}


def budget(folder):
    columns = _load(folder, "budget.dat")
    t = measure.vector(columns, "time")
    vout = measure.vector(columns, "v(vout)")
    load = measure.vector(columns, "v(iset)")

    rise, _ = measure.edge_span(t, load, "rise")
    light = _regulated_until(t, vout, rise)
    heavy = _regulated_until(t, vout, t[-1])

    vref, vfb, v1 = _means(columns, ("v(vref)", "vfb", "v1"), rise - FINAL_SPAN, rise)
    _, ratio = output_range()

    return {
        "offset_mv": (vfb - vref) * ratio * 1e3,
        "ratio_mv": vref * (light / vfb - ratio) * 1e3,
        "load_mv": (light - heavy) * 1e3,
        "vout_50u": light,
        "vout_5m": heavy,
        "v1_50u": v1,
    }


def budget_ea(folder):
    columns = _load(folder, "budget_ea.dat")
    t = measure.vector(columns, "time")
    difference = measure.vector(columns, "v(vfb)") - measure.vector(columns, "v(vref)")
    measure.check_quiet(t, difference, QUIET_SPAN, SERVO_QUIET)

    start = t[-1] - FINAL_SPAN
    v1, vg, vgset = _means(columns, ("v(v1)", "v(vg)", "v(vgset)"), start, t[-1])
    if abs(vg - vgset) > SERVO_ERROR:
        raise MeasureError(f"the servo leaves VG at {vg:.4f} V against {vgset:.4f} V, so V1 "
                           f"is not at its regulating level")

    offset = measure.window_mean(t, difference, start, t[-1])
    return {"offset_mv": offset * output_range()[1] * 1e3, "v1": v1, "vg": vg}


def budget_div(folder):
    columns = _load(folder, "budget_div.dat")
    t = measure.vector(columns, "time")
    vout = measure.settled_final(t, measure.vector(columns, "v(vout)"), FINAL_SPAN, QUIET_SPAN,
                                 SETTLE_SHARE, *vout_window())
    vfb = measure.settled_final(t, measure.vector(columns, "v(vfb)"), FINAL_SPAN, QUIET_SPAN,
                                SETTLE_SHARE)
    vref, = _means(columns, ("v(vref)",), t[-1] - FINAL_SPAN, t[-1])

    return {"ratio_mv": vref * (vout / vfb - output_range()[1]) * 1e3, "vfb": vfb}
# ---------------------------------------------------------------------------
# Datasheet curves
# ---------------------------------------------------------------------------

def _line_step(folder, name="curves_line.dat"):
    columns = _load(folder, name)
    t = measure.vector(columns, "time")
    source = measure.vector(columns, "v(vsrc)")
    vout = measure.vector(columns, "v(vout)")

    top = measure.plateau_start(t, source)
    fall, _ = measure.edge_span(t[t >= top], source[t >= top], "fall")
    rise, _ = measure.edge_span(t[t >= top], source[t >= top], "rise", after=fall)

    figures = {}
    for edge, start, stop in (("fall", fall, rise), ("rise", rise, t[-1])):
        before_t, before_vout = _until(t, vout, start)
        before = measure.settled_final(before_t, before_vout, FINAL_SPAN, QUIET_SPAN,
                                       SETTLE_SHARE, *vout_window())
        after = (t >= start) & (t <= stop)
        final = measure.settled_final(t[after], vout[after], FINAL_SPAN, QUIET_SPAN,
                                      SETTLE_SHARE, *vout_window())
        lowest, highest = measure.window_extremes(t, vout, start, stop)
        recover = measure.settling_time(t[after], vout[after], final, SETTLE_SHARE * final, start)
        figures[f"line_{edge}_dip_mv"] = (before - lowest) * 1e3
        figures[f"line_{edge}_peak_mv"] = (highest - before) * 1e3
        figures[f"line_{edge}_recover_us"] = recover * 1e6
        if edge == "fall":
            figures["line_fall_dip_pct"] = (before - lowest) / before * 100

    target, _ = output_range()
    lowest, highest = measure.window_extremes(t, vout, fall, t[-1])
    figures["line_deviation_pct"] = max(target - lowest, highest - target) / target * 100
    return figures


def _power_up(folder, load):
    columns = _load(folder, f"curves_powerup_{load}.dat")
    t = measure.vector(columns, "time")
    vout = measure.vector(columns, "v(vout)")

    ramp_start, _ = measure.edge_span(t, measure.vector(columns, "v(vsrc)"), "rise")
    final = measure.settled_final(t, vout, FINAL_SPAN, QUIET_SPAN, SETTLE_SHARE,
                                  *vout_window())
    _, highest = measure.window_extremes(t, vout, t[0], t[-1])
    settle = measure.settling_time(t, vout, final, SETTLE_SHARE * final, ramp_start)
    return {
        f"noload_{load}_peak_v": highest,
        f"noload_{load}_peak_pct": (highest - final) / final * 100,
        f"noload_{load}_settle_us": settle * 1e6,
    }


def _dropout_curve(folder):
    name = "curves_dropout.dat"
    t, source, vin, vout, fall, top = _sweep(folder, name)

    # nominal is the output at a 1.8 V source, read on the way down
    at = {}
    for level in (DROPOUT_FROM, LINE_LOW):
        moment = measure.first_crossing(t, source, level, "fall", after=fall)
        at[level] = _regulating(float(np.interp(moment, t, vout)),
                                f"VOUT at a {level} V source")
    return {
        "sweep_dropout_mv": _dropout_mv(name, t, vin, vout, at[DROPOUT_FROM], fall),
        "sweep_vout_nom": at[DROPOUT_FROM],
        "line_reg_mv_v": (top - at[LINE_LOW]) / (LINE_TOP - LINE_LOW) * 1e3,
    }


def _noise(folder, stem="curves_noise"):
    _operating_point(folder, f"{stem}_op.dat")
    columns = _load(folder, f"{stem}.dat")
    freq = measure.vector(columns, "frequency")
    density = measure.vector(columns, "onoise_spectrum")
    if not (math.isclose(freq[0], NOISE_LOW, rel_tol=1e-3)
            and math.isclose(freq[-1], NOISE_HIGH, rel_tol=1e-3)):
        raise MeasureError(f"the noise sweep runs from {freq[0]:.4g} to {freq[-1]:.4g} Hz, "
                           f"not {NOISE_LOW:.4g} to {NOISE_HIGH:.4g} Hz")
    total = measure.integrated_noise(freq, density)

    totals = noise.read_totals(Path(folder) / f"{stem}_total.txt")
    reported, devices = noise.device_noise(totals)
    if abs(total - reported) > NOISE_SUM * reported:
        raise MeasureError(f"the density integrates to {total * 1e6:.4g} uV rms, ngspice "
                           f"reports {reported * 1e6:.4g} uV rms")

    text = measure.read_text(Path(folder) / "cells.spice")
    groups = noise.poly_groups(text, "carlumo_core", POLY_BLOCKS)

    power = {"poly": 0.0, "ldo": 0.0, **{group: 0.0 for group in POLY_BLOCKS}}
    for device, value in devices.items():
        path = noise.instance_path(device)
        if not path.startswith(CORE_PATH):
            continue
        power["ldo"] += value ** 2
        inner = path[len(CORE_PATH):]
        owners = [group for leaf, group in groups.items() if inner.startswith(leaf + ".")]
        if owners:
            power["poly"] += value ** 2
            if owners[0] in POLY_BLOCKS:
                power[owners[0]] += value ** 2
    for group in POLY_BLOCKS:
        if power[group] <= 0:
            raise MeasureError(f"the poly resistors of the {group} make no noise")

    figures = {
        "noise_uv": total * 1e6,
        "noise_ldo_uv": math.sqrt(power["ldo"]) * 1e6,
        "noise_1k_nv": measure.density_at(freq, density, 1e3) * 1e9,
        "noise_100k_nv": measure.density_at(freq, density, 1e5) * 1e9,
        "poly_share_pct": power["poly"] / reported ** 2 * 100,
    }
    for group in POLY_BLOCKS:
        figures[f"{group}_share_pct"] = power[group] / reported ** 2 * 100
    return figures


def linestep(folder):
    return _line_step(folder, "linestep.dat")


def output_noise(folder):
    return _noise(folder, "noise")


def curves(folder):
    figures = _line_step(folder)
    for load in ("10p", "100p"):
        figures.update(_power_up(folder, load))
    figures.update(_dropout_curve(folder))
    figures.update(_noise(folder))
    return figures


BENCHES = {
    "reg": reg,
    "oppoint": oppoint,
    "loop": loop,
    "margins": margins,
    "psrr": psrr,
    "psr_block": psr_block,
    "psr_balance": psr_balance,
    "dropout": dropout,
    "loadstep": loadstep,
    "startup": startup,
    "rangestep": rangestep,
    "iq": iq,
    "shutdown": shutdown,
    "enable": enable,
    "disable": disable,
    "glitch": glitch,
    "pins": pins,
    "biasstart": biasstart,
    "budget": budget,
    "budget_ea": budget_ea,
    "budget_div": budget_div,
    "linestep": linestep,
    "noise": output_noise,
    "curves": curves,
}


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m carlumo.post",
                                     description="Print a bench's figures from $SIGNOFF_DIR.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    args = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise MeasureError("SIGNOFF_DIR is not set")
        if not Path(folder).is_dir():
            raise MeasureError(f"run folder {folder} does not exist")
        figures = BENCHES[args.bench](folder)
    except MeasureError as error:
        print(f"post {args.bench}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
