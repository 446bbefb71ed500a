# ============================================================================
# test_raw.py   Raw-file reading, good and damaged
# ============================================================================

import numpy as np
import pytest

from ocola import measure, raw


def test_ac_pole_from_ngspice(rc_raw):
    frequency, traces = raw.read(rc_raw / "rc_ac.raw", ["h"])
    assert measure.gain_db(frequency, traces["h"]) == pytest.approx(0.0, abs=0.01)
    assert measure.bandwidth_hz(frequency, traces["h"]) == pytest.approx(1e6, rel=0.01)


def test_transient_traces(rc_raw):
    time, traces = raw.read(rc_raw / "rc_tran.raw", ["v(a)", "V(B)"])
    assert time[-1] == pytest.approx(20e-9, rel=1e-6)
    assert np.max(traces["v(a)"]) == pytest.approx(1.0, abs=1e-6)


def test_missing_file(tmp_path):
    with pytest.raises(raw.RawError, match="no such raw file"):
        raw.read(tmp_path / "none.raw", ["h"])


def test_missing_trace(rc_raw):
    with pytest.raises(raw.RawError, match="no trace v\\(c\\)"):
        raw.read(rc_raw / "rc_tran.raw", ["v(c)"])


def test_truncated_file(rc_raw, tmp_path):
    data = (rc_raw / "rc_tran.raw").read_bytes()
    (tmp_path / "cut.raw").write_bytes(data[: len(data) * 2 // 3])
    with pytest.raises(raw.RawError, match="unreadable"):
        raw.read(tmp_path / "cut.raw", ["v(b)"])


def test_garbled_header(rc_raw, tmp_path):
    data = (rc_raw / "rc_tran.raw").read_bytes()
    (tmp_path / "bad.raw").write_bytes(data.replace(b"No. Points:", b"No. Pts:", 1))
    with pytest.raises(raw.RawError, match="unreadable"):
        raw.read(tmp_path / "bad.raw", ["v(b)"])


def test_garbled_data(rc_raw, tmp_path):
    data = bytearray((rc_raw / "rc_tran.raw").read_bytes())
    start = data.index(b"Binary:\n") + len(b"Binary:\n")
    middle = start + (len(data) - start) // 2
    data[middle:middle + 256] = b"\xff" * 256
    (tmp_path / "bad.raw").write_bytes(bytes(data))
    with pytest.raises(raw.RawError, match="garbled|non-finite"):
        raw.read(tmp_path / "bad.raw", ["v(a)", "v(b)"])
