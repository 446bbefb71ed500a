# ============================================================================
# test_measure.py   Figures from signals with known answers
# ============================================================================

import numpy as np
import pytest

from ocola import measure
from ocola.prbs import prbs7

FREQUENCY = np.logspace(6, 11, 501)


def one_pole(gain, pole):
    return gain / (1 + 1j * FREQUENCY / pole)


def second_order(centre, quality):
    ratio = FREQUENCY / centre
    return 1 / (1 - ratio**2 + 1j * ratio / quality)


# ----------------------------------------------------------------------------
# Small signal
# ----------------------------------------------------------------------------

def test_known_pole():
    response = one_pole(100.0, 1e9)
    assert measure.gain_db(FREQUENCY, response) == pytest.approx(40.0, abs=0.01)
    assert measure.bandwidth_hz(FREQUENCY, response) == pytest.approx(1e9, rel=0.005)
    assert measure.peaking_db(FREQUENCY, response) == pytest.approx(0.0, abs=1e-6)


def test_two_poles_halve_the_bandwidth():
    response = one_pole(10.0, 1e9) * one_pole(1.0, 1e9)
    assert measure.bandwidth_hz(FREQUENCY, response) == pytest.approx(0.6436e9, rel=0.005)


def test_known_peaking():
    # Q = 1 peaks at Q / sqrt(1 - 1 / (4 Q^2)), 1.249 dB
    response = second_order(1e9, 1.0)
    assert measure.peaking_db(FREQUENCY, response) == pytest.approx(1.249, abs=0.01)
    assert measure.bandwidth_hz(FREQUENCY, response) == pytest.approx(1.272e9, rel=0.01)


def bump(centre, height):
    """Unity away from centre and height at it."""
    ratio = FREQUENCY / centre
    return (1 - ratio**2 + 1j * ratio * height) / (1 - ratio**2 + 1j * ratio)


@pytest.mark.parametrize("heights", [(1.5, 2.0), (2.0, 1.5)])
def test_peaking_picks_the_higher_bump(heights):
    response = bump(1e8, heights[0]) * bump(1e10, heights[1])
    assert measure.peaking_db(FREQUENCY, response) == pytest.approx(20 * np.log10(2.0), abs=0.05)


def test_bandwidth_never_reached():
    with pytest.raises(measure.MeasureError, match="never falls"):
        measure.bandwidth_hz(FREQUENCY, one_pole(10.0, 1e12))


# ----------------------------------------------------------------------------
# Eye and bits
# ----------------------------------------------------------------------------

UNIT = 800e-12


def waveform(bits, jitter, step=2e-12, invert=False):
    """Bits as +-1 with 20 ps linear edges, each edge moved by its own jitter."""
    time = np.arange(0, len(bits) * UNIT, step)
    signal = np.full_like(time, 2.0 * bits[0] - 1)
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            centre = index * UNIT + jitter[index]
            level = 2.0 * bits[index] - 1
            ramp = np.clip((time - centre) / 20e-12 + 0.5, 0, 1)
            after = time >= centre - 10e-12
            signal[after] = (-level + 2 * level * ramp)[after]
    return time, -signal if invert else signal


def test_eye_with_known_jitter():
    bits = prbs7(381)
    jitter = np.where(np.arange(len(bits)) % 2 == 0, 0.1, -0.1) * UNIT
    time, signal = waveform(bits, jitter)
    opening, phase = measure.eye_opening_ui(time, signal, UNIT, 0, time[-1])
    assert opening == pytest.approx(0.8, abs=0.005)
    assert phase == pytest.approx(0.5, abs=0.01)


def test_eye_without_jitter_is_open():
    bits = prbs7(254)
    time, signal = waveform(bits, np.zeros(len(bits)))
    opening, _ = measure.eye_opening_ui(time, signal, UNIT, 0, time[-1])
    assert opening == pytest.approx(1.0, abs=0.005)


@pytest.mark.parametrize("late", [True, False])
def test_eye_takes_the_worst_edge_in_either_order(late):
    bits = prbs7(254)
    edges = [index for index in range(1, len(bits)) if bits[index] != bits[index - 1]]
    early, later = edges[5], edges[-5]
    jitter = np.zeros(len(bits))
    jitter[later if late else early] = 0.3 * UNIT
    jitter[early if late else later] = 0.1 * UNIT
    time, signal = waveform(bits, jitter)
    opening, _ = measure.eye_opening_ui(time, signal, UNIT, 0, time[-1])
    assert opening == pytest.approx(0.7, abs=0.005)


def test_bits_match_at_their_delay():
    bits = prbs7(254)
    time, signal = waveform(bits, np.zeros(len(bits)))
    delayed = np.interp(time - 3 * UNIT, time, signal, left=signal[0])
    received = measure.sample_bits(time, delayed, UNIT, 10 * UNIT, 200, 0.5)
    errors, latency = measure.bit_errors(received, bits, range(0, 16))
    assert (errors, latency) == (0, 7)


def test_reversed_polarity_counts_every_bit():
    bits = prbs7(254)
    time, signal = waveform(bits, np.zeros(len(bits)), invert=True)
    received = measure.sample_bits(time, signal, UNIT, 10 * UNIT, 200, 0.5)
    errors, _ = measure.bit_errors(received, bits, range(10, 11))
    assert errors == 200


def test_reversed_polarity_keeps_the_eye():
    bits = prbs7(254)
    jitter = np.where(np.arange(len(bits)) % 2 == 0, 0.05, -0.05) * UNIT
    opening = [measure.eye_opening_ui(*waveform(bits, jitter, invert=flip), UNIT, 0, 254 * UNIT)[0] for flip in (False, True)]
    assert opening[0] == pytest.approx(0.9, abs=0.005)
    assert opening[1] == pytest.approx(opening[0], abs=1e-9)


def test_too_few_crossings():
    time = np.linspace(0, 10e-9, 1001)
    with pytest.raises(measure.MeasureError, match="crossings"):
        measure.eye_opening_ui(time, np.sin(2 * np.pi * 1e8 * time), UNIT, 0, time[-1])


# ----------------------------------------------------------------------------
# Step response
# ----------------------------------------------------------------------------

def damped_step(sign):
    time = np.linspace(0, 10e-9, 10001)
    after = np.clip(time - 1e-9, 0, None)
    signal = np.where(time > 1e-9, 1 - sign * np.exp(-after / 1e-9) * np.cos(2 * np.pi * 1e9 * after), 0.0)
    return time, signal


@pytest.mark.parametrize("sign", [1, -1])
def test_ringing_in_both_directions(sign):
    # the envelope is exp(-2) two nanoseconds after the step, on either side
    time, signal = damped_step(sign)
    assert measure.ringing_pct(time, signal, 1e-9, 2e-9) == pytest.approx(100 * np.exp(-2), rel=0.005)


def test_ringing_of_an_inverted_step():
    time, signal = damped_step(1)
    assert measure.ringing_pct(time, -signal, 1e-9, 2e-9) == pytest.approx(100 * np.exp(-2), rel=0.01)


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

NOISE_FREQUENCY = np.logspace(5, 10, 251)


def test_white_noise():
    density = np.full_like(NOISE_FREQUENCY, 10e-9)
    expected = 10e-9 * np.sqrt(1e9 - 1e6)
    assert measure.integrated_noise(NOISE_FREQUENCY, density, 1e6, 1e9) == pytest.approx(expected, rel=0.002)


def test_flicker_noise():
    density = 1e-6 / np.sqrt(NOISE_FREQUENCY)
    expected = 1e-6 * np.sqrt(np.log(1000))
    assert measure.integrated_noise(NOISE_FREQUENCY, density, 1e6, 1e9) == pytest.approx(expected, rel=0.002)


def test_noise_outside_the_sweep():
    with pytest.raises(measure.MeasureError, match="does not span"):
        measure.integrated_noise(NOISE_FREQUENCY[60:], np.ones(191), 1e6, 1e9)


def test_trim_code_bit_order():
    # bit 0 high alone is code 1, bit 5 high alone is code 32
    low, high = 0.0, 1.8
    assert measure.trim_code([high, low, low, low, low, low], 0.9) == 1
    assert measure.trim_code([low, low, low, low, low, high], 0.9) == 32
    samples = [np.array([high, low])] + [np.array([low, high])] * 5
    assert list(measure.trim_code(samples, 0.9)) == [1, 62]


def test_trim_code_needs_six_bits():
    with pytest.raises(measure.MeasureError):
        measure.trim_code([1.8] * 5, 0.9)
