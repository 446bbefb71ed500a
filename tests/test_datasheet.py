# ============================================================================
# test_datasheet.py   Measurements and inputs of the datasheet generator
# ============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ocola import datasheet, measure
from ocola.datasheet import DatasheetError

CASES = Path(__file__).parent / "cases"
MODEL = CASES / "model"
ROOT = Path(__file__).parent.parent


# ----------------------------------------------------------------------------
# Output levels
# ----------------------------------------------------------------------------

def two_level(high_share=0.3, period=1e-9, count=40):
    """outp and outn of a limiting output, with an overshoot at each rising edge.

    outp sits at 1.5 V for high_share of each period and at 0.9 V otherwise,
    outn at 0.9 V and 1.45 V. The low parts are sampled ten times as densely
    as the high parts, so a level that counts samples instead of time fails.
    """
    time, outp, outn = [], [], []
    for index in range(count):
        start = index * period
        high = np.linspace(start, start + high_share * period, 30, endpoint=False)
        low = np.linspace(start + high_share * period, start + period, 300, endpoint=False)
        time += [high, low]
        outp += [np.full(len(high), 1.5), np.full(len(low), 0.9)]
        outn += [np.full(len(high), 0.9), np.full(len(low), 1.45)]
        outp[-2][0] = 1.7
    return np.concatenate(time), np.concatenate(outp), np.concatenate(outn)


def test_output_levels_of_a_known_waveform():
    time, outp, outn = two_level()
    found = datasheet.output_levels(time, outp, outn, 2e-9)
    assert found["outp_high"] == pytest.approx(1.5, abs=2e-3)
    assert found["outp_low"] == pytest.approx(0.9, abs=2e-3)
    assert found["outn_high"] == pytest.approx(1.45, abs=2e-3)
    assert found["outn_low"] == pytest.approx(0.9, abs=2e-3)
    assert found["swing"] == pytest.approx(0.6 + 0.55, abs=4e-3)
    assert found["outp_middle"] == pytest.approx(1.2, abs=2e-3)
    assert found["outn_middle"] == pytest.approx(1.175, abs=2e-3)
    # time average, 30 % at (1.5 + 0.9) / 2 and 70 % at (0.9 + 1.45) / 2
    assert found["common_mode"] == pytest.approx(0.3 * 1.2 + 0.7 * 1.175, abs=2e-3)


def test_output_levels_follow_the_sides():
    time, outp, outn = two_level()
    found = datasheet.output_levels(time, outn, outp, 2e-9)
    assert found["outp_high"] == pytest.approx(1.45, abs=2e-3)
    assert found["outn_high"] == pytest.approx(1.5, abs=2e-3)
    assert found["swing"] == pytest.approx(1.15, abs=4e-3)


def test_output_levels_weight_by_time():
    time, outp, outn = two_level(high_share=0.6)
    found = datasheet.output_levels(time, outp, outn, 2e-9)
    assert found["common_mode"] == pytest.approx(0.6 * 1.2 + 0.4 * 1.175, abs=2e-3)


def test_output_levels_window_outside_the_run():
    time, outp, outn = two_level()
    with pytest.raises(datasheet.measure.MeasureError, match="outside the run"):
        datasheet.output_levels(time, outp, outn, 1e-6)


def test_levels_refuse_non_finite_values():
    with pytest.raises(datasheet.measure.MeasureError, match="non-finite"):
        datasheet.levels(np.array([0.9, np.nan, 1.5]))


# ----------------------------------------------------------------------------
# Trim code
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("code", [1, 32, 45, 63])
def test_trim_code_from_bits(code):
    traces = {f"v(d{bit})": np.array([1.8 if code >> bit & 1 else 0.0, 0.0]) for bit in range(6)}
    assert list(datasheet.trim_codes(traces, 0.9)) == [code, 0]


# ----------------------------------------------------------------------------
# Typical figure
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_worst_at_tt_of_a_minimum(order):
    row = {"name": "gain", "min": 30}
    found = [("tt code=2", 33.6, "schematic"), ("tt code=3", 33.1, "schematic"), ("ff_cold code=2", 32.1, "schematic")][::order]
    (where, value, _), count = datasheet.worst_at_tt(row, found)
    assert (where, value, count) == ("tt code=3", 33.1, 2)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_at_tt_of_a_maximum(order):
    row = {"name": "offset", "max": 1.0}
    found = [("tt sample 1", 0.05, "schematic"), ("tt sample 2", 0.22, "schematic"), ("ss_hot sample 2", 0.25, "schematic")][::order]
    (where, value, _), count = datasheet.worst_at_tt(row, found)
    assert (where, value, count) == ("tt sample 2", 0.22, 2)


def test_worst_at_tt_of_a_statistic_and_of_a_row_without_tt():
    row = {"name": "comparator_offset", "max": 5}
    assert datasheet.worst_at_tt(row, [("tt, sigma of 30 samples", 2.87, "schematic")])[0][1] == 2.87
    assert datasheet.worst_at_tt(row, [("ff_cold code=2 temp=85", 30.5, "schematic")]) == (None, 0)

# ----------------------------------------------------------------------------
# Model bench files
# ----------------------------------------------------------------------------

def test_model_test_input():
    model = datasheet.model_corner(MODEL, "tt")
    assert model["sigma"] == 1.0
    assert len(model["offset"]) == len(model["trim"]) == len(model["residual"]) == 12
    assert model["offset"][0] == -0.256 and model["trim"][0] == 33 and model["residual"][0] == 0.194


@pytest.mark.parametrize("text, message", [
    ("draw,offset_mv,trim,residual_mv\n1,0.5,31,0.05\n2,0.4x,31,0.01\n", "unreadable line 3"),
    ("draw,offset_mv,trim,residual_mv\n1,0.5,31\n", "unreadable line 2"),
    ("draw,offset_mv,trim,residual_mv\n1,0.5,64,0.05\n", "out of range"),
    ("draw,offset_mv,trim,residual_mv\n1,0.5,31,0.05\n1,0.2,32,0.2\n", "repeats a draw"),
    ("draw,offset,trim,residual\n1,0.5,31,0.05\n", "header"),
    ("draw,offset_mv,trim,residual_mv\n", "no draws"),
])
def test_garbled_draws(tmp_path, text, message):
    path = tmp_path / "draws.csv"
    path.write_text(text)
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_draws(path)


@pytest.mark.parametrize("text, message", [
    ("draws = 300\n", "no offset_sigma_mv"),
    ("offset_sigma_mv = 1.2.3\n", "unreadable offset_sigma_mv"),
    ("offset_sigma_mv = 1.2\nyield 100\n", "unreadable line 2"),
    ("offset_sigma_mv = 0\n", "not a sigma"),
])
def test_garbled_summary(tmp_path, text, message):
    path = tmp_path / "summary.txt"
    path.write_text(text)
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_summary(path)


def test_missing_model_files(tmp_path):
    with pytest.raises(DatasheetError, match="no such file"):
        datasheet.model_corner(tmp_path, "tt")


# ----------------------------------------------------------------------------
# Rows and generated blocks
# ----------------------------------------------------------------------------

def fake_run(values, rows, folder=Path("run"), cells=()):
    run = datasheet.Run.__new__(datasheet.Run)
    run.folder = folder
    run.configs = {"ocola": (values, rows, list(cells))}
    return run


def test_a_row_without_values_fails_unless_pending():
    rows = [{"name": "model_yield", "figure": "model.cal_yield_pct", "min": 100, "unit": "%"}]
    run = fake_run({}, rows)
    with pytest.raises(DatasheetError, match="model_yield of ocola has no value"):
        datasheet.electrical(run, {"ocola:spec:gain": "unmet: low"})
    text = "\n".join(datasheet.electrical(run, {"ocola:spec:model_yield": "unmet at ss_hot, attempt 2 of 3: draw 7"}))
    assert "open, in signoff/pending" in text
    assert "model bench, unmet at ss_hot" in text
    assert "attempt" not in text and "draw 7" not in text


def test_pending_reasons_are_read_by_key(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# open items\n\nocola:spec:eye    not built yet: the bench comes later\nlayout_x   not drawn\n")
    keys = datasheet.pending_keys(path)
    assert keys == {"ocola:spec:eye": "not built yet: the bench comes later", "layout_x": "not drawn"}
    assert datasheet.pending_reason(keys, "ocola", "eye") == "not built yet"
    assert datasheet.pending_reason(keys, "ocola", "gain") is None
    assert datasheet.pending_reason(keys, "layout", "x") is None


CHAIN = {"name": "ocola_chain", "layout": "build/layout/ocola_chain.gds"}


def write_cells(folder, text):
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(text)


def test_electrical_row_names_its_worst_run(tmp_path):
    rows = [{"name": "gain", "figure": "ac.gain_db", "min": 30, "unit": "dB"}]
    values = {"gain": [("tt code=2", 33.65, "schematic"), ("ff_cold code=2", 32.14, "schematic")]}
    write_cells(tmp_path / "ocola/spec/ac/ff_cold_code_2", "* ocola_chain, extracted by Magic\n.subckt ocola_chain a b\n")
    text = "\n".join(datasheet.electrical(fake_run(values, rows, tmp_path, [CHAIN, {"name": "ocola_comp"}]), []))
    assert "32.14 dB, worst of 2" in text
    assert "33.65 dB" in text
    assert "ac bench, ff_cold code=2, ocola_chain extracted, the rest schematic" in text


def test_a_run_without_the_drawn_cell_is_schematic(tmp_path):
    values = {"comparator_offset": [("tt, sigma of 30 samples", 2.87, "schematic")]}
    rows = [{"name": "comparator_offset", "figure": "comparator.offset_mv", "max": 5}]
    write_cells(tmp_path / "ocola/spec/comparator/tt_sample_1", ".subckt ocola_comp inp inn clk en dout vdd vss\n")
    run = fake_run(values, rows, tmp_path, [CHAIN])
    assert run.netlist("ocola", "comparator", "tt, sigma of 30 samples") == "schematic"


def test_a_run_without_its_cells_fails(tmp_path):
    (tmp_path / "ocola/spec/ac/tt_code_2").mkdir(parents=True)
    run = fake_run({"gain": [("tt code=2", 33.6, "schematic")]}, [{"name": "gain", "figure": "ac.gain_db"}], tmp_path, [CHAIN])
    with pytest.raises(DatasheetError, match="cells.spice: no such file"):
        run.netlist("ocola", "ac", "tt code=2")


DOCUMENT = """Title

.. generated: codes, by python3 -m ocola.datasheet from the sign-off run, do not edit

old table

.. end of generated: codes

Closing text.
"""


def test_blocks_replace_only_their_body():
    text = datasheet.replace_blocks(DOCUMENT, {"codes": ["new table"]})
    assert "old table" not in text and "new table" in text
    assert text.startswith("Title\n") and text.endswith("Closing text.\n")


@pytest.mark.parametrize("document, blocks, message", [
    (DOCUMENT, {"codes": ["x"], "cdr": ["y"]}, "no generated block cdr"),
    (DOCUMENT.replace(": codes,", ": disk,"), {"codes": ["x"]}, "not one that the generator writes"),
    (DOCUMENT.replace(".. end of generated: codes", ""), {"codes": ["x"]}, "no end marker"),
    (DOCUMENT + DOCUMENT, {"codes": ["x"]}, "appears twice"),
])
def test_bad_markers(document, blocks, message):
    with pytest.raises(DatasheetError, match=message):
        datasheet.replace_blocks(document, blocks)


def test_command_fails_on_a_missing_run(tmp_path):
    document = tmp_path / "datasheet.rst"
    document.write_text(DOCUMENT)
    done = subprocess.run([sys.executable, "-m", "ocola.datasheet", str(document), "--run", str(tmp_path / "none"),
                           "--model", str(MODEL)], cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert done.returncode != 0
    assert "values.csv: no such file" in done.stderr
    assert document.read_text() == DOCUMENT


# ----------------------------------------------------------------------------
# Levels in full limiting
# ----------------------------------------------------------------------------

def limiting_sweep(high=1.70, low=1.00, rest=1.25):
    drive = np.linspace(-0.3, 0.3, 61)
    share = np.tanh(drive / 0.02)
    outp = np.where(share > 0, rest + (high - rest) * share, rest + (rest - low) * share)
    outn = np.where(share > 0, rest - (rest - low) * share, rest - (high - rest) * share)
    return drive, outp, outn


def test_limiting_levels_of_a_known_sweep():
    found = datasheet.limiting_levels(*limiting_sweep())
    assert found["high"] == pytest.approx(1.70, abs=1e-3)
    assert found["low"] == pytest.approx(1.00, abs=1e-3)
    assert found["rest"] == pytest.approx(1.25, abs=1e-3)
    assert found["swing"] == pytest.approx(1.40, abs=2e-3)
    assert found["above"] == pytest.approx(0.45, abs=1e-3)
    assert found["below"] == pytest.approx(0.25, abs=1e-3)


def test_limiting_levels_in_either_sweep_direction():
    drive, outp, outn = limiting_sweep()
    found = datasheet.limiting_levels(drive[::-1], outp[::-1], outn[::-1])
    assert found["high"] == pytest.approx(1.70, abs=1e-3)
    assert found["rest"] == pytest.approx(1.25, abs=1e-3)


def test_limiting_levels_refuse_reversed_outputs():
    drive, outp, outn = limiting_sweep()
    with pytest.raises(measure.MeasureError):
        datasheet.limiting_levels(drive, outn, outp)


def test_limiting_levels_refuse_a_one_sided_sweep():
    drive, outp, outn = limiting_sweep()
    with pytest.raises(measure.MeasureError):
        datasheet.limiting_levels(drive[31:], outp[31:], outn[31:])


def test_model_bandwidth_error_sign():
    models = {corner: datasheet.model_corner(MODEL, corner) for corner in datasheet.CORNERS}
    text = "\n".join(datasheet.model_bandwidth(MODEL, models))
    assert "- +10.00" in text
    assert "- -10.00" not in text


def test_model_bandwidth_missing_entry():
    models = {corner: datasheet.model_corner(MODEL, corner) for corner in datasheet.CORNERS}
    del models["ss_hot"]["summary"]["bw_model_code3_ghz"]
    with pytest.raises(DatasheetError):
        datasheet.model_bandwidth(MODEL, models)
