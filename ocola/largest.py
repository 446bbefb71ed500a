# ============================================================================
# largest.py   Calibration of the largest of many mismatch draws
# ============================================================================

import os
import re
import sys
from pathlib import Path

import numpy as np

from ocola import measure, post, raw
from ocola.model import ModelError, fill, ngspice, nodeset, run

SEEDS = range(1, 301)

# A screened offset and the one that the calibration's own ramps find must
# agree, or the two runs did not draw the same devices.
AGREEMENT_V = 0.1e-3

# output left by the screen's nulling source, at most 0.1 mV at the input
RESIDUAL_V = 5e-3


def seeded_header(header, seed):
    """The corner's header with the kit's mismatch switched on and drawn at seed."""
    text = Path(header).read_text()
    for pattern in (r"^\.param MC_MM_SWITCH=0\s*$", r"^\.option seed=\d+"):
        if len(re.findall(pattern, text, flags=re.M)) != 1:
            raise ModelError(f"{header}: expected one line matching {pattern!r}")
    text = re.sub(r"^\.param MC_MM_SWITCH=0\s*$", ".param MC_MM_SWITCH=1", text, flags=re.M)
    return re.sub(r"^\.option seed=\d+", f".option seed={seed}", text, flags=re.M)


def read_offset(log):
    """The screened input offset, V, once the output is seen held at zero."""
    values = dict(re.findall(r"^(offset|residual)\s*=\s*(\S+)", log, flags=re.M))
    if set(values) != {"offset", "residual"}:
        raise ModelError("the screen printed no offset and residual")
    if abs(raw.finite(float(values["residual"]), "residual")) > RESIDUAL_V:
        raise ModelError(f"the screen left {values['residual']} V at the output, so the offset was not found")
    return raw.finite(float(values["offset"]), "offset")


def calibration_deck(root, folder, header, netlist):
    """The top bench's deck on the given header, with the logic compiled in the run folder.

    ngspice lowers the case of model strings, so the logic is named relative
    to the run folder.
    """
    logic = (root / "benches" / "logic.inc").read_text()
    logic, count = re.subn(r'sim_args=\["\$ROOT/build/logic/ocola_cal"\]', 'sim_args=["ocola_cal"]', logic)
    if count != 1:
        raise ModelError("benches/logic.inc names the logic in an unexpected way")
    (folder / "logic.inc").write_text(logic)

    lines = ["OCOLA largest-draw bench, calibration of the largest draw",
             f".include {header}", f".include {netlist}", f".include {root / 'cells' / 'ocola.spice'}"]
    for line in (root / "benches" / "top.sp").read_text().splitlines()[1:]:
        found = re.match(r"\.include\s+(\S+)", line)
        if found and found[1].startswith("../cells/"):
            continue
        if found:
            path = folder / "logic.inc" if found[1] == "logic.inc" else root / "benches" / found[1]
            line = f".include {path}"
        lines.append(line)
        if line.strip() == ".control":
            lines.append("set num_threads=1")
    path = folder / "calibrate.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    root = Path.cwd()

    # screen, each seed after the first from the first one's operating point
    offsets = {}
    (folder / "nodeset.inc").write_text("* no operating point yet\n")
    for seed in SEEDS:
        seeded = folder / "seeded.inc"
        seeded.write_text(seeded_header(header, seed))
        deck = fill(root / "benches" / "largest" / "screen.sp", folder, "screen.sp",
                    {"HEADER": seeded, "NETLIST": netlist, "ROOT": root})
        offsets[seed] = read_offset(ngspice(deck, folder))
        if seed == SEEDS[0]:
            nodeset(folder / "operating.txt", folder / "nodeset.inc")
    with open(folder / "screen.csv", "w") as handle:
        handle.write("seed,offset_mv\n")
        for seed, offset in offsets.items():
            handle.write(f"{seed},{offset * 1e3:.5f}\n")
    largest = max(offsets, key=lambda seed: abs(offsets[seed]))

    # calibrate that draw
    run(["iverilog", "-g2012", "-o", str(folder / "ocola_cal"),
         str(root / "rtl" / "ocola_cal_cosim.sv"), str(root / "rtl" / "ocola_cal.sv")], folder, "iverilog.log")
    seeded = folder / "largest.inc"
    seeded.write_text(seeded_header(header, largest))
    ngspice(calibration_deck(root, folder, seeded, netlist), folder)
    found = post.top(folder)

    print(f"seed = {largest}")
    print(f"screened_seeds = {len(offsets)}")
    print(f"screened_offset_mv = {offsets[largest] * 1e3:.4g}")
    print(f"screened_sigma_mv = {np.std(list(offsets.values())) * 1e3:.4g}")
    if abs(found["offset_pre"] - offsets[largest]) > AGREEMENT_V:
        raise ModelError(f"seed {largest}: the screen gave {offsets[largest] * 1e3:.3f} mV and the "
                         f"calibration's ramps {found['offset_pre'] * 1e3:.3f} mV, so the two runs drew different devices")


if __name__ == "__main__":
    try:
        main()
    except (ModelError, raw.RawError, measure.MeasureError, KeyError) as error:
        print(f"largest-draw bench failed: {error}", file=sys.stderr)
        sys.exit(1)
