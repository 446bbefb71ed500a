# ============================================================================
# post.py   Figures of the benches from their raw files
# ============================================================================

import os
import re
import sys
from pathlib import Path

import numpy as np

from . import measure, raw
from .prbs import UNIT, prbs7

ROOT = Path(__file__).resolve().parent.parent
USAGE = "usage: python3 -m ocola.post BENCH [FOLDER], FOLDER by default $SIGNOFF_DIR"
PERIOD = 127


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
NUMBER = r"(\d+(?:\.\d*)?(?:e[-+]?\d+)?)([fpnumk]?)"


def plan(path=ROOT / "benches/top_plan.inc"):
    """The .param values of a bench's timing plan, in seconds.

    A value is a number with an optional scale letter, or an expression in
    braces of numbers, earlier names and + - * / ( ).
    """
    values = {}
    for line in Path(path).read_text().split("\n"):
        if not line.startswith(".param"):
            continue
        match = re.fullmatch(r"\.param\s+(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise ValueError(f"{path}: unreadable plan line {line!r}")
        name, text = match[1], match[2]
        if text.startswith("{") and text.endswith("}"):
            text = text[1:-1]

        def number(found):
            return repr(float(found[1]) * SCALE.get(found[2], 1.0))

        def known(found):
            if found[0] not in values:
                raise ValueError(f"{path}: {name} uses {found[0]}, which is not defined above it")
            return repr(values[found[0]])

        expression = re.sub(r"\b[A-Za-z_]\w*\b", known, re.sub(rf"(?<![\w.]){NUMBER}(?![\w.])", number, text))
        if not re.fullmatch(r"[-+*/(). \de]*", expression):
            raise ValueError(f"{path}: unreadable value {match[2]!r} of {name}")
        values[name] = float(eval(expression, {"__builtins__": {}}))
    return values


def show(name, value, digits=4):
    print(f"{name} = {raw.finite(value, name):.{digits}g}")


def differential(traces, positive, negative):
    return np.real(traces[positive]) - np.real(traces[negative])


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

def ac(folder):
    """Gain and peaking from the pins, bandwidth from the open-circuit source.

    The pin pole would hide the chain's own peaking from the source, while
    the eye and noise rows see the source, so the bandwidth does too.
    """
    frequency, traces = raw.read(folder / "ac.raw", ["h", "hs"])
    pins, source = traces["h"], traces["hs"]
    show("gain_db", measure.gain_db(frequency, pins))
    show("bw_ghz", measure.bandwidth_hz(frequency, source) / 1e9)
    show("bw_pins_ghz", measure.bandwidth_hz(frequency, pins) / 1e9)
    show("peaking_db", measure.peaking_db(frequency, pins))


def stability(folder):
    time, traces = raw.read(folder / "stability.raw", ["v(outp)", "v(outn)"])
    values = plan(ROOT / "benches/stability_plan.inc")
    output = differential(traces, "v(outp)", "v(outn)")
    show("ring_pct", measure.ringing_pct(time, output, values["t_step"], values["t_settle"]))


def eye(folder):
    time, traces = raw.read(folder / "eye.raw", ["v(outp)", "v(outn)"])
    output = differential(traces, "v(outp)", "v(outn)")
    opening, _ = measure.eye_opening_ui(time, output, UNIT, time[-1] - 2 * PERIOD * UNIT, time[-1])
    show("eye_ui", opening)


def noise(folder):
    frequency, traces = raw.read(folder / "noise.raw", ["inoise_spectrum", "onoise_spectrum"])
    pins_frequency, gain = raw.read(folder / "noise_gain.raw", ["h"])
    source = measure.integrated_noise(frequency, traces["inoise_spectrum"], 1e6, 1e9)
    pins = np.abs(traces["onoise_spectrum"]) / np.interp(frequency, pins_frequency, np.abs(gain["h"]))
    show("vn_uvrms", source * 1e6)
    show("vn_pins_uvrms", measure.integrated_noise(frequency, pins, 1e6, 1e9) * 1e6)
    at_10mhz = np.interp(1e7, frequency, pins)
    show("vn_pins_10mhz_nv", at_10mhz * 1e9)


def ramps(values, prefix):
    """The up and down ramp windows that a plan names t_PREFIX_up, _down and _end."""
    up, down, end = (values[f"t_{prefix}_{edge}"] for edge in ("up", "down", "end"))
    return [(up, down), (down, end)]


def offset_from_ramps(time, output, pins, windows):
    """Input at the pins where the output crosses zero, averaged over ramps.

    Up and down ramps are averaged, so the chain's delay cancels.
    """
    found = []
    times, _ = measure.crossings(time, output)
    for start, stop in windows:
        inside = times[(times > start) & (times < stop)]
        if len(inside) == 0:
            raise measure.MeasureError(f"the output never crosses zero in the ramp {start:.4g} s to {stop:.4g} s")
        found.append(np.interp(inside[0], time, pins))
    return float(np.mean(found))


def first_rise(time, signal, high, what):
    times, direction = measure.crossings(time, signal, high)
    times = times[direction > 0]
    if len(times) == 0:
        raise measure.MeasureError(f"{what} never rises")
    return float(times[0])


def top(folder):
    """Print the top bench's figures, and return its offsets before and after trim, V."""
    names = ["v(outp)", "v(outn)", "v(inp)", "v(inn)", "v(clk)", "v(adone)", "v(short)",
             *(f"v(d{bit})" for bit in range(5, -1, -1)), "v(comp)"]
    time, traces = raw.read(folder / "top.raw", names)
    values = plan()
    output = differential(traces, "v(outp)", "v(outn)")
    pins = differential(traces, "v(inp)", "v(inn)")
    high = np.max(traces["v(clk)"]) / 2

    pre = offset_from_ramps(time, output, pins, ramps(values, "pre"))
    post = offset_from_ramps(time, output, pins, ramps(values, "post"))

    # calibration trace, sampled at every rising clock edge
    edges, direction = measure.crossings(time, traces["v(clk)"], high)
    edges = edges[(direction > 0) & (edges > values["t_rst"]) & (edges < values["t_post"])]
    code_trace = measure.trim_code([np.interp(edges + 1e-9, time, traces[f"v(d{bit})"]) for bit in range(6)], high)
    comp_trace = np.interp(edges - 1e-9, time, traces["v(comp)"]) > high
    short_trace = np.interp(edges + 1e-9, time, traces["v(short)"]) > high
    print("calibration trace: cycle, trim after the edge, comparator before it, short")
    for cycle, (code, comp, short) in enumerate(zip(code_trace, comp_trace, short_trace)):
        print(f"  cycle {cycle:3d}  trim {code:2d} ({code:06b})  comp {int(comp)}  short {int(short)}")
    done = first_rise(time, traces["v(adone)"], high, "cal_done")

    data_start = values["t_data"] + values["data_settle"]
    opening, phase = measure.eye_opening_ui(time, output, UNIT, data_start, time[-1])
    count = int((time[-1] - data_start) / UNIT) - 2
    received = measure.sample_bits(time, output, UNIT, data_start, count, phase)
    # The PRBS is in phase with t_data, and the output lags it by a few
    # unit intervals.
    base = int(np.floor((data_start - values["t_data"]) / UNIT + 1e-6)) % PERIOD + PERIOD
    sent = prbs7(base + count + 1)
    errors, latency = measure.bit_errors(received, sent, range(base - 16, base + 1))

    show("offset_pre_mv", abs(pre) * 1e3)
    show("offset_pre_signed_mv", pre * 1e3)
    show("offset_mv", abs(post) * 1e3)
    show("offset_signed_mv", post * 1e3)
    show("trim", code_trace[-1])
    show("cal_cycles", (done - values["t_rst"]) / values["t_clk"])
    show("eye_ui", opening)
    show("bits_compared", count)
    show("delay_ui", base - latency)
    show("bit_errors", errors)
    return {"offset_pre": pre, "offset": post}


def powerup(folder):
    names = ["v(outp)", "v(outn)", "v(inp)", "v(inn)", "v(clk)", "v(adone)", "v(xdut.vcm)",
             *(f"v(d{bit})" for bit in range(5, -1, -1))]
    time, traces = raw.read(folder / "powerup.raw", names)
    values = plan(ROOT / "benches/powerup_plan.inc")
    output = differential(traces, "v(outp)", "v(outn)")
    pins = differential(traces, "v(inp)", "v(inn)")
    high = np.max(traces["v(clk)"]) / 2

    offset = offset_from_ramps(time, output, pins, ramps(values, "post"))
    done = first_rise(time, traces["v(adone)"], high, "cal_done")
    vcm = traces["v(xdut.vcm)"]
    code = measure.trim_code([traces[f"v(d{bit})"][-1] for bit in range(6)], high)
    show("vcm_error_at_release_mv", (np.interp(values["t_rst"], time, vcm) - vcm[-1]) * 1e3)
    show("trim", code)
    show("cal_cycles", (done - values["t_rst"]) / values["t_clk"])
    show("offset_mv", abs(offset) * 1e3)
    show("offset_signed_mv", offset * 1e3)


ISOLATION_TRACES = ["v(outp)", "v(outn)", "v(clk)", "v(comp)", "v(dataw)",
                    *(f"v(d{bit})" for bit in range(5, -1, -1))]


def votes_of(time, traces):
    """The comparator's votes, one a clock cycle, in order.

    Each vote has the trim code and the data window at the falling edge,
    where the comparator samples, the differential output there, and the
    decision read 1 ns before the next rising edge. A decision that is not
    near a rail is refused, so a metastable vote never counts either way.
    """
    clock = np.real(traces["v(clk)"])
    vdd = float(np.max(clock))
    if vdd <= 0:
        raise measure.MeasureError("the clock never rises above 0 V")
    high = vdd / 2
    output = differential(traces, "v(outp)", "v(outn)")
    comp = np.real(traces["v(comp)"])
    window = np.real(traces["v(dataw)"])
    trim = [np.real(traces[f"v(d{bit})"]) for bit in range(6)]

    edges, direction = measure.crossings(time, clock, high)
    rising = edges[direction > 0]
    votes = []
    for fall in edges[direction < 0]:
        later = rising[rising > fall]
        if len(later) == 0:
            break
        decided = later[0] - 1e-9
        level = np.interp(decided, time, comp)
        if vdd / 4 < level < 3 * vdd / 4:
            raise measure.MeasureError(f"comp is {level:.3f} V at {decided:.4g} s, neither high nor low")
        flag = np.interp(fall, time, window)
        if 0.1 < flag < 0.9:
            raise measure.MeasureError(f"the data window is {flag:.3f} at the sampling edge at {fall:.4g} s")
        bits = [np.interp(fall, time, line) for line in trim]
        votes.append({"code": int(measure.trim_code(bits, high)), "data": bool(flag > 0.5),
                      "high": bool(level > high), "output": float(np.interp(fall, time, output))})
    return votes


def isolation_figures(votes):
    """Votes with data that differ from the quiet vote at the same code.

    The votes must form two runs of different codes, each quiet first and
    then with data, and the quiet votes must bracket the null. Returns the
    figures by name.
    """
    # runs of one code
    runs = []
    for vote in votes:
        if runs and runs[-1][0]["code"] == vote["code"]:
            runs[-1].append(vote)
        else:
            runs.append([vote])
    if len(runs) != 2:
        codes = ", ".join(str(run[0]["code"]) for run in runs) or "none"
        raise measure.MeasureError(f"the trim holds {len(runs)} codes in turn ({codes}), not two")

    figures = {}
    spread = 0.0
    quiet_decisions = []
    for name, run in zip(("first", "second"), runs):
        code = run[0]["code"]
        quiet = [vote for vote in run if not vote["data"]]
        data = [vote for vote in run if vote["data"]]
        if run[:len(quiet)] != quiet:
            raise measure.MeasureError(f"code {code} has quiet votes after its data votes")

        # The first vote after a code change and the first vote with data
        # still settle, so neither counts.
        quiet, data = quiet[1:], data[1:]
        if len(quiet) < 2 or len(data) < 2:
            raise measure.MeasureError(f"code {code} has {len(quiet)} quiet and {len(data)} data votes after settling")

        decisions = {vote["high"] for vote in quiet}
        if len(decisions) != 1:
            pattern = "".join(str(int(vote["high"])) for vote in quiet)
            raise measure.MeasureError(f"the quiet votes at code {code} disagree ({pattern})")
        decision = decisions.pop()
        quiet_decisions.append(decision)

        level = float(np.mean([vote["output"] for vote in quiet]))
        wrong = sum(vote["high"] != decision for vote in data)
        spread = max(spread, max(abs(vote["output"] - level) for vote in data))
        figures[name] = {"code": code, "wrong": wrong, "votes": len(data), "quiet_mv": level * 1e3}

    if quiet_decisions[0] == quiet_decisions[1]:
        codes = " and ".join(str(figures[name]["code"]) for name in ("first", "second"))
        raise measure.MeasureError(f"the quiet votes at codes {codes} are all {int(quiet_decisions[0])}, "
                                   "so the codes do not bracket the null")

    # figures by the lower and the higher code
    low, high = sorted(figures.values(), key=lambda run: run["code"])
    return {"wrong_votes": low["wrong"] + high["wrong"], "wrong_votes_low": low["wrong"],
            "wrong_votes_high": high["wrong"], "votes": low["votes"] + high["votes"],
            "spread_mv": spread * 1e3, "trim_low": low["code"], "trim_high": high["code"],
            "quiet_low_mv": low["quiet_mv"], "quiet_high_mv": high["quiet_mv"]}


def isolation(folder):
    time, traces = raw.read(folder / "isolation.raw", ISOLATION_TRACES)
    for name, value in isolation_figures(votes_of(time, traces)).items():
        show(name, value)


BENCHES = {"ac": ac, "stability": stability, "eye": eye, "noise": noise, "top": top, "powerup": powerup,
           "isolation": isolation}


def main():
    if len(sys.argv) not in (2, 3) or sys.argv[1] not in BENCHES:
        raise SystemExit(USAGE)
    folder = Path(sys.argv[2] if len(sys.argv) == 3 else os.environ.get("SIGNOFF_DIR", ""))
    if not str(folder) or not folder.is_dir():
        raise SystemExit(f"post: no run folder {str(folder)!r}")
    try:
        BENCHES[sys.argv[1]](folder)
    except (raw.RawError, measure.MeasureError) as error:
        raise SystemExit(f"post {sys.argv[1]}: error: {error}")


if __name__ == "__main__":
    main()
