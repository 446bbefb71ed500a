# ============================================================================
# datasheet.py   Datasheet tables and curves from a sign-off run
# ============================================================================

import argparse
import csv
import fnmatch
import math
import re
import shutil
import sys
import tempfile
from pathlib import Path

import numpy as np

from . import losstats, measure, raw, results
from .post import PERIOD, plan
from .prbs import UNIT

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
CODES = [0, 1, 2, 3]
DEFAULT_CODE = 2
MODEL_HEADER = ["draw", "offset_mv", "trim", "residual_mv"]
BEGIN = re.compile(r"^\.\. generated: (\w+), by python3 -m ocola\.datasheet from the sign-off run, do not edit$")
END = ".. end of generated: {}"

# figure size for about 640 x 400 pixels
SIZE = (6.4, 4.0)
DPI = 100


class DatasheetError(Exception):
    """An input from which the datasheet can't be written."""


# ----------------------------------------------------------------------------
# Run and configuration
# ----------------------------------------------------------------------------

def run_folder(run, config, bench, where):
    """Folder of one run, named as signoff names it from the run's place."""
    folder = Path(run) / config / "spec" / bench / re.sub(r"[ =]", "_", where)
    if not folder.is_dir():
        raise DatasheetError(f"{folder}: no such run folder")
    return folder


def corner_of(where):
    return where.split()[0].rstrip(",")


def pending_keys(path=ROOT / "signoff/pending"):
    """Reason of every pending key."""
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    keys = {}
    for line in path.read_text().split("\n"):
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.strip().partition(" ")
            keys[key] = reason.strip()
    return keys


def pending_reason(keys, config, row):
    """Head of the pending reason of a row (before its first colon, without the attempt count),
    or None for a row that is not pending."""
    for key in keys:
        if ":" in key and fnmatch.fnmatchcase(f"{config}:spec:{row}", key):
            head = keys[key].split(":")[0]
            return re.sub(r",? *attempt \d of \d$", "", head).strip()
    return None


class Run:
    """Values, rows and cells of every configuration of one sign-off run."""

    def __init__(self, folder, configs=results.CONFIGS):
        self.folder = Path(folder)
        self.configs = {}
        for name in configs:
            try:
                values = results.values_of(self.folder / name / "spec/values.csv")
                rows, cells = results.load(f"signoff/{name}.toml")
            except results.ResultsError as error:
                raise DatasheetError(str(error)) from None
            known = {row["name"] for row in rows}
            strange = sorted(set(values) - known)
            if strange:
                raise DatasheetError(f"{self.folder / name}/spec/values.csv: rows {', '.join(strange)} are not in signoff/{name}.toml")
            self.configs[name] = (values, rows, cells)

    def netlist(self, config, bench, where, label=None):
        """What a run simulated, as results.run_netlist reads it."""
        values, rows, cells = self.configs[config]
        if label is None and bench not in ("model", "logic", "flow"):
            label = next((found_label for row in rows if row["figure"].split(".")[0] == bench
                          for found_where, _, found_label in values.get(row["name"], []) if found_where == where), None)
            if label is None:
                raise DatasheetError(f"{config}: no row of bench {bench} has a value at {where}")
        try:
            return results.run_netlist(self.folder, config, bench, where, label, cells)
        except results.ResultsError as error:
            raise DatasheetError(str(error)) from None

    def values(self, config, row):
        found = self.configs[config][0].get(row)
        if not found:
            raise DatasheetError(f"{self.folder / config}/spec/values.csv: no value of row {row}")
        return found


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def uniform(time, signal, start, step=1e-12):
    """The signal from start to the end on an even time grid."""
    time = np.asarray(time, dtype=float)
    if start < time[0] or start >= time[-1]:
        raise measure.MeasureError(f"the window start {start:.4g} s is outside the run, {time[0]:.4g} to {time[-1]:.4g} s")
    grid = np.arange(start, time[-1], step)
    if len(grid) < 100:
        raise measure.MeasureError(f"only {len(grid)} points from {start:.4g} s to the end")
    return np.interp(grid, time, np.asarray(signal, dtype=float))


def levels(signal, share=0.02):
    """Low and high level of a two-level signal, as its share and 1 - share quantiles.

    Quantiles keep the overshoot of an edge out of the levels. The signal
    must be sampled evenly in time, so each level is weighted by how long the
    output stays there.
    """
    signal = np.asarray(signal, dtype=float)
    if not np.all(np.isfinite(signal)):
        raise measure.MeasureError("the signal has non-finite values")
    return float(np.quantile(signal, share)), float(np.quantile(signal, 1 - share))


def output_levels(time, outp, outn, start):
    """Levels of outp and outn in limiting, from start to the end."""
    positive, negative = uniform(time, outp, start), uniform(time, outn, start)
    p_low, p_high = levels(positive)
    n_low, n_high = levels(negative)
    d_low, d_high = levels(positive - negative)
    return {
        "outp_high": p_high, "outp_low": p_low,
        "outn_high": n_high, "outn_low": n_low,
        "swing": d_high - d_low,
        "outp_middle": (p_high + p_low) / 2,
        "outn_middle": (n_high + n_low) / 2,
        "common_mode": float(np.mean((positive + negative) / 2)),
    }


def limiting_levels(drive, outp, outn):
    """Output levels at rest and in full limiting, from a DC sweep of the input.

    The high level is the side that the input turns off, at either end of the
    sweep, and the low level the side that it turns on.
    """
    drive, outp, outn = (np.asarray(values, dtype=float) for values in (drive, outp, outn))
    if not (drive.min() < 0 < drive.max()):
        raise measure.MeasureError("the sweep does not cross zero")
    low_end, high_end = np.argmin(drive), np.argmax(drive)
    if not outp[high_end] > outn[high_end] or not outn[low_end] > outp[low_end]:
        raise measure.MeasureError("the output does not follow the input's sign at the ends of the sweep")
    high = (outp[high_end] + outn[low_end]) / 2
    low = (outn[high_end] + outp[low_end]) / 2
    rest = float(np.interp(0.0, drive[np.argsort(drive)], ((outp + outn) / 2)[np.argsort(drive)]))
    return {"rest": rest, "high": float(high), "low": float(low), "swing": float(2 * (high - low)),
            "middle": float((high + low) / 2), "above": float(high - rest), "below": float(rest - low)}


def trim_codes(traces, threshold):
    """Trim code from the bits d5 to d0, each saved as a voltage."""
    return measure.trim_code([np.real(traces[f"v(d{bit})"]) for bit in range(6)], threshold)


def worst_at_tt(row, found):
    typical = [item for item in found if corner_of(item[0]) == "tt"]
    return (results.worst(row, typical), len(typical)) if typical else (None, 0)


def rms(values):
    return float(np.sqrt(np.mean(np.square(values))))


# ----------------------------------------------------------------------------
# Model bench files
# ----------------------------------------------------------------------------

def read_draws(path):
    """Draws of the model bench as arrays of offset_mv, trim and residual_mv."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    with path.open(newline="") as file:
        reader = csv.reader(file)
        header = next(reader, None)
        if header != MODEL_HEADER:
            raise DatasheetError(f"{path}: header {header} is not {MODEL_HEADER}")
        offsets, trims, residuals, draws = [], [], [], set()
        for number, line in enumerate(reader, start=2):
            try:
                if len(line) != 4:
                    raise ValueError
                draw, offset, trim, residual = int(line[0]), float(line[1]), int(line[2]), float(line[3])
            except ValueError:
                raise DatasheetError(f"{path}: unreadable line {number}: {','.join(line)!r}") from None
            if draw in draws or not 0 <= trim <= 63 or not (math.isfinite(offset) and math.isfinite(residual)):
                raise DatasheetError(f"{path}: line {number} repeats a draw or holds a value out of range")
            draws.add(draw)
            offsets.append(offset)
            trims.append(trim)
            residuals.append(residual)
    if not offsets:
        raise DatasheetError(f"{path}: no draws")
    return np.array(offsets), np.array(trims), np.array(residuals)


def read_summary(path):
    """The 'name = value' lines of the model bench's summary."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    entries = {}
    for number, line in enumerate(path.read_text().split("\n"), start=1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(.*?)\s*", line)
        if not match:
            raise DatasheetError(f"{path}: unreadable line {number}: {line!r}")
        entries[match[1]] = match[2]
    if "offset_sigma_mv" not in entries:
        raise DatasheetError(f"{path}: no offset_sigma_mv")
    try:
        sigma = float(entries["offset_sigma_mv"])
    except ValueError:
        raise DatasheetError(f"{path}: unreadable offset_sigma_mv {entries['offset_sigma_mv']!r}") from None
    if not math.isfinite(sigma) or sigma <= 0:
        raise DatasheetError(f"{path}: offset_sigma_mv {sigma} is not a sigma")
    return sigma, entries


def model_corner(folder, corner):
    offsets, trims, residuals = read_draws(Path(folder) / corner / "draws.csv")
    sigma, entries = read_summary(Path(folder) / corner / "summary.txt")
    return {"offset": offsets, "trim": trims, "residual": residuals, "sigma": sigma, "summary": entries}


def summary_value(model, name, corner):
    text = model["summary"].get(name)
    if text is None:
        raise DatasheetError(f"the model's summary at {corner} has no {name}")
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"the model's summary at {corner} has an unreadable {name} {text!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise DatasheetError(f"the model's summary at {corner} has {name} = {value}")
    return value


# ----------------------------------------------------------------------------
# Text
# ----------------------------------------------------------------------------

def number(value, digits=4):
    return f"{value:.{digits}g}"


def list_table(header, lines, widths=None):
    text = [".. list-table::", "   :header-rows: 1"]
    if widths:
        text.append("   :widths: " + " ".join(str(width) for width in widths))
    text.append("")
    for line in [header] + lines:
        text.append(f"   * - {line[0]}")
        text.extend(f"     - {cell}" for cell in line[1:])
    return text


def figure_text(name, caption):
    return [f".. figure:: datasheet/{name}.png", "   :width: 640px", "", f"   {caption}"]


def joined(words):
    words = list(words)
    return words[0] if len(words) == 1 else f"{', '.join(words[:-1])} and {words[-1]}"


def run_text(run, config, bench, wheres, place):
    """Bench, place and netlist of the runs that made a table or figure."""
    netlists = sorted({run.netlist(config, bench, where) for where in wheres})
    return f"{bench} bench at {place} ({'; '.join(netlists)})"


def replace_blocks(text, blocks):
    """The document with each generated block's body replaced."""
    lines = text.split("\n")
    found, output, index = [], [], 0
    while index < len(lines):
        output.append(lines[index])
        match = BEGIN.match(lines[index])
        index += 1
        if not match:
            continue
        name = match[1]
        if name in found:
            raise DatasheetError(f"generated block {name} appears twice")
        if name not in blocks:
            raise DatasheetError(f"generated block {name} is not one that the generator writes")
        found.append(name)
        end = END.format(name)
        try:
            stop = lines.index(end, index)
        except ValueError:
            raise DatasheetError(f"generated block {name} has no end marker") from None
        output.extend([""] + blocks[name] + [""])
        index = stop
    missing = sorted(set(blocks) - set(found))
    if missing:
        raise DatasheetError(f"the document has no generated block {', '.join(missing)}")
    return "\n".join(output)


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def electrical(run, pending):
    lines = []
    for config, (values, rows, cells) in run.configs.items():
        for row in rows:
            bench = row["figure"].split(".")[0]
            unit = row.get("unit", "")
            found = values.get(row["name"])
            if not found:
                reason = pending_reason(pending, config, row["name"])
                if reason is None:
                    raise DatasheetError(f"row {row['name']} of {config} has no value and is not in signoff/pending")
                lines.append([row["name"], row.get("about", ""), results.limit_text(row),
                              "open, in signoff/pending", "", f"{bench} bench, {reason or 'no figure'}"])
                continue
            where, value, label = results.worst(row, found)
            count = f", worst of {len(found)}" if len(found) > 1 else ""
            typical, typical_count = worst_at_tt(row, found)
            if typical:
                typical_text = f"{number(typical[1])} {unit}"
                if typical_count > 1:
                    typical_text += f" ({typical[0]}, worst of {typical_count})"
            else:
                typical_text = "not run at tt"
            lines.append([row["name"], row.get("about", ""), results.limit_text(row),
                          f"{number(value)} {unit}{count}", typical_text,
                          f"{bench} bench, {where}, {run.netlist(config, bench, where, label)}"])
    header = ["Row", "Parameter", "Limit", "Worst", "Typical (tt)", "Run of the worst"]
    return list_table(header, lines, [10, 30, 12, 12, 14, 22])


def cdr_limiting(run, model_folder):
    measured = {}
    for corner in CORNERS:
        drive, traces = raw.read(Path(model_folder) / corner / "dc.raw", ["gates", "v(outp)", "v(outn)"])
        measured[corner] = limiting_levels(np.real(traces["gates"]), np.real(traces["v(outp)"]),
                                           np.real(traces["v(outn)"]))
    keys = ["rest", "high", "low", "swing", "middle", "above", "below"]
    header = ["Corner", "outp = outn at rest (V)", "High level (V)", "Low level (V)", "Swing of outp - outn (Vpp)",
              "(high + low) / 2 (V)", "High above rest (V)", "Low below rest (V)"]
    lines = [[corner] + [f"{measured[corner][key]:.3f}" for key in keys] for corner in CORNERS]
    above = [item["above"] for item in measured.values()]
    below = [item["below"] for item in measured.values()]
    highs = [item["high"] for item in measured.values()]
    return list_table(header, lines) + [
        "", f"The levels are taken at the ends of a DC sweep of the gates over +-0.3 V in the model bench's block "
        f"run at each corner (every block extracted, 50 fF a side, trim 32), where every "
        f"stage limits. The high level reaches {min(highs):.2f} to {max(highs):.2f} V and lies {min(above):.2f} "
        f"to {max(above):.2f} V above the level at rest, while the low level lies only {min(below):.2f} to "
        f"{max(below):.2f} V below it."]


def cdr(run):
    measured = {}
    for corner in CORNERS:
        folder = run_folder(run.folder, "ocola", "eye", corner)
        time, traces = raw.read(folder / "eye.raw", ["v(outp)", "v(outn)"])
        start = time[-1] - 2 * PERIOD * UNIT
        measured[corner] = output_levels(time, np.real(traces["v(outp)"]), np.real(traces["v(outn)"]), start)

    keys = ["outp_high", "outp_low", "outn_high", "outn_low", "swing", "outp_middle", "outn_middle", "common_mode"]
    header = ["Corner", "outp high (V)", "outp low (V)", "outn high (V)", "outn low (V)", "Swing of outp - outn (Vpp)",
              "outp (high + low) / 2 (V)", "outn (high + low) / 2 (V)", "Average of (outp + outn) / 2 (V)"]
    lines = [[corner] + [f"{measured[corner][key]:.3f}" for key in keys] for corner in CORNERS]
    above = [item[f"{side}_high"] - item["common_mode"] for item in measured.values() for side in ("outp", "outn")]
    below = [item["common_mode"] - item[f"{side}_low"] for item in measured.values() for side in ("outp", "outn")]
    text = list_table(header, lines)
    text += ["", f"The levels are the 2nd and 98th percentiles in time over the last {2 * PERIOD} unit intervals "
             f"of the {run_text(run, 'ocola', 'eye', CORNERS, joined(CORNERS))}. Over these corners the high "
             f"levels of outp and outn lie {min(above):.2f} to {max(above):.2f} V above the average common mode, "
             f"and their low levels {min(below):.2f} to {max(below):.2f} V below it."]
    return text


def codes(run):
    lines = []
    for corner in CORNERS:
        for code in CODES:
            where = f"{corner} code={code}"
            frequency, traces = raw.read(run_folder(run.folder, "ocola", "ac", where) / "ac.raw", ["h", "hs"])
            pins, source = traces["h"], traces["hs"]
            lines.append([corner, str(code), f"{measure.gain_db(frequency, pins):.2f}",
                          f"{measure.bandwidth_hz(frequency, source) / 1e9:.3f}",
                          f"{measure.peaking_db(frequency, pins):.2f}"])
    wheres = [f"{corner} code={code}" for corner in CORNERS for code in CODES]
    text = list_table(["Corner", "Code", "Gain from the pins (dB)", "Bandwidth from the source (GHz)",
                       "Peaking from the pins (dB)"], lines)
    return text + ["", f"The figures are measured from the raw files of the "
                   f"{run_text(run, 'ocola', 'ac', wheres, 'every corner and code')}, with 50 fF a side. "
                   f"The bandwidth is referred to the open-circuit source behind 50 ohm a side and normalised "
                   f"to its own value at 1 MHz, as the eye and noise rows are."]


def offsets(run, model_folder, models):
    lines = []
    for corner in CORNERS:
        pre = [value for where, value, _ in run.values("ocola", "offset_pre") if corner_of(where) == corner]
        post = [value for where, value, _ in run.values("ocola", "offset") if corner_of(where) == corner]
        if not pre or not post:
            raise DatasheetError(f"the top bench has no offset samples at {corner}")
        model = models[corner]
        share = 100 * np.mean(np.abs(model["residual"]) <= 1.0)
        lines.append([corner, f"{model['sigma']:.2f}", f"{rms(pre):.2f} ({len(pre)})",
                      f"{np.max(np.abs(model['offset'])):.2f}", f"{max(pre):.2f}",
                      f"{np.max(np.abs(model['residual'])):.2f}", f"{max(post):.2f}",
                      f"{share:.1f} ({len(model['residual'])})"])
    header = ["Corner", "Model sigma before trim (mV)", "Top bench RMS before trim (mV, samples)",
              "Model largest before trim (mV)", "Top bench largest before trim (mV)",
              "Model largest after trim (mV)", "Top bench largest after trim (mV)",
              "Model draws at 1.0 mV or less after trim (%, draws)"]
    samples = [where for where, _, _ in run.values("ocola", "offset")]
    return list_table(header, lines) + [
        "", f"The model's figures are from {model_source(run, model_folder)}. The top bench's figures are the rows "
        f"offset_pre and offset of the {run_text(run, 'ocola', 'top', samples, 'its mismatch samples')}."]


def model_bandwidth(model_folder, models):
    lines = []
    for corner in CORNERS:
        for code in CODES:
            fitted = summary_value(models[corner], f"bw_model_code{code}_ghz", corner)
            measured = summary_value(models[corner], f"bw_transistors_code{code}_ghz", corner)
            lines.append([corner, str(code), f"{fitted:.3f}", f"{measured:.3f}",
                          f"{100 * (fitted - measured) / measured:+.2f}"])
    header = ["Corner", "Code", "Model (GHz)", "Transistors (GHz)", "Error (%)"]
    return list_table(header, lines) + [
        "", "Both bandwidths are taken from the open-circuit source with 50 ohm and 50 fF a side. The "
        f"transistors' are from the model bench's block run of each corner, on the extracted blocks, "
        f"and the model's from {model_source(None, model_folder)}."]


def model_source(run, model_folder):
    folder = Path(model_folder).resolve()
    if folder.parts[-3:] == ("ocola", "spec", "model"):
        return "the model bench's runs at each corner (draws.csv and summary.txt)"
    try:
        shown = folder.relative_to(ROOT)
    except ValueError:
        shown = folder
    if str(shown).startswith("tests/cases"):
        return f"{shown}, a test input and not a model run"
    return f"{shown}, not the model bench's runs of this sign-off run"


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def new_figure(rows=1, columns=1, **options):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(rows, columns, figsize=SIZE, dpi=DPI, **options)
    return figure, axes


def save(figure, path):
    """Write the figure as a PNG with a palette of 128 colours, which keeps it small."""
    import io

    from matplotlib import pyplot
    from PIL import Image

    figure.tight_layout(pad=0.4)
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    pyplot.close(figure)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=128).save(path, optimize=True)


def gain_figure(run, path):
    figure, axes = new_figure(1, 2, sharey=True)
    for axis, corner in zip(axes, ["tt", "ss_hot"]):
        for code in CODES:
            frequency, traces = raw.read(run_folder(run.folder, "ocola", "ac", f"{corner} code={code}") / "ac.raw", ["h"])
            axis.semilogx(frequency, measure.magnitude_db(traces["h"]), label=f"code {code}")
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("Frequency (Hz)")
        axis.set_xlim(1e7, 1e10)
        axis.grid(True, which="both", linewidth=0.3)
    top = 5 * np.ceil(max(line.get_ydata().max() for axis in axes for line in axis.get_lines()) / 5 + 1)
    axes[0].set_ylim(top - 40, top)
    axes[0].set_ylabel("Gain (dB)")
    axes[0].legend(fontsize=8)
    save(figure, path)
    wheres = [f"{corner} code={code}" for corner in ("tt", "ss_hot") for code in CODES]
    return ("Differential gain from the pins against frequency at every peaking code, 50 fF a side, "
            f"{run_text(run, 'ocola', 'ac', wheres, 'tt and ss_hot, codes 0 to 3')}.")


def eye_figure(run, path, corner="ss_hot"):
    from matplotlib.collections import LineCollection

    folder = run_folder(run.folder, "ocola", "eye", corner)
    time, traces = raw.read(folder / "eye.raw", ["v(outp)", "v(outn)"])
    output = np.real(traces["v(outp)"]) - np.real(traces["v(outn)"])
    start = time[-1] - 2 * PERIOD * UNIT
    opening, centre = measure.eye_opening_ui(time, output, UNIT, start, time[-1])

    # fold over two unit intervals with the crossings at 0, 1 and 2 UI
    step = UNIT / 160
    grid = np.arange(start, time[-1], step)
    folded = np.mod(grid - (centre - 0.5) * UNIT, 2 * UNIT)
    values = np.interp(grid, time, output)
    breaks = np.nonzero(np.diff(folded) < 0)[0] + 1
    segments = [np.column_stack([x / UNIT, y]) for x, y in zip(np.split(folded, breaks), np.split(values, breaks))]

    figure, axis = new_figure()
    axis.add_collection(LineCollection(segments, linewidths=0.4, colors="tab:blue", alpha=0.25))
    axis.set_xlim(0, 2)
    axis.set_ylim(1.1 * values.min(), 1.1 * values.max())
    axis.set_xlabel("Time (UI of 800 ps)")
    axis.set_ylabel("outp - outn (V)")
    axis.grid(True, linewidth=0.3)
    save(figure, path)
    return (f"Eye of outp - outn for a 20 mVpp PRBS7 source, folded at 800 ps over the last {2 * PERIOD} unit "
            f"intervals, horizontal opening {opening:.3f} UI, {run_text(run, 'ocola', 'eye', [corner], corner)}.")


def noise_figure(run, path):
    figure, axis = new_figure()
    noise = {where: value for where, value, _ in run.values("ocola", "noise")}
    for corner, colour in [("tt", "tab:blue"), ("ss_hot", "tab:red")]:
        folder = run_folder(run.folder, "ocola", "noise", corner)
        frequency, traces = raw.read(folder / "noise.raw", ["inoise_spectrum", "onoise_spectrum"])
        gain_frequency, gain = raw.read(folder / "noise_gain.raw", ["h"])
        source = np.abs(traces["inoise_spectrum"])
        pins = np.abs(traces["onoise_spectrum"]) / np.interp(frequency, gain_frequency, np.abs(gain["h"]))
        if corner not in noise:
            raise DatasheetError(f"row noise has no value at {corner}")
        axis.loglog(frequency, source * 1e9, color=colour, label=f"{corner}, at the source ({number(noise[corner])} uVrms)")
        axis.loglog(frequency, pins * 1e9, color=colour, linestyle="--", label=f"{corner}, at the pins")
    axis.axvspan(1e6, 1e9, color="0.93", zorder=0)
    axis.set_yticks([2, 3, 4, 6, 8, 10, 15, 20])
    axis.yaxis.set_major_formatter("{x:g}")
    axis.yaxis.set_minor_formatter("")
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Input-referred noise (nV/rtHz)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7)
    save(figure, path)
    return ("Input-referred noise density with the clock stopped, referred to the open-circuit source behind "
            "50 ohm a side (solid, integrated from 1 MHz to 1 GHz in the legend) and to the pins (dashed), "
            f"an estimate from .noise, {run_text(run, 'ocola', 'noise', ['tt', 'ss_hot'], 'tt and ss_hot')}.")


def offset_figure(run, path, model_folder, models):
    figure, axes = new_figure(1, 2)
    pre = [value for _, value, _ in run.values("ocola", "offset_pre")]
    post = [value for _, value, _ in run.values("ocola", "offset")]
    model_pre = np.abs(np.concatenate([models[corner]["offset"] for corner in CORNERS]))
    model_post = np.abs(np.concatenate([models[corner]["residual"] for corner in CORNERS]))
    sigma = rms([models[corner]["sigma"] for corner in CORNERS])

    top = max(np.max(model_pre), max(pre)) * 1.05
    bins = np.linspace(0, top, 25)
    axes[0].hist(model_pre, bins=bins, density=True, histtype="step", color="tab:blue", label=f"model, {len(model_pre)} draws")
    axes[0].hist(pre, bins=bins, density=True, alpha=0.5, color="tab:orange", label=f"top bench, {len(pre)} samples")
    grid = np.linspace(0, top, 200)
    axes[0].plot(grid, 2 * np.exp(-grid ** 2 / (2 * sigma ** 2)) / (sigma * np.sqrt(2 * np.pi)),
                 color="tab:blue", linestyle="--", label=f"half-normal, sigma {sigma:.3g} mV")
    axes[0].set_title("before trim", fontsize=9)

    top = max(np.max(model_post), max(post), 1.0) * 1.05
    bins = np.linspace(0, top, 25)
    axes[1].hist(model_post, bins=bins, density=True, histtype="step", color="tab:blue", label="model")
    axes[1].hist(post, bins=bins, density=True, alpha=0.5, color="tab:orange", label="top bench")
    axes[1].axvline(1.0, color="black", linewidth=0.8, linestyle=":", label="limit 1.0 mV")
    axes[1].set_title("after trim", fontsize=9)

    for axis in axes:
        axis.set_xlabel("|Input-referred offset| (mV)")
        axis.legend(fontsize=7)
    axes[0].set_ylabel("Density (1/mV)")
    save(figure, path)
    samples = [where for where, _, _ in run.values("ocola", "offset")]
    return ("Magnitude of the input-referred offset before and after trim, pooled over tt, ss_hot, ss_cold and "
            f"ff_cold. Samples from the rows offset_pre and offset of the "
            f"{run_text(run, 'ocola', 'top', samples, f'{len(samples)} mismatch samples')}. "
            f"Model draws from {model_source(run, model_folder)}. The half-normal takes the RMS of the four "
            "corners' model sigma.")


def trace_figure(run, path):
    where = "tt cal_amp=2.0"
    folder = run_folder(run.folder, "ocola", "top", where)
    names = ["v(outp)", "v(outn)", "v(adone)", "v(short)", "v(comp)", *(f"v(d{bit})" for bit in range(6))]
    time, traces = raw.read(folder / "top.raw", names)
    timing = plan()
    if not (folder / "run.sp").is_file():
        raise DatasheetError(f"{folder}/run.sp: no such file")
    match = re.search(r"^\.param vdd=(\S+)\s*$", (folder / "run.sp").read_text(), re.MULTILINE)
    if not match:
        raise DatasheetError(f"{folder}/run.sp: no .param vdd line")
    threshold = float(match[1]) / 2

    window = (time >= timing["t_rst"] - 100e-9) & (time <= timing["t_post"])
    micro = time[window] * 1e6
    figure, axes = new_figure(3, 1, sharex=True, gridspec_kw={"height_ratios": [2, 1.4, 1.6]})
    axes[0].step(micro, trim_codes(traces, threshold)[window], where="post", color="tab:blue")
    axes[0].set_ylabel("Trim code")
    axes[0].set_ylim(-2, 65)
    axes[0].set_yticks([0, 16, 32, 48, 63])
    for offset, (name, label) in enumerate([("v(comp)", "comp"), ("v(short)", "short"), ("v(adone)", "cal_done")]):
        axes[1].plot(micro, (np.real(traces[name][window]) > threshold) * 0.8 + 1.2 * offset, linewidth=0.8)
        axes[1].text(micro[0], 1.2 * offset + 0.3, f" {label}", fontsize=7, va="center")
    axes[1].set_yticks([])
    output = np.real(traces["v(outp)"]) - np.real(traces["v(outn)"])
    axes[2].plot(micro, output[window], linewidth=0.6, color="tab:green")
    axes[2].set_ylabel("outp - outn (V)")
    axes[2].set_xlabel("Time (us)")
    for axis in axes:
        axis.grid(True, linewidth=0.3)
    save(figure, path)
    return ("Calibration with 2.0 Vpp PRBS7 data present at the source. The panels show the trim code, the "
            "comparator's decision comp with short and cal_done above it, and the differential output, from 100 ns "
            f"before the release of rst_n at {timing['t_rst'] * 1e9:.0f} ns, "
            f"{run_text(run, 'ocola', 'top', [where], 'tt with cal_amp = 2.0, the run of the row offset_isolation')}.")


# ----------------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------------


# ----------------------------------------------------------------------------
# Loss of signal
# ----------------------------------------------------------------------------

LOS_TAPS = 5


def los_measured(run, corner):
    folder = run_folder(run.folder, "ocola", "los", corner)
    path = folder / f"{losstats.BENCH}.log"
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    try:
        return losstats.parse(path.read_text())
    except losstats.LosStatsError as error:
        raise DatasheetError(f"{path}: {error}") from None


def los_share(run, corner):
    """Share of hits against amplitude for every tap, as the los bench wrote it."""
    path = run_folder(run.folder, "ocola", "los", corner) / "share.csv"
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    with open(path) as handle:
        rows = list(csv.reader(handle))
    header = ["amplitude_mvpp"] + [f"tap{tap}" for tap in range(LOS_TAPS)]
    if not rows or rows[0] != header or len(rows) < 3:
        raise DatasheetError(f"{path}: not a share table")
    try:
        table = np.array([[float(value) for value in row] for row in rows[1:]])
    except ValueError:
        raise DatasheetError(f"{path}: a value is not a number") from None
    if table.shape[1] != len(header) or not np.all(np.isfinite(table)):
        raise DatasheetError(f"{path}: a row is short or not finite")
    return table[:, 0], table[:, 1:]


def los_levels(run):
    lines = []
    for corner in CORNERS:
        levels = los_measured(run, corner)["levels"]
        for code in CODES:
            found = levels[code]
            lines.append([corner, str(code), f"{losstats.RISE_MVPP[code]:.1f}", f"{found['rise_mvpp']:.2f}",
                          f"{found['fall_mvpp']:.2f}",
                          f"{20 * math.log10(found['fall_mvpp'] / found['rise_mvpp']):.2f}",
                          f"{found['response_rise_us']:.1f}", f"{found['response_fall_us']:.1f}"])
    text = list_table(["Corner", "Code", "Table rise (mVpp)", "Rise (mVpp)", "Fall (mVpp)", "Hysteresis (dB)",
                       "los rises after (us)", "los falls after (us)"], lines)
    return text + ["", f"The levels and responses come from the real logic in Icarus on the comparator model of "
                   f"the {run_text(run, 'ocola', 'los', CORNERS, 'every corner, nominal devices')}. "
                   f"Amplitudes are differential peak to peak at the pins, and the responses are the worst of "
                   f"eight events each way at twice the fall level."]


def los_share_figure(run, path):
    figure, axes = new_figure(2, 2, sharex=True, sharey=True)
    for axis, corner in zip(axes.flat, CORNERS):
        amplitude, shares = los_share(run, corner)
        for tap in range(LOS_TAPS):
            axis.semilogx(amplitude, 100 * shares[:, tap], label=f"tap {tap}")
        axis.axhline(100 * 8 / 256, color="black", linewidth=0.6, linestyle=":")
        axis.set_title(corner, fontsize=9)
        axis.grid(True, which="both", linewidth=0.3)
    for axis in axes[1]:
        axis.set_xlabel("Amplitude at the pins (mVpp)")
    for axis in axes[:, 0]:
        axis.set_ylabel("Hits (%)")
    axes[0, 0].legend(fontsize=7)
    save(figure, path)
    return ("Share of hits against the PRBS7 amplitude at the pins for each reference tap, the sign alternating "
            "and the clock free against the data, from the thresholds and waveform of the "
            f"{run_text(run, 'ocola', 'los', CORNERS, 'every corner')}. The dotted line is 8 hits in 256.")


def los_transfer_figure(run, path, corner="tt"):
    figure, axis = new_figure()
    levels = los_measured(run, corner)["levels"]
    for code in CODES:
        rise, fall = levels[code]["rise_mvpp"], levels[code]["fall_mvpp"]
        low, high = rise / 2, fall * 2
        line, = axis.semilogx([low, fall, fall, high], [1 + code * 1.5, 1 + code * 1.5, code * 1.5, code * 1.5],
                              label=f"code {code}")
        axis.semilogx([high, rise, rise, low], [code * 1.5, code * 1.5, 1 + code * 1.5, 1 + code * 1.5],
                      color=line.get_color(), linestyle="--")
    axis.set_xlabel("Amplitude at the pins (mVpp)")
    axis.set_ylabel("los, offset by code")
    axis.set_yticks([])
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8)
    save(figure, path)
    return ("los against the amplitude at the pins for every code, rising amplitude solid and falling dashed, "
            f"from the real logic on the comparator model of the {run_text(run, 'ocola', 'los', [corner], corner)}.")


def generate(document, run_path, model_folder):
    run = Run(run_path)
    pending = pending_keys()
    models = {corner: model_corner(model_folder, corner) for corner in CORNERS}
    images = Path(document).parent / "datasheet"

    blocks = {"electrical": electrical(run, pending), "codes": codes(run), "cdr": cdr(run), "cdr_limiting": cdr_limiting(run, model_folder),
              "offset": offsets(run, model_folder, models),
              "model_bandwidth": model_bandwidth(model_folder, models), "los_levels": los_levels(run)}
    makers = {"gain": lambda path: gain_figure(run, path),
              "eye": lambda path: eye_figure(run, path),
              "noise": lambda path: noise_figure(run, path),
              "offset_histogram": lambda path: offset_figure(run, path, model_folder, models),
              "trace": lambda path: trace_figure(run, path),
              "los_share": lambda path: los_share_figure(run, path),
              "los_transfer": lambda path: los_transfer_figure(run, path)}
    scratch = Path(tempfile.mkdtemp(prefix="datasheet"))
    try:
        for name, make in makers.items():
            blocks[f"figure_{name}"] = figure_text(name, make(scratch / f"{name}.png"))
        text = replace_blocks(Path(document).read_text(), blocks)

        # nothing is written until every block and figure is made
        images.mkdir(exist_ok=True)
        for name in makers:
            shutil.move(scratch / f"{name}.png", images / f"{name}.png")
    finally:
        shutil.rmtree(scratch, ignore_errors=True)
    Path(document).write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ocola.datasheet", description="Datasheet tables and curves from a sign-off run")
    parser.add_argument("document", type=Path)
    parser.add_argument("--run", type=Path, default=ROOT / "build/signoff")
    parser.add_argument("--model", type=Path, help="folder of the model bench's draws, one folder a corner")
    options = parser.parse_args(argv)
    model = options.model or options.run / "ocola/spec/model"
    if not options.document.is_file():
        raise DatasheetError(f"{options.document}: no such document")
    generate(options.document, options.run, model)


if __name__ == "__main__":
    try:
        main()
    except (DatasheetError, raw.RawError, measure.MeasureError, ValueError, OSError) as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        sys.exit(1)
