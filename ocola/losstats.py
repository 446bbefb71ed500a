# ============================================================================
# losstats.py   LOS statistics in Icarus from a comparator table
# ============================================================================

import argparse
import math
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = "ocola_los_stats_tb"
SOURCES = ["benches/logic/ocola_los_comp_model.sv", "benches/logic/ocola_los_stats_tb.sv", "rtl/ocola_cal.sv"]
TABLE_FILE = "los_stats_table.txt"
TIMEOUT_S = 300
MAX_SAMPLES = 32768

# levels of OCOLA Architecture, section 9.3, mVpp at the pins
RISE_MVPP = (4.0, 5.6, 8.0, 11.3)
FALL_MVPP = (5.6, 8.0, 11.3, 16.0)
HYSTERESIS_DB = (2.0, 5.0)

CODES = range(4)
TAPS = 5
MODES = ("free", "mid_bit", "boundary")
SCALARS = ("bits", "phases", "zero_code", "zero_step_uv")
THRESHOLDS = ("threshold_neg", "threshold_pos")


class LosStatsError(Exception):
    pass


# ----------------------------------------------------------------------------
# Model file
# ----------------------------------------------------------------------------

def integer(text, what):
    if not re.fullmatch(r"[+-]?\d+", text):
        raise LosStatsError(f"{what}: {text!r} is not an integer")
    return int(text)


def read_model(path):
    """The comparator table written by the transistor bench, checked field by field."""
    path = Path(path)
    if not path.is_file():
        raise LosStatsError(f"{path}: no model file")
    model, wave = {}, None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        where = f"{path}:{number}"
        if wave is not None:
            wave.extend(integer(word, where) for word in words)
            continue
        key, values = words[0], words[1:]
        if key in model:
            raise LosStatsError(f"{where}: {key} given twice")
        if key in SCALARS:
            if len(values) != 1:
                raise LosStatsError(f"{where}: {key} takes one value")
            model[key] = integer(values[0], where)
        elif key in THRESHOLDS:
            if len(values) != TAPS:
                raise LosStatsError(f"{where}: {key} takes {TAPS} values, not {len(values)}")
            model[key] = [integer(value, where) for value in values]
        elif key == "wave" and not values:
            wave = []
        else:
            raise LosStatsError(f"{where}: unexpected line {line.strip()!r}")

    missing = [key for key in SCALARS + THRESHOLDS if key not in model]
    if wave is None:
        missing.append("wave")
    if missing:
        raise LosStatsError(f"{path}: no {', '.join(missing)}")
    if model["bits"] < 1 or model["phases"] < 2 or model["phases"] % 2:
        raise LosStatsError(f"{path}: {model['bits']} bits of {model['phases']} phases")
    if not 0 <= model["zero_code"] <= 63:
        raise LosStatsError(f"{path}: zero code {model['zero_code']} outside 0 to 63")
    if model["zero_step_uv"] <= 0:
        raise LosStatsError(f"{path}: zero step of {model['zero_step_uv']} uV")
    if len(wave) != model["bits"] * model["phases"]:
        raise LosStatsError(f"{path}: {len(wave)} wave samples, expected {model['bits'] * model['phases']}")
    if model["bits"] * model["phases"] >= MAX_SAMPLES:
        raise LosStatsError(f"{path}: more than {MAX_SAMPLES - 1} wave samples")

    # ocola_los_comp_model compares in 32-bit nV
    signal_nv = max(abs(value) for value in wave) * 2 * max(FALL_MVPP) * 1000
    reference_nv = 1000 * (max(abs(value) for key in THRESHOLDS for value in model[key]) + 63 * model["zero_step_uv"])
    if max(signal_nv, reference_nv) >= 2**31:
        raise LosStatsError(f"{path}: wave or thresholds too large for the model's 32-bit nV")
    model["wave"] = wave
    return model


def write_table(model, path):
    """The table as bare integers in the order that ocola_los_comp_model reads."""
    header = [model[key] for key in SCALARS] + model["threshold_neg"] + model["threshold_pos"]
    Path(path).write_text(" ".join(map(str, header)) + "\n" + "\n".join(map(str, model["wave"])) + "\n")


# ----------------------------------------------------------------------------
# Testbench output
# ----------------------------------------------------------------------------

LINES = {
    "calibration": re.compile(r"calibration = (\d+) cycles, zero = (\d+)"),
    "level": re.compile(r"level ([0-3]) (rise|fall) = (\d+\.\d{3}) mVpp"),
    "response": re.compile(r"level ([0-3]) response (rise|fall) = (\d+\.\d{2}) us"),
    "edges": re.compile(r"edges (free|mid_bit|boundary) = (\d+)"),
}
COUNT = re.compile(r"lines = (\d+)")
ERROR = re.compile(r"error: (.+)")


def parse(text):
    """Measurements from the testbench's output, refusing any line out of place."""
    lines = text.splitlines()
    for line in lines:
        found = ERROR.fullmatch(line)
        if found:
            raise LosStatsError(f"{BENCH} gave up: {found.group(1)}")
    if not lines or not COUNT.fullmatch(lines[-1]):
        raise LosStatsError(f"{BENCH}: output does not end with its line count")
    if int(COUNT.fullmatch(lines[-1]).group(1)) != len(lines) - 1:
        raise LosStatsError(f"{BENCH}: {len(lines) - 1} lines before a count of {lines[-1]!r}")

    calibration = None
    levels = {code: {} for code in CODES}
    edges = {}
    for line in lines[:-1]:
        kind, found = next(((kind, pattern.fullmatch(line)) for kind, pattern in LINES.items()
                            if pattern.fullmatch(line)), (None, None))
        if kind == "calibration":
            if calibration is not None:
                raise LosStatsError(f"{BENCH}: calibration printed twice")
            calibration = (int(found.group(1)), int(found.group(2)))
        elif kind in ("level", "response"):
            code, direction, value = int(found.group(1)), found.group(2), float(found.group(3))
            key = f"{direction}_mvpp" if kind == "level" else f"response_{direction}_us"
            if key in levels[code]:
                raise LosStatsError(f"{BENCH}: {line!r} printed twice")
            levels[code][key] = value
        elif kind == "edges":
            if found.group(1) in edges:
                raise LosStatsError(f"{BENCH}: {line!r} printed twice")
            edges[found.group(1)] = int(found.group(2))
        else:
            raise LosStatsError(f"{BENCH}: unexpected line {line!r}")

    keys = {"rise_mvpp", "fall_mvpp", "response_rise_us", "response_fall_us"}
    if calibration is None:
        raise LosStatsError(f"{BENCH}: no calibration line")
    for code in CODES:
        if set(levels[code]) != keys:
            raise LosStatsError(f"{BENCH}: level {code} lacks {', '.join(sorted(keys - set(levels[code])))}")
    if set(edges) != set(MODES):
        raise LosStatsError(f"{BENCH}: no edge count of {', '.join(m for m in MODES if m not in edges)}")
    return {"calibration_cycles": calibration[0], "zero_code": calibration[1], "levels": levels, "edges": edges}


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def compile_bench(folder):
    for source in SOURCES:
        if not (ROOT / source).is_file():
            raise LosStatsError(f"{source} is missing")
    binary = folder / BENCH
    binary.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-Wall", "-o", str(binary)] + [str(ROOT / source) for source in SOURCES]
    result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S)
    messages = (result.stdout + result.stderr).strip()
    if result.returncode != 0 or messages:
        raise LosStatsError(f"iverilog failed: {messages.splitlines()[0] if messages else result.returncode}")
    if not binary.is_file():
        raise LosStatsError(f"iverilog wrote no {binary}")
    return binary


def run(folder, model_path, seed):
    """Levels, response and false edges of the real logic on the comparator table."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    model = read_model(model_path)
    write_table(model, folder / TABLE_FILE)
    binary = compile_bench(folder)

    levels = [f"+rise={','.join(str(round(level * 1000)) for level in RISE_MVPP)}",
              f"+fall={','.join(str(round(level * 1000)) for level in FALL_MVPP)}"]
    command = ["vvp", "-n", str(binary), f"+seed={int(seed)}", f"+model={TABLE_FILE}"] + levels
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise LosStatsError(f"vvp ran longer than {TIMEOUT_S} s")
    (folder / f"{BENCH}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LosStatsError(f"vvp exited with {result.returncode}")
    if result.stderr.strip():
        raise LosStatsError(f"vvp wrote to stderr: {result.stderr.strip().splitlines()[0]}")

    measured = parse(result.stdout)
    if measured["zero_code"] != model["zero_code"]:
        raise LosStatsError(f"LOS search found zero {measured['zero_code']}, the table's is {model['zero_code']}")
    return measured


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def number(value, what, positive=True):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LosStatsError(f"{what}: {value!r} is not a number")
    if positive and value <= 0:
        raise LosStatsError(f"{what}: {value} is not positive")
    return value


def figures(measured):
    """Threshold error, hysteresis, response and false edges over the four codes."""
    try:
        levels = measured["levels"]
        edges = measured["edges"]
        if set(levels) != set(CODES) or set(edges) != set(MODES):
            raise LosStatsError(f"levels of codes {sorted(levels)} and edges of {sorted(edges)}")
        rise = {code: number(levels[code]["rise_mvpp"], f"level {code} rise") for code in CODES}
        fall = {code: number(levels[code]["fall_mvpp"], f"level {code} fall") for code in CODES}
        response = [number(levels[code][key], f"level {code} {key}", positive=False)
                    for code in CODES for key in ("response_rise_us", "response_fall_us")]
        counts = [number(edges[mode], f"edges {mode}", positive=False) for mode in MODES]
    except (KeyError, TypeError) as error:
        raise LosStatsError(f"incomplete measurements: {error!r}")
    if any(value < 0 for value in response) or any(not isinstance(count, int) or count < 0 for count in counts):
        raise LosStatsError(f"response {response} or edge counts {counts} out of range")

    errors = [20 * math.log10(rise[code] / RISE_MVPP[code]) for code in CODES]
    hysteresis = [20 * math.log10(fall[code] / rise[code]) for code in CODES]
    low, high = HYSTERESIS_DB
    return {
        "rise_error_db": max(errors, key=abs),
        "hysteresis_db": min(hysteresis, key=lambda value: min(value - low, high - value)),
        "response_us": max(response),
        "false_edges": sum(counts),
    }


# ----------------------------------------------------------------------------
# By hand
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="LOS statistics of the logic on a comparator table")
    parser.add_argument("model", help="model file of the LOS comparator")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--folder", default=str(ROOT / "build" / "losstats"))
    arguments = parser.parse_args()

    measured = run(arguments.folder, arguments.model, arguments.seed)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"calibration = {measured['calibration_cycles']} cycles, zero = {measured['zero_code']}")
    print("code  rise mVpp  fall mVpp  to high us  to low us")
    for code, level in measured["levels"].items():
        print(f"{code:4d}  {level['rise_mvpp']:9.3f}  {level['fall_mvpp']:9.3f}"
              f"  {level['response_rise_us']:10.2f}  {level['response_fall_us']:9.2f}")
    for mode, count in measured["edges"].items():
        print(f"edges {mode:8s} = {count}")
    for name, value in figures(measured).items():
        print(f"{name:13s} = {value:.4g}")
    print(f"Icarus CPU time = {children.ru_utime + children.ru_stime:.1f} s")


if __name__ == "__main__":
    try:
        main()
    except LosStatsError as error:
        print(f"LOS statistics failed: {error}", file=sys.stderr)
        sys.exit(1)
