# ============================================================================
# test_largest.py   Seeded headers and screens of the largest-draw bench
# ============================================================================

from pathlib import Path

import pytest

from ocola import largest
from ocola.model import ModelError

ROOT = Path(__file__).resolve().parent.parent
HEADER = ".param MC_MM_SWITCH=0\n.param mismatch_factor=1\n.option seed=1 reltol=1e-4\n.temp 27\n"


def test_seeded_header_switches_mismatch_on(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(HEADER)
    text = largest.seeded_header(path, 217)
    assert ".param MC_MM_SWITCH=1\n" in text
    assert ".option seed=217 reltol=1e-4" in text
    assert "MC_MM_SWITCH=0" not in text


@pytest.mark.parametrize("broken", [HEADER.replace(".option seed=1", ".option"),
                                    HEADER.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1"),
                                    HEADER + ".param MC_MM_SWITCH=0\n"])
def test_seeded_header_refuses_an_unexpected_header(tmp_path, broken):
    path = tmp_path / "header.spice"
    path.write_text(broken)
    with pytest.raises(ModelError):
        largest.seeded_header(path, 5)


@pytest.mark.parametrize("sign", [1, -1])
def test_screen_offset_read_with_its_sign(sign):
    log = f"Doing analysis\noffset = {sign * 2.5e-3:e}\nresidual = {-sign * 1.2e-4:e}\n"
    assert largest.read_offset(log) == pytest.approx(sign * 2.5e-3)


def test_screen_that_did_not_null_the_output():
    with pytest.raises(ModelError, match="not found"):
        largest.read_offset("offset = 2.5e-03\nresidual = 3.0e-01\n")


@pytest.mark.parametrize("log", ["", "offset = 2.5e-03\n", "offset = nan\nresidual = 0\n"])
def test_screen_missing_or_garbled(log):
    with pytest.raises(Exception):
        largest.read_offset(log)


def test_calibration_deck_is_the_top_bench(tmp_path):
    path = largest.calibration_deck(ROOT, tmp_path, tmp_path / "seeded.inc", tmp_path / "cells.spice")
    text = path.read_text()
    assert f".include {tmp_path / 'seeded.inc'}" in text.split("\n")[1]
    assert "../cells/" not in text
    assert f".include {tmp_path / 'logic.inc'}" in text
    assert 'sim_args=["ocola_cal"]' in (tmp_path / "logic.inc").read_text()
    assert "tran 400p" in text and "set num_threads=1" in text
