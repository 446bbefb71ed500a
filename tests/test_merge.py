# ============================================================================
# test_merge.py   Parallel transistors of an extracted netlist merged
# ============================================================================

from pathlib import Path

import pytest

from ocola import merge

CASE = Path(__file__).resolve().parent / "cases" / "extracted.spice"


def merged(tmp_path):
    target = tmp_path / "merged.spice"
    merge.main(CASE, target)
    return target.read_text().splitlines()


def devices(lines):
    return [line for line in lines if line.startswith("X")]


def test_fingers_on_the_same_nets_become_one_device(tmp_path):
    lines = devices(merged(tmp_path))
    pair = [line for line in lines if " a g tail vss " in line]
    assert len(pair) == 1
    assert "m=3 mult=3" in pair[0]
    assert "w=10 l=0.5" in pair[0]


def test_drain_and_source_either_way_round_merge_with_their_areas(tmp_path):
    pair = [line for line in devices(merged(tmp_path)) if " a g tail vss " in line][0]
    fields = dict(item.split("=") for item in pair.split()[6:])
    # areas of the three fingers on net a: 1.45, 2.9 (the second, turned round) and 2.9
    assert float(fields["ad"]) == pytest.approx((1.45 + 2.9 + 2.9) / 3, rel=1e-5)
    assert float(fields["as"]) == pytest.approx((2.9 + 1.45 + 1.45) / 3, rel=1e-5)


def test_other_sizes_models_and_nets_stay_apart(tmp_path):
    lines = devices(merged(tmp_path))
    assert len([line for line in lines if "_lvt" in line]) == 3
    assert len([line for line in lines if "pfet" in line]) == 1
    lone = [line for line in lines if " b g tail vss " in line][0]
    assert " m=" not in lone


def test_resistors_capacitors_and_wiring_are_copied(tmp_path):
    text = "\n".join(merged(tmp_path))
    source = CASE.read_text()
    for line in source.splitlines():
        if line.startswith(("C", ".")) or "res_high_po" in line:
            assert line in text


def test_the_first_line_keeps_the_extraction_and_names_the_merge(tmp_path):
    first = merged(tmp_path)[0]
    assert first.startswith("* cell, extracted by Magic")
    assert "(8 into 5)" in first


def test_suffixed_numbers_are_read():
    assert merge.value("3.2464k") == pytest.approx(3246.4)
    assert merge.value("2.5u") == pytest.approx(2.5e-6)
    assert merge.value("1meg") == pytest.approx(1e6)


def test_an_unknown_parameter_stops_the_merge(tmp_path):
    source = tmp_path / "odd.spice"
    source.write_text("* cell, extracted by Magic\n"
                      "X0 a g s b sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=1 nf=2\n")
    with pytest.raises(SystemExit):
        merge.main(source, tmp_path / "out.spice")


def test_a_netlist_without_its_extraction_line_is_refused(tmp_path):
    source = tmp_path / "odd.spice"
    source.write_text("* some netlist\nX0 a g s b sky130_fd_pr__nfet_01v8 w=1 l=1\n")
    with pytest.raises(SystemExit):
        merge.main(source, tmp_path / "out.spice")
