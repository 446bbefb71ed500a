# ============================================================================
# model.py   Model bench: fit, calibration yield and eye
# ============================================================================

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from ocola import measure, prbs, raw

STAGES = ("stage1", "stage2", "stage3", "stage4")
CODES = (0, 1, 2, 3)
FIT_MAX_HZ = 3e9
DRAWS = 300
SEED = 130
LIMIT_MV = 1.0
CYCLE = 40e-9
RESET_CYCLES = 2
DRAW_CYCLES = 72
PRBS15_BITS = 32767
NO_ZERO_HZ = 1e15
NO_POLE_HZ = 1e15

# kit mismatch constants by device, V um (models_global.spice of the kit)
KIT_CONSTANTS = {
    "nfet_01v8_lvt": "sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt",
    "nfet_01v8": "sw_mm_vth0_sky130_fd_pr__nfet_01v8",
    "pfet_01v8": "sw_mm_vth0_sky130_fd_pr__pfet_01v8",
}


class ModelError(Exception):
    """A block run or a fit that can't give the model's parameters."""


# ----------------------------------------------------------------------------
# Fits
# ----------------------------------------------------------------------------

def rational_fit(frequency, response, zeros, poles, fmax=FIT_MAX_HZ, iterations=12):
    """Numerator and denominator of H(s), lowest order first, with s / (2 pi 1 GHz).

    The denominator starts with 1. Sanathanan-Koerner iterations reweight
    the linear least-squares problem by the last denominator.
    """
    band = (frequency > 0) & (frequency <= fmax)
    if np.count_nonzero(band) < 2 * (zeros + poles + 1):
        raise ModelError(f"only {np.count_nonzero(band)} points to fit up to {fmax:.3g} Hz")
    s = 1j * frequency[band] / 1e9
    h = np.asarray(response)[band]
    weight = np.ones(len(s))
    for _ in range(iterations):
        columns = [s ** k for k in range(zeros + 1)] + [-h * s ** k for k in range(1, poles + 1)]
        matrix = np.array(columns).T * weight[:, None]
        target = h * weight
        solution = np.linalg.lstsq(np.vstack([matrix.real, matrix.imag]),
                                   np.concatenate([target.real, target.imag]), rcond=None)[0]
        numerator = solution[: zeros + 1]
        denominator = np.concatenate([[1.0], solution[zeros + 1:]])
        weight = 1 / np.abs(np.polyval(denominator[::-1], s))
    poles_ghz = np.roots(denominator[::-1])
    if np.any(poles_ghz.real >= 0):
        raise ModelError(f"the fit has a pole in the right half-plane: {poles_ghz}")
    return numerator, denominator


def evaluate(numerator, denominator, frequency):
    s = 1j * np.asarray(frequency) / 1e9
    return np.polyval(numerator[::-1], s) / np.polyval(denominator[::-1], s)


def fit_error(numerator, denominator, frequency, response, fmax=FIT_MAX_HZ):
    band = (frequency > 0) & (frequency <= fmax)
    fitted = evaluate(numerator, denominator, frequency[band])
    return float(np.max(np.abs(fitted - response[band]) / np.abs(response[band])))


def stage_parameters(numerator, denominator):
    """Gain, zero, pole pair and real pole of a stage fit, frequencies in Hz.

    Of three real poles the highest is the real pole, and the other two make
    the pair. A fit without a zero or without the real pole puts them out of
    reach (NO_ZERO_HZ, NO_POLE_HZ).
    """
    if len(numerator) not in (1, 2) or len(denominator) not in (3, 4):
        raise ModelError("a stage is fitted with two or three poles and at most one zero")
    gain, slope = numerator[0], (numerator[1] if len(numerator) == 2 else 0.0)
    if gain <= 0 or slope < 0:
        raise ModelError(f"the stage's zero is not in the left half-plane (gain {gain}, slope {slope})")
    roots = -np.roots(denominator[::-1])
    is_real = np.abs(roots.imag) < 1e-9 * np.abs(roots)
    real = np.sort(roots[is_real].real)
    extra = NO_POLE_HZ / 1e9
    if len(roots) == 3:
        if len(real) == 3:
            extra, real = real[2], real[:2]
        elif len(real) == 1:
            extra = real[0]
        else:
            raise ModelError(f"unexpected poles {roots}")
    if len(real) == 2:
        natural = math.sqrt(real[0] * real[1])
        quality = natural / (real[0] + real[1])
    else:
        pair = roots[~is_real][0]
        natural = abs(pair)
        quality = natural / (2 * pair.real)
    return {
        "a": float(gain),
        "fz": float(gain / slope * 1e9) if slope > 0 else NO_ZERO_HZ,
        "f0": float(natural * 1e9),
        "q": float(quality),
        "fp": float(extra * 1e9),
    }


def fit_stage(frequency, response):
    """A stage's parameters and the fit's worst relative error in the band.

    A zero or a third pole that falls beyond reach of the band comes out
    with either sign, so the stage is fitted with and without each, and the
    closest fit whose zero and poles lie in the left half-plane is taken.
    Its error is reported, and the model's bandwidth row judges the fit as a
    whole, because a stage pushed off balance (a DAC fault) can fit no
    better than some percent and must still give a model.
    """
    best = None
    for zeros, poles in ((1, 3), (0, 3), (1, 2), (0, 2)):
        try:
            numerator, denominator = rational_fit(frequency, response, zeros, poles)
            parameters = stage_parameters(numerator, denominator)
        except ModelError:
            continue
        error = fit_error(numerator, denominator, frequency, response)
        if best is None or error < best[1]:
            best = (parameters, error)
    if best is None:
        raise ModelError("no stage fit has its zero and poles in the left half-plane")
    return best


def pin_parameters(frequency, pins_over_source, source_ohm=50.0):
    """Termination, direct pin capacitance and the series R and C behind the pins, a side.

    The source drives the pins through source_ohm a side, so the differential
    input admittance is Y = (1 - H) / (2 Rs H), fitted as
    G + s Cd + s C / (1 + s R C).
    """
    band = (frequency >= 1e7) & (frequency <= FIT_MAX_HZ)
    h = pins_over_source[band]
    admittance = (1 - h) / (2 * source_ohm * h)
    conductance = float(np.real(admittance[0]))
    rest = admittance - conductance
    reference = 2 * math.pi * 1e9
    s = 1j * frequency[band] / 1e9
    # rest = s (Cd + C) + s^2 Cd R C - s R C rest, linear in its three terms
    matrix = np.array([s, s ** 2, -s * rest]).T
    solution = np.linalg.lstsq(np.vstack([matrix.real, matrix.imag]),
                               np.concatenate([rest.real, rest.imag]), rcond=None)[0]
    total, product, time_constant = solution / np.array([reference, reference ** 2, reference])
    direct = product / time_constant if time_constant > 0 else -1
    series = total - direct
    if conductance <= 0 or direct <= 0 or series <= 0 or time_constant <= 0:
        raise ModelError(f"input admittance fit failed (G {conductance}, Cd {direct}, C {series}, RC {time_constant})")
    return {"rterm": 1 / (2 * conductance), "cdirect": 2 * direct, "cpin": 2 * series,
            "rpin": time_constant / series / 2}


def limiting_level(drive, output):
    """The plateau of a differential transfer, half its swing at the sweep's ends."""
    order = np.argsort(drive)
    low, high = output[order[0]], output[order[-1]]
    if not high > low:
        raise ModelError("the DC sweep does not rise from its low end to its high end")
    # the plateau must be flat at both ends, or the sweep was too short
    for end in (order[:5], order[-5:]):
        if np.ptp(output[end]) > 0.02 * (high - low):
            raise ModelError("the DC sweep ends before the stage limits")
    return float((high - low) / 2)


# ----------------------------------------------------------------------------
# Offset sum
# ----------------------------------------------------------------------------

def kit_constants(header):
    """Pelgrom constants of the kit's Vth mismatch, V um, as the header's kit gives them."""
    text = Path(header).read_text()
    roots = re.findall(r"^\.include\s+(\S+)", text, flags=re.M)
    globals_file = [Path(path) for path in roots if Path(path).name == "models_global.spice"]
    if not globals_file:
        raise ModelError(f"{header}: no models_global.spice, so no mismatch constants")
    kit = globals_file[0].read_text()
    constants = {}
    for device, name in KIT_CONSTANTS.items():
        match = re.search(rf"\+\s*{name}\s*=\s*([0-9.eE+-]+)", kit)
        if not match:
            raise ModelError(f"{globals_file[0]}: no {name}")
        constants[device] = float(match[1])
    return constants


def device_table(path):
    """gm, w, l and m of every device that devices.sp printed, by device path."""
    table = {}
    pattern = re.compile(r"^@m\.(\S+)\.msky130_fd_pr__(\w+)\[(\w+)\]\s*=\s*(\S+)")
    for line in Path(path).read_text().splitlines():
        match = pattern.match(line.strip())
        if match:
            name, kind, parameter, value = match.groups()
            entry = table.setdefault(name, {"kind": kind})
            entry[parameter] = float(value)
    if not table:
        raise ModelError(f"{path}: no device lines")
    for name, entry in table.items():
        missing = {"gm", "w", "l", "m"} - set(entry)
        if missing:
            raise ModelError(f"{path}: {name} lacks {', '.join(sorted(missing))}")
    return table


def vth_sigma(entry, constants):
    """Pelgrom sigma of one device's threshold, V."""
    area = entry["w"] * 1e6 * entry["l"] * 1e6 * entry["m"]
    return constants[entry["kind"]] / math.sqrt(area)


def chain_devices(stage):
    pair = [f"xdut.xchain.xs{stage}.xm1", f"xdut.xchain.xs{stage}.xm2"]
    others = [f"xdut.xchain.xs{stage}.xbp", f"xdut.xchain.xs{stage}.xbn",
              f"xdut.xchain.xl{stage}p.xl.xm1", f"xdut.xchain.xl{stage}n.xl.xm1"]
    return pair, others


COMPARATOR_PAIR = ["xcmp.xin1", "xcmp.xin2"]
COMPARATOR_LATCH = ["xcmp.xln1", "xcmp.xln2", "xcmp.xlp1", "xcmp.xlp2"]


def offset_terms(table, constants, gains, comparator_charge):
    """Each device's input-referred offset sigma, V, for the chain and the comparator.

    A chain device's threshold error moves its current by gm dVth into the
    stage's output, which the stage's pair cancels at gm_in, and the gains
    ahead of the stage refer it to the chain's input. The comparator's latch
    devices are referred by their gm integrated over the evaluation against
    the input pair's (comparator_charge); its sum is then at its own input.
    """
    chain, comparator = {}, {}
    ahead = 1.0
    for stage, gain in zip(range(1, 5), gains):
        pair, others = chain_devices(stage)
        gm_in = np.mean([table[name]["gm"] for name in pair])
        for name in pair + others:
            chain[name] = vth_sigma(table[name], constants) * table[name]["gm"] / gm_in / ahead
        ahead *= gain
    for name in COMPARATOR_PAIR:
        comparator[name] = vth_sigma(table[name], constants)
    for name in COMPARATOR_LATCH:
        comparator[name] = vth_sigma(table[name], constants) * comparator_charge[name.split(".")[-1]]
    return chain, comparator, ahead


def draw_offsets(chain, comparator, count=DRAWS, seed=SEED):
    """Input-referred chain offset and comparator offset of each draw, V."""
    generator = np.random.default_rng(seed)
    chain_sigma = np.array(list(chain.values()))
    comparator_sigma = np.array(list(comparator.values()))
    chain_draws = generator.standard_normal((count, len(chain_sigma))) @ chain_sigma
    comparator_draws = generator.standard_normal((count, len(comparator_sigma))) @ comparator_sigma
    return chain_draws, comparator_draws


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def fill(template, folder, name, values):
    text = Path(template).read_text()
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise ModelError(f"{template}: no value for {', '.join(sorted(set(left)))}")
    path = Path(folder) / name
    path.write_text(text)
    return path


def run(command, folder, log):
    with open(Path(folder) / log, "w") as handle:
        result = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = (Path(folder) / log).read_text(errors="replace")
    if result.returncode != 0:
        raise ModelError(f"{' '.join(map(str, command))} exited with {result.returncode}, see {log}")
    return text


def ngspice(deck, folder):
    log = Path(deck).stem + ".log"
    text = run(["ngspice", "-b", Path(deck).name], folder, log)
    for line in text.splitlines():
        if re.match(r"\s*(error|fatal)\b", line, flags=re.I) or "simulation(s) aborted" in line:
            raise ModelError(f"{deck}: {line.strip()} (see {log})")
        # d_cosim only warns when the logic did not load, and the run goes on without it
        if "Unable to open input file" in line or "mismatched XSPICE/co-simulator" in line:
            raise ModelError(f"{deck}: the logic did not load: {line.strip()} (see {log})")
    return text


def comparator_charge(path, vdd):
    """gm of each latch device integrated over the evaluation, against the input pair's.

    The window runs from the falling clock to the moment the latch outputs,
    still together, reach half the supply.
    """
    gm = {device: f"@m.xcmp.{device}.msky130_fd_pr__{kind}[gm]" for device, kind in
          (("xin1", "nfet_01v8_lvt"), ("xln1", "nfet_01v8"), ("xlp1", "pfet_01v8"))}
    time, traces = raw.read(path, ["v(xcmp.x)"] + list(gm.values()))
    start = 5e-9
    after = time > start + 1e-10
    below = np.nonzero(after & (traces["v(xcmp.x)"].real < vdd / 2))[0]
    if not len(below):
        raise ModelError(f"{path}: the latch outputs never fall to half the supply")
    window = (time >= start) & (np.arange(len(time)) <= below[0])
    charge = {device: np.trapezoid(traces[name].real[window], time[window]) for device, name in gm.items()}
    if charge["xin1"] <= 0:
        raise ModelError(f"{path}: the input pair carries no charge")

    # the latch is symmetric, so each device's twin takes its ratio
    return {f"{device}{side}": charge[f"{device}1"] / charge["xin1"] for device in ("xln", "xlp") for side in "12"}


def device_prints():
    lines = []
    devices = []
    for stage in range(1, 5):
        pair, others = chain_devices(stage)
        devices += pair + others
    devices += COMPARATOR_PAIR + COMPARATOR_LATCH
    kinds = {"xm1": "nfet_01v8_lvt", "xm2": "nfet_01v8_lvt", "xbp": "pfet_01v8", "xbn": "pfet_01v8",
             "xin1": "nfet_01v8_lvt", "xin2": "nfet_01v8_lvt", "xln1": "nfet_01v8", "xln2": "nfet_01v8",
             "xlp1": "pfet_01v8", "xlp2": "pfet_01v8"}
    for device in devices:
        kind = kinds[device.split(".")[-1]]
        full = f"@m.{device}.msky130_fd_pr__{kind}"
        lines.append(f"print {full}[gm] {full}[w] {full}[l] {full}[m] >> devices.txt")
    return "\n".join(lines)


def nodeset(printed, path):
    """.nodeset cards for every node of an operating point that ngspice printed with `print all`."""
    text = Path(printed).read_text() if Path(printed).is_file() else ""
    cards = [f".nodeset v({name})={raw.finite(float(value), name):.6g}"
             for name, value in re.findall(r"^(\S+) = (\S+)$", text, flags=re.M) if "#" not in name]
    if not cards:
        raise ModelError(f"{printed}: no node voltages")
    Path(path).write_text("* generated from " + Path(printed).name + ", the operating point of this folder\n"
                          + "\n".join(cards) + "\n")


def dac_table(codes, current, codes_half, current_half, low, high):
    """Stage 1's output at every trim code, and the half step at mid-scale, V.

    The DAC's current at every code, with the half step off and on, is
    scaled to stage 1's output by the whole circuit's levels at codes 0 and
    63 (low and high).
    """
    for axis in (codes, codes_half):
        if len(axis) != 64 or not np.allclose(np.real(axis), np.arange(64)):
            raise ModelError("the DAC sweep does not hold the codes 0 to 63")
    current, current_half = np.real(current), np.real(current_half)
    if not current[-1] > current[0] or not high > low:
        raise ModelError("the DAC's current or level does not rise from code 0 to code 63")
    scale = (high - low) / (current[-1] - current[0])
    return low + (current - current[0]) * scale, float((current_half[32] - current[32]) * scale)


def read_values(path, names):
    """The 'name = value' lines of an ngspice print file."""
    text = Path(path).read_text() if Path(path).is_file() else ""
    values = dict(re.findall(r"^\s*(\w+)\s*=\s*(\S+)", text, flags=re.M))
    missing = [name for name in names if name not in values]
    if missing:
        raise ModelError(f"{path}: no {', '.join(missing)}")
    return [raw.finite(float(values[name]), name) for name in names]


def dac_levels(folder):
    low, common = read_values(Path(folder) / "dac_low.txt", ["level", "common"])
    high, = read_values(Path(folder) / "dac_high.txt", ["level"])
    codes, plain = raw.read(Path(folder) / "dac_current.raw", ["current"])
    codes_half, halved = raw.read(Path(folder) / "dac_current_half.raw", ["current"])
    return dac_table(codes, plain["current"], codes_half, halved["current"], low, high)


def model_card(parameters, levels, half, vdd):
    """The model card, and the DAC's level at stage 1's output as a table of the code."""
    lines = [".model ocola ocola_model"]
    for key, value in parameters.items():
        lines.append(f"+ {key:<7} = {value:.8g}")
    table = ", ".join(f"{code}, {level:.8g}" for code, level in enumerate(levels))
    lines.append(f"bdac dac 0 v = pwl(v(code), {table}) + {half:.8g} * v(half) / {vdd}")
    return "* generated by ocola/model.py from the block runs of this folder\n" + "\n".join(lines) + "\n"


def pwl(name, node, times, values, edge):
    points = [f"+ 0 {values[0]:.6e}"]
    for index in range(1, len(values)):
        points.append(f"+ {times[index]:.6e} {values[index - 1]:.6e}")
        points.append(f"+ {times[index] + edge:.6e} {values[index]:.6e}")
    return f"{name} {node} 0 pwl(\n" + "\n".join(points) + "\n+ )\n"


def reset_source(count, vdd):
    period = DRAW_CYCLES * CYCLE
    points = ["+ 0 0"]
    for index in range(count):
        start = index * period
        if index:
            points += [f"+ {start:.6e} {vdd}", f"+ {start + 1e-9:.6e} 0"]
        release = start + RESET_CYCLES * CYCLE + 10e-9
        points += [f"+ {release:.6e} 0", f"+ {release + 1e-9:.6e} {vdd}"]
    return "vrst rst_n 0 pwl(\n" + "\n".join(points) + "\n+ )\n"


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    root = Path.cwd()
    templates = root / "benches" / "model"
    values = {"HEADER": header, "NETLIST": netlist, "ROOT": root, "VDD": vdd, "HALF": vdd / 2}
    summary = {}

    # model and logic from source
    run(["openvaf", str(root / "model" / "ocola_model.va"), "-o", str(folder / "ocola_model.osdi")],
        folder, "openvaf.log")
    run(["iverilog", "-g2012", "-o", str(folder / "ocola_cal"),
         str(root / "rtl" / "ocola_cal_cosim.sv"), str(root / "rtl" / "ocola_cal.sv")], folder, "iverilog.log")

    # block runs, from the operating point
    ngspice(fill(templates / "operating.sp", folder, "operating.sp", values), folder)
    nodeset(folder / "operating.txt", folder / "nodeset.inc")
    ngspice(fill(templates / "block.sp", folder, "block.sp", values), folder)
    (folder / "devices.txt").unlink(missing_ok=True)
    ngspice(fill(templates / "devices.sp", folder, "devices.sp", dict(values, PRINT=device_prints())), folder)

    # stage transfers at every code
    names = ["source", "pins", "gates"] + list(STAGES)
    parameters_by_code, transistor_bw = {}, {}
    for code in CODES:
        frequency, traces = raw.read(folder / f"ac_code{code}.raw", names)
        pins = pin_parameters(frequency, traces["pins"] / traces["source"])
        gate_num, gate_den = rational_fit(frequency, traces["gates"] / traces["pins"], 0, 1)
        parameters = dict(pins)
        parameters["fgate"] = 1e9 / gate_den[1]
        previous = traces["gates"]
        for index, stage in enumerate(STAGES, start=1):
            response = traces[stage] / previous
            fitted, error = fit_stage(frequency, response)
            if index == 1:
                fitted["a"] *= gate_num[0]
            summary[f"fit_error_code{code}_{stage}"] = error
            for key, value in fitted.items():
                parameters[f"{key}{index}"] = value
            previous = traces[stage]
        parameters_by_code[code] = parameters
        transistor_bw[code] = measure.bandwidth_hz(frequency, traces["stage4"] / traces["source"])

    # limiting
    drive, sweep = raw.read(folder / "dc.raw", ["gates"] + list(STAGES))
    levels = {}
    previous = sweep["gates"].real
    for index, stage in enumerate(STAGES, start=1):
        levels[f"vl{index}"] = limiting_level(previous, sweep[stage].real)
        previous = sweep[stage].real
    # DAC at every code
    common, = read_values(folder / "dac_low.txt", ["common"])
    ngspice(fill(templates / "dac.sp", folder, "dac.sp", dict(values, COMMON=f"{common:.6f}")), folder)
    dac, half = dac_levels(folder)

    # offset sum
    constants = kit_constants(header)
    table = device_table(folder / "devices.txt")
    charge = comparator_charge(folder / "comparator.raw", vdd)
    gains = [parameters_by_code[2][f"a{index}"] for index in range(1, 5)]
    chain, comparator, chain_gain = offset_terms(table, constants, gains, charge)
    chain_sigma = math.sqrt(sum(value ** 2 for value in chain.values()))
    comparator_sigma = math.sqrt(sum(value ** 2 for value in comparator.values()))
    offset_sigma = math.sqrt(chain_sigma ** 2 + (comparator_sigma / chain_gain) ** 2)

    # model at every code
    cards = {code: dict(parameters_by_code[code], **levels, vdd=vdd) for code in CODES}
    model_errors = {}
    for code in CODES:
        (folder / "model.inc").write_text(model_card(cards[code], dac, half, vdd))
        fill(templates / "model_ac.sp", folder, "model_ac.sp", dict(values, VCM=1.0))
        ngspice(folder / "model_ac.sp", folder)
        frequency, traces = raw.read(folder / "model_ac.raw", ["h"])
        model_bw = measure.bandwidth_hz(frequency, traces["h"])
        model_errors[code] = 100 * (model_bw - transistor_bw[code]) / transistor_bw[code]
        summary[f"bw_model_code{code}_ghz"] = model_bw / 1e9
        summary[f"bw_transistors_code{code}_ghz"] = transistor_bw[code] / 1e9

    # calibration of every draw, at the default code
    (folder / "model.inc").write_text(model_card(cards[2], dac, half, vdd))
    offsets, comparator_offsets = draw_offsets(chain, comparator)
    period = DRAW_CYCLES * CYCLE
    starts = np.arange(DRAWS) * period
    draws_text = (pwl("voffset", "offset", starts, offsets, 1e-9)
                  + pwl("vcompoff", "comp_offset", starts, comparator_offsets, 1e-9)
                  + reset_source(DRAWS, vdd))
    (folder / "draws.inc").write_text(draws_text)
    fill(templates / "model_cal.sp", folder, "model_cal.sp",
         dict(values, VCM=1.0,
              STOP=f"{DRAWS * period:.6e}"))
    ngspice(folder / "model_cal.sp", folder)
    bits = [f"v(d{bit})" for bit in range(6)]
    time, traces = raw.read(folder / "model_cal.raw", ["v(residual)", "v(done)"] + bits)
    ends = starts + period - 5e-9
    done = np.interp(ends, time, traces["v(done)"].real) > vdd / 2
    residual = np.interp(ends, time, traces["v(residual)"].real)
    trims = measure.trim_code([np.interp(ends, time, traces[name].real) for name in bits], vdd / 2)
    if not np.all(done):
        raise ModelError(f"{np.count_nonzero(~done)} of {DRAWS} calibrations did not finish")
    within = np.abs(residual) <= LIMIT_MV * 1e-3
    with open(folder / "draws.csv", "w") as handle:
        handle.write("draw,offset_mv,trim,residual_mv\n")
        for index in range(DRAWS):
            handle.write(f"{index},{offsets[index] * 1e3:.5f},{trims[index]},{residual[index] * 1e3:.5f}\n")

    # PRBS15 eye at the default code, trim 32
    (folder / "prbs15.inc").write_text(prbs.source("prbs", prbs.prbs15(PRBS15_BITS)))
    stop = (PRBS15_BITS + 20) * prbs.UNIT
    fill(templates / "model_eye.sp", folder, "model_eye.sp",
         dict(values, VCM=1.0, STOP=f"{stop:.6e}"))
    ngspice(folder / "model_eye.sp", folder)
    time, traces = raw.read(folder / "model_eye.raw", ["v(outp)", "v(outn)"])
    output = traces["v(outp)"].real - traces["v(outn)"].real
    eye, _ = measure.eye_opening_ui(time, output, prbs.UNIT, 20 * prbs.UNIT, time[-1])

    # summary for the datasheet
    summary.update({
        "offset_sigma_mv": offset_sigma * 1e3,
        "chain_sigma_mv": chain_sigma * 1e3,
        "comparator_sigma_mv": comparator_sigma * 1e3,
        "chain_gain": chain_gain,
        "lsb_mv": (dac[-1] - dac[0]) / 63 / parameters_by_code[2]["a1"] * 1e3,
        "range_low_mv": -dac[0] / parameters_by_code[2]["a1"] * 1e3,
        "dac_dnl_steps": float(np.max(np.abs(np.diff(dac) / ((dac[-1] - dac[0]) / 63) - 1))),
        "half_step_mv": half / parameters_by_code[2]["a1"] * 1e3,
        "largest_draw_mv": float(np.max(np.abs(offsets))) * 1e3,
        "worst_residual_mv": float(np.max(np.abs(residual))) * 1e3,
        "limited_draws": int(np.count_nonzero((trims == 0) | (trims == 63))),
    })
    for key, value in cards[2].items():
        summary[f"param_{key}"] = value
    with open(folder / "summary.txt", "w") as handle:
        for key, value in summary.items():
            handle.write(f"{key} = {value:.6g}\n")

    print(f"bw_error_pct = {abs(model_errors[2]):.4g}")
    print(f"cal_yield_pct = {100 * np.count_nonzero(within) / DRAWS:.4g}")
    print(f"eye_ui = {eye:.4g}")
    print(f"offset_sigma_mv = {offset_sigma * 1e3:.4g}")
    worst_fit = max(value for key, value in summary.items() if key.startswith("fit_error"))
    print(f"worst_stage_fit_error_pct = {100 * worst_fit:.3g}")


if __name__ == "__main__":
    try:
        main()
    except (ModelError, raw.RawError, measure.MeasureError, KeyError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
