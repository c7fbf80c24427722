# ---------------------------------------------------------------------------
# model.py -- model card from block runs, and its supply rejection
# ---------------------------------------------------------------------------

import hashlib
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from carlumo import measure
from carlumo.measure import MeasureError
from carlumo import post
from carlumo.post import vout_window

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "carlumo_ldo_model.osdi"

# ---- Loads and frequencies ----
REFERENCE_LOAD = "500u"
REFERENCE_RANGE = {"SIGNOFF_RANGE": "0"}   # the card is fitted at range A only
COMPARED_LOADS = ("50u", "500u", "5m")
MODEL_LOADS    = ("50u", "150u", "500u", "1.5m", "5m")
ROW_FREQUENCY  = {"10k": 1e4, "100k": 1e5, "1m": 1e6}
CAP_FREQUENCY  = 1e5        # Hz, where block capacitances are read
PASS_TOP       = 20e-3      # A, largest pass current fitted, four times the load range
PASS_BAND      = (30e-6, 8e-3)  # A, the load range with margin, where the pass law is held
PASS_MARGIN    = 0.05       # V of VSD beyond the operating points of both ranges
PASS_OUTSIDE   = 0.05       # weight of the pass sweep outside its band
PASS_FIT       = 0.4        # largest error of the pass law's current or gds within its band
BLEEDER_SPAN   = (-0.3, 0.35)  # V about V1's operating point, the bleeder's fitted range
LAW_FLOOR      = 1e-6       # A, floor of the relative error of a law fit
MODULATION_KNEE = 0.01     # V, rounds |VDS| in the length modulation of the laws
DRIVE_SPAN     = (-0.25, 0.35)  # V about V1's operating point, the input device's fitted range
LIMIT_SPAN     = 0.3        # V either side of VFB's operating point, the first-stage sweep
BIAS_AGREEMENT = 0.01       # V, VBN of the bias core alone against the regulator's
CLAMP_SPAN     = 0.1        # V below V1's operating point, the clamp's fitted range
INJECTION_BAND = (10e3, 5e6)  # Hz, the injector's fitted band, half a decade over the 1 MHz rows
INJECTION_FIT  = 0.1        # largest error of the injector's fit, relative to its current

STEP_SIDES     = ("step_card", "step_regulator")
OFF_SIDES      = ("off_card", "off_regulator")
RANGE_SIDES    = ("range_card", "range_regulator")
RANGE_CASES    = {"rise": 1, "fall": 0}   # range after the edge
RANGE_LOADS    = ("0", "5m")
FAILURE_WORDS  = ("error", "aborted", "timestep too small")

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def spice_number(text):
    """A SPICE value with an optional scale suffix, such as 1.5m."""
    lowered = text.strip().lower()
    for suffix in sorted(SUFFIX, key=len, reverse=True):
        if lowered.endswith(suffix):
            try:
                return float(lowered[: -len(suffix)]) * SUFFIX[suffix]
            except ValueError:
                break
    try:
        return float(lowered)
    except ValueError:
        raise MeasureError(f"'{text}' is not a SPICE number") from None


# ---------------------------------------------------------------------------
# Device laws
# ---------------------------------------------------------------------------
# The same expressions stand in the Verilog-A source, so a card fitted here
# gives the currents that the model computes.

def _soft(x):
    return np.logaddexp(0.0, x)


def mos_law(params, vgs, vds, ut):
    """EKV current of a MOSFET with source on bulk (magnitudes, PMOS as NMOS)."""
    current, vt, n, sig, theta, lam = params
    pinch = (vgs - vt + sig * vds) / n
    forward = _soft(pinch / (2 * ut))
    reverse = _soft((pinch - vds) / (2 * ut))
    return (current * (forward ** 2 - reverse ** 2)
            / (1 + theta * 2 * ut * forward) * (1 + lam * np.sqrt(vds ** 2 + MODULATION_KNEE ** 2)))


def _solve_mos(residual, current):
    """Law parameters that minimise residual(params), searched on log is and log n."""
    unpack = lambda x: (np.exp(x[0]), x[1], np.exp(x[2]), x[3], x[4], x[5])
    start = np.array([np.log(np.abs(current).max() / 100), 0.45, np.log(1.3), 0.02, 0.1, 0.1])
    lower = [-40, -0.5, np.log(1.0), -0.2, 0.0, 0.0]
    upper = [5, 1.5, np.log(3.0), 0.5, 10.0, 5.0]
    result = least_squares(lambda x: residual(unpack(x)), start, bounds=(lower, upper),
                           x_scale="jac", max_nfev=4000)
    return tuple(float(value) for value in unpack(result.x))


def fit_mos(vgs, vds, current, ut):
    """Law parameters (is, vt, n, sig, theta, lam) from a current sweep."""
    vgs, vds, current = (np.asarray(a, dtype=float) for a in (vgs, vds, current))
    if len(current) < 12:
        raise MeasureError(f"a law needs at least 12 points, got {len(current)}")
    if not np.abs(current).max() > 0:
        raise MeasureError("the swept device carries no current")
    weight = 1.0 / (np.abs(current) + LAW_FLOOR)

    def residual(params):
        return (mos_law(params, vgs, vds, ut) - current) * weight

    params = _solve_mos(residual, current)
    return params, float(np.max(np.abs(residual(params))))


def fit_pass(vsg, vsd, current, ut, span):
    """Pass law from a VSG by VSD grid, held to the current, gm and gds within
    PASS_BAND and span (lowest and highest VSD), with the errors in and over the whole sweep."""
    vsg, vsd, current = (np.asarray(a, dtype=float) for a in (vsg, vsd, current))
    gates, drains = np.unique(np.round(vsg, 6)), np.unique(np.round(vsd, 6))
    if len(gates) < 4 or len(drains) < 4 or len(current) != len(gates) * len(drains):
        raise MeasureError(f"the pass sweep is no VSG by VSD grid ({len(current)} points)")
    grid = np.full((len(gates), len(drains)), np.nan)
    grid[np.searchsorted(gates, np.round(vsg, 6)),
         np.searchsorted(drains, np.round(vsd, 6))] = current
    if np.isnan(grid).any():
        raise MeasureError("the pass sweep has holes in its grid")

    # drain conductance and transconductance of the sweep, by central differences
    conductance = (grid[1:-1, 2:] - grid[1:-1, :-2]) / (drains[2:] - drains[:-2])
    transconductance = ((grid[2:, 1:-1] - grid[:-2, 1:-1])
                        / (gates[2:] - gates[:-2])[:, np.newaxis])
    gate_at, drain_at = np.meshgrid(gates[1:-1], drains[1:-1], indexing="ij")
    inner = grid[1:-1, 1:-1]
    held = ((inner > PASS_BAND[0]) & (inner < PASS_BAND[1])
            & (drain_at > span[0] - PASS_MARGIN) & (drain_at < span[1] + PASS_MARGIN))
    if held.sum() < 12:
        raise MeasureError(f"the pass sweep has {held.sum()} points within its band")
    gate_at, drain_at = gate_at[held], drain_at[held]
    conductance, transconductance = conductance[held], transconductance[held]

    fitted = current < PASS_TOP
    inside = ((current > PASS_BAND[0]) & (current < PASS_BAND[1])
              & (vsd > span[0] - PASS_MARGIN) & (vsd < span[1] + PASS_MARGIN))
    step = 1e-3

    def parts(params):
        level = (mos_law(params, vsg, vsd, ut) - current) / (np.abs(current) + LAW_FLOOR)
        drain = (mos_law(params, gate_at, drain_at + step, ut)
                 - mos_law(params, gate_at, drain_at - step, ut)) / (2 * step)
        gate = (mos_law(params, gate_at + step, drain_at, ut)
                - mos_law(params, gate_at - step, drain_at, ut)) / (2 * step)
        return (level, (drain - conductance) / np.abs(conductance),
                (gate - transconductance) / np.abs(transconductance))

    def residual(params):
        level, drain, gate = parts(params)
        return np.concatenate([(level * np.where(inside, 1.0, PASS_OUTSIDE))[fitted],
                               drain, gate])

    params = _solve_mos(residual, current)
    level, drain, gate = parts(params)
    band = float(max(np.max(np.abs(level[inside & fitted])), np.max(np.abs(drain)),
                     np.max(np.abs(gate))))
    if band > PASS_FIT:
        raise MeasureError(f"pass law: {band:.0%} off the device within its band, beyond "
                           f"{PASS_FIT:.0%}")
    return params, band, float(np.max(np.abs(level[fitted])))


def tanh_law(params, v):
    """Current of a device that leaves triode over a knee voltage, with length modulation."""
    current, knee, lam = params
    return current * np.tanh(v / knee) * (1 + lam * v)


def tanh_at(params, v, current, slope):
    """tanh_law parameters with the knee kept, and the given current and slope at v."""
    _, knee, _ = params
    if not current > 0:
        raise MeasureError(f"the law carries {current:.3g} A at {v:.3g} V")
    rising = np.tanh(v / knee)
    share = slope / current - (1 - rising ** 2) / knee / rising
    if not share * v < 1:
        raise MeasureError(f"a slope of {slope:.3g} S at {current:.3g} A and {v:.3g} V is "
                           f"beyond the law")
    lam = share / (1 - share * v)
    return float(current / (rising * (1 + lam * v))), float(knee), float(lam)


def fit_tanh(v, current):
    """(current, knee, lam) of tanh_law from a sweep over the device's own voltage."""
    v, current = np.asarray(v, dtype=float), np.asarray(current, dtype=float)
    if len(current) < 12:
        raise MeasureError(f"a law needs at least 12 points, got {len(current)}")
    scale = np.abs(current).max()
    if scale <= 0:
        raise MeasureError("the swept device carries no current")

    def residual(x):
        return (tanh_law((x[0], np.exp(x[1]), x[2]), v) - current) / scale

    result = least_squares(residual, [scale, np.log(0.1), 0.1], x_scale="jac", max_nfev=4000)
    params = (float(result.x[0]), float(np.exp(result.x[1])), float(result.x[2]))
    return params, float(np.max(np.abs(residual(result.x))))


def switch_law(params, v):
    """Share of the rail at an inverter chain's output, from its input level."""
    level, width = params
    return 0.5 * (1 + np.tanh((np.asarray(v, dtype=float) - level) / width))


def fit_switch(v, share):
    """(level, width) of switch_law from a rising input sweep and the output's share of VIN."""
    v, share = np.asarray(v, dtype=float), np.asarray(share, dtype=float)
    if len(share) < 12:
        raise MeasureError(f"a switch needs at least 12 points, got {len(share)}")
    if share[0] > 0.1 or share[-1] < 0.9:
        raise MeasureError(f"the output runs from {share[0]:.2f} to {share[-1]:.2f} of the "
                           f"rail, so it never switches")
    level = measure.first_crossing(v, share, 0.5, "rise")
    step = float(np.min(np.diff(v)))

    def residual(x):
        return switch_law((x[0], np.exp(x[1])), v) - share

    result = least_squares(residual, [level, np.log(5 * step)], x_scale="jac", max_nfev=4000)
    return ((float(result.x[0]), float(np.exp(result.x[1]))),
            float(np.max(np.abs(residual(result.x)))))


def source_law(params, v):
    """Current that a clamp sources into a node below its knee."""
    slope, knee, width = params
    return slope * width * _soft((knee - np.asarray(v, dtype=float)) / width)


def fit_source(v, current):
    """(slope, knee, width) of source_law from a sweep of the clamped node."""
    v, current = np.asarray(v, dtype=float), np.asarray(current, dtype=float)
    if len(current) < 12:
        raise MeasureError(f"a clamp needs at least 12 points, got {len(current)}")
    scale = current.max()
    if scale <= 0:
        raise MeasureError("the clamp sources no current")
    order = np.argsort(v)
    v, current = v[order], current[order]
    knee = float(v[np.flatnonzero(current > 0.05 * scale)[-1]])
    slope = scale / max(knee - v[0], 1e-3)

    def residual(x):
        return (source_law((np.exp(x[0]), x[1], np.exp(x[2])), v) - current) / scale

    start = [np.log(slope), knee, np.log(0.01)]
    result = least_squares(residual, start, x_scale="jac", max_nfev=4000)
    params = (float(np.exp(result.x[0])), float(result.x[1]), float(np.exp(result.x[2])))
    return params, float(np.max(np.abs(residual(result.x))))


def drain_modulation(params, vgs, vds, slope, ut):
    """Law parameters with the same current at (vgs, vds) and the given slope against VDS.

    A law fitted at one VDS fixes only is * (1 + lam * |VDS|) and vt - sig * VDS, so sig is
    taken into vt and lam is set from the slope."""
    current, vt, n, sig, theta, lam = params
    level = float(mos_law(params, vgs, vds, ut))
    rounded = float(np.sqrt(vds ** 2 + MODULATION_KNEE ** 2))
    if not level > 0:
        raise MeasureError("the device carries no current at its operating point")
    share = slope / level * rounded / vds
    if not 0 < share * rounded < 1:
        raise MeasureError(f"a slope of {slope:.3g} S against VDS at {level:.3g} A is beyond "
                           f"length modulation")
    modulation = share / (1 - share * rounded)
    return (current * (1 + lam * rounded) / (1 + modulation * rounded), vt - sig * vds, n, 0.0,
            theta, modulation)


# ---------------------------------------------------------------------------
# Gate network of Mf
# ---------------------------------------------------------------------------
# VF = (jw Cc V1 + (jw Cgsf + 1/RB) VIN + jw Cgdf VOUT) / (jw (Cc + Cgsf + Cgdf) + 1/RB),
# with the diode of Mf taken to follow VIN. The port currents add Cm1 and the gm of Mf,
# and VOUT's the gm of the bleeder.

def gate_network(params, omega, gmb=0.0):
    """Responses of the comp block to V1, VIN and VOUT; gmb is the bleeder's, from its own law."""
    cm1, cc, rb, cgsf, cgdf, gmf = params
    jw = 1j * omega
    total = jw * (cc + cgsf + cgdf) + 1 / rb
    from_v1 = jw * cc / total
    return {
        "vf_v1": from_v1,
        "vf_vin": (jw * cgsf + 1 / rb) / total,
        "vf_vout": jw * cgdf / total,
        "i_v1": -jw * (cm1 + cc * (1 - from_v1)),
        "i_vout": jw * cm1 - gmf * from_v1 + jw * cgdf * from_v1 - gmb,
    }


def fit_gate_network(freq, measured, gmb=0.0):
    """(Cm1, Cc, RB, Cgsf, Cgdf, gmf) from the comp block's responses to V1, VIN and VOUT."""
    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    names = ("vf_v1", "vf_vin", "vf_vout", "i_v1", "i_vout")
    for name in names:
        if name not in measured:
            raise MeasureError(f"gate network: response {name} missing")

    def residual(x):
        model = gate_network(np.exp(x), omega, gmb)
        parts = []
        for name in names:
            error = (model[name] - measured[name]) / (np.abs(measured[name]) + 1e-30)
            parts += [error.real, error.imag]
        return np.concatenate(parts)

    start = np.log([5e-12, 1.5e-12, 1e6, 0.3e-12, 0.03e-12, 300e-6])
    result = least_squares(residual, start, x_scale="jac", max_nfev=4000)
    return tuple(float(v) for v in np.exp(result.x)), float(np.max(np.abs(residual(result.x))))


# ---------------------------------------------------------------------------
# Supply injection
# ---------------------------------------------------------------------------
# carlumo_psr copies the sensed slope of VIN, behind the sense's first-order corner, into
# an output node held to VIN by a conductance, with a capacitance of its own to VSS, and
# the node reaches its gate through a capacitor. With the gate held this gives the current
# into the gate for a unit drive on VIN, and with VIN held the gate's admittance.

INJECTION_NAMES = ("cpsg", "cpsf", "fpsr", "cpyg", "gpzg", "cpzg", "cpyf", "gpzf", "cpzf")
INJECTION_RESPONSES = ("vg", "vf", "vg_admittance", "vf_admittance")


def injection(params, omega):
    """Current into held VG and VF for a unit drive on VIN, and the admittance of each."""
    cpsg, cpsf, fpsr, cpyg, gpzg, cpzg, cpyf, gpzf, cpzf = params
    jw = 1j * np.asarray(omega, dtype=float)
    sense = jw / (1 + jw / (2 * np.pi * fpsr))

    def output(copy, coupling, conductance, ground):
        node = conductance + jw * (coupling + ground)
        return (jw * coupling * (conductance + copy * sense) / node,
                jw * coupling * (conductance + jw * ground) / node)

    into_vg, at_vg = output(cpsg, cpyg, gpzg, cpzg)
    into_vf, at_vf = output(cpsf, cpyf, gpzf, cpzf)
    return {"vg": into_vg, "vf": into_vf, "vg_admittance": at_vg, "vf_admittance": at_vf}


def fit_injection(freq, measured):
    """INJECTION_NAMES from the block's responses, fitted over INJECTION_BAND."""
    freq = np.asarray(freq, dtype=float)
    for name in INJECTION_RESPONSES:
        if name not in measured:
            raise MeasureError(f"injector: response {name} missing")
    band = (freq >= INJECTION_BAND[0] * (1 - 1e-9)) & (freq <= INJECTION_BAND[1] * (1 + 1e-9))
    if band.sum() < 12:
        raise MeasureError(f"injector: {band.sum()} points within {INJECTION_BAND[0]:g} to "
                           f"{INJECTION_BAND[1]:g} Hz, fewer than 12")
    omega = 2 * np.pi * freq[band]
    responses = {name: np.asarray(measured[name], dtype=complex)[band]
                 for name in INJECTION_RESPONSES}
    middle = int(np.argmin(np.abs(np.log(omega / (2 * np.pi * 1e6)))))

    # Each injection must lead the supply as a capacitance from VIN does, and each gate must
    # see a capacitance at the bottom of the band.
    for gate in ("vg", "vf"):
        if (responses[gate][middle] / 1j).real <= 0:
            raise MeasureError(f"injector: the current into {gate.upper()} lags VIN's slope, "
                               f"so it injects in the wrong sense")
        if responses[f"{gate}_admittance"][0].imag <= 0:
            raise MeasureError(f"injector: {gate.upper()} sees no capacitance into the block "
                               f"at {freq[band][0]:g} Hz")

    def residual(x):
        model = injection(np.exp(x), omega)
        parts = []
        for name in INJECTION_RESPONSES:
            error = (model[name] - responses[name]) / np.abs(responses[name])
            parts += [error.real, error.imag]
        return np.concatenate(parts)

    guess = []
    for gate in ("vg", "vf"):
        admittance = responses[f"{gate}_admittance"]
        coupling = admittance[0].imag / omega[0]
        guess.append([abs(responses[gate][middle]) / omega[middle], coupling,
                      max(admittance[middle].real, 1e-9), 0.01 * coupling])
    start = np.log([guess[0][0], guess[1][0], 20e6] + guess[0][1:] + guess[1][1:])
    result = least_squares(residual, start, x_scale="jac", max_nfev=4000)
    params = tuple(float(v) for v in np.exp(result.x))
    error = float(np.max(np.abs(residual(result.x))))
    if error > INJECTION_FIT:
        raise MeasureError(f"injector: the fit is {error:.0%} off the block's responses, beyond "
                           f"{INJECTION_FIT:.0%}")
    return params, error


def read_injection(folder, op):
    """Injector's card parameters, with its current from VIN, from its fixture in the block
    runs, and the error of the fit."""
    folder = Path(folder)
    blocks_op = measure.read_wrdata(folder / "blocks_op.dat")
    at_op = lambda name: float(measure.vector(blocks_op, name)[0])

    # Its copy of the bias core must run as the regulator's does, and its output node sit
    # clear of VIN.
    if abs(at_op("v(i1_vbn)") - op["vbn"]) > BIAS_AGREEMENT:
        raise MeasureError(f"injector's bias core: VBN {at_op('v(i1_vbn)'):.4f} V against "
                           f"{op['vbn']:.4f} V in the regulator")
    drop = op["vin"] - at_op("v(xi1.z)")
    if drop < post.INJECT_ALIVE:
        raise MeasureError(f"injector: its output node sits {drop * 1e3:.0f} mV below VIN, so "
                           f"its output device is off")

    # A held source's current flows from the node into it, so it is what the block drives in,
    # and a driving source's current is the negative of what enters the block.
    psr = measure.read_wrdata(folder / "blocks_psr.dat")
    params, error = fit_injection(measure.vector(psr, "frequency"),
                                  {"vg": measure.vector(psr, "i(vi1_vg)", True),
                                   "vf": measure.vector(psr, "i(vi1_vf)", True),
                                   "vg_admittance": -measure.vector(psr, "i(vi2_vg)", True),
                                   "vf_admittance": -measure.vector(psr, "i(vi3_vf)", True)})
    card = dict(zip(INJECTION_NAMES, params))
    card["ipsr"] = -at_op("i(vi1_in)")
    if card["ipsr"] <= 0:
        raise MeasureError(f"injector: it draws {card['ipsr'] * 1e6:.3g} uA from VIN")
    return card, error


def read_bias_ripple(folder):
    """How far VBN and VBP follow VIN in the bias core alone, and the currents that each
    moves at held ports: into V1 from VBP, into VG and out of VOUT's sink from VBN."""
    bias = measure.read_wrdata(Path(folder) / "blocks_bias.dat")
    at_low = lambda name: float(measure.vector(bias, name, True)[0].real)
    ripple = {"vbn": at_low("v(i1_vbn)"), "vbp": at_low("v(i1_vbp)"),
              "v1_from_vbp": at_low("i(vea4_v1)"), "vg_from_vbn": at_low("i(vg4_vg)"),
              "sink_from_vbn": -at_low("i(vd3_out)")}
    if not (0 <= ripple["vbn"] < 0.5 and 0.5 < ripple["vbp"] < 1.5):
        raise MeasureError(f"bias core: VBN follows {ripple['vbn']:.3g} and VBP "
                           f"{ripple['vbp']:.3g} of VIN, so it is not regulating")
    return ripple


# ---------------------------------------------------------------------------
# Divider
# ---------------------------------------------------------------------------

def divider_response(cff, cfb, beta, gdiv, omega):
    """VFB over VOUT of the string with Cff across its upper part and Cfb at the tap."""
    upper, lower = gdiv / (1 - beta), gdiv / beta
    jw = 1j * np.asarray(omega, dtype=float)
    return (upper + jw * cff) / (upper + lower + jw * (cff + cfb))


def fit_divider(freq, response, beta, gdiv):
    """(Cff, Cfb) from the tap's response to VOUT, which is linear in both."""
    freq, response = np.asarray(freq, dtype=float), np.asarray(response, dtype=complex)
    if len(freq) < 12:
        raise MeasureError(f"the divider's response needs at least 12 points, got {len(freq)}")
    upper, lower = gdiv / (1 - beta), gdiv / beta
    jw = 1j * 2 * np.pi * freq
    matrix = np.column_stack([jw * (response - 1), jw * response])
    rhs = upper - response * (upper + lower)
    stacked = np.vstack([matrix.real, matrix.imag])
    solution, *_ = np.linalg.lstsq(stacked, np.concatenate([rhs.real, rhs.imag]), rcond=None)
    cff, cfb = (float(value) for value in solution)
    if cff <= 0 or cfb < 0:
        raise MeasureError(f"divider: Cff {cff:.3g} F and Cfb {cfb:.3g} F, not a "
                           f"capacitive divider")
    return cff, cfb


# ---------------------------------------------------------------------------
# Card
# ---------------------------------------------------------------------------

def _at(freq, values, at):
    """Complex value at one frequency, interpolated on a log axis."""
    freq = np.asarray(freq, dtype=float)
    if not freq[0] <= at <= freq[-1]:
        raise MeasureError(f"{at:g} Hz lies outside the sweep")
    log = np.log10(freq)
    return complex(np.interp(np.log10(at), log, values.real)
                   + 1j * np.interp(np.log10(at), log, values.imag))


def card_parameters(folder, op, ut):
    """Every card parameter from the block runs, with the worst error of each fit."""
    folder = Path(folder)
    load = lambda name, nested=False: measure.read_wrdata(folder / name, nested)
    card, fits = {}, {}
    omega_cap = 2 * np.pi * CAP_FREQUENCY

    # ---- operating point ----
    card.update(vin0=op["vin"], vref0=op["vref"], vfb0=op["vfb"], v10=op["v1"], vg0=op["vg"])
    blocks_op, laws_op = load("blocks_op.dat"), load("laws_op.dat")
    at_op = lambda name: float(measure.vector(blocks_op, name)[0])
    card["vdiode"] = op["vin"] - float(measure.vector(laws_op, "v(xcf.vd)")[0])

    # ---- supply branches ----
    # The bias core alone must settle where it runs in the regulator, not in its zero state.
    if abs(at_op("v(bs_vbn)") - op["vbn"]) > BIAS_AGREEMENT:
        raise MeasureError(f"bias core alone: VBN {at_op('v(bs_vbn)'):.4f} V against "
                           f"{op['vbn']:.4f} V in the regulator")
    card["ibias"] = -at_op("i(vbs_in)")
    card["itail"] = -at_op("i(vea1_in)")
    card["idiode"] = -float(measure.vector(laws_op, "i(vcf_in)")[0])

    # ---- first stage, loaded by the second stage's input ----
    ea = load("blocks_ea.dat")
    gm2_ac = load("blocks_gm2.dat")
    freq = measure.vector(ea, "frequency")
    out_fb = measure.vector(ea, "i(vea1_v1)", True)
    out_vin = measure.vector(ea, "i(vea2_v1)", True)
    out_v1 = measure.vector(ea, "i(vea3_v1)", True) + measure.vector(gm2_ac, "i(vg1_v1)", True)
    card["gm1"] = float(out_fb[0].real)

    # The fixtures hold VBN and let VBP ride on VIN, but the bias core passes part of VIN's
    # ripple to VBN and lets VBP lag it, which moves the stages' currents.
    ripple = read_bias_ripple(folder)
    card["gcm"] = float(out_vin[0].real) + ripple["v1_from_vbp"] * (ripple["vbp"] - 1)
    card["go1"] = float(-out_v1[0].real)
    card["c1"] = float(-_at(freq, out_v1, CAP_FREQUENCY).imag / omega_cap)

    law = load("blocks_ea_law.dat")
    (limit, _, _), fits["first_stage"] = fit_tanh(measure.vector(law, "v-sweep") - op["vfb"],
                                                  measure.vector(law, "i(ves_v1)"))
    card["ilim1"] = abs(limit)

    # ---- second stage ----
    from_v1 = measure.vector(gm2_ac, "i(vg1_vg)", True)
    from_vin = measure.vector(gm2_ac, "i(vg2_vg)", True)
    from_vg = measure.vector(gm2_ac, "i(vg3_vg)", True)
    card["cgin"] = float(_at(freq, from_vin, CAP_FREQUENCY).imag / omega_cap)
    card["cgss"] = float(-_at(freq, from_vg, CAP_FREQUENCY).imag / omega_cap) - card["cgin"]

    laws = load("blocks_gm2_law.dat")
    vg = measure.vector(laws, "v-sweep")
    sink = measure.vector(laws, "i(vgs_ma)")
    mirror = sink - measure.vector(laws, "i(vgs_mb)")
    sink_params, fits["sink"] = fit_tanh(vg, sink)
    mirror_params, fits["mirror"] = fit_tanh(op["vin"] - vg, mirror)

    # Both laws take their current and slope at VG's operating point from the sweep, since
    # with VG following VIN the difference of those slopes sets the stage's supply error.
    headroom = op["vin"] - op["vg"]
    at_vg = lambda values: float(np.interp(op["vg"], vg, values))
    sink_slope, mirror_slope = at_vg(np.gradient(sink, vg)), -at_vg(np.gradient(mirror, vg))
    card["is2"], card["vs2"], card["ls2"] = tanh_at(sink_params, op["vg"], at_vg(sink),
                                                    sink_slope)
    _, card["vm2"], card["lm2"] = tanh_at(mirror_params, headroom, at_vg(mirror),
                                          mirror_slope)
    card["ksn"] = -ripple["vg_from_vbn"] * ripple["vbn"] / at_vg(sink)

    # The input device's law is read through the mirror at VG's operating point, with V1 at
    # VSS as the zero, so the mirror current follows it down to nothing and never below.
    law = load("blocks_drive_law.dat")
    v1 = measure.vector(law, "v-sweep")
    if abs(v1[0]) > 1e-9:
        raise MeasureError(f"the second stage's V1 sweep starts at {v1[0]:.3g} V, not at VSS")
    output = measure.vector(law, "i(vgd_vg)")
    drive = output - output[0]
    card["vdx"] = float(np.interp(op["v1"], v1, measure.vector(law, "v(xgd.nd)")))
    keep = (v1 > op["v1"] + DRIVE_SPAN[0]) & (v1 < op["v1"] + DRIVE_SPAN[1])
    params, fits["drive"] = fit_mos(v1[keep], np.full(keep.sum(), card["vdx"]), drive[keep], ut)

    # Its drain follows VIN, and the stage's current into held VG from VIN, less the mirror's
    # own output conductance, is what the device's VDS adds.
    mirror_share = mirror_slope / at_vg(mirror)
    params = drain_modulation(
        params, op["v1"], card["vdx"],
        float(from_vin[0].real) - mirror_share * mos_law(params, op["v1"], card["vdx"], ut), ut)
    card.update(zip(("isx", "vtx", "nx", "sigx", "thx", "lamx"), params))
    step = 1e-3
    slope = (mos_law(params, op["v1"] + step, card["vdx"], ut)
             - mos_law(params, op["v1"] - step, card["vdx"], ut)) / (2 * step)
    fits["drive_gm"] = abs(slope / from_v1[0].real - 1)

    # The clamp's follower sources into V1 below a knee a little under V1's operating point.
    source = measure.vector(law, "i(vgd_v1)")
    keep = (v1 > op["v1"] - CLAMP_SPAN) & (v1 < op["v1"])
    (card["gk"], card["vk"], card["wk"]), fits["clamp"] = fit_source(v1[keep], source[keep])

    # XMD carries the input device's current, and the rest from VIN is the clamp's bias.
    at_rest = float(mos_law(params, op["v1"], card["vdx"], ut))
    card["iclamp"] = -at_op("i(vg1_in)") - 2 * at_rest

    law = load("blocks_pullup_law.dat", nested=True)
    params, fits["pullup"] = fit_mos(measure.vector(law, "v(go_vin,go_eni)"),
                                     measure.vector(law, "v(go_vin,go_vg)"),
                                     measure.vector(law, "i(vgo_vg)"), ut)
    card.update(zip(("isu", "vtu", "nu", "sigu", "thu", "lamu"), params))

    # ---- pass device ----
    law = load("blocks_pass_law.dat", nested=True)
    vsg = measure.vector(law, "v(ps_vin,ps_vg)")
    vsd = measure.vector(law, "v(ps_vin,ps_vout)")
    current = -measure.vector(law, "i(vps_sd)")
    # Both ranges' operating points, range B's output scaled from range A's by the taps
    div = load("blocks_div.dat")
    taps = (measure.vector(div, "v(d1_vfb)", True)[0].real
            / measure.vector(div, "v(d2_vfb)", True)[0].real)
    span = (op["vin"] - op["vout"] * taps, op["vin"] - op["vout"])
    params, fits["pass"], fits["pass_sweep"] = fit_pass(vsg, vsd, current, ut, span)
    card.update(zip(("isp", "vtp", "np", "sigp", "thp", "lamp"), params))

    pass_ac = load("blocks_pass.dat")
    gate_total = -_at(freq, measure.vector(pass_ac, "i(vp1_vg)", True), CAP_FREQUENCY).imag
    card["cgd"] = float(_at(freq, measure.vector(pass_ac, "i(vp2_vg)", True),
                            CAP_FREQUENCY).imag / omega_cap)
    card["cgs"] = float(gate_total / omega_cap) - card["cgd"]
    drain_total = -_at(freq, measure.vector(pass_ac, "i(vp2_out)", True), CAP_FREQUENCY).imag
    card["cdb"] = float(drain_total / omega_cap) - card["cgd"]

    # ---- Mf and its gate network ----
    law = load("blocks_mf_law.dat", nested=True)
    params, fits["mf"] = fit_mos(measure.vector(law, "v(cf_vin,xcf.vd)"),
                                 measure.vector(law, "v(cf_vin,cf_vout)"),
                                 -measure.vector(law, "i(vcf_sd)"), ut)
    card.update(zip(("isf", "vtf", "nf", "sigf", "thf", "lamf"), params))

    # ---- bleeder, from VOUT with its gate on V1 ----
    law = load("blocks_bleeder_law.dat", nested=True)
    v1 = measure.vector(law, "v(bl_v1)")
    keep = (v1 > op["v1"] + BLEEDER_SPAN[0]) & (v1 < op["v1"] + BLEEDER_SPAN[1])
    params, fits["bleeder"] = fit_mos(v1[keep], measure.vector(law, "v(bl_vout)")[keep],
                                      -measure.vector(law, "i(vbl_out)")[keep], ut)
    card.update(zip(("isb", "vtb", "nb", "sigb", "thb", "lamb"), params))
    gmb = float((mos_law(params, op["v1"] + step, op["vout"], ut)
                 - mos_law(params, op["v1"] - step, op["vout"], ut)) / (2 * step))

    # The bleeder's gm reaches VOUT from V1 beside Mf, so the gate network is fitted with it.
    comp = load("blocks_comp.dat")
    measured = {
        "vf_v1": measure.vector(comp, "v(c1_vf)", True),
        "vf_vin": measure.vector(comp, "v(c2_vf)", True),
        "vf_vout": measure.vector(comp, "v(c3_vf)", True),
        "i_v1": measure.vector(comp, "i(vc1_v1)", True),
        "i_vout": measure.vector(comp, "i(vc1_out)", True),
    }
    network, fits["gate_network"] = fit_gate_network(freq, measured, gmb)
    card.update(zip(("cm1", "cc", "rb", "cgsf", "cgdf"), network[:5]))
    card["cm2"] = float(-_at(freq, measure.vector(comp, "i(vc4_vg)", True),
                             CAP_FREQUENCY).imag / omega_cap)

    # ---- divider, sink and discharge ----
    div = load("blocks_div.dat")
    card["betaa"] = float(measure.vector(div, "v(d1_vfb)", True)[0].real)
    card["betab"] = float(measure.vector(div, "v(d2_vfb)", True)[0].real)
    card["gdiv"] = float(-measure.vector(div, "i(vd1_out)", True)[0].real)
    card["isink"] = -at_op("i(vd1_out)") - card["gdiv"] * op["vout"]
    card["ksk"] = ripple["sink_from_vbn"] * ripple["vbn"] / card["isink"]
    card["cff"], card["cfb"] = fit_divider(measure.vector(div, "frequency"),
                                           measure.vector(div, "v(d1_vfb)", True),
                                           card["betaa"], card["gdiv"])

    # The first stage's input loads the tap.
    card["cfb"] += float(-_at(freq, measure.vector(ea, "i(vea1_fb)", True),
                              CAP_FREQUENCY).imag / omega_cap)

    # The sink's knee, with the string's current taken off
    law = load("blocks_sink_law.dat")
    v = measure.vector(law, "v-sweep")
    sink = -measure.vector(law, "i(vds_out)") - card["gdiv"] * v
    (_, card["vsk"], _), fits["sink_knee"] = fit_tanh(v, sink)

    # Vdx_out feeds both copies and Vdy_out the one with its discharge off.
    law = load("blocks_discharge_law.dat", nested=True)
    string = measure.vector(law, "i(vdy_out)")
    params, fits["discharge"] = fit_mos(measure.vector(law, "v(dx_enb)"),
                                        measure.vector(law, "v(dx_vout)"),
                                        -measure.vector(law, "i(vdx_out)") - 2 * string, ut)
    card.update(zip(("isd", "vtd", "nd", "sigd", "thd", "lamd"), params))

    # ---- ripple injector ----
    injector, fits["injection"] = read_injection(folder, op)
    card.update(injector)

    # ---- bias core against VIN, from VSS up ----
    law = load("blocks_bias_law.dat")
    share = -measure.vector(law, "i(vbz_in)") / card["ibias"]
    (card["vbias"], card["wbias"]), fits["bias"] = fit_switch(measure.vector(law, "v-sweep"),
                                                             share)

    # ---- pin inverters, levels as shares of VIN ----
    pins = load("blocks_ctl.dat")
    share = measure.vector(pins, "v-sweep") / op["vin"]
    for pin, node in (("en", "v(ct_eni)"), ("rng", "v(ct_rngi)")):
        (card[f"v{pin}"], card[f"w{pin}"]), fits[pin] = fit_switch(
            share, measure.vector(pins, node) / op["vin"])

    for name, value in card.items():
        if not np.isfinite(value):
            raise MeasureError(f"card parameter {name} is not finite")
    return card, fits


def card_text(card):
    lines = [".model carlumo_ldo_model_card carlumo_ldo_model"]
    lines += [f"+ {name:<7} = {value: .6e}" for name, value in sorted(card.items())]
    return "\n".join(lines) + "\n"


def card_digest(text):
    """Eight hex digits of the card's SHA-256, as a number that signoff can print."""
    return int(hashlib.sha256(text.encode()).hexdigest()[:8], 16)


# ---------------------------------------------------------------------------
# Supply rejection
# ---------------------------------------------------------------------------

def psrr_db(freq, vout, vin, at):
    return -measure.gain_db_at(freq, vout / vin, at)


def read_psrr(folder, prefix, load):
    """PSRR curve of one load's run, with its operating point held to the window."""
    folder = Path(folder)
    op = measure.read_wrdata(folder / f"{prefix}_op_{load}.dat")
    vout = float(measure.vector(op, "v(vout)")[0])
    low, high = vout_window()
    if not low <= vout <= high:
        raise MeasureError(f"{prefix} at {load}: VOUT {vout:.4f} V lies outside "
                           f"{low} to {high} V, so it is not regulating")
    ac = measure.read_wrdata(folder / f"{prefix}_ac_{load}.dat")
    freq = measure.vector(ac, "frequency")
    ratio = measure.vector(ac, "v(vout)", True) / measure.vector(ac, "v(vin)", True)
    return freq, -20 * np.log10(np.abs(ratio))


def figures(model, transistors, row_load):
    """Printed figures from PSRR curves in dB, each a (freq, psrr) pair keyed by load."""
    at = lambda curve, f: float(np.interp(np.log10(f), np.log10(curve[0]), curve[1]))
    result = {
        "psrr_10k_min_db": min(at(curve, 1e4) for curve in model.values()),
        "psrr_10k_transistor_min_db": min(at(curve, 1e4) for curve in transistors.values()),
    }
    for name, frequency in ROW_FREQUENCY.items():
        result[f"psrr_{name}_err_max_db"] = max(
            abs(at(model[load], frequency) - at(transistors[load], frequency))
            for load in transistors)
    if row_load is not None:
        if row_load not in transistors or row_load not in model:
            raise MeasureError(f"row load {row_load} is not among the compared loads")
        result["psrr_100k_model_db"] = at(model[row_load], 1e5)
        result["psrr_100k_transistor_db"] = at(transistors[row_load], 1e5)
        result["psrr_100k_err_db"] = abs(result["psrr_100k_model_db"]
                                         - result["psrr_100k_transistor_db"])
    return result


# ---------------------------------------------------------------------------
# Load step
# ---------------------------------------------------------------------------

def idle_current(folder):
    """Input current less the load's, at rest on the light load before the step."""
    columns = measure.read_wrdata(Path(folder) / "loadstep.dat")
    t = measure.vector(columns, "time")
    rise, _ = measure.edge_span(t, measure.vector(columns, "v(iset)"), "rise")
    idle = measure.vector(columns, "iin") - measure.vector(columns, "iload")
    keep = t <= rise
    return measure.settled_final(t[keep], idle[keep], post.FINAL_SPAN, post.QUIET_SPAN,
                                 post.SETTLE_SHARE)


def relative_error_pct(model, transistors):
    if transistors == 0:
        raise MeasureError("the transistors' figure is zero, so no relative error exists")
    return abs(model - transistors) / abs(transistors) * 100


def step_figures(model_folder, transistor_folder):
    """Undershoot and quiescent current of the model against the transistors."""
    result = {}
    for side, folder in (("model", model_folder), ("transistor", transistor_folder)):
        result[f"undershoot_{side}_mv"] = post.loadstep(folder)["undershoot_mv"]
        result[f"iq_{side}_ua"] = idle_current(folder) * 1e6
    for name in ("undershoot", "iq"):
        unit = "mv" if name == "undershoot" else "ua"
        result[f"{name}_err_pct"] = relative_error_pct(result[f"{name}_model_{unit}"],
                                                       result[f"{name}_transistor_{unit}"])
    return result


def powerup_lowest(folder):
    """Lowest VOUT from time zero of the supply ramp up to the load step."""
    columns = measure.read_wrdata(Path(folder) / "loadstep.dat")
    t = measure.vector(columns, "time")
    rise, _ = measure.edge_span(t, measure.vector(columns, "v(iset)"), "rise")
    return float(np.min(measure.vector(columns, "v(vout)")[t <= rise]))


def off_figures(model_folder, transistor_folder):
    """VIN current with EN low of the model and of the transistors, in uA."""
    result = {f"off_iq_{side}_ua": post.shutdown(folder)["iq_ua"]
              for side, folder in (("model", model_folder), ("transistor", transistor_folder))}
    result["off_iq_err_ua"] = abs(result["off_iq_model_ua"] - result["off_iq_transistor_ua"])
    return result


def range_figures(results):
    """Settling and excursion of both sides after each range edge, keyed by case.

    results maps (case, side) to the rangestep figures of that run, where side is model or
    transistor. An output that never settles gives no excursion, and fails here."""
    figures = {}
    for case in sorted({case for case, _ in results}):
        for side in ("model", "transistor"):
            if (case, side) not in results:
                raise MeasureError(f"range change {case}: no {side} run")
            run = results[(case, side)]
            if "excursion_pct" not in run:
                raise MeasureError(f"range change {case}: the {side} output never settles")
            figures[f"range_{case}_settle_{side}_us"] = run["settle_us"]
            figures[f"range_{case}_excursion_{side}_pct"] = run["excursion_pct"]
        model = figures[f"range_{case}_settle_model_us"]
        transistor = figures[f"range_{case}_settle_transistor_us"]
        figures[f"range_{case}_settle_err_pct"] = (model - transistor) / transistor * 100
    return figures


# Card parameters that a coupling of the extracted core adds to, by the nets it joins
LAYOUT_COUPLINGS = {
    "cm1":  ("VOUT", "v1"),
    "cm2":  ("VOUT", "vg"),
    "cc":   ("v1", "vf"),
    "c1":   ("VSS", "v1"),
    "cgin": ("VIN", "vg"),
    "cgss": ("VSS", "vg"),
    "cgsf": ("VIN", "vf"),
    "cgdf": ("VOUT", "vf"),
    "cdb":  ("VIN", "VOUT"),
    "cpyg": ("vg", "xpsr_z"),
    "cpzg": ("VSS", "xpsr_z"),
    "cpyf": ("vf", "xpsr_z2"),
    "cpzf": ("VSS", "xpsr_z2"),
}


def layout_couplings(netlist):
    """Capacitance between each pair of LAYOUT_COUPLINGS in the extracted carlumo_core of a
    netlist, keyed by card parameter; empty for a netlist without extracted capacitors."""
    total, nets = {}, set()
    for words in _core_lines(netlist):
        names = [word.lower() for word in words[1:] if "=" not in word]
        if words[0].lower() == ".subckt":
            nets.update(names[1:])
        elif words[0][0] in "xX":
            nets.update(names[:-1])
        elif words[0][0] in "cC":
            if len(words) < 4:
                raise MeasureError(f"extracted capacitor '{' '.join(words)}' is garbled")
            nets.update(names[:2])
            pair = frozenset(names[:2])
            total[pair] = total.get(pair, 0.0) + spice_number(words[3])
    if not total:
        return {}
    couplings = {}
    for name, (first, second) in LAYOUT_COUPLINGS.items():
        for net in (first, second):
            if net.lower() not in nets:
                raise MeasureError(f"net {net} is not in the extracted carlumo_core")
        couplings[name] = total.get(frozenset((first.lower(), second.lower())), 0.0)
    return couplings


def _core_lines(netlist):
    """Words of the carlumo_core header and of each line inside it, in a netlist."""
    if not Path(netlist).is_file():
        raise MeasureError(f"{netlist} is missing")
    inside = False
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "carlumo_core"
            if inside:
                yield words
        elif words[0].lower() == ".ends":
            inside = False
        elif inside:
            yield words


def extracted_caps(netlist):
    """Capacitors inside the extracted carlumo_core of a netlist."""
    return sum(1 for words in _core_lines(netlist) if words[0][0] in "cC")


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def _ngspice(folder, deck, outputs):
    log = folder / (Path(deck).stem + ".log")
    with open(log, "w") as stream:
        status = subprocess.run(["ngspice", "-b", Path(deck).name], cwd=folder,
                                stdout=stream, stderr=subprocess.STDOUT).returncode
    text = log.read_text().lower().replace("reltol", "")
    if status != 0 or any(word in text for word in FAILURE_WORDS):
        raise MeasureError(f"{deck}: ngspice failed (exit {status}), see {log}")
    for name in outputs:
        if not (folder / name).is_file():
            raise MeasureError(f"{deck}: {name} was not written, see {log}")


def _oppoint(folder):
    op = measure.read_wrdata(folder / "regulator_op.dat")
    names = {"vin": "v(vin)", "vout": "v(vout)", "vref": "v(vref)", "vfb": "v(xdut.vfb)",
             "v1": "v(xdut.xcore.v1)", "vg": "v(xdut.xcore.vg)", "vbp": "v(xdut.xcore.vbp)",
             "vbn": "v(xdut.xcore.vbn)", "vf": "v(xdut.xcore.vf)"}
    values = {key: float(measure.vector(op, name)[0]) for key, name in names.items()}
    low, high = vout_window(REFERENCE_RANGE)
    if not low <= values["vout"] <= high:
        raise MeasureError(f"regulator at {REFERENCE_LOAD}: VOUT {values['vout']:.4f} V "
                           f"is not regulating")
    return values


def fit_card(folder, netlist, header, temp):
    """Card of the corner from the reference point of the regulator and its blocks alone."""
    folder = Path(folder)
    if not OSDI.is_file():
        raise MeasureError(f"{OSDI} is missing: run make model")
    (folder / ".spiceinit").write_text(SPICEINIT)
    if Path(header).resolve() != (folder / "header.spice").resolve():
        shutil.copy(header, folder / "header.spice")
    if Path(netlist).resolve() != (folder / "cells.spice").resolve():
        shutil.copy(netlist, folder / "cells.spice")
    for source in ["spice/carlumo_ldo.spice", "benches/ldo_env.inc", "benches/ldo_pins.inc"]:
        shutil.copy(ROOT / source, folder)
    for deck in (ROOT / "benches").glob("model_*.sp"):
        shutil.copy(deck, folder)
    shutil.copy(OSDI, folder)

    _ngspice(folder, "model_reference.sp", ["regulator_op.dat"])
    op = _oppoint(folder)
    (folder / "oppoint.inc").write_text(
        ".param " + " ".join(f"{key}_op={value:.10g}" for key, value in op.items()) + "\n"
        ".csparam vin_op={vin_op} vbn_op={vbn_op} vout_op={vout_op} vfb_op={vfb_op}\n")
    _ngspice(folder, "model_blocks.sp", ["blocks_op.dat", "blocks_div.dat", "blocks_bias.dat",
                                         "blocks_psr.dat"])
    _ngspice(folder, "model_laws.sp", ["laws_op.dat", "blocks_bleeder_law.dat",
                                       "blocks_sink_law.dat", "blocks_bias_law.dat"])
    _ngspice(folder, "model_pins.sp", ["blocks_ctl.dat"])
    ut = 8.617333262e-5 * (temp + 273.15)
    card, fits = card_parameters(folder, op, ut)
    for name, capacitance in layout_couplings(folder / "cells.spice").items():
        card[name] += capacitance
    text = card_text(card)
    (folder / "card.inc").write_text(text)
    return text, fits


def run(folder, netlist, header, vdd, temp, cl, row_load, range_level=0, mode="psrr"):
    folder = Path(folder)
    text, fits = fit_card(folder, netlist, header, temp)
    (folder / "corner.inc").write_text(f".param vdd={vdd:.6g} cl={cl:.6g} range={range_level:g}\n"
                                       f".temp {temp:.6g}\n")

    if mode == "psrr":
        _ngspice(folder, "model_regulator.sp",
                 [f"regulator_ac_{load}.dat" for load in COMPARED_LOADS])
        _ngspice(folder, "model_card.sp", [f"model_ac_{load}.dat" for load in MODEL_LOADS])
        model = {load: read_psrr(folder, "model", load) for load in MODEL_LOADS}
        transistors = {load: read_psrr(folder, "regulator", load) for load in COMPARED_LOADS}
        _write_curves(folder / "model_psrr.dat", model, transistors)
        result = figures(model, transistors, row_load)
    elif mode == "step":
        for side in STEP_SIDES + OFF_SIDES:
            (folder / side).mkdir(exist_ok=True)
            output = "shutdown.dat" if side in OFF_SIDES else "loadstep.dat"
            _ngspice(folder, f"model_{side}.sp", [f"{side}/{output}"])
        result = step_figures(folder / "step_card", folder / "step_regulator")
        result["powerup_min_model_v"] = powerup_lowest(folder / "step_card")
        result["powerup_min_transistor_v"] = powerup_lowest(folder / "step_regulator")
        result.update(off_figures(folder / "off_card", folder / "off_regulator"))
        result.update(range_figures(range_runs(folder)))
    else:
        raise MeasureError(f"unknown mode {mode!r}")

    result["extracted_caps"] = extracted_caps(folder / "cells.spice")
    result["card_digest"] = card_digest(text)
    for name, error in fits.items():
        result[f"fit_{name}_err"] = error
    return result


def range_runs(folder):
    """Rangestep figures of the model and the transistors at each edge and load."""
    results = {}
    for direction, level in RANGE_CASES.items():
        for load in RANGE_LOADS:
            case = f"{direction}_{load}"
            (folder / "range_case.inc").write_text(f".param range={level} iload={load}\n")
            for side in RANGE_SIDES:
                (folder / side).mkdir(exist_ok=True)
                _ngspice(folder, f"model_{side}.sp", [f"{side}/rangestep.dat"])
                kept = folder / f"{side}_{case}"
                if kept.exists():
                    shutil.rmtree(kept)
                (folder / side).rename(kept)
                name = "model" if side == "range_card" else "transistor"
                results[(case, name)] = post.rangestep(kept, level)
    return results


def _write_curves(path, model, transistors):
    freq = next(iter(model.values()))[0]
    columns = [freq]
    header = ["freq_hz"]
    for prefix, curves in (("model", model), ("transistor", transistors)):
        for load, (f, psrr) in curves.items():
            if len(f) != len(freq) or np.any(f != freq):
                raise MeasureError(f"{prefix} {load}: frequency grid differs")
            header.append(f"{prefix}_{load}")
            columns.append(psrr)
    rows = np.column_stack(columns)
    lines = [" ".join(header)] + [" ".join(f"{v:.6e}" for v in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    mode = argv[0] if argv else "psrr"
    try:
        environment = {name: os.environ[f"SIGNOFF_{name}"]
                       for name in ("DIR", "NETLIST", "HEADER", "VDD", "TEMP", "CL")}
    except KeyError as missing:
        print(f"model: {missing.args[0]} is not set; run through signoff", file=sys.stderr)
        return 2
    row_load = os.environ.get("SIGNOFF_ILOAD") or None
    try:
        range_level = post.range_level()
        result = run(environment["DIR"], environment["NETLIST"], environment["HEADER"],
                     float(environment["VDD"]), float(environment["TEMP"]),
                     spice_number(environment["CL"]), row_load, range_level, mode)
    except MeasureError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
