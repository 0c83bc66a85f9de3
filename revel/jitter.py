"""Phase noise and random jitter: an oscillator's impulse sensitivity, the loop's shaping and the integral.

Every density here is one-sided. Timing densities are in s^2/Hz, current densities in A^2/Hz,
impulse sensitivities in s/C (the shift of the output edges for a unit charge), and phase noise
L(f) in dBc/Hz, with S_phi = 2 L = (2 pi f0)^2 S_tau.
"""
import math

import numpy as np

BAND_LOW_HZ = 10e3
BAND_HIGH_HZ = 125e6


class JitterError(ValueError):
    """An input that can't give a density or an integral."""


# INPUTS

def spectrum(frequency, density, name="density"):
    """Frequency and density as float arrays, after the checks that every routine here needs."""
    try:
        frequency = np.asarray(frequency, dtype=float)
        density = np.asarray(density, dtype=float)
    except (TypeError, ValueError):
        raise JitterError(f"{name}: values that are not numbers") from None
    if frequency.ndim != 1 or density.shape != frequency.shape:
        raise JitterError(f"{name}: {density.shape} values for {frequency.shape} frequencies")
    if frequency.size < 2:
        raise JitterError(f"{name}: fewer than two points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise JitterError(f"{name}: a value that is not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise JitterError(f"{name}: frequencies must be positive and rising")
    if np.any(density < 0):
        raise JitterError(f"{name}: a negative density")
    return frequency, density


def read_spectrum(path):
    """Two columns (frequency in Hz, density) of a text file, '#' starting a comment."""
    rows = []
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise JitterError(f"{path}: {error.strerror}") from None
    for number, line in enumerate(lines, 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        words = text.replace(",", " ").split()
        if len(words) != 2:
            raise JitterError(f"{path}:{number}: expected two columns")
        try:
            rows.append([float(words[0]), float(words[1])])
        except ValueError:
            raise JitterError(f"{path}:{number}: a value that is not a number") from None
    if not rows:
        raise JitterError(f"{path}: no data")
    table = np.array(rows)
    return spectrum(table[:, 0], table[:, 1], str(path))


# INTEGRAL

def _log_value(frequency, density, at):
    """Density at `at` by straight lines on log-log axes (linear where a density is zero)."""
    k = int(np.clip(np.searchsorted(frequency, at) - 1, 0, frequency.size - 2))
    f1, f2, d1, d2 = frequency[k], frequency[k + 1], density[k], density[k + 1]
    if d1 > 0 and d2 > 0:
        return d1 * (at / f1) ** (math.log(d2 / d1) / math.log(f2 / f1))
    return d1 + (d2 - d1) * (at - f1) / (f2 - f1)


def _segment(f1, f2, d1, d2):
    """Integral of the power law through (f1, d1) and (f2, d2), exact for a power law."""
    if d1 <= 0 or d2 <= 0:
        return 0.5 * (d1 + d2) * (f2 - f1)
    slope = math.log(d2 / d1) / math.log(f2 / f1)
    if abs(slope + 1) < 1e-9:
        return d1 * f1 * math.log(f2 / f1)
    return d1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)


def integrate(frequency, density, low=BAND_LOW_HZ, high=BAND_HIGH_HZ):
    """Integral of a one-sided density from low to high, which the data must span."""
    frequency, density = spectrum(frequency, density)
    if not (0 < low < high):
        raise JitterError(f"band {low:g} to {high:g} Hz is empty")
    if low < frequency[0] * (1 - 1e-9) or high > frequency[-1] * (1 + 1e-9):
        raise JitterError(f"band {low:g} to {high:g} Hz lies outside the data "
                          f"({frequency[0]:g} to {frequency[-1]:g} Hz)")
    inside = (frequency > low) & (frequency < high)
    points = np.concatenate([[low], frequency[inside], [high]])
    values = [_log_value(frequency, density, f) for f in points]
    return sum(_segment(points[k], points[k + 1], values[k], values[k + 1]) for k in range(points.size - 1))


def rms_jitter_s(frequency, timing_density, low=BAND_LOW_HZ, high=BAND_HIGH_HZ):
    """Random jitter (s rms) of a one-sided timing density over the band."""
    return math.sqrt(integrate(frequency, timing_density, low, high))


# PHASE NOISE AND TIMING

def timing_density(phase_noise_dbc, carrier_hz):
    """Timing density (s^2/Hz) of a single-sideband phase noise L (dBc/Hz) on a carrier."""
    if not carrier_hz > 0:
        raise JitterError("the carrier frequency must be positive")
    return 2 * 10 ** (np.asarray(phase_noise_dbc, dtype=float) / 10) / (2 * math.pi * carrier_hz) ** 2


def phase_noise_dbc(timing, carrier_hz):
    """Single-sideband phase noise L (dBc/Hz) of a timing density (s^2/Hz) on a carrier."""
    if not carrier_hz > 0:
        raise JitterError("the carrier frequency must be positive")
    timing = np.asarray(timing, dtype=float)
    if np.any(timing <= 0):
        raise JitterError("a timing density that is not positive has no phase noise in dBc")
    return 10 * np.log10(timing * (2 * math.pi * carrier_hz) ** 2 / 2)


def phase_noise_jitter_s(frequency, phase_noise, carrier_hz, low=BAND_LOW_HZ, high=BAND_HIGH_HZ):
    """Random jitter (s rms) of a phase noise L (dBc/Hz) over the band."""
    frequency, _ = spectrum(frequency, np.zeros(np.size(frequency)), "phase noise")
    return rms_jitter_s(frequency, timing_density(phase_noise, carrier_hz), low, high)


# OSCILLATOR

def oscillator_rates(sensitivity, white, flicker):
    """Timing-variance rates of an oscillator from its sources over one cycle.

    sensitivity holds each source's effective impulse sensitivity (s/C) at evenly spaced phases
    of the cycle, white its white current density (A^2/Hz) there and flicker its flicker density
    (A^2/Hz) there at each offset frequency (sources x phases x frequencies). White noise moves
    the edges at the rate mean(h^2 S), and flicker, which is slow against the cycle, at
    mean(h sqrt(S))^2 for each source (the modulated form of the sensitivity's mean value).
    Returns the white rate (s) and the flicker rate at each offset (s), summed over sources.
    """
    h = np.asarray(sensitivity, dtype=float)
    white = np.asarray(white, dtype=float)
    flicker = np.asarray(flicker, dtype=float)
    if h.ndim != 2 or white.shape != h.shape or flicker.ndim != 3 or flicker.shape[:2] != h.shape:
        raise JitterError("sensitivity, white and flicker must be sources x phases (x frequencies)")
    if not (np.all(np.isfinite(h)) and np.all(np.isfinite(white)) and np.all(np.isfinite(flicker))):
        raise JitterError("a sensitivity or density that is not finite")
    if np.any(white < 0) or np.any(flicker < 0):
        raise JitterError("a negative density")
    white_rate = np.mean(h ** 2 * white, axis=1)
    flicker_rate = np.mean(h[:, :, None] * np.sqrt(flicker), axis=1) ** 2
    return white_rate, flicker_rate


def free_running(frequency, rate):
    """Timing density (s^2/Hz) of an oscillator whose edges wander at `rate` (s) at each offset."""
    frequency = np.asarray(frequency, dtype=float)
    return np.asarray(rate, dtype=float) / (2 * math.pi * frequency) ** 2


def frequency_noise_timing(frequency, frequency_density, carrier_hz):
    """Timing density (s^2/Hz) of a carrier whose frequency carries noise of density S_f (Hz^2/Hz)."""
    frequency = np.asarray(frequency, dtype=float)
    return np.asarray(frequency_density, dtype=float) / (carrier_hz * 2 * math.pi * frequency) ** 2


# LOOP

def loop_shaping(open_loop):
    """|H|^2 (to the output from the reference side) and |1 - H|^2 (from the oscillator side)."""
    gain = np.asarray(open_loop, dtype=complex)
    if not np.all(np.isfinite(gain)):
        raise JitterError("an open-loop gain that is not finite")
    closed = gain / (1 + gain)
    return np.abs(closed) ** 2, np.abs(1 / (1 + gain)) ** 2


def pump_timing(current_density_white, current_density_flicker, on_time_s, reference_hz, pump_a):
    """Detector-input timing density of a pump's noise current that reaches the filter for on_time_s a cycle.

    A pulse of duty d passes d of white noise and d^2 of noise slow against the pulse, and a mean
    current i moves the lock point by i T / Icp.
    """
    if not (0 < on_time_s < 1 / reference_hz) or not pump_a > 0:
        raise JitterError("the pump's on-time must lie inside a reference period, and its current be positive")
    duty = on_time_s * reference_hz
    current = duty * np.asarray(current_density_white) + duty ** 2 * np.asarray(current_density_flicker)
    return current / (reference_hz * pump_a) ** 2


def shares(parts, frequency, low=BAND_LOW_HZ, high=BAND_HIGH_HZ):
    """Jitter (s rms) of each part and of their sum, and each part's share of the variance."""
    if not parts:
        raise JitterError("no noise source")
    jitter = {name: rms_jitter_s(frequency, density, low, high) for name, density in parts.items()}
    total = math.sqrt(sum(value ** 2 for value in jitter.values()))
    share = {name: (value / total) ** 2 if total > 0 else 0.0 for name, value in jitter.items()}
    return jitter, total, share
