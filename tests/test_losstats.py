# ============================================================================
# test_losstats.py   LOS statistics figures, output parser and model file
# ============================================================================

import math
import re
import shutil
from pathlib import Path

import pytest

from ocola import losstats
from ocola.losstats import LosStatsError

CASES = Path(__file__).parent / "cases" / "los"
LOG = (CASES / "stats.txt").read_text()
MODEL = """# hand-written table
bits 2
phases 4   # four phases a bit
zero_code 31
zero_step_uv 800
threshold_neg 100 141 200 283 400
threshold_pos 90 127 180 255 360
wave
1 2
-3
4
5
6
-7
8
"""


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def measured(rise_db=(0, 0, 0, 0), hysteresis_db=(3, 3, 3, 3), response_us=None, edges=(0, 0, 0)):
    """Measurements whose rise errors and hysteresis are the given decibels."""
    levels = {}
    for code in range(4):
        rise = losstats.RISE_MVPP[code] * 10 ** (rise_db[code] / 20)
        levels[code] = {"rise_mvpp": rise, "fall_mvpp": rise * 10 ** (hysteresis_db[code] / 20),
                        "response_rise_us": 15.0, "response_fall_us": 10.0}
    for (code, key), value in (response_us or {}).items():
        levels[code][key] = value
    return {"calibration_cycles": 67, "zero_code": 31, "levels": levels,
            "edges": dict(zip(losstats.MODES, edges))}


def test_figures_of_the_sample_log():
    result = losstats.figures(losstats.parse(LOG))
    assert result["rise_error_db"] == pytest.approx(20 * math.log10(3.954 / 4.0))
    assert result["hysteresis_db"] == pytest.approx(20 * math.log10(8.002 / 5.600))
    assert result["response_us"] == 19.56
    assert result["false_edges"] == 0


@pytest.mark.parametrize("errors, expected", [((1.0, 0.2, -1.5, 0.0), -1.5), ((-1.5, 0.2, 1.0, 0.0), -1.5),
                                              ((0.0, 1.5, -1.0, 0.3), 1.5), ((0.0, -1.0, 1.5, 0.3), 1.5)])
def test_rise_error_is_the_largest_magnitude_with_its_sign(errors, expected):
    assert losstats.figures(measured(rise_db=errors))["rise_error_db"] == pytest.approx(expected)


@pytest.mark.parametrize("hysteresis, expected", [((2.3, 3.5, 4.6, 3.0), 2.3), ((4.6, 3.5, 2.3, 3.0), 2.3),
                                                  ((2.3, 4.8, 3.5, 3.0), 4.8), ((4.8, 2.3, 3.5, 3.0), 4.8),
                                                  ((2.1, 3.0, 5.5, 3.0), 5.5), ((5.5, 3.0, 2.1, 3.0), 5.5),
                                                  ((3.0, 1.6, 4.7, 3.0), 1.6), ((3.0, 4.7, 1.6, 3.0), 1.6)])
def test_hysteresis_is_the_value_nearest_to_leaving_the_band(hysteresis, expected):
    assert losstats.figures(measured(hysteresis_db=hysteresis))["hysteresis_db"] == pytest.approx(expected)


@pytest.mark.parametrize("responses, expected", [
    ({(1, "response_rise_us"): 21.5, (3, "response_fall_us"): 19.0}, 21.5),
    ({(1, "response_rise_us"): 19.0, (3, "response_fall_us"): 21.5}, 21.5),
    ({(0, "response_fall_us"): 24.9, (2, "response_rise_us"): 20.1}, 24.9),
    ({(0, "response_fall_us"): 20.1, (2, "response_rise_us"): 24.9}, 24.9)])
def test_response_is_the_slowest_of_either_direction(responses, expected):
    assert losstats.figures(measured(response_us=responses))["response_us"] == expected


def test_false_edges_add_over_the_clock_modes():
    assert losstats.figures(measured(edges=(2, 0, 3)))["false_edges"] == 5


def garbled(change):
    result = measured()
    change(result)
    return result


@pytest.mark.parametrize("broken", [
    garbled(lambda m: m["levels"].pop(2)),
    garbled(lambda m: m["levels"].update({4: dict(m["levels"][0])})),
    garbled(lambda m: m["levels"][1].pop("rise_mvpp")),
    garbled(lambda m: m["levels"][3].pop("response_fall_us")),
    garbled(lambda m: m["levels"][0].update(rise_mvpp="4.0")),
    garbled(lambda m: m["levels"][0].update(fall_mvpp=float("nan"))),
    garbled(lambda m: m["levels"][2].update(rise_mvpp=0.0)),
    garbled(lambda m: m["levels"][2].update(response_rise_us=-1.0)),
    garbled(lambda m: m["levels"][2].update(response_rise_us=None)),
    garbled(lambda m: m["edges"].pop("boundary")),
    garbled(lambda m: m["edges"].update(free=-1)),
    garbled(lambda m: m["edges"].update(free=1.5)),
    garbled(lambda m: m["edges"].update(mid_bit=True)),
    garbled(lambda m: m.pop("edges")),
    {},
])
def test_figures_refuse_missing_or_garbled_measurements(broken):
    with pytest.raises(LosStatsError):
        losstats.figures(broken)


# ----------------------------------------------------------------------------
# Testbench output
# ----------------------------------------------------------------------------

def test_sample_log_parsed_in_full():
    result = losstats.parse(LOG)
    assert result["calibration_cycles"] == 67 and result["zero_code"] == 31
    assert result["levels"][2] == {"fall_mvpp": 11.431, "rise_mvpp": 7.908,
                                   "response_rise_us": 18.88, "response_fall_us": 10.04}
    assert result["edges"] == {"free": 0, "mid_bit": 0, "boundary": 0}


def with_count(lines):
    return "\n".join(lines + [f"lines = {len(lines)}"]) + "\n"


BODY = LOG.splitlines()[:-1]


@pytest.mark.parametrize("text, message", [
    (with_count(BODY[:5] + ["level 1 note = 3"] + BODY[5:]), "unexpected line"),
    (with_count(BODY[:5] + [""] + BODY[5:]), "unexpected line"),
    (with_count(BODY[:5] + ["level 4 rise = 3.000 mVpp"] + BODY[5:]), "unexpected line"),
    (with_count([line.replace("3.954", "3.95x") for line in BODY]), "unexpected line"),
    (with_count([line for line in BODY if not line.startswith("level 2 rise")]), "level 2 lacks rise_mvpp"),
    (with_count([line for line in BODY if not line.startswith("edges mid_bit")]), "mid_bit"),
    (with_count([line for line in BODY if not line.startswith("calibration")]), "no calibration"),
    (with_count(BODY + BODY[-1:]), "twice"),
    (with_count(BODY[:1] + BODY[:1] + BODY[1:]), "twice"),
    (with_count(BODY[:3] + ["error: level 1: los still high at 16.000 mVpp"]), "gave up: level 1"),
    ("\n".join(BODY) + "\n", "line count"),
    ("\n".join(BODY + ["lines = 19"]) + "\n", "19"),
    (LOG + "VCD info: dumpfile\n", "line count"),
    ("", "line count"),
])
def test_parser_refuses_lines_out_of_place(text, message):
    with pytest.raises(LosStatsError, match=message):
        losstats.parse(text)


# ----------------------------------------------------------------------------
# Model file
# ----------------------------------------------------------------------------

def test_model_file_read_and_written_as_the_model_loads_it(tmp_path):
    (tmp_path / "model.txt").write_text(MODEL)
    model = losstats.read_model(tmp_path / "model.txt")
    assert model["bits"] == 2 and model["phases"] == 4 and model["zero_code"] == 31
    assert model["threshold_pos"] == [90, 127, 180, 255, 360]
    assert model["wave"] == [1, 2, -3, 4, 5, 6, -7, 8]

    losstats.write_table(model, tmp_path / "table.txt")
    assert (tmp_path / "table.txt").read_text().split() == \
        "2 4 31 800 100 141 200 283 400 90 127 180 255 360 1 2 -3 4 5 6 -7 8".split()


@pytest.mark.parametrize("old, new", [
    ("8\n", ""),
    ("8\n", "8\n9\n"),
    ("-7", "-7.0"),
    ("-7", "x"),
    ("bits 2\n", ""),
    ("wave\n", ""),
    ("phases 4", "phases 3"),
    ("zero_code 31", "zero_code 64"),
    ("zero_code 31", "zero_code 31 32"),
    ("zero_step_uv 800", "zero_step_uv 0"),
    ("threshold_neg 100 141 200 283 400", "threshold_neg 100 141 200 283"),
    ("threshold_pos 90", "threshold_pos 90e0"),
    ("bits 2\n", "bits 2\nbits 2\n"),
    ("wave\n", "gain 6\nwave\n"),
    ("wave\n", "wave 1\n"),
    ("wave\n1 2", "wave\n70000 2"),
    ("threshold_neg 100", "threshold_neg 2100000"),
])
def test_model_file_refused_when_garbled(tmp_path, old, new):
    assert old in MODEL
    (tmp_path / "model.txt").write_text(MODEL.replace(old, new, 1))
    with pytest.raises(LosStatsError):
        losstats.read_model(tmp_path / "model.txt")


def test_missing_model_file(tmp_path):
    with pytest.raises(LosStatsError, match="no model file"):
        losstats.read_model(tmp_path / "absent.txt")


# ----------------------------------------------------------------------------
# Testbench
# ----------------------------------------------------------------------------

def test_testbench_gives_up_on_a_deaf_comparator(tmp_path):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on the PATH, so the testbench can't run")
    with pytest.raises(LosStatsError, match="gave up: level 0: los still high"):
        losstats.run(tmp_path, CASES / "deaf.model", 1)
    log = (tmp_path / "ocola_los_stats_tb.log").read_text().splitlines()
    assert re.fullmatch(r"calibration = \d+ cycles, zero = 17", log[0])
    assert log[-1] == "lines = 2"
