# ============================================================================
# test_model.py   Fits and offset sum of the model bench
# ============================================================================

import math

import numpy as np
import pytest

from ocola import model, prbs

FREQUENCY = np.logspace(6, math.log10(2e10), 200)


def stage_response(a, fz, f0, q, fp):
    s = 2j * math.pi * FREQUENCY
    w0, wz, wp = 2 * math.pi * f0, 2 * math.pi * fz, 2 * math.pi * fp
    return a * (1 + s / wz) / ((1 + s / (w0 * q) + (s / w0) ** 2) * (1 + s / wp))


# ----------------------------------------------------------------------------
# Stage fit
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("known", [
    {"a": 3.0, "fz": 2.0e9, "f0": 2.5e9, "q": 0.6, "fp": 9e9},
    {"a": 1.9, "fz": 5.0e9, "f0": 1.1e10, "q": 0.66, "fp": 2.3e9},
])
def test_stage_fit_recovers_known_stage(known):
    numerator, denominator = model.rational_fit(FREQUENCY, stage_response(**known), 1, 3)
    fitted = model.stage_parameters(numerator, denominator)
    for key, value in known.items():
        assert fitted[key] == pytest.approx(value, rel=0.01), key


def test_stage_fit_with_three_real_poles():
    # q 0.4 splits the pair into two real poles, both below the extra one
    known = {"a": 2.5, "fz": 3e9, "f0": 2e9, "q": 0.4, "fp": 2e10}
    numerator, denominator = model.rational_fit(FREQUENCY, stage_response(**known), 1, 3, fmax=2e10)
    fitted = model.stage_parameters(numerator, denominator)
    assert fitted["f0"] == pytest.approx(2e9, rel=0.01)
    assert fitted["q"] == pytest.approx(0.4, rel=0.01)
    assert fitted["fp"] == pytest.approx(2e10, rel=0.01)


def test_fit_refuses_too_few_points():
    with pytest.raises(model.ModelError):
        model.rational_fit(FREQUENCY[:5], stage_response(3, 2e9, 3e9, 0.6, 9e9)[:5], 1, 3)


def test_fit_refuses_a_growing_response():
    s = 2j * math.pi * FREQUENCY
    unstable = 1 / (1 - s / (2 * math.pi * 1e9))
    with pytest.raises(model.ModelError):
        model.rational_fit(FREQUENCY, unstable, 0, 1)


def test_stage_with_zero_in_right_half_plane_fails():
    with pytest.raises(model.ModelError):
        model.stage_parameters(np.array([3.0, -1.0]), np.array([1.0, 0.5, 0.1, 0.01]))


# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------

def test_pin_fit_recovers_known_network():
    # a side: 50 ohm termination, 150 fF at the pin, 30 ohm and 700 fF behind it
    rterm, cdirect, rpin, cpin = 50.0, 150e-15, 30.0, 700e-15
    s = 2j * math.pi * FREQUENCY
    side = 1 / (1 / rterm + s * cdirect + 1 / (rpin + 1 / (s * cpin)))
    pins_over_source = 2 * side / (2 * side + 100)
    fitted = model.pin_parameters(FREQUENCY, pins_over_source)
    assert fitted["rterm"] == pytest.approx(rterm, rel=0.01)
    assert fitted["cdirect"] == pytest.approx(cdirect, rel=0.02)
    assert fitted["cpin"] == pytest.approx(cpin, rel=0.02)
    assert fitted["rpin"] == pytest.approx(rpin, rel=0.02)


def test_pin_fit_refuses_a_growing_input():
    with pytest.raises(model.ModelError):
        model.pin_parameters(FREQUENCY, np.full(len(FREQUENCY), 0.5) * (1 + FREQUENCY / 1e9))


# ----------------------------------------------------------------------------
# Limiting
# ----------------------------------------------------------------------------

def test_limiting_level_of_known_tanh():
    drive = np.linspace(-0.3, 0.3, 301)
    assert model.limiting_level(drive, 0.8 * np.tanh(3 * drive / 0.8 * 10)) == pytest.approx(0.8, rel=1e-3)


def test_limiting_level_unsorted_and_offset():
    drive = np.linspace(0.3, -0.3, 301)
    output = 0.02 + 0.5 * np.tanh(40 * drive)
    assert model.limiting_level(drive, output) == pytest.approx(0.5, rel=1e-3)


def test_limiting_level_refuses_short_sweep():
    drive = np.linspace(-0.01, 0.01, 101)
    with pytest.raises(model.ModelError):
        model.limiting_level(drive, 0.8 * np.tanh(3 * drive / 0.8))


def test_limiting_level_refuses_reversed_polarity():
    drive = np.linspace(-0.3, 0.3, 301)
    with pytest.raises(model.ModelError):
        model.limiting_level(drive, -0.8 * np.tanh(30 * drive))


# ----------------------------------------------------------------------------
# Offset sum
# ----------------------------------------------------------------------------

def device(kind, gm, w, l, m=1):
    return {"kind": kind, "gm": gm, "w": w * 1e-6, "l": l * 1e-6, "m": m}


def fake_table(pair_gm=0.02, other_gm=0.005, stage2_pair_gm=0.01):
    table = {}
    for stage in range(1, 5):
        pair, others = model.chain_devices(stage)
        gm = pair_gm if stage == 1 else stage2_pair_gm
        for name in pair:
            table[name] = device("nfet_01v8_lvt", gm, 100, 0.25)
        for name in others:
            table[name] = device("pfet_01v8", other_gm, 4, 0.5, 4)
    for name in model.COMPARATOR_PAIR:
        table[name] = device("nfet_01v8_lvt", 1e-3, 20, 0.5)
    for name in model.COMPARATOR_LATCH:
        table[name] = device("nfet_01v8", 1e-3, 4, 0.5)
    return table


CONSTANTS = {"nfet_01v8_lvt": 5e-3, "nfet_01v8": 3e-3, "pfet_01v8": 6e-3}
CHARGE = {"xln1": 0.2, "xln2": 0.2, "xlp1": 0.0, "xlp2": 0.0}


def test_offset_terms_of_known_devices():
    gains = [2.0, 3.0, 3.0, 2.5]
    chain, comparator, gain = model.offset_terms(fake_table(), CONSTANTS, gains, CHARGE)
    assert gain == pytest.approx(45.0)
    pair_sigma = 5e-3 / math.sqrt(25)
    assert chain["xdut.xchain.xs1.xm1"] == pytest.approx(pair_sigma)
    # a bleed of stage 1: 6 mV um over sqrt(8 um2), times gm 5 mS over 20 mS
    assert chain["xdut.xchain.xs1.xbp"] == pytest.approx(6e-3 / math.sqrt(8) * 0.25)
    # stage 2's pair is referred back by stage 1's gain of 2
    assert chain["xdut.xchain.xs2.xm1"] == pytest.approx(pair_sigma / 2)
    assert comparator["xcmp.xln1"] == pytest.approx(3e-3 / math.sqrt(2) * 0.2)
    assert comparator["xcmp.xlp1"] == 0


def test_offset_terms_scale_with_the_pair_gm():
    gains = [2.0, 3.0, 3.0, 2.5]
    small, _, _ = model.offset_terms(fake_table(pair_gm=0.02), CONSTANTS, gains, CHARGE)
    large, _, _ = model.offset_terms(fake_table(pair_gm=0.04), CONSTANTS, gains, CHARGE)
    assert small["xdut.xchain.xs1.xbn"] == pytest.approx(2 * large["xdut.xchain.xs1.xbn"])


def test_draws_follow_the_sum():
    chain = {"a": 3e-3, "b": 4e-3}
    offsets, comparator = model.draw_offsets(chain, {"c": 1e-3}, count=20000, seed=1)
    assert np.std(offsets) == pytest.approx(5e-3, rel=0.03)
    assert np.std(comparator) == pytest.approx(1e-3, rel=0.03)
    again, _ = model.draw_offsets(chain, {"c": 1e-3}, count=20000, seed=1)
    assert np.array_equal(offsets, again)


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def test_kit_constants_from_header(tmp_path):
    kit = tmp_path / "models_global.spice"
    kit.write_text(".param\n"
                   "+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03 ;  Nmos VT\n"
                   "+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = 5.456e-03 ;  Nmos LowVt VT\n"
                   "+ sw_mm_vth0_sky130_fd_pr__pfet_01v8 = 5.856e-03 ;  Pmos VT\n")
    header = tmp_path / "header.spice"
    header.write_text(f".include {kit}\n")
    assert model.kit_constants(header) == {"nfet_01v8_lvt": 5.456e-3, "nfet_01v8": 3.356e-3,
                                           "pfet_01v8": 5.856e-3}


def test_kit_constants_missing(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".include /nokit/models.spice\n")
    with pytest.raises(model.ModelError):
        model.kit_constants(header)


def test_device_table_refuses_missing_parameter(tmp_path):
    path = tmp_path / "devices.txt"
    path.write_text("@m.xcmp.xin1.msky130_fd_pr__nfet_01v8_lvt[gm] = 1e-3\n"
                    "@m.xcmp.xin1.msky130_fd_pr__nfet_01v8_lvt[w] = 2e-5\n")
    with pytest.raises(model.ModelError):
        model.device_table(path)


def test_dac_table_keeps_a_carry_error():
    codes = np.arange(64.0)
    current = 2e-6 * codes + np.where(codes >= 32, 1e-6, 0.0)
    table, half = model.dac_table(codes, current, codes, current - 1e-6, -10e-3, 9.2e-3)
    step = (9.2e-3 + 10e-3) / (2e-6 * 63 + 1e-6)
    assert table[0] == pytest.approx(-10e-3)
    assert table[63] == pytest.approx(9.2e-3)
    assert table[32] - table[31] == pytest.approx(3e-6 * step)
    assert half == pytest.approx(-1e-6 * step)


def test_dac_table_refuses_missing_codes_and_a_falling_output():
    codes = np.arange(64.0)
    with pytest.raises(model.ModelError, match="codes 0 to 63"):
        model.dac_table(codes[:63], codes[:63], codes, codes, -1, 1)
    with pytest.raises(model.ModelError, match="codes 0 to 63"):
        model.dac_table(codes[::-1], codes, codes, codes, -1, 1)
    with pytest.raises(model.ModelError, match="does not rise"):
        model.dac_table(codes, -codes, codes, -codes, -1, 1)
    with pytest.raises(model.ModelError, match="does not rise"):
        model.dac_table(codes, codes, codes, codes, 1, -1)


def test_printed_values_missing_or_garbled(tmp_path):
    path = tmp_path / "dac_low.txt"
    path.write_text("level = -1.0e-02\ncommon = 1.05e+00\n")
    assert model.read_values(path, ["common", "level"]) == pytest.approx([1.05, -0.01])
    path.write_text("level = nan\n")
    with pytest.raises(Exception):
        model.read_values(path, ["level"])
    with pytest.raises(model.ModelError, match="no common"):
        model.read_values(path, ["common"])
    with pytest.raises(model.ModelError):
        model.read_values(tmp_path / "none.txt", ["level"])


def test_dac_levels_missing_file(tmp_path):
    with pytest.raises(Exception):
        model.dac_levels(tmp_path)


def test_prbs15_period_and_balance():
    bits = prbs.prbs15(2 * 32767)
    assert bits[:32767] == bits[32767:]
    assert sum(bits[:32767]) == 16384
    assert bits[:32767] != bits[1:32768]


def test_stage_beyond_reach_zero_is_left_out():
    known = {"a": 3.3, "fz": 5e11, "f0": 2.5e9, "q": 0.6, "fp": 9e9}
    fitted, error = model.fit_stage(FREQUENCY, stage_response(**known))
    assert error < 0.01
    assert fitted["fz"] > 1e11
    assert fitted["f0"] == pytest.approx(2.5e9, rel=0.02)


def test_stage_fit_reports_a_poor_fit():
    s = 2j * math.pi * FREQUENCY
    # a delay that no three poles can follow closely
    delayed = 3 * np.exp(-s * 150e-12) / (1 + s / (2 * math.pi * 2e9))
    _, error = model.fit_stage(FREQUENCY, delayed)
    assert error > 0.02


def test_nodeset_from_printed_operating_point(tmp_path):
    printed = tmp_path / "operating.txt"
    printed.write_text("vdd#branch = -1.0e-02\nxdut.vcm = 1.0581e+00\noutp = 1.3e+00\n")
    model.nodeset(printed, tmp_path / "nodeset.inc")
    cards = (tmp_path / "nodeset.inc").read_text().splitlines()[1:]
    assert cards == [".nodeset v(xdut.vcm)=1.0581", ".nodeset v(outp)=1.3"]
    printed.write_text("vdd#branch = -1.0e-02\n")
    with pytest.raises(model.ModelError, match="no node voltages"):
        model.nodeset(printed, tmp_path / "nodeset.inc")
