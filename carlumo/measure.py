# ---------------------------------------------------------------------------
# measure.py -- waveform measurements for the benches
# ---------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """An input that can't be read, or a figure that is not defined."""


# ---------------------------------------------------------------------------
# Waveform files
# ---------------------------------------------------------------------------

def read_text(path):
    """A whole text file, or a MeasureError that names it."""
    path = Path(path)
    try:
        return path.read_text()
    except OSError as error:
        raise MeasureError(f"{path.name}: cannot be read ({error.strerror or error})") from None


def read_wrdata(path, nested=False):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    A complex vector takes two columns under the same name (real, imaginary) and is
    returned as one complex array. The first column is the scale, which must rise
    unless the file holds a nested sweep.
    """
    path = Path(path)
    lines = [line.split() for line in read_text(path).splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path.name}: empty")

    header = lines[0]
    if any(_is_number(name) for name in header):
        raise MeasureError(f"{path.name}: no header of vector names")
    if len(lines) < 2:
        raise MeasureError(f"{path.name}: header but no data")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise MeasureError(f"{path.name}: line {number} has {len(fields)} fields, "
                               f"the header {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path.name}: line {number} is not numeric") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path.name}: line {number} holds nan or inf")
        rows.append(values)
    table = np.array(rows)

    columns = {header[0]: table[:, 0]}
    index = 1
    while index < len(header):
        name = header[index]
        if name in columns:
            raise MeasureError(f"{path.name}: vector {name} appears twice")
        if index + 1 < len(header) and header[index + 1] == name:
            columns[name] = table[:, index] + 1j * table[:, index + 1]
            index += 2
        else:
            columns[name] = table[:, index]
            index += 1

    if not nested and len(table) > 1 and np.any(np.diff(table[:, 0]) < 0):
        raise MeasureError(f"{path.name}: scale {header[0]} is not monotonic")
    return columns


def vector(columns, name, complex_=False):
    """One named column, checked for its kind."""
    if name not in columns:
        raise MeasureError(f"vector {name} missing (found {', '.join(columns)})")
    values = columns[name]
    if complex_ != np.iscomplexobj(values):
        kind = "complex" if complex_ else "real"
        raise MeasureError(f"vector {name} is not {kind}")
    return values


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


# ---------------------------------------------------------------------------
# Levels and windows
# ---------------------------------------------------------------------------

def window_mean(t, y, start, stop):
    """Time-weighted mean of y over [start, stop], interpolating at both ends."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the run "
                           f"({t[0]:.4g} to {t[-1]:.4g} s)")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, y)], y[inside], [np.interp(stop, t, y)]))
    return float(np.trapezoid(values, times) / (stop - start))


def window_extremes(t, y, start, stop):
    """Lowest and highest value of y over [start, stop]."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the run")
    inside = (t > start) & (t < stop)
    values = np.concatenate(([np.interp(start, t, y)], y[inside], [np.interp(stop, t, y)]))
    return float(values.min()), float(values.max())


def crossings(x, y, level):
    """Every crossing of a level as (x, +1 rising or -1 falling), linearly interpolated.

    A point exactly at the level counts as above it.
    """
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    above = y >= level
    found = []
    for index in np.flatnonzero(above[1:] != above[:-1]):
        x0, x1 = x[index], x[index + 1]
        y0, y1 = y[index], y[index + 1]
        position = x0 + (level - y0) * (x1 - x0) / (y1 - y0)
        found.append((float(position), 1 if above[index + 1] else -1))
    return found


def first_crossing(x, y, level, direction, after=None):
    """First crossing of a level in one direction ("rise" or "fall"), at or after x = after."""
    sign = {"rise": 1, "fall": -1}[direction]
    for position, edge in crossings(x, y, level):
        if edge == sign and (after is None or position >= after):
            return position
    raise MeasureError(f"no {direction} through {level:.6g}")


def edge_span(t, y, direction, after=None):
    """Start and end of the first piecewise-linear edge between the lowest and highest level.

    The edge is found by its crossing of the middle level. Its start is the last sample
    still at the old level, its end the first sample at the new one.
    """
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    low, high = float(y.min()), float(y.max())
    if high <= low:
        raise MeasureError("the stimulus has no edge")
    middle = first_crossing(t, y, 0.5 * (low + high), direction, after)
    slack = 1e-6 * (high - low)
    old, new = (low, high) if direction == "rise" else (high, low)
    before = np.flatnonzero((t <= middle) & (np.abs(y - old) <= slack))
    behind = np.flatnonzero((t >= middle) & (np.abs(y - new) <= slack))
    if before.size == 0 or behind.size == 0:
        raise MeasureError("the stimulus edge has no flat level on both sides")
    return float(t[before[-1]]), float(t[behind[0]])


def plateau_end(t, y):
    """Last sample at which y still sits at its highest level."""
    return float(np.asarray(t, dtype=float)[_at_top(y)[-1]])


def plateau_start(t, y):
    """First sample at which y reaches its highest level."""
    return float(np.asarray(t, dtype=float)[_at_top(y)[0]])


def _at_top(y):
    y = np.asarray(y, dtype=float)
    high = float(y.max())
    slack = 1e-6 * max(high - float(y.min()), abs(high))
    return np.flatnonzero(y >= high - slack)


# ---------------------------------------------------------------------------
# Settling
# ---------------------------------------------------------------------------

def settling_time(t, y, target, band, start):
    """Time from start to the last instant at which y lies outside target +- band.

    Zero when y stays inside from start on. Fails when y ends outside the band.
    """
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if band <= 0:
        raise MeasureError(f"settling band {band:.3g} is not positive")
    if start < t[0] or start > t[-1]:
        raise MeasureError(f"settling start {start:.4g} s lies outside the run")

    error = np.abs(y - target)
    outside = np.flatnonzero(error > band)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == len(t) - 1:
        raise MeasureError(f"not settled: the run ends {y[-1] - target:+.4g} from "
                           f"{target:.6g}, outside +-{band:.3g}")

    edge = target + band if y[last] > target else target - band
    exit_time = t[last] + (edge - y[last]) * (t[last + 1] - t[last]) / (y[last + 1] - y[last])
    return max(0.0, float(exit_time - start))


def time_above(t, y, level, start):
    """Time from start to the last instant at which y lies above level.

    Zero when y stays at or below the level from start on. Fails when y ends above it.
    """
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if start < t[0] or start > t[-1]:
        raise MeasureError(f"start {start:.4g} s lies outside the run")

    above = np.flatnonzero((y > level) & (t >= start))
    if above.size == 0:
        return 0.0
    last = above[-1]
    if last == len(t) - 1:
        raise MeasureError(f"the run ends at {y[-1]:.4g}, above {level:.4g}")

    exit_time = t[last] + (level - y[last]) * (t[last + 1] - t[last]) / (y[last + 1] - y[last])
    return max(0.0, float(exit_time - start))


def check_quiet(t, y, span, limit):
    """Fail when y still moves by more than limit over the last span of the run."""
    low, high = window_extremes(t, y, t[-1] - span, t[-1])
    if high - low > limit:
        raise MeasureError(f"not settled at the end: moves {high - low:.4g} over the last "
                           f"{span:.3g} s, more than {limit:.3g}")


def check_drift(t, y, span, window, limit):
    """Fail when the mean of y over the last window moved by more than limit from its mean
    over the window that ends span earlier. Means, not extremes, so that the solver's own
    noise on a small current does not read as drift."""
    end = t[-1]
    if end - span - window < t[0]:
        raise MeasureError(f"the run is shorter than {span + window:.3g} s, so its drift "
                           f"can't be judged")
    last = window_mean(t, y, end - window, end)
    before = window_mean(t, y, end - span - window, end - span)
    if abs(last - before) > limit:
        raise MeasureError(f"not settled at the end: its mean moves {last - before:.4g} over "
                           f"the last {span:.3g} s, more than {limit:.3g}")


def settled_final(t, y, span, quiet_span, band_share, low=None, high=None):
    """Final value of a trace that must be at rest, optionally inside [low, high].

    The final value is the mean over the last span. The trace must move by less than a
    tenth of its settling band (band_share of the final value) over the last quiet_span.
    """
    final = window_mean(t, y, t[-1] - span, t[-1])
    if low is not None and not low <= final <= high:
        raise MeasureError(f"final value {final:.6g} lies outside {low:.6g} to {high:.6g}")
    check_quiet(t, y, quiet_span, 0.1 * band_share * abs(final))
    return final


def excursion_past(t, y, level, direction, after):
    """Largest travel of y beyond a level, in the direction in which y first crosses it
    ("rise" or "fall") at or after t = after. Zero when y never crosses it."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    try:
        reach = first_crossing(t, y, level, direction, after)
    except MeasureError:
        return 0.0
    if reach >= t[-1]:
        return 0.0
    lowest, highest = window_extremes(t, y, reach, t[-1])
    return max(0.0, highest - level if direction == "rise" else level - lowest)


# ---------------------------------------------------------------------------
# Loop gain
# ---------------------------------------------------------------------------

def loop_phase_deg(freq, gain):
    """Unwrapped phase of a loop gain in degrees, starting near 0 at the lowest frequency."""
    gain = np.asarray(gain, dtype=complex)
    if np.any(gain == 0):
        raise MeasureError("loop gain is zero at some frequency")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) >= 90:
        raise MeasureError(f"loop gain has phase {phase[0]:.1f} deg at {freq[0]:.3g} Hz, "
                           f"so the loop is not negative feedback")
    return phase


def unity_crossings(freq, gain):
    """Unity-gain crossings of |T| as (frequency, +1 up or -1 down), interpolated in log f."""
    freq = np.asarray(freq, dtype=float)
    magnitude = 20 * np.log10(np.abs(gain))
    return [(float(10 ** position), edge)
            for position, edge in crossings(np.log10(freq), magnitude, 0.0)]


def _check_sweep(freq, gain):
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if freq.size < 2 or np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequencies are not a positive rising sweep")
    magnitude = 20 * np.log10(np.abs(gain))
    if magnitude[0] <= 0:
        raise MeasureError(f"loop gain {magnitude[0]:.1f} dB at {freq[0]:.3g} Hz is below unity")
    return freq, np.log10(freq), magnitude, loop_phase_deg(freq, gain)


def phase_margin(freq, gain):
    """Unity frequency and 180 deg plus the phase of T there, at the first unity crossing."""
    freq, log_freq, _, phase = _check_sweep(freq, gain)
    unity = unity_crossings(freq, gain)
    if not unity:
        raise MeasureError(f"no unity-gain crossing up to {freq[-1]:.3g} Hz")
    ugf = unity[0][0]
    return ugf, 180.0 + float(np.interp(math.log10(ugf), log_freq, phase))


def gain_margin(freq, gain):
    """-|T| in dB where the phase of T first reaches -180 deg."""
    freq, log_freq, magnitude, phase = _check_sweep(freq, gain)
    try:
        inversion = first_crossing(log_freq, phase, -180.0, "fall")
    except MeasureError:
        raise MeasureError(f"phase never reaches -180 deg up to {freq[-1]:.3g} Hz") from None
    return -float(np.interp(inversion, log_freq, magnitude))


def loop_figures(freq, gain):
    """DC gain, unity frequency, phase margin, gain margin and crossing count of T(f).

    Fails for a loop with other than exactly one unity crossing, or with a gain margin of
    0 dB or less, because the phase margin at the first crossing says nothing of its
    stability.
    """
    ugf, margin = phase_margin(freq, gain)
    unity = unity_crossings(freq, gain)
    if len(unity) != 1:
        places = ", ".join(f"{frequency:.3g}" for frequency, _ in unity)
        raise MeasureError(f"{len(unity)} unity-gain crossings (at {places} Hz), so the loop "
                           f"has no single phase margin")
    inversion_margin = gain_margin(freq, gain)
    if inversion_margin <= 0:
        raise MeasureError(f"gain margin {inversion_margin:.2f} dB is not positive, so the "
                           f"loop is unstable whatever its phase margin")
    return {
        "dc_gain_db": float(20 * np.log10(np.abs(gain[0]))),
        "ugf_hz": ugf,
        "pm_deg": margin,
        "gm_db": inversion_margin,
        "crossings": len(unity),
    }


def injected_loop_gain(forward_v, return_v, forward_i, return_i):
    """Loop gain across a break in one wire from a voltage and a current injection.

    The voltage run injects in series at the break and gives the voltages on its forward
    side (into the amplifier) and its return side (from the loop's output). The current
    run injects into the break and gives the currents that flow from it into each side.
    Tv = -return_v / forward_v and Ti = return_i / forward_i are each exact only when one
    side's impedance is ideal, but

        T = (Tv Ti - 1) / (Tv + Ti + 2)

    holds for any impedances on both sides and for reverse transmission (Middlebrook,
    "Measurement of loop gain in feedback systems", 1975; Tian et al., "Striving for
    small-signal stability", 2001). In admittance parameters of the network seen from
    the two sides it is (y21 - y12) / (y11 + y22 + 2 y12).
    """
    arrays = [np.asarray(values, dtype=complex)
              for values in (forward_v, return_v, forward_i, return_i)]
    if len({values.shape for values in arrays}) != 1:
        raise MeasureError("the injection runs have different lengths")
    forward_v, return_v, forward_i, return_i = arrays
    if np.any(forward_v == 0) or np.any(forward_i == 0):
        raise MeasureError("an injection run reads zero on the forward side")

    voltage_ratio = -return_v / forward_v
    current_ratio = return_i / forward_i
    denominator = voltage_ratio + current_ratio + 2
    if np.any(denominator == 0):
        raise MeasureError("the injection runs give no loop gain at some frequency")
    return (voltage_ratio * current_ratio - 1) / denominator


def gain_db_at(freq, ratio, at):
    """20 log10 |ratio| at one frequency, interpolated in log f."""
    freq = np.asarray(freq, dtype=float)
    if not freq[0] <= at <= freq[-1]:
        raise MeasureError(f"{at:.3g} Hz lies outside the sweep")
    magnitude = 20 * np.log10(np.abs(ratio))
    return float(np.interp(math.log10(at), np.log10(freq), magnitude))


def band_lowest(freq, values, low, high):
    """Lowest value over [low, high] and its frequency; the sweep must span the band."""
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values, dtype=float)
    tolerance = 1e-6
    if freq[0] > low * (1 + tolerance) or freq[-1] < high * (1 - tolerance):
        raise MeasureError(f"the sweep runs from {freq[0]:.4g} to {freq[-1]:.4g} Hz and does "
                           f"not span {low:.4g} to {high:.4g} Hz")
    inside = (freq >= low * (1 - tolerance)) & (freq <= high * (1 + tolerance))
    index = int(np.argmin(values[inside]))
    return float(values[inside][index]), float(freq[inside][index])


def capacitance_at(freq, current, reference):
    """Capacitance that a current from a unit AC source stands for, I over j 2 pi f, at one
    frequency, and its phase against a pure capacitance in degrees."""
    freq = np.asarray(freq, dtype=float)
    if not freq[0] <= reference <= freq[-1]:
        raise MeasureError(f"{reference:.3g} Hz lies outside the sweep")
    ratio = np.asarray(current) / (2j * math.pi * freq)
    magnitude = float(np.interp(math.log10(reference), np.log10(freq), np.abs(ratio)))
    if magnitude <= 0:
        raise MeasureError(f"no current at {reference:.3g} Hz")
    phase = np.degrees(np.unwrap(np.angle(ratio)))
    return magnitude, float(np.interp(math.log10(reference), np.log10(freq), phase))


def capacitance_corner(freq, current, reference):
    """First frequency above the reference at which the capacitance of capacitance_at has
    fallen to 1/sqrt(2) of its value there, interpolated in log f."""
    freq = np.asarray(freq, dtype=float)
    level, _ = capacitance_at(freq, current, reference)
    magnitude = np.abs(np.asarray(current) / (2j * math.pi * freq))
    above = freq > reference
    below = np.nonzero(above & (magnitude < level / math.sqrt(2)))[0]
    if len(below) == 0:
        raise MeasureError(f"the current never falls 3 dB below its value at {reference:.3g} Hz "
                           f"within the sweep")
    index = below[0]
    if not above[index - 1]:
        raise MeasureError(f"the current is 3 dB down just above {reference:.3g} Hz")
    fraction = ((level / math.sqrt(2) - magnitude[index - 1])
                / (magnitude[index] - magnitude[index - 1]))
    logs = np.log10(freq[index - 1:index + 1])
    return float(10 ** (logs[0] + fraction * (logs[1] - logs[0])))


def plateaus(t, y, least, flat):
    """(start, stop) of each span of at least least seconds over which |dy/dt| < flat."""
    t = np.asarray(t, dtype=float)
    slope = np.abs(np.gradient(np.asarray(y, dtype=float), t))
    still = slope < flat
    spans = []
    index = 0
    while index < len(t):
        if not still[index]:
            index += 1
            continue
        end = index
        while end + 1 < len(t) and still[end + 1]:
            end += 1
        if t[end] - t[index] >= least:
            spans.append((float(t[index]), float(t[end])))
        index = end + 1
    return spans


def rational_fit(freq, response, zeros, poles, iterations=30):
    """Zeros and poles of N(s)/D(s) fitted to a frequency response, in Hz.

    Sanathanan-Koerner iteration on s scaled to the sweep's geometric middle, with D(0) = 1.
    A root is returned as s / (2 pi), so a left-half-plane root has a negative real part.
    Also returns the largest error of the fit relative to |response|.
    """
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response, dtype=complex)
    if freq.shape != response.shape or freq.size < 2 * (zeros + poles + 1):
        raise MeasureError(f"{freq.size} points are too few for {zeros} zeros and {poles} poles")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequencies are not a positive rising sweep")
    if np.any(response == 0):
        raise MeasureError("the response is zero at some frequency")

    scale = math.sqrt(freq[0] * freq[-1])
    s = 1j * freq / scale
    weight = np.ones(freq.size)
    for _ in range(iterations):
        basis = [s ** k for k in range(zeros + 1)] + [-response * s ** k for k in range(1, poles + 1)]
        matrix = np.array(basis).T * weight[:, None]
        target = response * weight
        real_matrix = np.vstack([matrix.real, matrix.imag])
        real_target = np.concatenate([target.real, target.imag])
        norms = np.linalg.norm(real_matrix, axis=0)
        solution = np.linalg.lstsq(real_matrix / norms, real_target, rcond=None)[0] / norms
        numerator = solution[:zeros + 1]
        denominator = np.concatenate([[1.0], solution[zeros + 1:]])
        weight = 1 / np.abs(np.polyval(denominator[::-1], s))

    model = np.polyval(numerator[::-1], s) / np.polyval(denominator[::-1], s)
    error = float(np.max(np.abs(model - response) / np.abs(response)))
    return (np.roots(numerator[::-1]) * scale, np.roots(denominator[::-1]) * scale, error)


def cancel_pairs(zeros, poles, tolerance=1e-3):
    """Zeros and poles left after removing each zero that lies on a pole within tolerance."""
    zeros, poles = list(zeros), list(poles)
    kept_zeros = []
    for zero in zeros:
        distances = [abs(zero - pole) / max(abs(pole), 1e-30) for pole in poles]
        if distances and min(distances) < tolerance:
            poles.pop(int(np.argmin(distances)))
        else:
            kept_zeros.append(zero)
    return np.array(kept_zeros, dtype=complex), np.array(poles, dtype=complex)


def signed_roots(roots):
    """One natural frequency per real root or conjugate pair, negative in the left half-plane,
    sorted by size."""
    kept = [root for root in roots if root.imag >= 0]
    return sorted((-abs(root) if root.real < 0 else abs(root) for root in kept), key=abs)


# ---------------------------------------------------------------------------
# Dropout
# ---------------------------------------------------------------------------

def dropout(t, vin, vout, nominal, share=0.01, after=None):
    """VIN - VOUT where VOUT first falls share below nominal, from above."""
    level = nominal * (1 - share)
    moment = first_crossing(t, vout, level, "fall", after)
    return float(np.interp(moment, t, vin) - np.interp(moment, t, vout))


# ---------------------------------------------------------------------------
# Noise
# ---------------------------------------------------------------------------

def integrated_noise(freq, density):
    """RMS of a noise density (per root hertz) over its whole sweep.

    The power density is taken as a power law of frequency between points, as
    ngspice does, so a white or a 1/f density integrates exactly.
    """
    freq = np.asarray(freq, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if freq.size < 2 or np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequencies are not a positive rising sweep")
    if np.any(power <= 0):
        raise MeasureError("the noise density is zero or negative at some frequency")

    ratio = freq[1:] / freq[:-1]
    slope = np.log(power[1:] / power[:-1]) / np.log(ratio)
    rising = slope + 1
    flat = np.abs(rising) < 1e-9
    safe = np.where(flat, 1.0, rising)
    pieces = np.where(flat, power[:-1] * freq[:-1] * np.log(ratio),
                      power[:-1] * freq[:-1] * (ratio ** safe - 1) / safe)
    return float(math.sqrt(pieces.sum()))


def density_at(freq, density, at):
    """A noise density at one frequency, interpolated in log f and log density."""
    freq = np.asarray(freq, dtype=float)
    if not freq[0] <= at <= freq[-1]:
        raise MeasureError(f"{at:.3g} Hz lies outside the sweep")
    return float(10 ** np.interp(math.log10(at), np.log10(freq), np.log10(density)))
