# ============================================================================
# measure.py   Bandwidth, peaking, eye, bit errors and noise
# ============================================================================

import numpy as np


class MeasureError(Exception):
    """A waveform from which the figure can't be taken."""


# ----------------------------------------------------------------------------
# Small signal
# ----------------------------------------------------------------------------

def magnitude_db(response):
    magnitude = np.abs(np.asarray(response))
    if np.any(magnitude <= 0):
        raise MeasureError("the response is zero at some frequency")
    return 20 * np.log10(magnitude)


def gain_db(frequency, response):
    """Gain at the lowest frequency of the sweep."""
    return float(magnitude_db(response)[0])


def bandwidth_hz(frequency, response):
    """First frequency at which the gain is 3 dB below its low-frequency value.

    The crossing is interpolated in log frequency. A sweep that never falls
    3 dB is refused rather than reported as its last frequency.
    """
    frequency = np.asarray(frequency, dtype=float)
    level = magnitude_db(response)
    target = level[0] - 3.0
    below = np.nonzero(level < target)[0]
    if len(below) == 0:
        raise MeasureError(f"the gain never falls 3 dB below {level[0]:.2f} dB up to {frequency[-1]:.3g} Hz")
    index = below[0]
    if index == 0:
        raise MeasureError("the sweep starts below its own -3 dB level")
    low, high = np.log10(frequency[index - 1]), np.log10(frequency[index])
    share = (level[index - 1] - target) / (level[index - 1] - level[index])
    return float(10 ** (low + share * (high - low)))


def peaking_db(frequency, response):
    """Highest gain above the low-frequency gain, zero for a monotone response."""
    level = magnitude_db(response)
    return float(max(0.0, np.max(level) - level[0]))


# ----------------------------------------------------------------------------
# Time domain
# ----------------------------------------------------------------------------

def crossings(time, signal, level=0.0):
    """Times at which the signal crosses the level, interpolated, with their direction."""
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float) - level
    sign = signal > 0
    index = np.nonzero(sign[1:] != sign[:-1])[0]
    share = signal[index] / (signal[index] - signal[index + 1])
    times = time[index] + share * (time[index + 1] - time[index])
    return times, np.where(sign[index + 1], 1, -1)


def eye_opening_ui(time, signal, unit, start, stop):
    """Horizontal eye opening at zero, in unit intervals.

    Crossing phases are folded into one unit interval, and the opening is the
    largest phase gap that no crossing enters.
    """
    times, _ = crossings(time, signal)
    times = times[(times >= start) & (times <= stop)]
    if len(times) < 8:
        raise MeasureError(f"only {len(times)} crossings between {start:.4g} s and {stop:.4g} s")
    phase = np.sort(np.mod(times, unit) / unit)
    gaps = np.diff(np.concatenate([phase, [phase[0] + 1.0]]))
    return float(np.max(gaps)), float(np.mod(phase[np.argmax(gaps)] + np.max(gaps) / 2, 1.0))


def sample_bits(time, signal, unit, start, count, phase):
    """Sign of the signal at the given phase of each of count unit intervals."""
    moments = (np.floor(start / unit) + np.arange(count) + phase) * unit
    if moments[-1] > time[-1]:
        raise MeasureError(f"the run ends at {time[-1]:.4g} s, before the last sample at {moments[-1]:.4g} s")
    return (np.interp(moments, time, signal) > 0).astype(int)


def trim_code(levels, threshold):
    """Code of the six trim bits from their voltages, bit 0 first.

    Each level may be one value or an array of samples, and the code has the
    same shape.
    """
    if len(levels) != 6:
        raise MeasureError(f"{len(levels)} trim bits, not 6")
    return sum((np.asarray(level) > threshold).astype(int) << bit for bit, level in enumerate(levels))


def bit_errors(received, sent, latency_range):
    """Errors of the received bits against the sent ones at the best latency.

    Polarity is never searched: an inverted output counts its bits as errors.
    Returns (errors, latency).
    """
    received, sent = np.asarray(received), np.asarray(sent)
    best = None
    for latency in latency_range:
        if latency < 0 or latency + len(received) > len(sent):
            continue
        errors = int(np.sum(received != sent[latency:latency + len(received)]))
        if best is None or errors < best[0]:
            best = (errors, latency)
    if best is None:
        raise MeasureError("no latency in range fits the sent sequence")
    return best


def ringing_pct(time, signal, start, settle):
    """Largest deviation from the final value after settle, in percent of the step.

    The step is the final value less the value just before start. The worst
    deviation is taken on either side of the final value.
    """
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    before = np.interp(start, time, signal)
    final = signal[-1]
    step = final - before
    if step == 0:
        raise MeasureError("the output does not move with the step")
    late = signal[time >= start + settle]
    if len(late) < 2:
        raise MeasureError("no points after the settling time")
    return float(100 * np.max(np.abs(late - final)) / abs(step))


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def integrated_noise(frequency, density, low, high):
    """RMS of a noise density in V/rtHz between low and high.

    The density is interpolated in log-log on a fine grid, and S(f) f is
    integrated over ln f, so a sweep with points per decade is weighted right.
    """
    frequency, density = np.asarray(frequency, dtype=float), np.abs(np.asarray(density))
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise MeasureError(f"the sweep {frequency[0]:.3g} to {frequency[-1]:.3g} Hz does not span {low:.3g} to {high:.3g} Hz")
    grid = np.logspace(np.log10(low), np.log10(high), 4001)
    power = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(density, 1e-30) ** 2)))
    return float(np.sqrt(np.trapezoid(power * grid, np.log(grid))))
