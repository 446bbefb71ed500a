# ============================================================================
# test_post.py   Timing plans, ramp offsets and isolation votes
# ============================================================================

from pathlib import Path

import numpy as np
import pytest

from ocola import measure, raw
from ocola.post import isolation, isolation_figures, offset_from_ramps, plan

CASES = Path(__file__).parent / "cases"


def test_plan_values():
    values = plan(CASES / "plan.inc")
    assert values["t_clk"] == pytest.approx(40e-9)
    assert values["t_on"] == pytest.approx(1e-3 - 200e-9)
    assert values["t_off"] == pytest.approx(1e-3 - 200e-9 + 55 * 40e-9 + 30e-9)
    assert values["ramp"] == pytest.approx(0.01)


def test_plan_name_used_before_it_is_defined():
    with pytest.raises(ValueError, match="t_rst"):
        plan(CASES / "plan_bad.inc")


def test_plan_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        plan(tmp_path / "none.inc")


@pytest.mark.parametrize("offset", [0.7e-3, -0.3e-3])
def test_ramp_offset_with_delay(offset):
    # up from -5 mV to +5 mV in 300 ns, then down again; the output lags by 2 ns
    time = np.linspace(0, 600e-9, 60001)
    pins = np.where(time < 300e-9, -5e-3 + time / 300e-9 * 10e-3, 5e-3 - (time - 300e-9) / 300e-9 * 10e-3)
    lagged = np.interp(time - 2e-9, time, pins)
    output = np.tanh(40 * (lagged - offset) / 0.2)
    found = offset_from_ramps(time, output, pins, [(1e-9, 300e-9), (300e-9, 599e-9)])
    assert found == pytest.approx(offset, abs=2e-6)


def test_ramp_that_never_crosses():
    time = np.linspace(0, 600e-9, 601)
    with pytest.raises(measure.MeasureError, match="never crosses"):
        offset_from_ramps(time, np.ones_like(time), np.zeros_like(time), [(0, 300e-9)])


# ----------------------------------------------------------------------------
# Isolation votes
# ----------------------------------------------------------------------------

def printed(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}


def run_of(code, quiet, data):
    """Votes at one code, settling votes first, 1 for a high decision."""
    return ([{"code": code, "data": False, "high": bool(high), "output": 0.0} for high in quiet]
            + [{"code": code, "data": True, "high": bool(high), "output": 0.0} for high in data])


def test_isolation_two_wrong_votes_at_high_code(isolation_raw, capsys):
    isolation(isolation_raw)
    figures = printed(capsys.readouterr().out)
    assert figures["wrong_votes"] == 2
    assert figures["wrong_votes_low"] == 0
    assert figures["wrong_votes_high"] == 2
    assert figures["votes"] == 10
    assert figures["spread_mv"] == pytest.approx(65, abs=0.1)
    assert (figures["trim_low"], figures["trim_high"]) == (30, 35)


def test_isolation_equal_quiet_decisions():
    votes = run_of(30, [1, 1, 1, 1], [1, 1, 0, 1]) + run_of(35, [1, 1, 1, 1], [1, 1, 1, 1])
    with pytest.raises(measure.MeasureError, match="do not bracket the null"):
        isolation_figures(votes)


def test_isolation_quiet_votes_disagree():
    votes = run_of(30, [0, 0, 1, 0], [0, 0, 0]) + run_of(35, [1, 1, 1, 1], [1, 1, 1])
    with pytest.raises(measure.MeasureError, match="quiet votes at code 30 disagree"):
        isolation_figures(votes)


def test_isolation_missing_raw(tmp_path):
    with pytest.raises(raw.RawError, match="no such raw file"):
        isolation(tmp_path)


def test_isolation_truncated_raw(isolation_raw, tmp_path):
    data = (isolation_raw / "isolation.raw").read_bytes()
    (tmp_path / "isolation.raw").write_bytes(data[: len(data) // 2])
    with pytest.raises(raw.RawError, match="unreadable"):
        isolation(tmp_path)
