#!/usr/bin/env python3
# ============================================================================
# logic.py   Icarus testbench and reset test of ocola_cal
# ============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()
RTL = ["rtl/ocola_cal.sv"]
MODEL = ["benches/logic/ocola_chain_model.sv", "benches/logic/ocola_los_model.sv"]
TIMEOUT_S = 300

# ----------------------------------------------------------------------------
# Benches and the lines they may print
# ----------------------------------------------------------------------------

BENCHES = {
    "ocola_cal_tb": {
        "figure": "failures",
        "detail": re.compile(r"fail: .+"),
        "notes": [
            re.compile(r"residual over \d+ offsets: mean \S+, from \S+ to \S+ steps"),
            re.compile(r"\d+ checks, longest calibration \d+ cycles"),
            re.compile(r"\d+ data windows, los fell \d+ times and rose \d+ times"),
        ],
    },
    "ocola_cal_reset_tb": {
        "figure": "unknown_outputs",
        "detail": re.compile(r"unknown: .+"),
        "notes": [],
    },
}

# vvp reports these in place of a clean run
TROUBLE = re.compile(r"error|sorry|fatal|warning|assert|\$stop|\$finish called", re.IGNORECASE)


class BenchError(Exception):
    pass


def compile_bench(name, folder):
    """Compile one testbench with the project's RTL into the run folder."""
    sources = MODEL + [f"benches/logic/{name}.sv"] + RTL
    for source in sources:
        if not (ROOT / source).is_file():
            raise BenchError(f"{name}: {source} is missing")

    binary = folder / name
    command = ["iverilog", "-g2012", "-Wall", "-o", str(binary)] + [str(ROOT / s) for s in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    messages = (result.stdout + result.stderr).strip()
    if messages:
        print(messages, file=sys.stderr)
    if result.returncode != 0 or re.search(r"error|sorry", messages, re.IGNORECASE):
        raise BenchError(f"{name}: iverilog failed")
    if not binary.is_file():
        raise BenchError(f"{name}: iverilog wrote no {binary}")
    return binary


def run_bench(name, binary, folder):
    """Run one testbench and return its figure and detail lines."""
    try:
        result = subprocess.run(["vvp", "-n", str(binary)], cwd=folder,
                                capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: vvp ran longer than {TIMEOUT_S} s")
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{name}: vvp exited with {result.returncode}")
    if result.stderr.strip():
        raise BenchError(f"{name}: vvp wrote to stderr: {result.stderr.strip().splitlines()[0]}")

    bench = BENCHES[name]
    figure_line = re.compile(rf"{bench['figure']} = (\d+)")
    values, details = [], []
    for line in result.stdout.splitlines():
        line = line.strip()
        if not line:
            continue
        match = figure_line.fullmatch(line)
        if match:
            values.append(int(match.group(1)))
        elif bench["detail"].fullmatch(line):
            details.append(line)
        elif any(note.fullmatch(line) for note in bench["notes"]):
            print(line, file=sys.stderr)
        else:
            raise BenchError(f"{name}: unexpected line: {line}")
        if TROUBLE.search(line) and not bench["detail"].fullmatch(line):
            raise BenchError(f"{name}: vvp reported: {line}")

    # A count that disagrees with the lines that name its items means the
    # bench stopped early or printed twice.
    if len(values) != 1:
        raise BenchError(f"{name}: {len(values)} lines of '{bench['figure']} = N', not one")
    if name == "ocola_cal_tb" and values[0] != len(details):
        raise BenchError(f"{name}: failures = {values[0]}, but {len(details)} failed checks named")
    if (values[0] == 0) != (not details):
        raise BenchError(f"{name}: {bench['figure']} = {values[0]} with {len(details)} lines naming items")
    return values[0], details


def main():
    if "SIGNOFF_DIR" not in os.environ:
        print("logic: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    figures = []
    try:
        for name, bench in BENCHES.items():
            binary = compile_bench(name, folder)
            value, details = run_bench(name, binary, folder)
            for line in details:
                print(line)
            figures.append(f"{bench['figure']} = {value}")
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for line in figures:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
