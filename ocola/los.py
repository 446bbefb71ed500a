# ============================================================================
# los.py   LOS bench, transistor run then the logic in Icarus
# ============================================================================

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from ocola import losstats, measure, prbs, raw
from ocola.model import ModelError, fill, ngspice, run

# ----------------------------------------------------------------------------
# Plan of the transistor run, as the sequencer runs it
# ----------------------------------------------------------------------------

CYCLE = 40e-9
FIRST_EDGE = 20e-9
PRBS_START = 12
PRBS_CYCLES = 9
SWEEP_CYCLES = 5 * (2 + 2 * 7)
STOP_CYCLE = PRBS_START + PRBS_CYCLES + SWEEP_CYCLES + 2
PRBS_TAP = 2
ZERO, PRBS, SWEEP, SETTLE = 1, 2, 3, 4

# data at 50 (1 + WALK) times the clock, so each decision samples a later phase
WALK = 0.0025
UNIT = prbs.UNIT / (1 + WALK)
BITS = 127
PHASES = 32
PRBS_VPP = 16e-3

# The comparator kicks its inputs at each clock edge, and the table leaves
# those moments out, because a decision sees its input before its own kick.
KICK = 3e-9

# A real decision on PRBS7 may disagree with the thresholds only this close
# to them, and a miss may lie this far above a hit on the plateaus, because
# ngspice's tolerance decides inputs within a few tenths of a mV of the
# threshold at random.
GUARD = 0.05
OVERLAP = 0.05

# coupled inputs of the signal pair, and the zero network
U_NODES = ("v(xdut.xlos.gp)", "v(xdut.xlos.gn)")
ZERO_NODES = ("v(xlos.vbp)", "v(xlos.vbn)")

LOAD_FREQUENCIES = (100e6, 625e6, 1.25e9)


class LosError(Exception):
    pass


# ----------------------------------------------------------------------------
# Sequencer log
# ----------------------------------------------------------------------------

def read_log(path):
    """Zero code and decisions of the sequencer's log, checked complete."""
    path = Path(path)
    if not path.is_file():
        raise LosError(f"{path}: no log from the sequencer")
    zero, ended, decisions, searched = None, False, [], {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            if words[0] == "decision" and len(words) == 7:
                cycle, kind, tap, positive, amp, comp = (int(word) for word in words[1:])
                decisions.append(dict(cycle=cycle, kind=kind, tap=tap, positive=bool(positive),
                                      amp=amp, comp=comp))
                continue
            if words[0] == "zero" and len(words) == 2:
                zero = int(words[1])
                continue
            if words[0] == "searched" and len(words) == 4:
                searched[int(words[1])] = (int(words[2]), int(words[3]))
                continue
            if words[0] == "end" and len(words) == 2:
                ended = True
                continue
        except ValueError:
            pass
        raise LosError(f"{path}:{number}: unexpected line '{line}'")
    if zero is None or not ended or sorted(searched) != [0, 1, 2, 3, 4]:
        raise LosError(f"{path}: the sequencer stopped early")
    if any(decision["comp"] not in (0, 1) for decision in decisions):
        raise LosError(f"{path}: a decision is neither 0 nor 1")
    return zero, decisions


def data_start():
    """Rising clock edge at which the sequencer turns the PRBS on."""
    return FIRST_EDGE + PRBS_START * CYCLE


def decision_time(cycle):
    """Falling clock edge of a cycle, where the comparator decides."""
    return FIRST_EDGE + cycle * CYCLE + CYCLE / 2


# ----------------------------------------------------------------------------
# Thresholds, from the searches on square-wave plateaus
# ----------------------------------------------------------------------------

def bracket(values, hits, what):
    """Threshold midway between the largest miss and the smallest hit.

    Decisions within OVERLAP of the threshold may fall either way, so a miss
    may lie a little above a hit, and the middle of that band is taken.
    """
    values, hits = np.asarray(values, dtype=float), np.asarray(hits, dtype=bool)
    if not np.any(hits) or np.all(hits):
        raise LosError(f"{what}: the search saw {'no miss' if np.all(hits) else 'no hit'}")
    largest_miss, smallest_hit = np.max(values[~hits]), np.min(values[hits])
    middle = (largest_miss + smallest_hit) / 2
    if largest_miss - smallest_hit > OVERLAP * abs(middle):
        raise LosError(f"{what}: a miss at {largest_miss:.4g} lies above a hit at {smallest_hit:.4g}")
    return middle


def thresholds(decisions, u_at):
    """Threshold of each tap under neg (u above it) and pos (u below minus it), V."""
    negative, positive = [], []
    for tap in range(5):
        chosen = [d for d in decisions if d["kind"] == SWEEP and d["tap"] == tap]
        neg = [d for d in chosen if not d["positive"]]
        pos = [d for d in chosen if d["positive"]]
        negative.append(bracket([u_at(d) for d in neg], [d["comp"] == 1 for d in neg],
                                f"tap {tap} under neg"))
        positive.append(bracket([-u_at(d) for d in pos], [d["comp"] == 0 for d in pos],
                                f"tap {tap} under pos"))
    return np.array(negative), np.array(positive)


def hit(u, positive, threshold_neg, threshold_pos):
    return u < -threshold_pos if positive else u > threshold_neg


def aperture_delay(time, u, decisions, threshold_neg, threshold_pos):
    """Delay after the falling clock edge at which u explains every decision.

    On PRBS7 the input moves by tens of mV within 100 ps, so a decision
    follows u at the moment the latch samples it, a few hundred ps after the
    clock. Every real decision must agree with the plateau thresholds at one
    common delay, except within GUARD of a threshold.
    """
    if not decisions:
        raise LosError("no decisions on PRBS7")
    delays = np.arange(0.0, 1.0e-9, 10e-12)
    agree = []
    for delay in delays:
        fine = True
        for decision in decisions:
            value = float(np.interp(decision_time(decision["cycle"]) + delay, time, u))
            edge = -threshold_pos if decision["positive"] else threshold_neg
            if (value > edge) != bool(decision["comp"]) and abs(value - edge) > GUARD * abs(edge):
                fine = False
                break
        agree.append(fine)
    agree = np.array(agree)
    if not np.any(agree):
        raise LosError(f"no sampling delay up to 1 ns explains the {len(decisions)} decisions on PRBS7")
    # middle of the longest run of agreeing delays
    best, length, run_start = 0, 0, None
    for index, fine in enumerate(list(agree) + [False]):
        if fine and run_start is None:
            run_start = index
        if not fine and run_start is not None:
            if index - run_start > length:
                best, length = run_start, index - run_start
            run_start = None
    return delays[best + (length - 1) // 2]


# ----------------------------------------------------------------------------
# Waveform at the comparator over one PRBS7 period
# ----------------------------------------------------------------------------

def wave_table(time, u, pins, start, clock_edges):
    """u over every phase of one PRBS period, per volt peak to peak at the pins.

    start is the first bit boundary of the source in the record, which holds
    two periods. Index 0 of the table is a bit boundary at the comparator.
    """
    period = BITS * UNIT
    if time[-1] < start + 2 * period:
        raise LosError("the PRBS record is shorter than two periods")

    # delay from the source's edges to the crossings at the comparator
    inside = (time >= start) & (time <= start + 2 * period)
    crossings, _ = measure.crossings(time[inside], u[inside] - np.mean(u[inside]))
    if len(crossings) < 64:
        raise LosError(f"only {len(crossings)} crossings of the PRBS at the comparator")
    offsets = np.mod(np.asarray(crossings) - start - prbs.EDGE / 2, UNIT) / UNIT
    angle = np.angle(np.mean(np.exp(2j * np.pi * offsets)))
    delay = np.mod(angle / (2 * np.pi), 1.0) * UNIT

    # pins' level at the source's bit centres
    centres = start + (np.arange(2 * BITS) + 0.5) * UNIT
    pins_vpp = 2 * np.median(np.abs(np.interp(centres, time, pins)))

    # each phase from the two periods, away from the clock's kicks
    edges = np.asarray(clock_edges)
    steps = start + delay + (np.arange(BITS * PHASES) + 0.5) / PHASES * UNIT
    table = np.full(BITS * PHASES, np.nan)
    for index in range(BITS * PHASES):
        taken = []
        for repeat in range(2):
            moment = steps[index] + repeat * period
            since = moment - edges[edges <= moment]
            if len(since) and since[-1] < KICK:
                continue
            taken.append(np.interp(moment, time, u))
        if taken:
            table[index] = np.mean(taken)
    missing = np.isnan(table)
    if np.count_nonzero(missing) > 0.1 * len(table):
        raise LosError(f"{np.count_nonzero(missing)} phases of the table fell under the clock's kicks")
    known = np.nonzero(~missing)[0]
    table[missing] = np.interp(np.nonzero(missing)[0], known, table[known], period=len(table))
    return table / pins_vpp, pins_vpp, delay


def share(table, threshold_neg, threshold_pos, amplitude_vpp):
    """Share of hits at an amplitude, the signs alternating, every phase alike."""
    u = amplitude_vpp * table
    return 0.5 * (np.mean(u > threshold_neg) + np.mean(u < -threshold_pos))


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def probe(root, folder, header, netlist):
    """The transistor run; returns its raw traces and the sequencer's log."""
    # PRBS only through its own cycles, so that the rest of the run has no
    # breakpoints from its edges
    periods = math.ceil(PRBS_CYCLES * CYCLE / (BITS * UNIT))
    text = prbs.source_text(prbs.prbs7(BITS) * periods, unit=UNIT)
    (folder / "prbs.inc").write_text(f"vprbs prbs 0 pwl(\n{text}\n+ ) td={data_start():.6e}\n")
    run(["iverilog", "-g2012", "-o", str(folder / "ocola_los_probe"),
         str(root / "benches" / "los" / "ocola_los_probe.sv")], folder, "iverilog_probe.log")
    if not (folder / "ocola_los_probe").is_file():
        raise LosError("iverilog wrote no sequencer")
    deck = fill(root / "benches" / "los" / "probe.sp", folder, "probe.sp",
                dict(HEADER=header, NETLIST=netlist, ROOT=root, PRBS_VPP=PRBS_VPP,
                     SAVE=" ".join(U_NODES), STOP=f"{STOP_CYCLE * CYCLE + FIRST_EDGE:.6e}"))
    ngspice(deck, folder)
    names = ["v(clk)", "v(los_comp)", "v(inp)", "v(inn)", "v(xdut.mid2p)", "v(xdut.mid2n)"] + list(U_NODES)
    time, traces = raw.read(folder / "probe.raw", names)
    zero, decisions = read_log(folder / "sequence.log")
    return time, {name: traces[name].real for name in names}, zero, decisions


def coupling(root, folder, header, netlist, common_mode):
    """High-pass corner, attenuation and load of the coupling, and the zero step."""
    deck = fill(root / "benches" / "los" / "coupling.sp", folder, "coupling.sp",
                dict(HEADER=header, NETLIST=netlist, ROOT=root, VCM=f"{common_mode:.4f}",
                     ZP=ZERO_NODES[0], ZN=ZERO_NODES[1],
                     UP=U_NODES[0].replace("xdut.", ""), UN=U_NODES[1].replace("xdut.", "")))
    ngspice(deck, folder)
    frequency, traces = raw.read(folder / "coupling.raw", ["u", "y"])
    gain = np.abs(traces["u"])
    middle = np.interp(100e6, frequency, gain)
    below = np.nonzero(gain < middle / math.sqrt(2))[0]
    below = below[frequency[below] < 100e6]
    if not len(below):
        raise LosError("the coupling shows no corner down to the sweep's start")
    corner = frequency[below[-1]]
    loads = [np.interp(f, frequency, traces["y"].imag) / (2 * np.pi * f) for f in LOAD_FREQUENCIES]
    values = {}
    for line in (folder / "coupling.log").read_text().splitlines():
        found = re.fullmatch(r"\s*(zero\d+)\s*=\s*(\S+)\s*", line)
        if found:
            values[found[1]] = float(found[2])
    if set(values) != {"zero0", "zero32", "zero33", "zero63"}:
        raise LosError("coupling.log holds no zero voltages")
    return (corner, middle, max(loads), values["zero33"] - values["zero32"],
            values["zero63"] - values["zero0"])


def write_model(path, zero, zero_step, threshold_neg, threshold_pos, table):
    lines = ["# LOS comparator model from the transistor run, written by ocola/los.py",
             f"bits {BITS}", f"phases {PHASES}", f"zero_code {zero}",
             f"zero_step_uv {round(zero_step * 1e6)}",
             "threshold_neg " + " ".join(str(round(value * 1e6)) for value in threshold_neg),
             "threshold_pos " + " ".join(str(round(value * 1e6)) for value in threshold_pos),
             "wave"]
    # uV at the comparator per mVpp at the pins
    lines += [str(round(value * 1e3)) for value in table]
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    seed = int(os.environ.get("SIGNOFF_SEED", "0") or 0)
    root = Path.cwd()

    time, traces, zero, decisions = probe(root, folder, header, netlist)

    # The zero is applied at the coupled inputs, so the signal is what the
    # inputs carry beyond their level at the end of the zero search.
    coupled = traces[U_NODES[0]] - traces[U_NODES[1]]
    quiet = (time > data_start() - 15e-9) & (time < data_start() - 2e-9)
    if np.count_nonzero(quiet) < 2:
        raise LosError("no points between the zero search and the data")
    u = coupled - np.mean(coupled[quiet])
    pins = traces["v(inp)"] - traces["v(inn)"]

    def u_at(decision):
        return float(np.interp(decision_time(decision["cycle"]), time, u))

    threshold_neg, threshold_pos = thresholds(decisions, u_at)

    # table of the PRBS record, from the first whole period after data starts
    start = data_start() + BITS * UNIT
    edges = FIRST_EDGE + np.arange(2 * STOP_CYCLE) * CYCLE / 2
    table, pins_vpp, delay = wave_table(time, u, pins, start, edges)

    aperture = aperture_delay(time, u, [d for d in decisions if d["kind"] == PRBS],
                              threshold_neg[PRBS_TAP], threshold_pos[PRBS_TAP])

    common_mode = float(np.mean([traces["v(xdut.mid2p)"][0], traces["v(xdut.mid2n)"][0]]))
    corner, attenuation, load, zero_step, zero_span = coupling(root, folder, header, netlist, common_mode)

    model_path = folder / "los_model.txt"
    write_model(model_path, zero, zero_step, threshold_neg, threshold_pos, table)

    # share of hits against amplitude, for the datasheet
    with open(folder / "share.csv", "w") as handle:
        handle.write("amplitude_mvpp," + ",".join(f"tap{tap}" for tap in range(5)) + "\n")
        for amplitude in np.geomspace(2e-3, 40e-3, 121):
            shares = [share(table, threshold_neg[tap], threshold_pos[tap], amplitude) for tap in range(5)]
            handle.write(f"{amplitude * 1e3:.4f}," + ",".join(f"{value:.5f}" for value in shares) + "\n")

    measured = losstats.run(folder, model_path, seed)
    figures = losstats.figures(measured)

    for tap in range(5):
        print(f"threshold_tap{tap}_mv = {0.5 * (threshold_neg[tap] + threshold_pos[tap]) * 1e3:.4g}")
    print(f"zero_code = {zero}")
    print(f"zero_mv = {np.mean(coupled[quiet]) * 1e3:.4g}")
    print(f"zero_residual_mv = {0.5 * (threshold_neg[0] - threshold_pos[0]) * 1e3:.4g}")
    print(f"zero_step_mv = {zero_step * 1e3:.4g}")
    print(f"zero_span_mv = {zero_span * 1e3:.4g}")
    print(f"gain_to_comparator = {np.max(np.abs(table)) * 2:.4g}")
    print(f"delay_ps = {delay * 1e12:.4g}")
    print(f"aperture_ps = {aperture * 1e12:.4g}")
    print(f"pins_vpp_mv = {pins_vpp * 1e3:.4g}")
    print(f"corner_mhz = {corner / 1e6:.4g}")
    print(f"attenuation = {attenuation:.4g}")
    print(f"load_ff = {load * 1e15:.4g}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (LosError, ModelError, losstats.LosStatsError, raw.RawError, KeyError, ValueError) as error:
        print(f"los bench failed: {error}", file=sys.stderr)
        sys.exit(1)
