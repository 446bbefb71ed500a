# ============================================================================
# test_los.py   Thresholds, table and log of the LOS bench
# ============================================================================

import numpy as np
import pytest

from ocola import los, prbs


# ----------------------------------------------------------------------------
# Thresholds
# ----------------------------------------------------------------------------

def test_bracket_midway_between_miss_and_hit():
    assert los.bracket([1.0, 2.0, 3.0, 4.0], [0, 0, 1, 1], "t") == pytest.approx(2.5)


def test_bracket_in_any_order():
    assert los.bracket([4.0, 1.0, 3.0, 2.0], [1, 0, 1, 0], "t") == pytest.approx(2.5)


def test_bracket_takes_a_close_miss_above_a_hit():
    # 10.02 missed above a hit at 10.00, within the overlap allowed
    assert los.bracket([9.0, 10.0, 10.02, 11.0], [0, 1, 0, 1], "t") == pytest.approx(10.01)


def test_bracket_refuses_a_far_miss_above_a_hit():
    with pytest.raises(los.LosError):
        los.bracket([9.0, 10.0, 12.0, 13.0], [0, 1, 0, 1], "t")


@pytest.mark.parametrize("hits", [[0, 0, 0], [1, 1, 1]])
def test_bracket_needs_a_hit_and_a_miss(hits):
    with pytest.raises(los.LosError):
        los.bracket([1.0, 2.0, 3.0], hits, "t")


def decisions_for(threshold_neg, threshold_pos):
    """Search decisions of every tap whose u is the amplitude in mV."""
    found = []
    for tap in range(5):
        for value in np.linspace(1.0, 30.0, 30):
            found.append(dict(kind=los.SWEEP, tap=tap, positive=False, amp=value, cycle=0,
                              comp=int(value > threshold_neg[tap])))
            found.append(dict(kind=los.SWEEP, tap=tap, positive=True, amp=-value, cycle=0,
                              comp=int(-value > -threshold_pos[tap])))
    return found


def test_thresholds_of_each_tap_and_sign():
    neg = [5.2, 7.3, 10.4, 14.6, 20.8]
    pos = [6.4, 8.5, 11.6, 15.8, 22.9]
    found_neg, found_pos = los.thresholds(decisions_for(neg, pos), lambda decision: decision["amp"])
    assert found_neg == pytest.approx(neg, abs=0.6)
    assert found_pos == pytest.approx(pos, abs=0.6)


def test_thresholds_skip_settling_decisions():
    decisions = decisions_for([5.2] * 5, [6.4] * 5)
    # a settling decision that disagrees must not count
    decisions.append(dict(kind=los.SETTLE, tap=0, positive=False, amp=29.0, cycle=0, comp=0))
    found_neg, _ = los.thresholds(decisions, lambda decision: decision["amp"])
    assert found_neg[0] == pytest.approx(5.2, abs=0.6)


def test_hit_polarity():
    assert los.hit(0.02, False, 0.01, 0.01)
    assert not los.hit(0.005, False, 0.01, 0.01)
    assert los.hit(-0.02, True, 0.01, 0.01)
    assert not los.hit(0.02, True, 0.01, 0.01)


# ----------------------------------------------------------------------------
# Share of hits
# ----------------------------------------------------------------------------

def test_share_of_a_square_table():
    # half the phases at +1, half at -1 V per Vpp
    table = np.repeat([1.0, -1.0], 50)
    assert los.share(table, 0.5, 0.5, 1.0) == pytest.approx(0.5)
    assert los.share(table, 1.5, 1.5, 1.0) == 0.0
    # a threshold reached on one sign only
    assert los.share(table, 0.5, 1.5, 1.0) == pytest.approx(0.25)


def test_share_grows_with_amplitude():
    table = np.sin(np.linspace(0, 2 * np.pi, 400, endpoint=False))
    low, high = los.share(table, 0.9, 0.9, 1.0), los.share(table, 0.9, 0.9, 2.0)
    assert low < high
    # a sine is above 0.45 of its peak for 0.5 - asin(0.45) / pi of the time
    assert high == pytest.approx(0.5 - np.arcsin(0.45) / np.pi, abs=0.01)


# ----------------------------------------------------------------------------
# Waveform table
# ----------------------------------------------------------------------------

def synthetic_record(delay, gain=3.0, pins_vpp=0.016):
    """PRBS7 at the pins and, delayed, at the comparator, over four periods."""
    bits = prbs.prbs7(los.BITS) * 4
    start = 100e-9
    time = start + np.arange(0, len(bits) * los.UNIT, 5e-12)
    index = np.floor((time - start) / los.UNIT).astype(int)
    level = np.array(bits)[np.clip(index, 0, len(bits) - 1)] - 0.5
    pins = pins_vpp * level
    # the source's edges cross half way through their 100 ps
    shifted = np.floor((time - start - prbs.EDGE / 2 - delay) / los.UNIT).astype(int)
    delayed = np.array(bits)[np.clip(shifted, 0, len(bits) - 1)] - 0.5
    u = gain * pins_vpp * delayed
    return time, u, pins, start


def test_wave_table_finds_delay_and_scale():
    time, u, pins, start = synthetic_record(200e-12)
    table, pins_vpp, delay = los.wave_table(time, u, pins, start + los.BITS * los.UNIT, [])
    assert pins_vpp == pytest.approx(0.016, rel=1e-3)
    assert delay == pytest.approx(200e-12, abs=15e-12)
    assert len(table) == los.BITS * los.PHASES
    # u per Vpp at the pins is the gain times half a swing
    assert np.max(table) == pytest.approx(1.5, rel=0.01)
    # phase 0 sits on a bit boundary, so a bit's middle phase is settled
    middles = table[los.PHASES // 2::los.PHASES]
    assert np.all(np.abs(np.abs(middles) - 1.5) < 0.01)


def test_wave_table_refuses_a_short_record():
    time, u, pins, start = synthetic_record(0.0)
    with pytest.raises(los.LosError):
        los.wave_table(time, u, pins, start + 3 * los.BITS * los.UNIT, [])


def test_wave_table_leaves_out_the_kicks():
    time, u, pins, start = synthetic_record(100e-12)
    edges = start + np.arange(0, 400e-9, 20e-9)
    kicked = u + np.where(np.mod(time - start, 20e-9) < 1e-9, 0.01, 0.0)
    table, _, _ = los.wave_table(time, kicked, pins, start + los.BITS * los.UNIT, edges)
    assert np.max(table) == pytest.approx(1.5, rel=0.02)


# ----------------------------------------------------------------------------
# Sampling delay on PRBS decisions
# ----------------------------------------------------------------------------

def test_aperture_delay_found():
    time = np.linspace(0, 100e-9, 10001)
    # u steps from -1 to +1 at 300 ps after each decision edge
    cycles = [0, 1]
    u = np.full_like(time, -1.0)
    for cycle in cycles:
        edge = los.decision_time(cycle)
        u[(time >= edge + 300e-12) & (time < edge + 5e-9)] = 1.0
    decisions = [dict(cycle=0, positive=False, comp=1), dict(cycle=1, positive=True, comp=1)]
    delay = los.aperture_delay(time, u, decisions, 0.5, 0.5)
    assert 300e-12 <= delay <= 1e-9


def test_aperture_delay_refuses_unexplained_decisions():
    time = np.linspace(0, 100e-9, 10001)
    u = np.full_like(time, -1.0)
    decisions = [dict(cycle=0, positive=False, comp=1)]
    with pytest.raises(los.LosError):
        los.aperture_delay(time, u, decisions, 0.5, 0.5)


# ----------------------------------------------------------------------------
# Sequencer log
# ----------------------------------------------------------------------------

LOG = """decision 4 1 -1 0 0 1
zero 31
decision 12 2 2 1 0 0
searched 0 63 51
searched 1 64 52
searched 2 62 54
searched 3 62 52
searched 4 63 62
end 101
"""


def test_read_log(tmp_path):
    path = tmp_path / "sequence.log"
    path.write_text(LOG)
    zero, decisions = los.read_log(path)
    assert zero == 31
    assert decisions[1] == dict(cycle=12, kind=los.PRBS, tap=2, positive=True, amp=0, comp=0)


@pytest.mark.parametrize("text", [
    LOG.replace("end 101\n", ""),
    LOG.replace("zero 31\n", ""),
    LOG.replace("searched 3 62 52\n", ""),
    LOG + "decision 5 1 -1 0 0 x\n",
    LOG + "garbage\n",
    LOG.replace("decision 12 2 2 1 0 0", "decision 12 2 2 1 0 2"),
])
def test_read_log_refuses_a_bad_log(tmp_path, text):
    path = tmp_path / "sequence.log"
    path.write_text(text)
    with pytest.raises(los.LosError):
        los.read_log(path)


def test_read_log_refuses_a_missing_log(tmp_path):
    with pytest.raises(los.LosError):
        los.read_log(tmp_path / "sequence.log")
