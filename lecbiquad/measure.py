"""Filter figures from sampled responses, waveforms and noise spectra."""
import math

import numpy as np
from scipy.integrate import trapezoid

HALF_POWER_DB = 10 * math.log10(2)  # 3.0103 dB
COHERENCE_CYCLES = 1e-3  # allowed deviation from a whole number of periods
NOISE_POINTS_PER_DECADE = 1000
FIT_POINTS = 8  # least points in a biquad fit's band


class MeasurementError(ValueError):
    pass


# ---- FREQUENCY RESPONSE ----

def checked_sweep(freq, values, what):
    """Frequency and values as arrays, or an error naming what is wrong with them."""
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values)
    if freq.ndim != 1 or freq.shape != values.shape or len(freq) < 2:
        raise MeasurementError(f"frequency ({freq.shape}) and {what} ({values.shape}) are not matching 1-D arrays")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(values))):
        raise MeasurementError(f"frequency or {what} holds values that are not finite")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasurementError("frequencies are not positive and strictly increasing")
    return freq, values


def checked_response(freq, h):
    freq, h = checked_sweep(freq, h, "response")
    magnitude = np.abs(h)
    if np.any(magnitude == 0):
        raise MeasurementError("response is zero at some frequency")
    return freq, 20 * np.log10(magnitude)


def dc_gain_db(freq, h):
    _, gain = checked_response(freq, h)
    return float(gain[0])


def cutoff_hz(freq, h):
    freq, gain = checked_response(freq, h)
    target = gain[0] - HALF_POWER_DB
    below = np.flatnonzero(gain < target)
    if len(below) == 0:
        raise MeasurementError(f"gain never falls {HALF_POWER_DB:.4f} dB below DC up to {freq[-1]:.6g} Hz")

    # log f against dB between the bracketing points
    upper = below[0]
    lower = upper - 1
    fraction = (target - gain[lower]) / (gain[upper] - gain[lower])
    log_f = np.log(freq[lower]) + fraction * (np.log(freq[upper]) - np.log(freq[lower]))
    return float(np.exp(log_f))


def peaking_db(freq, h):
    _, gain = checked_response(freq, h)
    return float(gain.max() - gain[0])


def gain_at_db(freq, h, f):
    freq, gain = checked_response(freq, h)
    if not freq[0] <= f <= freq[-1]:
        raise MeasurementError(f"{f:.6g} Hz lies outside the sweep {freq[0]:.6g} to {freq[-1]:.6g} Hz")
    return float(np.interp(np.log(f), np.log(freq), gain))


def attenuation_db(freq, h, f):
    return dc_gain_db(freq, h) - gain_at_db(freq, h, f)


def fit_biquad(freq, h, f_low, f_high):
    """f0 and Q of the poles, and the DC gain, of (b0 + b1 s + b2 s^2) / (1 + s / (Q w0) + s^2 / w0^2)
    fitted to h from f_low to f_high.

    The numerator takes up feed-forward paths, so that Q is that of the poles whatever zeros
    lie beyond the band. The fit is linear (Levy's method): it minimises |h D(s) - N(s)| over
    the band, real and imaginary parts alike."""
    freq, h = checked_sweep(freq, h, "response")
    if not freq[0] <= f_low < f_high <= freq[-1]:
        raise MeasurementError(f"band {f_low:.6g} to {f_high:.6g} Hz does not lie within the sweep "
                               f"{freq[0]:.6g} to {freq[-1]:.6g} Hz")
    inside = (freq >= f_low) & (freq <= f_high)
    if np.count_nonzero(inside) < FIT_POINTS:
        raise MeasurementError(f"band {f_low:.6g} to {f_high:.6g} Hz holds fewer than {FIT_POINTS} points")

    # unknowns a1, a2, b0, b1, b2 in s normalised to the band's top
    w_top = 2 * math.pi * f_high
    s = 2j * math.pi * freq[inside] / w_top
    h = h[inside]
    columns = np.stack([h * s, h * s ** 2, -np.ones_like(s), -s, -s ** 2], axis=1)
    matrix = np.concatenate([columns.real, columns.imag])
    target = np.concatenate([-h.real, -h.imag])
    (a1, a2, b0, _, _), *_ = np.linalg.lstsq(matrix, target, rcond=None)
    if not (a1 > 0 and a2 > 0 and b0 != 0):
        raise MeasurementError(f"fitted denominator 1 + {a1:.4g} s + {a2:.4g} s^2 (s in units of "
                               f"{w_top:.4g} rad/s) has no pair of stable poles")
    w0 = w_top / math.sqrt(a2)
    return w0 / (2 * math.pi), math.sqrt(a2) / a1, float(b0)


def fit_pole_pairs(freq, h, f_low, f_high, pairs):
    """f0 and Q of each of the given number of complex pole pairs, fitted to h from f_low to f_high
    with a numerator of the same order by Levy's method, as fit_biquad. Pairs come lowest Q first."""
    freq, h = checked_sweep(freq, h, "response")
    order = 2 * pairs
    if not freq[0] <= f_low < f_high <= freq[-1]:
        raise MeasurementError(f"band {f_low:.6g} to {f_high:.6g} Hz does not lie within the sweep "
                               f"{freq[0]:.6g} to {freq[-1]:.6g} Hz")
    inside = (freq >= f_low) & (freq <= f_high)
    if np.count_nonzero(inside) < 2 * FIT_POINTS:
        raise MeasurementError(f"band {f_low:.6g} to {f_high:.6g} Hz holds fewer than {2 * FIT_POINTS} points")

    # unknowns a1 .. a_order, then b0 .. b_order, in s normalised to the band's top
    w_top = 2 * math.pi * f_high
    s = 2j * math.pi * freq[inside] / w_top
    h = h[inside]
    powers = np.stack([s ** k for k in range(order + 1)], axis=1)
    columns = np.concatenate([h[:, None] * powers[:, 1:], -powers], axis=1)
    matrix = np.concatenate([columns.real, columns.imag])
    target = np.concatenate([-h.real, -h.imag])
    solution, *_ = np.linalg.lstsq(matrix, target, rcond=None)
    denominator = np.concatenate([[1.0], solution[:order]])
    poles = np.roots(denominator[::-1]) * w_top
    upper = poles[poles.imag > 0]
    if len(upper) != pairs or np.any(poles.real >= 0):
        raise MeasurementError(f"fitted denominator {np.array2string(denominator, precision=4)} (s in units of "
                               f"{w_top:.4g} rad/s) has no {pairs} pairs of stable complex poles")
    return sorted(((abs(pole) / (2 * math.pi), abs(pole) / (-2 * pole.real)) for pole in upper),
                  key=lambda pair: pair[1])


# ---- TONES BY FFT ----

def coherent_window(time, signal, start=None):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or len(time) < 4:
        raise MeasurementError(f"time ({time.shape}) and signal ({signal.shape}) are not matching 1-D arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasurementError("time or signal holds values that are not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time is not strictly increasing")

    start = time[0] if start is None else float(start)
    span = time[-1] - start
    step = np.median(np.diff(time))
    if start < time[0] - 1e-6 * step or span < step:
        raise MeasurementError(f"window from {start:.6g} s does not lie within {time[0]:.6g} to {time[-1]:.6g} s")

    # The end point repeats the start of the next period, so it is left out. Samples are
    # interpolated onto the window's own uniform grid; on a linearized run they fall on it.
    count = int(round(span / step))
    grid = start + span * np.arange(count) / count
    return span, np.interp(grid, time, signal)


def tone_amplitudes(time, signal, frequencies, start=None, tolerance=COHERENCE_CYCLES):
    span, samples = coherent_window(time, signal, start)
    spectrum = np.fft.rfft(samples)
    count = len(samples)

    amplitudes = []
    for frequency in frequencies:
        cycles = frequency * span
        whole = int(round(cycles))
        if whole < 1 or abs(cycles - whole) > tolerance:
            raise MeasurementError(
                f"window of {span:.9g} s holds {cycles:.6f} periods of {frequency:.6g} Hz, not a whole number")
        if 2 * whole >= count:
            raise MeasurementError(f"{frequency:.6g} Hz is not below half the sample rate of the window")
        amplitudes.append(2 * abs(spectrum[whole]) / count)
    return np.array(amplitudes)


def hd3_dbc(time, signal, f0, start=None):
    fundamental, third = tone_amplitudes(time, signal, [f0, 3 * f0], start)
    if fundamental == 0 or third == 0:
        raise MeasurementError(f"no tone at {f0:.6g} Hz or at its third harmonic")
    return float(20 * np.log10(third / fundamental))


# ---- NOISE ----

def integrated_noise_vrms(freq, density, f_low, f_high):
    freq, density = checked_sweep(freq, np.asarray(density, dtype=float), "noise density")
    if np.any(density <= 0):
        raise MeasurementError("noise density is not positive at every frequency")
    if not 0 < f_low < f_high:
        raise MeasurementError(f"band {f_low:.6g} to {f_high:.6g} Hz is empty")

    # Edges within a part per million count as covered, as ngspice rounds its sweep points.
    slack = 1e-6
    if f_low < freq[0] * (1 - slack) or f_high > freq[-1] * (1 + slack):
        raise MeasurementError(
            f"band {f_low:.6g} to {f_high:.6g} Hz is not covered by the spectrum {freq[0]:.6g} to {freq[-1]:.6g} Hz")
    f_low = max(f_low, freq[0])
    f_high = min(f_high, freq[-1])

    # Power density is interpolated in log-log onto a dense log grid, which follows a
    # power-law segment closely, and then integrated by trapezoids in f.
    decades = math.log10(f_high / f_low)
    points = max(int(math.ceil(decades * NOISE_POINTS_PER_DECADE)), 2) + 1
    grid = np.geomspace(f_low, f_high, points)
    power = np.exp(np.interp(np.log(grid), np.log(freq), np.log(density ** 2)))
    return float(np.sqrt(trapezoid(power, grid)))
