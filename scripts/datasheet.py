#!/usr/bin/env python3
# Datasheet figures and characteristics

import argparse
import csv
import json
import math
import os
import re
import statistics
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

SCRIPT = "scripts/datasheet.py"
CONFIG = "signoff/rutsine.toml"
WIDTH_IN = 8.0
HEIGHT_IN = 5.0
DPI = 100
MAX_PNG_BYTES = 100_000

# The record must hold this many samples and the settled window this many
# whole periods, so that a cut-short run is never plotted as a result.
MIN_SAMPLES = 64
MIN_PERIODS = 3
MIN_SWEEP_POINTS = 3
WINDOW_START = 500e-6
HARMONICS = 10
SETTLE_BAND = 0.05
WAKE_LIMIT_US = 300.0
SHOWN_PERIODS = 3
CLIP_PEAKS = 1.8
RAMP_LEVEL = 0.9
RAMP_FINAL_SHARE = 0.4
RAMP_PERIODS = 2
FLOOR_DBC = -100

SWEEP_COLUMNS = ["vdd", "temp", "freq_khz", "amp_na", "thd_dbc"]
SWEEP_TEMP = 27.0
SWEEP_VDD = 1.2
SUPPLY_RANGE = (1.08, 1.32)
TEMP_RANGE = (0.0, 70.0)

NUMBER = re.compile(r"^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$")
FIGURE_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")
SAMPLE_WHERE = re.compile(r"^(\w+) sample (\d+)$")
STRETCH_NOTE = re.compile(r"^stretch row (\w+), (met|missed)[^:]*: (.*)$")

BEGIN = "<!-- {0} begin: written by scripts/datasheet.py, do not edit by hand -->"
END = "<!-- {0} end -->"


class DatasheetError(Exception):
    pass


def progress(message):
    print(f"datasheet: {message}", flush=True)


# Netlist of each bench
# Every bench that instantiates rutsine_core simulates the drawn core
# extracted, whatever the status column of signoff says. The other block
# benches simulate their schematics.
EXTRACTED_CORE_BENCHES = {"sine", "startup", "powerdown", "currents", "loop", "shaper", "core"}
SCHEMATIC_BENCHES = {"bias", "bias_loop", "osc", "cmp", "out", "gain"}
MODEL_BENCHES = {"model"}
LOGIC_BENCHES = {"ctrl_rtl": "RTL", "ctrl_reset": "RTL", "ctrl_flow": "routed logic"}
LOGIC_LABELS = set(LOGIC_BENCHES.values())


def netlist_of(bench):
    if bench in EXTRACTED_CORE_BENCHES:
        return "extracted core"
    if bench in SCHEMATIC_BENCHES:
        return "schematic"
    if bench in MODEL_BENCHES:
        return "model"
    if bench in LOGIC_BENCHES:
        return LOGIC_BENCHES[bench]
    raise DatasheetError(f"bench {bench} has no netlist label, add it to the labelling rule")


def check_netlist(run, bench, where):
    """Hold the labelling rule against the cells that the run simulated."""
    label = netlist_of(bench)
    if label == "model" or label in LOGIC_LABELS:
        return label
    cells = os.path.join(run.spec, bench, where.replace(" ", "_"), "cells.spice")
    if not os.path.isfile(cells):
        raise DatasheetError(f"{cells}: no such file, so the netlist of bench {bench} cannot be checked")
    with open(cells, encoding="utf-8", errors="replace") as handle:
        extracted = "rutsine_core, extracted" in handle.read()
    if extracted != (label == "extracted core"):
        found = "the extracted core" if extracted else "no extracted core"
        raise DatasheetError(f"{cells}: holds {found}, but bench {bench} is labelled {label}")
    return label


def number(text, where):
    if not NUMBER.match(text.strip()):
        raise DatasheetError(f"{where}: \"{text}\" is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: \"{text}\" is not finite")
    return value


# Sign-off run

class Run:
    """One configuration's output in a sign-off run folder."""

    def __init__(self, folder, config_path):
        self.folder = folder
        self.config = load_config(config_path)
        self.name = os.path.splitext(os.path.basename(config_path))[0]
        self.root = os.path.join(folder, self.name)
        self.spec = os.path.join(self.root, "spec")
        self.values = read_values(os.path.join(self.spec, "values.csv"))
        self.report = read_report(os.path.join(self.root, "report.json"))
        self.rows = {row["name"]: row for row in self.config["spec"]}
        self.corners = {corner["name"]: corner for corner in self.config["corner"]}
        self.logs = {}

    def row(self, name):
        if name not in self.rows:
            raise DatasheetError(f"row {name} is not in the configuration")
        return self.rows[name]

    def bench_of(self, figure):
        return figure.split(".", 1)[0]

    def figure(self, bench, where, name):
        """A figure that a bench's post script printed, or None."""
        key = (bench, where)
        if key not in self.logs:
            path = os.path.join(self.spec, bench, where.replace(" ", "_"), "post.log")
            self.logs[key] = read_post_log(path) if os.path.isfile(path) else {}
        return self.logs[key].get(name)


def load_config(path):
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no such file")
    try:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    included = config.get("include")
    if included:
        base = load_config(included)
        for key in ("corner", "spec", "bench"):
            config[key] = base.get(key, []) + config.get(key, [])
    if not config.get("corner"):
        raise DatasheetError(f"{path}: no [[corner]] entries")
    return config


def read_values(path):
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no such file")
    values = {}
    with open(path, newline="", encoding="utf-8") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != ["row", "where", "value", "unit", "netlist"]:
            raise DatasheetError(f"{path}: header {header} is not row,where,value,unit,netlist")
        for fields in reader:
            line = f"{path} line {reader.line_num}"
            if len(fields) != 5:
                raise DatasheetError(f"{line}: {len(fields)} fields, 5 expected")
            row, where, text, unit, _ = fields
            if not row or not where:
                raise DatasheetError(f"{line}: the row or its place is empty")
            if where in values.get(row, {}):
                raise DatasheetError(f"{line}: row {row} at {where} is given twice")
            values.setdefault(row, {})[where] = (number(text, line), unit)
    if not values:
        raise DatasheetError(f"{path}: holds no values")
    return values


def read_report(path):
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no such file")
    try:
        with open(path, encoding="utf-8") as handle:
            report = json.load(handle)
        spec = report["checks"]["spec"]
        items = {item["name"]: item for item in spec["items"]}
        notes = spec.get("notes", [])
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path}: no spec check items ({error})") from None

    # Take stretch rows from the notes, where signoff prints them
    for note in notes:
        match = STRETCH_NOTE.match(note)
        if match and match.group(1) not in items:
            name, verdict, text = match.groups()
            items[name] = {"name": name, "status": "pass" if verdict == "met" else "fail", "text": text}
    return items


def read_post_log(path):
    figures = {}
    with open(path, encoding="utf-8", errors="replace") as handle:
        for line_number, line in enumerate(handle, 1):
            match = FIGURE_LINE.match(line.strip())
            if match:
                figures[match.group(1)] = number(match.group(2), f"{path} line {line_number}")
    return figures


# Waveform records

def read_record(path, columns=8):
    """wrdata columns as time plus one array per value column."""
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no such file")
    rows = []
    with open(path, encoding="utf-8", errors="replace") as handle:
        for line_number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields or fields[0].startswith("*"):
                continue
            if len(fields) != columns:
                raise DatasheetError(f"{path} line {line_number}: {len(fields)} columns, {columns} expected")
            rows.append([number(field, f"{path} line {line_number}") for field in fields])
    if len(rows) < MIN_SAMPLES:
        raise DatasheetError(f"{path}: {len(rows)} samples, at least {MIN_SAMPLES} are needed")
    data = np.array(rows)
    time = data[:, 0]
    step = np.diff(time)
    if np.any(step <= 0):
        raise DatasheetError(f"{path}: time does not increase")
    if np.max(np.abs(step - step.mean())) > 0.05 * step.mean():
        raise DatasheetError(f"{path}: the time step is not uniform, the data must be linearized")
    for column in range(2, columns, 2):
        if np.max(np.abs(data[:, column] - time)) > 0.05 * step.mean():
            raise DatasheetError(f"{path}: the time columns disagree")
    return time, [data[:, column] for column in range(1, columns, 2)]


def rising_edge(time, signal, level, after=None):
    start = 0 if after is None else np.searchsorted(time, after, side="right")
    for i in range(max(start, 1), len(time)):
        if signal[i - 1] < level <= signal[i]:
            return time[i - 1] + (level - signal[i - 1]) * (time[i] - time[i - 1]) / (signal[i] - signal[i - 1])
    return None


def falling_edge(time, signal, level, after):
    return rising_edge(time, -signal, -level, after)


def zero_crossings(time, signal, hysteresis):
    """Rising crossings, with hysteresis deciding which crossings count."""
    result = []
    state = 0
    candidate = None
    for i in range(1, len(time)):
        previous, sample = signal[i - 1], signal[i]
        if previous < 0 <= sample:
            candidate = time[i - 1] - previous * (time[i] - time[i - 1]) / (sample - previous)
        if sample > hysteresis and state <= 0:
            if state < 0 and candidate is not None:
                result.append(candidate)
            state = 1
        elif sample < -hysteresis and state >= 0:
            state = -1
    return result


def analyse_sine(path, vdd, level=0.5, final_share=None, min_periods=MIN_PERIODS):
    """Reference edge, settled window, peaks and harmonics of a sine record.

    The reference is the first column rising through level times vdd (en,
    or vdd itself in a supply ramp). The settled window starts at
    WINDOW_START, or takes the last final_share of the record after the
    reference where that is given, and ends where the first column falls.
    """
    time, (reference_signal, iout, _, _) = read_record(path)
    threshold = level * vdd
    enable = rising_edge(time, reference_signal, threshold)
    if enable is None:
        raise DatasheetError(f"{path}: the first column never rises through {threshold:.3g} V")
    disable = falling_edge(time, reference_signal, threshold, enable)
    stop = time[-1] if disable is None else disable
    start = WINDOW_START if final_share is None else stop - final_share * (stop - enable)

    # Find whole periods from the window start to power-down
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < MIN_SAMPLES:
        raise DatasheetError(f"{path}: the record holds no settled window after {start * 1e6:.0f} us")
    window = iout[inside]
    offset = window.mean()
    hysteresis = max(0.1 * (window.max() - window.min()) / 2, 1e-12)
    crossings = zero_crossings(time[inside], window - offset, hysteresis)
    if len(crossings) < min_periods + 1:
        raise DatasheetError(f"{path}: {max(len(crossings) - 1, 0)} whole periods in the settled window, "
                             f"at least {min_periods} are needed")
    first, last = crossings[0], crossings[-1]
    periods = len(crossings) - 1
    step = time[1] - time[0]
    offset = float(np.mean(np.interp(np.linspace(first, last, 4096, endpoint=False), time, iout)))

    # Take the DFT over exactly the whole periods
    points = int(round((last - first) / step))
    if points <= 2 * HARMONICS * periods:
        raise DatasheetError(f"{path}: the time step is too coarse for harmonic {HARMONICS}")
    grid = first + np.arange(points) * (last - first) / points
    samples = np.interp(grid, time, iout) - offset
    spectrum = np.abs(np.fft.rfft(samples)) ** 2
    fundamental = spectrum[periods]
    if fundamental <= 0:
        raise DatasheetError(f"{path}: iout has no fundamental")
    harmonics = {k: 10 * math.log10(max(spectrum[k * periods] / fundamental, 1e-20))
                 for k in range(2, HARMONICS + 1)}
    total = sum(spectrum[k * periods] for k in range(2, HARMONICS + 1))
    frequencies = np.arange(len(spectrum)) / (last - first)

    # Average each sign's peak over the whole periods of the window
    settled = (time >= first) & (time <= last)
    positive = peaks(time[settled], iout[settled] - offset, crossings, 1)
    negative = peaks(time[settled], iout[settled] - offset, crossings, -1)

    return {
        "path": path, "time": time, "iout": iout, "enable": enable, "disable": disable,
        "first": first, "last": last, "periods": periods, "crossings": crossings,
        "offset": offset, "frequency": periods / (last - first),
        "peak_positive": positive, "peak_negative": negative,
        "harmonics": harmonics, "thd": 10 * math.log10(max(total / fundamental, 1e-20)),
        "spectrum": 10 * np.log10(np.maximum(spectrum / fundamental, 1e-20)),
        "frequencies": frequencies,
    }


def peaks(time, signal, crossings, sign):
    values = []
    for start, stop in zip(crossings[:-1], crossings[1:]):
        inside = (time >= start) & (time < stop)
        if np.any(inside):
            values.append(float(np.max(sign * signal[inside])))
    if not values:
        raise DatasheetError("the settled window holds no whole period")
    return float(np.mean(values))


# Plots

def new_figure(rows=1):
    figure, axes = plt.subplots(rows, 1, figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI, sharex=True,
                                squeeze=False)
    return figure, [row[0] for row in axes]


def save(figure, folder, name, source):
    path = os.path.join(folder, name)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata={"Description": f"Generated by {SCRIPT} from {source}",
                                            "Software": SCRIPT})
    plt.close(figure)
    size = os.path.getsize(path)
    if size > MAX_PNG_BYTES:
        raise DatasheetError(f"{path}: {size // 1024} kB, over the {MAX_PNG_BYTES // 1000} kB a plot may take")
    progress(f"wrote {path}, {size // 1024} kB")
    return path


def plot_sine(sine, folder, source, title):
    time, iout = sine["time"], sine["iout"]
    stop = sine["crossings"][-1]
    start = sine["crossings"][max(len(sine["crossings"]) - 1 - SHOWN_PERIODS, 0)]
    inside = (time >= start) & (time <= stop)
    figure, (axis,) = new_figure()
    axis.plot(time[inside] * 1e6, iout[inside] * 1e9, color="tab:blue")
    axis.axhline(sine["offset"] * 1e9, color="grey", linewidth=0.8)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("iout (nA)")
    axis.set_title(f"{title}: {sine['frequency'] / 1e3:.3g} kHz, "
                   f"+{sine['peak_positive'] * 1e9:.3g} nA / -{sine['peak_negative'] * 1e9:.3g} nA")
    axis.grid(True, alpha=0.3)
    return save(figure, folder, "sine_tt.png", source)


def plot_spectrum(sine, folder, source, title):
    frequency = sine["frequency"]
    limit = (HARMONICS + 1) * frequency
    shown = sine["frequencies"] <= limit
    figure, (axis,) = new_figure()
    axis.vlines(sine["frequencies"][shown] / 1e3, FLOOR_DBC, sine["spectrum"][shown], color="tab:blue",
                linewidth=1.0)
    for k, level in sine["harmonics"].items():
        axis.plot(k * frequency / 1e3, level, "o", color="tab:red", markersize=4)
        if k <= 5:
            axis.annotate(f"H{k} {level:.1f}", (k * frequency / 1e3, level), textcoords="offset points",
                          xytext=(4, 6), fontsize=8)
    axis.set_ylim(FLOOR_DBC, 5)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("power (dBc)")
    axis.set_title(f"{title}: THD {sine['thd']:.1f} dBc over {sine['periods']} whole periods")
    axis.grid(True, alpha=0.3)
    return save(figure, folder, "spectrum_tt.png", source)


def plot_wake(sine, folder, source, title, wake_us, name="wake_tt.png", reference="en rising",
              what="wake-up"):
    time, iout = sine["time"], sine["iout"]
    enable = sine["enable"]
    stop = min(time[-1], enable + 2 * WAKE_LIMIT_US * 1e-6)
    if sine["disable"] is not None:
        stop = min(stop, sine["disable"])
    inside = (time >= enable - 20e-6) & (time <= stop)
    offset = sine["offset"] * 1e9
    figure, (axis,) = new_figure()
    axis.plot((time[inside] - enable) * 1e6, iout[inside] * 1e9, color="tab:blue", linewidth=0.8)
    for peak in (sine["peak_positive"] * 1e9, -sine["peak_negative"] * 1e9):
        axis.axhspan(offset + peak * (1 - SETTLE_BAND), offset + peak * (1 + SETTLE_BAND), color="tab:green",
                     alpha=0.25, linewidth=0)
    axis.axvline(WAKE_LIMIT_US, color="tab:red", linestyle="--", label=f"limit {WAKE_LIMIT_US:.0f} us")
    if wake_us is not None:
        axis.axvline(wake_us, color="tab:green", label=f"within 5% after {wake_us:.4g} us")

    # Clip the supply ramp's charging spike, so that the band stays readable,
    # and print its size instead
    scale = CLIP_PEAKS * max(sine["peak_positive"], sine["peak_negative"]) * 1e9
    shown = iout[inside] * 1e9
    axis.set_ylim(offset - scale, offset + scale)
    if shown.min() < offset - scale or shown.max() > offset + scale:
        axis.text(0.01, 0.02, f"off scale: {shown.min():.4g} nA to {shown.max():.4g} nA",
                  transform=axis.transAxes, fontsize=8)
    axis.set_xlabel(f"time from {reference} (us)")
    axis.set_ylabel("iout (nA)")
    axis.set_title(f"{title}: {what}, 5% band about the final peaks", fontsize=10)
    axis.legend(loc="lower right", fontsize=8)
    axis.grid(True, alpha=0.3)
    return save(figure, folder, name, source)


def read_sweep(path):
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no such file")
    with open(path, newline="", encoding="utf-8") as handle:
        # Blank the comment lines so that the reader's line numbers stay the file's
        reader = csv.reader("\n" if line.startswith("#") else line for line in handle)
        header = next((fields for fields in reader if fields), [])
        header = [field.strip() for field in header]
        missing = [column for column in SWEEP_COLUMNS if column not in header]
        if missing:
            raise DatasheetError(f"{path}: no column {', '.join(missing)} in header {header}")
        rows = []
        for fields in reader:
            if not fields:
                continue
            line = f"{path} line {reader.line_num}"
            if len(fields) != len(header):
                raise DatasheetError(f"{line}: {len(fields)} fields, {len(header)} expected")
            record = dict(zip(header, fields))
            row = {column: number(record[column], line) for column in SWEEP_COLUMNS}
            if abs(row["temp"] - SWEEP_TEMP) > 1e-6 and abs(row["vdd"] - SWEEP_VDD) > 1e-6:
                raise DatasheetError(f"{line}: {row['vdd']:g} V at {row['temp']:g} C is in neither sweep")
            rows.append(row)
    supply = sorted((row for row in rows if abs(row["temp"] - SWEEP_TEMP) < 1e-6), key=lambda row: row["vdd"])
    temperature = sorted((row for row in rows if abs(row["vdd"] - SWEEP_VDD) < 1e-6), key=lambda row: row["temp"])
    for name, sweep, column, (low, high) in (("supply", supply, "vdd", SUPPLY_RANGE),
                                             ("temperature", temperature, "temp", TEMP_RANGE)):
        if len(sweep) < MIN_SWEEP_POINTS:
            raise DatasheetError(f"{path}: {len(sweep)} points in the {name} sweep, "
                                 f"at least {MIN_SWEEP_POINTS} are needed")
        points = [row[column] for row in sweep]
        if len(set(points)) != len(points):
            raise DatasheetError(f"{path}: the {name} sweep repeats a point")
        if sweep[0][column] > low + 1e-9 or sweep[-1][column] < high - 1e-9:
            raise DatasheetError(f"{path}: the {name} sweep spans {sweep[0][column]:g} to "
                                 f"{sweep[-1][column]:g}, not {low:g} to {high:g}")
    return supply, temperature


def plot_sweep(sweep, column, label, folder, name, source, title):
    x = [row[column] for row in sweep]
    figure, axes = new_figure(3)
    for axis, (key, unit) in zip(axes, (("freq_khz", "frequency (kHz)"), ("amp_na", "peak (nA)"),
                                        ("thd_dbc", "THD (dBc)"))):
        axis.plot(x, [row[key] for row in sweep], "o-", markersize=3)
        axis.set_ylabel(unit, fontsize=8)
        axis.grid(True, alpha=0.3)
    axes[0].set_title(title)
    axes[-1].set_xlabel(label)
    return save(figure, folder, name, source)


# Characteristics table

# Each entry: label, corner source, sample source, unit. A source is
# ("row", NAME) for a row of values.csv, ("figure", BENCH, NAME, ROW) for a
# figure that a bench printed, judged by ROW where it has one, or None where
# the run has no such figure.
CHARACTERISTICS = [
    ("Output frequency", ("row", "freq"), ("figure", "sine", "freq_khz", "freq_spread"), "kHz"),
    ("Peak output current", ("row", "amp"), ("row", "amp_mismatch"), "nA"),
    ("THD of the output current", ("row", "thd"), ("row", "thd_mismatch"), "dBc"),
    ("H2 of the output current", ("figure", "sine", "h2_dbc", None), ("figure", "sine", "h2_dbc", None), "dBc"),
    ("H3 of the output current", ("figure", "sine", "h3_dbc", None), ("figure", "sine", "h3_dbc", None), "dBc"),
    ("Wake-up, en to within 5% of the final amplitude", ("row", "wake"),
     ("figure", "sine", "wake_us", None), "us"),
    ("Start-up, supply ramp with en high to within 5%", ("row", "startup"), None, "us"),
    ("Supply power, 10 nA reference counted at vdd", ("figure", "sine", "power_uw", "power"),
     ("figure", "sine", "power_uw", None), "uW"),
    ("Supply current with en low", ("row", "ioff"), None, "nA"),
    ("Output excursion in the 100 us after en rises, over the final peak",
     ("row", "on_excursion"), ("figure", "sine", "on_excursion", None), ""),
    ("Output excursion after en falls, on a 0.2 us grid, over the final peak",
     ("row", "off_excursion"), ("figure", "sine", "off_excursion", None), ""),
    ("Reference loop phase margin, 0 pF and 3 pF on iref", ("row", "bias_loop_pm"), None, "deg"),
    ("ready, rising phase edges from bias-ready to ready", ("row", "ready_edges"), None, ""),
    ("Model amplitude against the transistors", ("row", "model_amp"), None, "%"),
    ("Model frequency against the transistors", ("row", "model_freq_error"), None, "%"),
    ("Failed checks of the control logic's bench", ("row", "ctrl_bench"), None, ""),
    ("Unknown outputs after reset", ("row", "ctrl_reset"), None, ""),
    ("Setup slack of the routed logic, slow and fast", ("row", "ctrl_setup"), None, "ns"),
    ("Hold slack of the routed logic, slow and fast", ("row", "ctrl_hold"), None, "ns"),
    ("Routing, DRC and antenna violations of the logic", ("row", "ctrl_violations"), None, ""),
]

NOT_MEASURED = "not measured"


def fmt(value):
    if value is None:
        return NOT_MEASURED
    text = f"{value:.4g}"
    return text.replace("e-0", "e-").replace("e+0", "e")


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    text = ", ".join(parts) if parts else "none"
    if "statistic" in row:
        text = f"{row['statistic']} {text}"
    if row.get("corners") and netlist_of(row["figure"].split(".", 1)[0]) not in LOGIC_LABELS:
        text += " at " + ", ".join(row["corners"])
    return text


def status_of(run, name, measured):
    item = run.report.get(name)
    if item is None or not measured:
        return NOT_MEASURED
    return {"pass": "met", "fail": "missed"}.get(item.get("status"), item.get("status", NOT_MEASURED))


def corner_values(run, source):
    """Value at each corner of the configuration, with its bench and row."""
    kind = source[0]
    if kind == "row":
        row = run.row(source[1])
        bench = run.bench_of(row["figure"])
        found = {where: value for where, (value, _) in run.values.get(source[1], {}).items()
                 if where in run.corners}
        corners = row.get("corners") or list(run.corners)
        return {corner: found.get(corner) for corner in corners}, bench, source[1]
    _, bench, figure, judge = source
    return {corner: run.figure(bench, corner, figure) for corner in run.corners}, bench, judge


def sample_values(run, source, count):
    kind = source[0]
    if kind == "row":
        row = run.row(source[1])
        bench = run.bench_of(row["figure"])
        values = {}
        for where, (value, _) in run.values.get(source[1], {}).items():
            match = SAMPLE_WHERE.match(where)
            if match:
                values[int(match.group(2))] = value
        return [values.get(n) for n in range(1, count + 1)], bench, source[1]
    _, bench, figure, judge = source
    return [run.figure(bench, f"tt sample {n}", figure) for n in range(1, count + 1)], bench, judge


def sample_count(run):
    counts = {row["samples"] for row in run.config["spec"] if "samples" in row}
    if len(counts) != 1:
        raise DatasheetError(f"the configuration's rows ask for {sorted(counts)} samples, one count is needed")
    return counts.pop()


def corner_line(run, label, source, unit):
    values, bench, judge = corner_values(run, source)
    complete = all(value is not None for value in values.values())
    typical = values.get("tt")
    low = min(values.values()) if complete else None
    high = max(values.values()) if complete else None
    row = run.row(judge) if judge else {}
    measured = typical is not None or complete
    netlist = check_netlist(run, bench, "tt") if measured else netlist_of(bench)
    status = status_of(run, judge, measured) if judge else ("no limit" if measured else NOT_MEASURED)
    if judge and row.get("stretch"):
        status += " (stretch)"
    return {"label": label, "min": low, "typ": typical, "max": high, "unit": unit,
            "limit": limit_text(row) if judge else "none", "bench": bench, "netlist": netlist,
            "status": status, "row": judge, "measured": measured}


def sample_line(run, label, source, unit, count):
    values, bench, judge = sample_values(run, source, count)
    complete = all(value is not None for value in values)
    row = run.row(judge) if judge else {}
    netlist = check_netlist(run, bench, "tt sample 1") if complete else netlist_of(bench)
    status = status_of(run, judge, complete) if judge else ("no limit" if complete else NOT_MEASURED)
    return {"label": label, "min": min(values) if complete else None,
            "mean": statistics.fmean(values) if complete else None,
            "max": max(values) if complete else None,
            "sigma": statistics.stdev(values) if complete else None, "unit": unit,
            "limit": limit_text(row) if judge else "none", "bench": bench, "netlist": netlist,
            "status": status, "row": judge, "measured": complete}


def stretch_lines(run, rows):
    """Stretch rows on the same figure as a corner line, as extra status."""
    for line in rows:
        if not line["row"]:
            continue
        figure = run.row(line["row"])["figure"]
        for name, row in run.rows.items():
            if row.get("stretch") and row["figure"] == figure and name != line["row"] and "samples" not in row:
                stretch = status_of(run, name, line["measured"])
                line["stretch"] = name
                line["limit"] += f" (stretch {limit_text(row)})"
                line["status"] += f", stretch {stretch}"


def operating_lines(run):
    lines = []
    for label, key, unit in (("Supply voltage", "vdd", "V"), ("Temperature", "temp", "C")):
        values = [corner[key] for corner in run.corners.values()]
        lines.append({"label": label, "min": min(values), "typ": run.corners["tt"][key], "max": max(values),
                      "unit": unit})
    return lines


def characteristics(run, name):
    count = sample_count(run)
    corners = [corner_line(run, label, source, unit) for label, source, _, unit in CHARACTERISTICS]
    stretch_lines(run, corners)
    samples = [sample_line(run, label, source, unit, count)
               for label, _, source, unit in CHARACTERISTICS if source is not None]
    return {"name": name, "count": count, "corners": corners, "samples": samples,
            "operating": operating_lines(run)}


def cell(text):
    return str(text).replace("|", "\\|")


def render_table(table, run):
    corners = ", ".join(run.corners)
    out = [f"Every figure below comes from the sign-off run {table['name']}. "
           f"Min and max are taken over the corners {corners}, and typ is tt. "
           "In the From column, extracted core means transistors with rutsine_core extracted from its layout, "
           "the control logic as its routed netlist and the other blocks from their schematics, schematic means the block alone from its schematic, "
           "model means the Verilog-A model, and RTL and routed logic mean the control logic.", ""]
    out += ["| Condition | Min | Typ | Max | Unit |", "|---|---|---|---|---|"]
    for line in table["operating"]:
        out.append(f"| {line['label']} | {fmt(line['min'])} | {fmt(line['typ'])} | {fmt(line['max'])} "
                   f"| {line['unit']} |")
    out += ["", "| Parameter | Min | Typ | Max | Unit | Limit | From | Status |",
            "|---|---|---|---|---|---|---|---|"]
    for line in table["corners"]:
        out.append(f"| {cell(line['label'])} | {fmt(line['min'])} | {fmt(line['typ'])} | {fmt(line['max'])} "
                   f"| {line['unit']} | {cell(line['limit'])} | {line['bench']} bench, {line['netlist']} "
                   f"| {line['status']} |")
    out += ["", f"Over {table['count']} fixed-seed mismatch samples at tt:", "",
            "| Parameter | Min | Mean | Max | Sigma | Unit | Limit | From | Status |",
            "|---|---|---|---|---|---|---|---|---|"]
    for line in table["samples"]:
        out.append(f"| {cell(line['label'])} | {fmt(line['min'])} | {fmt(line['mean'])} | {fmt(line['max'])} "
                   f"| {fmt(line['sigma'])} | {line['unit']} | {cell(line['limit'])} "
                   f"| {line['bench']} bench, {line['netlist']} | {line['status']} |")
    return out


def report_text(run, name):
    if name is None:
        return "the run printed no such figure"
    return run.report.get(name, {}).get("text", "the run has no such row").replace("|", "\\|")


def render_misses(table, run):
    out = [f"In the sign-off run {table['name']}, these figures of the table are missed or not measured.", "",
           "| Parameter | Over | Status | Report of the run |", "|---|---|---|---|"]
    count = 0
    for part, lines in (("corners", table["corners"]), ("samples", table["samples"])):
        for line in lines:
            if line["status"] in ("met", "met, stretch met", "no limit"):
                continue
            reason = report_text(run, line["row"])
            if line.get("stretch") and line["status"].endswith("stretch missed") \
                    and line["status"].startswith("met"):
                reason = report_text(run, line["stretch"])
            count += 1
            out.append(f"| {cell(line['label'])} | {part} | {line['status']} | {reason} |")
    if count == 0:
        out = [f"In the sign-off run {table['name']}, every figure of the table with a limit is met."]
    return out


def replace_block(path, marker, lines):
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no such file")
    with open(path, encoding="utf-8") as handle:
        text = handle.read()
    begin, end = BEGIN.format(marker), END.format(marker)
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise DatasheetError(f"{path}: needs exactly one pair of {marker} markers, begin before end")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    text = head + begin + "\n\n" + "\n".join(lines) + "\n\n" + end + tail
    with open(path, "w", encoding="utf-8") as handle:
        handle.write(text)


# Commands

def command_figures(arguments):
    run = Run(arguments.run, arguments.config)
    os.makedirs(arguments.out, exist_ok=True)
    vdd = float(run.corners["tt"]["vdd"])
    path = os.path.join(run.spec, "sine", "tt", "sine.dat")
    check_netlist(run, "sine", "tt")
    progress(f"reading {path}")
    sine = analyse_sine(path, vdd)
    progress(f"en rises at {sine['enable'] * 1e6:.2f} us, {sine['periods']} whole periods from "
             f"{sine['first'] * 1e6:.1f} us, {sine['frequency'] / 1e3:.4g} kHz, THD {sine['thd']:.2f} dBc, "
             f"H2 {sine['harmonics'][2]:.2f} dBc, H3 {sine['harmonics'][3]:.2f} dBc")
    source = arguments.name
    title = "tt, sine bench, extracted core"
    plot_sine(sine, arguments.out, source, title)
    plot_spectrum(sine, arguments.out, source, title)
    wake = run.values.get("wake", {}).get("tt")
    plot_wake(sine, arguments.out, source, title, None if wake is None else wake[0])

    # Plot the supply ramp with en high, from the reference that the startup
    # bench's figures take
    path = os.path.join(run.spec, "startup", "tt", "startup_ramp.dat")
    check_netlist(run, "startup", "tt")
    progress(f"reading {path}")
    ramp = analyse_sine(path, vdd, RAMP_LEVEL, RAMP_FINAL_SHARE, RAMP_PERIODS)
    progress(f"vdd reaches {RAMP_LEVEL:.0%} at {ramp['enable'] * 1e6:.2f} us, {ramp['periods']} whole periods "
             f"from {ramp['first'] * 1e6:.1f} us")
    start = run.figure("startup", "tt", "start_ramp_us")
    plot_wake(ramp, arguments.out, source, "tt, startup bench, extracted core", start, "startup_tt.png",
              f"vdd reaching {RAMP_LEVEL:.0%}", "supply ramp")
    return 0


def command_model(arguments):
    progress(f"reading {arguments.sweep}")
    supply, temperature = read_sweep(arguments.sweep)
    progress(f"{len(supply)} supply points at {SWEEP_TEMP:g} C, {len(temperature)} temperature points at "
             f"{SWEEP_VDD:g} V")
    os.makedirs(arguments.out, exist_ok=True)
    plot_sweep(supply, "vdd", "supply (V)", arguments.out, "model_supply.png", arguments.name,
               f"Verilog-A model, tt, {SWEEP_TEMP:g} C")
    plot_sweep(temperature, "temp", "temperature (C)", arguments.out, "model_temperature.png",
               arguments.name, f"Verilog-A model, tt, {SWEEP_VDD:g} V")
    return 0


def command_table(arguments):
    run = Run(arguments.run, arguments.config)
    progress(f"reading {run.root}")
    table = characteristics(run, arguments.name)
    replace_block(arguments.doc, "characteristics", render_table(table, run))
    replace_block(arguments.doc, "misses", render_misses(table, run))
    missing = sum(1 for line in table["corners"] + table["samples"] if not line["measured"])
    progress(f"wrote the characteristics into {arguments.doc}, {missing} entries not measured")
    return 0


def parser():
    top = argparse.ArgumentParser(prog=SCRIPT)
    commands = top.add_subparsers(dest="command", required=True)

    figures = commands.add_parser("figures", help="plot the tt sine record of a sign-off run")
    figures.add_argument("--run", default="build/signoff")
    figures.add_argument("--config", default=CONFIG)
    figures.add_argument("--name", required=True, help="the run, as the plots name it")
    figures.add_argument("--out", required=True)
    figures.set_defaults(action=command_figures)

    model = commands.add_parser("model", help="plot the model sweep")
    model.add_argument("--sweep", default="build/model/sweep.csv")
    model.add_argument("--name", required=True, help="the run that made the sweep")
    model.add_argument("--out", required=True)
    model.set_defaults(action=command_model)

    table = commands.add_parser("table", help="write the characteristics into the datasheet")
    table.add_argument("--run", default="build/signoff")
    table.add_argument("--config", default=CONFIG)
    table.add_argument("--name", required=True, help="the run, as the table names it")
    table.add_argument("--doc", default="doc/datasheet.md")
    table.set_defaults(action=command_table)
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        return arguments.action(arguments)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
