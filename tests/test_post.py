# ============================================================================
# test_post.py   Timing plans and ramp offsets of the post scripts
# ============================================================================

from pathlib import Path

import numpy as np
import pytest

from ocola import measure
from ocola.post import offset_from_ramps, plan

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
