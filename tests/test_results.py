# ============================================================================
# test_results.py   Worst figures of the README's results table
# ============================================================================

import pytest

from ocola import results
from ocola.results import ResultsError, netlist_text, values_of, worst

MAXIMUM = {"name": "peaking", "max": 1.5}
MINIMUM = {"name": "gain", "min": 30}
RANGE = {"name": "load_q", "min": -10, "max": 10}
PRINTED = {"name": "offset_pre"}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_maximum(order):
    found = [("tt", 0.2, "extracted"), ("ff_cold", 1.3, "extracted")][::order]
    assert worst(MAXIMUM, found)[:2] == ("ff_cold", 1.3)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_minimum(order):
    found = [("ss_hot", 32.1, "extracted"), ("tt", 33.6, "extracted")][::order]
    assert worst(MINIMUM, found)[:2] == ("ss_hot", 32.1)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_range_takes_the_sign(order):
    found = [("code=1", 4.0, "schematic"), ("code=2", -6.0, "schematic")][::order]
    assert worst(RANGE, found)[:2] == ("code=2", -6.0)


def test_missing_values_file(tmp_path):
    with pytest.raises(ResultsError, match="no such file"):
        values_of(tmp_path / "values.csv")


def test_garbled_value(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ngain,tt,3x.1,dB,extracted\n")
    with pytest.raises(ResultsError, match="unreadable value"):
        values_of(path)


def test_missing_column(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,value\ngain,31\n")
    with pytest.raises(ResultsError, match="no column"):
        values_of(path)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_printed_row_is_the_largest(order):
    found = [("tt", 0.14, "schematic"), ("ss_cold", 2.4, "schematic")][::order]
    assert worst(PRINTED, found)[:2] == ("ss_cold", 2.4)


def test_netlist_names_the_drawn_cells():
    cells = [{"name": "ocola_term"}, {"name": "ocola_chain", "layout": "build/layout/ocola_chain.gds"}]
    assert netlist_text("schematic", cells) == "ocola_chain extracted, the rest schematic"
    assert netlist_text("layout", cells) == "extracted"
    assert netlist_text("schematic", cells[:1]) == "schematic"


def test_run_netlist_reads_the_run_cells(tmp_path):
    cells = [{"name": "ocola_chain", "layout": "build/layout/ocola_chain.gds"}, {"name": "ocola_comp"}]
    drawn = tmp_path / "ocola/spec/ac/tt_code_2"
    drawn.mkdir(parents=True)
    (drawn / "cells.spice").write_text("* The cells of bench ac\n* ocola_chain, extracted by Magic\n")
    plain = tmp_path / "ocola/spec/comparator/tt_sample_1"
    plain.mkdir(parents=True)
    (plain / "cells.spice").write_text("* The cells of bench comparator\n* ocola_comp\n")
    assert results.run_netlist(tmp_path, "ocola", "ac", "tt code=2", "schematic", cells) == \
        "ocola_chain extracted, the rest schematic"
    assert results.run_netlist(tmp_path, "ocola", "comparator", "tt, sigma of 30 samples", "schematic",
                               cells) == "schematic"
    assert results.run_netlist(tmp_path, "ocola", "model", "tt", "schematic", cells).startswith("model")


def test_run_netlist_of_every_cell_extracted_is_extracted(tmp_path):
    cells = [{"name": "ocola_chain", "layout": "build/layout/ocola_chain.gds"},
             {"name": "ocola_comp", "layout": "build/layout/ocola_comp.gds"}]
    run = tmp_path / "ocola/spec/top/tt"
    run.mkdir(parents=True)
    (run / "cells.spice").write_text("* The cells of bench top\n* ocola_chain, extracted by the project\n"
                                     "* ocola_comp, extracted by the project\n")
    assert results.run_netlist(tmp_path, "ocola", "top", "tt", "configured", cells) == "extracted"
    (run / "cells.spice").write_text("* The cells of bench top\n* ocola_chain, extracted by the project\n"
                                     "* ocola_comp\n")
    assert results.run_netlist(tmp_path, "ocola", "top", "tt", "configured", cells) == \
        "ocola_chain extracted, the rest schematic"


def test_run_netlist_without_cells_file(tmp_path):
    with pytest.raises(results.ResultsError):
        results.run_netlist(tmp_path, "ocola", "ac", "tt code=2", "schematic", [{"name": "ocola_chain", "layout": "x"}])


def test_table_states_the_common_netlist_once(tmp_path, monkeypatch):
    rows = [{"name": "gain", "figure": "ac.gain_db", "min": 30, "unit": "dB"},
            {"name": "model_yield", "figure": "model.cal_yield_pct", "min": 100, "unit": "%"},
            {"name": "noise", "figure": "noise.vn_uvrms", "max": 300, "unit": "uVrms"}]
    monkeypatch.setattr(results, "load", lambda config: (rows, []))
    folder = tmp_path / "ocola/spec"
    folder.mkdir(parents=True)
    (folder / "values.csv").write_text("row,where,value,netlist\ngain,tt,33.1,layout\n"
                                       "model_yield,tt,100,schematic\nnoise,ss_hot,243,layout\n")
    lines = results.table(["ocola"], tmp_path)
    assert lines[0].startswith("Netlist of every row with a figure: extracted,")
    assert "| gain | at least 30 dB | 33.1 dB | tt | ac |" in lines
    exceptions = [line for line in lines if line.startswith("- ")]
    assert exceptions == ["- model_yield: model, fitted to block runs of the extracted blocks"]
