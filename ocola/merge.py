# ============================================================================
# merge.py   Extracted netlist with its parallel transistors merged
# ============================================================================
# Magic writes every finger and every dummy as a device of its own, and the
# cost of an extracted run follows the device count. Transistors of the same
# model, w and l on the same nets (drain and source either way round) are one
# device with m = N, which ngspice multiplies, and mult = N, which the kit's
# models take into the mismatch term sqrt(l w mult), so the merged device
# draws the mismatch of N fingers. The junction areas and perimeters are each
# finger's mean, because m multiplies them too. Resistors, capacitors and the
# wiring capacitance are copied as they are.

import re
import sys
from collections import OrderedDict

MOS = re.compile(r"^(X\S+) (\S+) (\S+) (\S+) (\S+) (sky130_fd_pr__[np]fet_\S+) (.*)$")
SIZES = ("ad", "pd", "as", "ps")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+0-9.eE]+?)(meg|[tgkmunpf])?$", re.IGNORECASE)


def value(text):
    """A SPICE number with its scale suffix."""
    match = NUMBER.match(text)
    if not match:
        raise SystemExit(f"merge: can't read the number {text}")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def merge(lines):
    groups = OrderedDict()
    out = []
    for line in lines:
        match = MOS.match(line)
        if not match:
            out.append(line)
            continue
        name, d, g, s, b, model, rest = match.groups()
        params = dict(item.split("=", 1) for item in rest.split())
        unknown = set(params) - set(SIZES) - {"w", "l"}
        if unknown:
            raise SystemExit(f"merge: {name} has parameters {sorted(unknown)} that it can't merge")
        size = {key: value(params.get(key, "0")) for key in SIZES}
        if s < d:
            d, s = s, d
            size = {"ad": size["as"], "pd": size["ps"], "as": size["ad"], "ps": size["pd"]}
        key = (model, params["w"], params["l"], d, g, s, b)
        if key not in groups:
            groups[key] = (name, [])
            out.append(key)
        groups[key][1].append(size)
    text = []
    for item in out:
        if not isinstance(item, tuple):
            text.append(item)
            continue
        model, w, l, d, g, s, b = item
        name, sizes = groups[item]
        count = len(sizes)
        mean = {key: sum(size[key] for size in sizes) / count for key in SIZES}
        fields = " ".join(f"{key}={mean[key]:.6g}" for key in SIZES)
        line = f"{name} {d} {g} {s} {b} {model} {fields} w={w} l={l}"
        if count > 1:
            line += f" m={count} mult={count}"
        text.append(line)
    return text, sum(len(sizes) for _, sizes in groups.values()), len(groups)


def main(source, target):
    with open(source) as handle:
        lines = handle.read().splitlines()
    if not lines or ", extracted" not in lines[0]:
        raise SystemExit(f"merge: {source} does not open with its extraction line")
    text, before, after = merge(lines)
    text[0] += f"; parallel transistors merged by ocola/merge.py ({before} into {after})"
    with open(target, "w") as handle:
        handle.write("\n".join(text) + "\n")
    print(f"{target}: {before} transistors into {after}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("merge: give the extracted netlist and the file to write")
    main(sys.argv[1], sys.argv[2])
