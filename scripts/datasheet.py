#!/usr/bin/env python3
import argparse
import csv
import json
import math
import os
import re
import statistics
import sys
import textwrap
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from rst import list_table, list_tables
import wrdata

ROOT = Path(__file__).resolve().parent.parent
DOCUMENT = ROOT / "doc" / "datasheet.rst"
LIMITS = ROOT / "signoff" / "riba.limits.toml"
SIGNOFF = ROOT / "build" / "signoff"
CURVES = ROOT / "build" / "datasheet"
MODEL_SWEEP = ROOT / "doc" / "model_sweep.png"
SWEEP_HEADER = ["Corner", "Step", "Model (us)", "Transistors (us)", "Error (%)", "Within 10%"]
# the drawn blocks, each with its picture and what it holds
LAYOUTS = {
    "riba_core": "the core: the first stage with Cm1, the gma path and Cm2",
    "riba_stage2": "the second stage with the N2 clamp",
    "riba_output": "the output stage",
    "riba_bias": "the bias: the beta multiplier, start-up, hold and power-down",
    "riba_decode": "the gain decoder and the enable inverter",
    "riba_divider": "the divider: 30 interleaved units, the gain switches and the lead capacitor",
}
OFFSET_LONG = ROOT / "build" / "offset_sigma"

CONFIGURATIONS = {
    "riba": ROOT / "signoff" / "riba.toml",
    "riba_core": ROOT / "signoff" / "riba_core.toml",
    "datasheet": ROOT / "runs" / "datasheet.toml",
}
HEADER = ["row", "where", "value", "unit", "netlist"]
WHERE = re.compile(r"(?P<corner>\w+)(?P<conditions>(?: \w+=\S+)*)(?:, (?P<statistic>.+))?")
STATISTIC = re.compile(r"(?P<kind>sigma|3sigma|mean|sigma/mean) of (?P<samples>\d+) samples")
# the model check of the Cm1 fault finds the typical figure by this label
MODEL_UGF = "Unity-gain frequency of the model"
MODEL_KEYS = ("icarus_ugf_mhz", "verilator_ugf_mhz", "transistor_ugf_mhz", "error_pct")
SIMULATORS = ("icarus", "verilator")
MODEL_SHOWS = [
    "the dominant pole, the non-dominant pair and both zeros of the DACRNM relations at the load in question",
    "the first stage's fold pole",
    "the input pair's current against its overdrive, which sets the slew in each direction",
    "the divider's lead capacitor against the tap's source resistance at each gain code",
    "the systematic input offset",
    "the four gain codes and EN",
    "the release of OUT after EN or the supply ramp, with the bias's delay at the same corner",
    "OUT held within the supply",
]
MODEL_OMITS = [
    "the offset from mismatch",
    "supply rejection and noise",
    "the load mirror's pole and zero",
    "the second stage's saturation on a falling step and the recovery after it",
    "the output stage's current limits and the headroom near the rails",
]
SOURCE_EXPLAINED = ("Extracted means every block drawn and run with its extracted capacitance. Extracted core "
                    "means the core alone is drawn, as in the core's own configuration.")
GAINS = {"0": "1", "1": "1.25", "2": "1.5", "3": "2"}
STEP = 0.4
BAND = 0.01


class DatasheetError(Exception):
    pass


# values.csv

@dataclass
class Value:
    row: str
    corner: str
    conditions: dict
    statistic: str | None
    value: float
    unit: str
    netlist: str


def parse_where(text):
    match = WHERE.fullmatch(text)
    if not match:
        return None
    conditions = dict(word.split("=", 1) for word in match["conditions"].split())
    return match["corner"], conditions, match["statistic"]


def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    values = []
    with open(path, newline="") as file:
        reader = csv.reader(file)
        header = next(reader, None)
        if header != HEADER:
            raise DatasheetError(f"{path}, line 1: header {header}, not {','.join(HEADER)}")
        for record in reader:
            line = reader.line_num
            if len(record) != len(HEADER):
                raise DatasheetError(f"{path}, line {line}: {len(record)} fields, not {len(HEADER)}")
            row, where, text, unit, netlist = record
            parsed = parse_where(where)
            if not row or parsed is None:
                raise DatasheetError(f"{path}, line {line}: cannot read row {row!r} at {where!r}")
            if parsed[2] is not None and not STATISTIC.fullmatch(parsed[2]):
                raise DatasheetError(f"{path}, line {line}: cannot read the statistic {parsed[2]!r}")
            try:
                value = float(text)
            except ValueError:
                raise DatasheetError(f"{path}, line {line}: {row} has no number but {text!r}") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path}, line {line}: {row} is {text}")
            values.append(Value(row, *parsed, value, unit, netlist))
    if not values:
        raise DatasheetError(f"{path}: no values")
    return values


def drawn_cells(configuration):
    """Cells that a configuration runs from their layout."""
    with open(configuration, "rb") as file:
        config = tomllib.load(file)
    return [cell["name"] for cell in config.get("cell", []) if "layout" in cell and "parasitics" in cell]


def source_wording(netlist, drawn):
    # the netlist column reads schematic whenever any block is a schematic, configured when every block is drawn;
    # a block's own configuration, whose one cell is drawn, reads layout
    if netlist in ("extracted", "layout", "configured") or (netlist == "schematic" and drawn):
        return "extracted core" if list(drawn) == ["riba_core"] else "extracted"
    if netlist == "schematic":
        return "schematic"
    raise DatasheetError(f"netlist {netlist!r} is neither schematic nor extracted")


# table rows

@dataclass(frozen=True)
class Figure:
    parameter: str
    conditions: str
    run: str
    row: str
    unit: str
    where: dict = field(default_factory=dict)
    typical: str = "single"
    corners: tuple | None = None
    statistic: str | None = None
    scale: float = 1.0
    shown_unit: str | None = None
    places: int | None = None


@dataclass
class Line:
    figure: Figure
    minimum: float | None
    minimum_at: str
    typical: float | None
    maximum: float | None
    maximum_at: str
    source: str


GROUPS = [
    ("Accuracy", [
        Figure("Input offset voltage, sigma", "G = 1, IN 0.4 V, untrimmed, 30 mismatch samples",
               "riba", "offset_sigma", "mV", statistic="sigma"),
        *[Figure(f"Gain error, G = {gain}", "mean and mean ± 3 sigma of 30 samples, slope from IN 0.25 to 0.55 V",
                 "riba", f"gain_error_{name}", "%", typical="mean", statistic="3sigma", places=3)
          for gain, name in (("1", "g1"), ("1.25", "g1p25"), ("1.5", "g1p5"), ("2", "g2"))],
        Figure("Output error after a supply ramp", "IN 0.2, 0.4 and 0.6 V at every gain code, typ the worst",
               "riba", "function", "%", typical="highest"),
        Figure("Open-loop DC gain", "G = 1, IN 0.2, 0.4 and 0.6 V, 500 pF, typ the lowest", "riba", "dc_gain", "dB",
               where={"cload": "500p"}, typical="lowest"),
        Figure("Open-loop DC gain", "G = 1 and 2, IN 0.2 and 0.6 V, typ the lowest",
               "riba", "dc_gain_range", "dB", typical="lowest"),
    ]),
    ("Loop", [
        Figure("Unity-gain frequency", "G = 1, IN 0.2, 0.4 and 0.6 V, 500 pF, typ the lowest", "riba",
               "unity_gain_freq", "MHz", where={"cload": "500p"}, typical="lowest"),
        *[Figure("Phase margin", f"G = 1, IN 0.2, 0.4 and 0.6 V, {load[:-1]} pF, typ the lowest", "riba",
                 "phase_margin", "deg", where={"cload": load}, typical="lowest")
          for load in ("100p", "220p", "500p")],
        Figure("Phase margin, core configuration", "G = 1, 100, 220 and 500 pF, typ the lowest",
               "riba_core", "phase_margin_core", "deg", typical="lowest"),
        Figure("Phase margin", "G = 1.25, 1.5 and 2, 100 and 500 pF, typ the lowest",
               "riba", "phase_margin_codes", "deg", typical="lowest"),
        Figure("PSRR, input referred", "100 kHz, every gain code, typ the lowest", "riba", "psrr", "dB",
               typical="lowest"),
        Figure("Inner-loop phase margin", "G = 1, IN 0.4 V, 100, 220 and 500 pF, typ the lowest",
               "riba", "inner_margin_g1", "deg", typical="lowest"),
        Figure("Inner-loop phase margin", "G = 2, IN 0.6 V, 100, 220 and 500 pF, typ the lowest",
               "riba", "inner_margin_g2", "deg", typical="lowest"),
        Figure("Inner-loop phase margin", "G = 2, IN 0.6 V, 100 uA drawn from OUT, 100, 220 and 500 pF, "
               "typ the lowest", "riba", "inner_margin_drawn", "deg", typical="lowest"),
        Figure("Ring on N2, decay per cycle", "after a 100 uA sourcing step, G = 2, IN 0.6 V, 100 pF",
               "riba", "ring_damping", "per cycle", where={"cload": "100p"}),
    ]),
    ("Transient", [
        Figure("1% settling time, 400 mV output step", "G = 2, 500 pF, rising and falling, typ the slower",
               "riba", "settling", "us", typical="highest"),
        *[Figure("1% settling time, 400 mV output step", f"G = 2, {load[:-1]} pF, rising and falling, typ the slower",
                 "riba", "settling_light", "us", where={"cload": load}, typical="highest")
          for load in ("100p", "220p")],
        *[Figure("1% settling time, 400 mV output step", f"G = 1, IN 0.2 to 0.6 V, {load[:-1]} pF, rising and falling, "
                 "typ the slower", "riba", "settling_g1", "us", where={"cload": load}, typical="highest")
          for load in ("100p", "500p")],
        Figure("Ringing of a 40 mV input step, 5% band",
               "rising, IN 0.40 to 0.44 V, every gain code, 100, 220 and 500 pF, typ the longest",
               "riba", "ringing", "us", typical="highest"),
        Figure("OUT peak to peak 5 to 7 us after 15 pC is pushed into OUT", "G = 1, IN 0.2 and 0.4 V, 500 pF, "
               "typ the larger", "riba", "rest_charge", "mV", typical="highest"),
        Figure("OUT peak to peak 5 to 7 us after IN falls by 40 mV", "G = 1, to IN 0.2 and 0.4 V, 500 pF, "
               "typ the larger", "riba", "rest_step", "mV", typical="highest"),
        Figure("Recovery from a 100 uA load step to 1% of 0.8 V",
               "sourced and sunk, G = 2, 100, 220 and 500 pF, 0 if OUT stays in the band, typ the longest",
               "riba", "load_settling", "us", typical="highest"),
    ]),
    ("Supply, start-up and enable", [
        Figure("Supply current", "G = 2, OUT 0.8 V, 20 kOhm, tt only", "riba", "supply_current", "uA",
               corners=("tt",)),
        *[Figure("Start-up time to 1% of 0.8 V", f"after a {ramp} supply ramp, G = 2, IN 0.4 V, 500 pF",
                 "riba", "startup", "us", where={"tramp": tramp})
          for ramp, tramp in (("1 us", "1u"), ("1 ms", "1m"))],
        *[Figure("OUT peak after a supply ramp, above 0.8 V", f"{load}, 1 us and 1 ms ramps, typ the highest",
                 "riba", row, "%", typical="highest")
          for load, row in (("500 pF", "startup_peak"), ("100 pF", "startup_peak_light"))],
        Figure("Supply current, EN low", "supply steady", "riba", "enable_off_current", "uA", scale=1e3,
               shown_unit="nA"),
        Figure("OUT, EN low", "held by the divider", "riba", "enable_off_output", "mV", scale=1e3, shown_unit="uV"),
        Figure("Turn-on time from EN rising to 1% of 0.8 V", "G = 2, IN 0.4 V, 500 pF", "riba", "enable_on_time",
               "us"),
        *[Figure("OUT peak after EN rises, above 0.8 V", load, "riba", row, "%")
          for load, row in (("500 pF", "enable_peak"), ("100 pF", "enable_peak_light"))],
    ]),
    ("Noise", [
        Figure("Input noise density", "1 kHz, G = 1, 1 kOhm source included, tt only", "datasheet", "noise_1k",
               "nV/rtHz", corners=("tt",), shown_unit="nV/√Hz"),
        Figure("Input noise density", "100 kHz, G = 1, 1 kOhm source included, tt only", "datasheet",
               "noise_100k", "nV/rtHz", corners=("tt",), shown_unit="nV/√Hz"),
        Figure("Input noise, rms", "10 Hz to 1 MHz, G = 1, 1 kOhm source included, tt only", "datasheet",
               "noise_total", "uV", corners=("tt",)),
    ]),
]


def describe_where(conditions, skip):
    words = []
    for key, value in conditions.items():
        if key in skip:
            continue
        if key == "cload":
            words.append(f"{value.removesuffix('p')} pF")
        elif key == "gcode":
            words.append(f"G = {GAINS.get(value, value)}")
        elif key == "tramp":
            words.append(f"{value[:-1]} {'us' if value.endswith('u') else 'ms'} ramp")
        elif key == "vin":
            words.append(f"IN {value} V")
        elif key == "vdd":
            words.append(f"{value} V")
        else:
            words.append(f"{key}={value}")
    return words


def extreme_at(chosen, extreme, wanted, where):
    """The corner of an extreme, or the corners that share it, with the conditions if they share them too."""
    found = [value for value in chosen if value.value == extreme]
    corners = list(dict.fromkeys(value.corner for value in found))
    place = "every corner" if len(corners) == len(wanted) else join(corners)
    conditions = {tuple(describe_where(value.conditions, where)) for value in found}
    return ", ".join([place, *conditions.pop()]) if len(conditions) == 1 else place


def characterize(values, figure, corners, drawn):
    """Min and max over the corners with the corner of each, and typ from tt."""
    selected = [value for value in values if value.row == figure.row
                and all(value.conditions.get(key) == held for key, held in figure.where.items())]
    wanted = figure.corners or corners
    name = figure.row + "".join(f" {key}={held}" for key, held in figure.where.items())
    if not selected:
        raise DatasheetError(f"no figure for {name}")
    for value in selected:
        if value.corner not in corners:
            raise DatasheetError(f"{name}: corner {value.corner} is not one of {', '.join(corners)}")
        if value.unit != figure.unit:
            raise DatasheetError(f"{name}: unit {value.unit}, not {figure.unit}")
        statistic = STATISTIC.fullmatch(value.statistic) if value.statistic else None
        if (statistic["kind"] if statistic else None) != figure.statistic:
            raise DatasheetError(f"{name} at {value.corner}: statistic {value.statistic!r}, "
                                 f"not {figure.statistic or 'none'}")

    by_corner = {corner: [value for value in selected if value.corner == corner] for corner in wanted}
    missing = [corner for corner, found in by_corner.items() if not found]
    if missing:
        raise DatasheetError(f"no figure for {name} at {', '.join(missing)}")
    if figure.typical == "single":
        for corner, found in by_corner.items():
            if len(found) != 1:
                raise DatasheetError(f"{name} at {corner}: {len(found)} figures, not one")
    if figure.typical == "mean" and any(len(found) != 2 for found in by_corner.values()):
        raise DatasheetError(f"{name}: a corner lacks the pair of mean - 3 sigma and mean + 3 sigma")

    typical = None
    if "tt" in by_corner:
        numbers = [value.value for value in by_corner["tt"]]
        typical = {"single": numbers[0], "mean": statistics.fmean(numbers),
                   "highest": max(numbers), "lowest": min(numbers)}[figure.typical]

    minimum = maximum = None
    minimum_at = maximum_at = ""
    if len(wanted) > 1:
        chosen = [value for found in by_corner.values() for value in found]
        minimum = min(value.value for value in chosen)
        maximum = max(value.value for value in chosen)
        minimum_at = extreme_at(chosen, minimum, wanted, figure.where)
        maximum_at = extreme_at(chosen, maximum, wanted, figure.where)

    netlists = {value.netlist for value in selected}
    if len(netlists) != 1:
        raise DatasheetError(f"{name}: figures from more than one netlist ({', '.join(sorted(netlists))})")
    return Line(figure, minimum, minimum_at, typical, maximum, maximum_at, source_wording(netlists.pop(), drawn))


def number(value, places=None, digits=3):
    """Three significant digits, or a fixed number of places, without an exponent."""
    if value is None:
        return ""
    if places is None:
        if value == 0:
            return "0"
        places = max(digits - 1 - math.floor(math.log10(abs(value))), 0)
    text = f"{value:.{places}f}"
    return text.removeprefix("-") if float(text) == 0 else text


def table_row(line):
    figure = line.figure
    scaled = [None if value is None else value * figure.scale for value in (line.minimum, line.typical, line.maximum)]
    return [figure.parameter, figure.conditions, *[number(value, figure.places) for value in scaled],
            figure.shown_unit or figure.unit, line.minimum_at, line.maximum_at, line.source, figure.run]


# model figures

def read_model(folder, corners):
    """The model bench's summary of each corner, as its four figures in MHz and percent."""
    found = {}
    for corner in corners:
        path = Path(folder) / corner / "summary.json"
        if not path.is_file():
            raise DatasheetError(f"model figures missing: {path} is not there (the model bench writes it)")
        try:
            summary = json.loads(path.read_text())
            errors = [summary[simulator]["ugf_error_pct"] for simulator in SIMULATORS]
            figures = {"icarus_ugf_mhz": summary["icarus"]["ugf_hz"] / 1e6,
                       "verilator_ugf_mhz": summary["verilator"]["ugf_hz"] / 1e6,
                       "transistor_ugf_mhz": summary["transistor_ugf_hz"] / 1e6,
                       "error_pct": max(errors, key=abs)}
        except json.JSONDecodeError as error:
            raise DatasheetError(f"{path}: not JSON ({error})") from None
        except (KeyError, TypeError) as error:
            raise DatasheetError(f"{path}: no figure {error}") from None
        for key, value in figures.items():
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise DatasheetError(f"{path}: {key} is not a finite number")
        found[corner] = figures
    return {"corners": found}


def model_lines(summary, corners):
    """The model's unity-gain frequency, and its error against the transistors, over the corners."""
    missing = [corner for corner in corners if corner not in summary["corners"]]
    if missing:
        raise DatasheetError(f"model figures missing for {', '.join(missing)}")
    figures = [
        (Figure(MODEL_UGF, "G = 1, 500 pF, Icarus", "model", "model_ugf", "MHz"), "icarus_ugf_mhz"),
        (Figure("Model unity-gain frequency against the transistors", "error under Icarus and Verilator",
                "model", "model_ugf", "%"), "error_pct"),
    ]
    lines = []
    for figure, key in figures:
        values = {corner: summary["corners"][corner][key] for corner in corners}
        low = min(values, key=values.get)
        high = max(values, key=values.get)
        lines.append(Line(figure, values[low], low, values.get("tt"), values[high], high, "model"))
    return lines


def read_sweep(page):
    """The model sweep page's commit and its rows of model and transistor settling at the same points."""
    page = Path(page)
    if not page.is_file():
        raise DatasheetError(f"{page}: missing, make model-sweep writes it")
    text = page.read_text()
    commit = re.match(r"\.\. generated by scripts/model_sweep\.py on commit (\S+),", text)
    tables = [table for table in list_tables(text) if table and table[0] == SWEEP_HEADER]
    if not commit or len(tables) != 1 or len(tables[0]) < 3:
        raise DatasheetError(f"{page}: no commit line or no single table of model and transistor settling")
    rows = []
    for row in tables[0][1:]:
        try:
            within = {"yes": True, "no": False}[row[5]]
            rows.append((row[0], row[1], float(row[2]), float(row[3]), float(row[4]), within))
        except (ValueError, IndexError, KeyError):
            raise DatasheetError(f"{page}: the row {row} holds no model and transistor figures") from None
    return commit[1], rows


# curves and samples

def read_columns(path, count, header=None, least=20):
    return wrdata.read_columns(path, count, DatasheetError, header, least)


def read_offsets(folder, samples):
    logs = sorted(Path(folder).glob("tt_sample_*/run.log"))
    if len(logs) != samples:
        raise DatasheetError(f"{folder}: {len(logs)} offset runs at tt, not {samples}")
    offsets = []
    for log in logs:
        found = re.findall(r"(?m)^offset_mv\s*=\s*(\S+)\s*$", log.read_text(errors="replace"))
        if len(found) != 1:
            raise DatasheetError(f"{log}: {len(found)} values of offset_mv, not one")
        try:
            offsets.append(float(found[0]))
        except ValueError:
            raise DatasheetError(f"{log}: offset_mv is {found[0]!r}") from None
    return offsets


def read_curves(folder):
    spec = Path(folder) / "spec"
    curves = {}
    for load in ("100p", "500p"):
        frequency, real, imaginary = read_columns(spec / "loop" / f"tt_cload_{load}" / "outer_loop.txt", 3,
                                                  ["frequency", "loop_gain", "loop_gain"])
        curves["loop", load] = (frequency, [complex(*pair) for pair in zip(real, imaginary)])
    curves["step"] = read_columns(spec / "settle" / "tt" / "settle_step.txt", 2, least=1000)
    for gain in ("g1", "g2"):
        curves["psrr", gain] = read_columns(spec / "psrr_sweep" / "tt" / f"psrr_{gain}.txt", 2,
                                            ["frequency", "psrr_db"])
    curves["noise"] = read_columns(spec / "noise" / "tt" / "noise_density.txt", 2, ["frequency", "density"])
    return curves


# plots

def plotting():
    try:
        import matplotlib
    except ImportError:
        raise DatasheetError("matplotlib is not installed (python3 -m pip install matplotlib)") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    pyplot.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3})
    return pyplot


def save(pyplot, figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=100, metadata={"Software": None})
    pyplot.close(figure)


def plot_loop(pyplot, curves, margins, path):
    import numpy as np
    figure, (gain_axes, phase_axes) = pyplot.subplots(2, 1, figsize=(6, 4), sharex=True)
    for load in ("100p", "500p"):
        frequency, loop = curves["loop", load]
        loop = np.array(loop)
        label = f"{load[:-1]} pF, margin {margins[load]:.1f} deg"
        gain_axes.semilogx(frequency, 20 * np.log10(np.abs(loop)), label=label)
        phase_axes.semilogx(frequency, np.degrees(np.unwrap(np.angle(loop))), label=label)
    gain_axes.axhline(0, color="black", linewidth=0.6)
    phase_axes.axhline(-180, color="black", linewidth=0.6)
    gain_axes.set_ylabel("Loop gain (dB)")
    phase_axes.set_ylabel("Phase (deg)")
    phase_axes.set_xlabel("Frequency (Hz)")
    gain_axes.set_title("Loop gain at G = 1, tt")
    gain_axes.legend()
    save(pyplot, figure, path)


def interpolate(xs, ys, x):
    for index in range(1, len(xs)):
        if xs[index] >= x:
            share = (x - xs[index - 1]) / (xs[index] - xs[index - 1])
            return ys[index - 1] + share * (ys[index] - ys[index - 1])
    raise DatasheetError(f"the step ends before {x * 1e6:.2f} us")


def plot_step(pyplot, step, settling, path):
    time, out = step
    # windows of bench/settle.sp, each judged against its level at the window's end
    windows = [(0.2e-6, 3.69e-6), (3.7e-6, 7.19e-6)]
    figure, (full_axes, near_axes) = pyplot.subplots(2, 1, figsize=(6, 4), sharex=True,
                                                     gridspec_kw={"height_ratios": [3, 2]})
    full_axes.plot([moment * 1e6 for moment in time], out, linewidth=1)
    for start, end in windows:
        level = interpolate(time, out, end)
        full_axes.fill_between([start * 1e6, end * 1e6], level - BAND * STEP, level + BAND * STEP, color="tab:green",
                               alpha=0.3, linewidth=0)
        kept = [(moment * 1e6, 1e3 * (value - level)) for moment, value in zip(time, out) if start <= moment <= end]
        near_axes.plot([moment for moment, _ in kept], [error for _, error in kept], color="tab:blue", linewidth=1)
    near_axes.axhspan(-1e3 * BAND * STEP, 1e3 * BAND * STEP, color="tab:green", alpha=0.3, linewidth=0)
    near_axes.set_ylim(-10, 10)
    full_axes.set_ylabel("OUT (V)")
    near_axes.set_ylabel("From final (mV)")
    near_axes.set_xlabel("Time (us)")
    full_axes.set_title(f"400 mV step at G = 2, 500 pF, tt, 1% band shaded (settles in "
                        f"{' and '.join(f'{value:.2f}' for value in settling)} us)")
    save(pyplot, figure, path)


def plot_offset(pyplot, offsets, path):
    figure, axes = pyplot.subplots(figsize=(6, 4))
    axes.hist(offsets, bins=10, edgecolor="black", linewidth=0.5)
    axes.yaxis.get_major_locator().set_params(integer=True)
    axes.set_xlabel("Input offset (mV)")
    axes.set_ylabel("Samples")
    axes.set_title(f"Input offset at G = 1, IN 0.4 V, tt, {len(offsets)} samples, mean "
                   f"{statistics.fmean(offsets):.2f} mV, sigma {statistics.stdev(offsets):.2f} mV")
    save(pyplot, figure, path)


def plot_psrr(pyplot, curves, path):
    figure, axes = pyplot.subplots(figsize=(6, 4))
    for gain, label in (("g1", "G = 1"), ("g2", "G = 2")):
        frequency, psrr = curves["psrr", gain]
        axes.semilogx(frequency, psrr, label=label)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("PSRR, input referred (dB)")
    axes.set_title("Supply rejection, 500 pF, tt")
    axes.legend()
    save(pyplot, figure, path)


def plot_noise(pyplot, curves, marks, path):
    frequency, density = curves["noise"]
    figure, axes = pyplot.subplots(figsize=(6, 4))
    axes.loglog(frequency, [value * 1e9 for value in density])
    for at, value in marks:
        axes.plot([at], [value], "o", color="tab:red", markersize=4)
        axes.annotate(f"{value:.3g} nV/√Hz", (at, value), textcoords="offset points", xytext=(6, 6))
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Input noise density (nV/√Hz)")
    axes.set_title("Input-referred noise at G = 1, 500 pF, tt, 1 kOhm source included")
    axes.grid(True, which="both")
    save(pyplot, figure, path)


# document

def wrap(text):
    return textwrap.fill(text, 78, break_on_hyphens=False)


def heading(title, underline="-"):
    return [title, underline * len(title), ""]


def image(path, output, caption):
    relative = Path(os.path.relpath(path, output.parent)).as_posix()
    return [f".. figure:: {relative}", "", f"   {caption}", ""]


def write_document(output, lines, corners, names, model, model_sweep, sweep, offsets, low_supply, offset_long, areas):
    corner_rows = []
    for corner in corners:
        entry = corners[corner]
        passives = entry.get("res", "nominal")
        corner_rows.append([corner, entry["process"], f"{entry['vdd']:g} V", f"{entry['temp']:g} C",
                            passives if passives == entry.get("cap", "nominal") else f"{passives}, {entry['cap']}"])

    text = [
        f".. generated by scripts/datasheet.py from {names['riba']} (signoff/riba.toml and signoff/riba_core.toml), "
        f"{names['datasheet']} (runs/datasheet.toml) and the model figures of {names['model']}; "
        "do not edit by hand, rerun make datasheet",
        "",
        "RIBA datasheet",
        "==============",
        "",
        wrap("RIBA is a programmable-gain reference line driver for SKY130. It buffers a reference of 0.2 to "
             "0.6 V, fed through 1 kOhm, with a gain of 1, 1.25, 1.5 or 2 set by G1 and G0, onto a shared line "
             "of 100 to 500 pF in parallel with 20 kOhm. It runs from 1.62 to 1.98 V on 1.8 V devices, from -10 "
             "to 110 C junction. The amplifier has three stages with dual-active-capacitance reversed nested "
             "Miller compensation (DACRNM paper, Section II). The gain is set by a resistor string whose taps "
             "are switched into the feedback path."),
        "",
        wrap("With EN high, OUT follows G times IN. The second stage is held low from the start of a supply "
             "ramp, or from EN rising, until about a microsecond after the bias has risen, so that OUT comes "
             "up with the peak given under Supply, start-up and enable. With EN low, the bias is off and OUT "
             "is left on the divider, which pulls it to VSS."),
        "",
        wrap("RIBA contains no logic, since G1, G0 and EN are static pins decoded by transistors, and no logic "
             "testbench or digital flow applies to it."),
        "",
        *heading("Pins"),
        list_table(["Pin", "Direction", "Function"], [
            ["VDD", "supply", "1.62 to 1.98 V"],
            ["VSS", "supply", "ground"],
            ["IN", "input", "reference, 0.2 to 0.6 V"],
            ["G1, G0", "input", "gain code, static: 00 gives 1, 01 gives 1.25, 10 gives 1.5, 11 gives 2"],
            ["EN", "input", "static, high enables, low turns the bias off and leaves OUT on the divider"],
            ["OUT", "output", "the line, G times IN"],
        ]),
        "",
        *heading("Operating conditions"),
        list_table(["Parameter", "Min", "Max", "Unit", "Note"], [
            ["Supply VDD", "1.62", "1.98", "V", ""],
            ["Junction temperature", "-10", "110", "C", ""],
            ["Reference IN", "0.2", "0.6", "V", "source resistance 1 kOhm"],
            ["Output range OUT", "0.2", "1.2", "V", "G times IN, covered by the output error row"],
            ["Line capacitance", "100", "500", "pF", "in parallel with the line resistance"],
            ["Line resistance", "20", "20", "kOhm", "the load of every testbench"],
            ["G1, G0, EN", "0", "VDD", "V", "static, at VSS or VDD"],
        ]),
        "",
        wrap("The figures below are taken at five corners. At ss_cold and ff_hot the resistors and capacitors "
             "move with the transistors, slow with high and fast with low. The other two are the crossings of "
             "the ranges where they move against the transistors, because the unity-gain frequency follows "
             "gm1/Cm1 and the bias current goes as 1/R: ss with low resistors and capacitors at 110 C and "
             "1.62 V gives the highest unity-gain frequency and so the least phase margin, and ff with high "
             "resistors and capacitors at -10 C and 1.62 V gives the lowest unity-gain frequency."),
        "",
        list_table(["Corner", "Process", "VDD", "Temperature", "Resistors and capacitors"], corner_rows),
        "",
        *heading("Electrical characteristics"),
        wrap("Typ is the figure at tt. Min and max are the extremes over the five corners, each with the corner "
             "where it was taken, and over the conditions that a row names. Where a row takes several figures "
             "at tt, its conditions say which one is typ. A row marked tt only was taken at tt alone. "
             + SOURCE_EXPLAINED),
        "",
        list_table(["Run", "Configuration", "Name"], [
            ["riba", "signoff/riba.toml", names["riba"]],
            ["riba_core", "signoff/riba_core.toml", names["riba"]],
            ["offset", "make offset-sigma, 200 samples at ss_cold", names["offset"]],
            ["datasheet", "runs/datasheet.toml", names["datasheet"]],
            ["model", "the model testbench of signoff/riba.toml", names["model"]],
        ]),
        "",
    ]
    columns = ["Parameter", "Conditions", "Min", "Typ", "Max", "Unit", "Min at", "Max at", "Source", "Run"]
    for title, group in lines:
        text += heading(title, "~")
        text += [list_table(columns, [table_row(line) for line in group], widths=[18, 24, 6, 6, 6, 6, 10, 10, 8, 6]),
                 ""]
        if title == "Accuracy":
            sigma, count, corner = offset_long
            text += [wrap(f"A sigma taken from 30 samples scatters by about 13%. At {corner}, where the 30 samples "
                          f"of the riba run read highest, {count} samples of the offset testbench with the drawn "
                          f"blocks extracted give a sigma of {sigma:.3f} mV (offset run)."), ""]
        if title == "Loop":
            value, limit = low_supply
            text += [wrap(f"Outside the five corners, at ff with 110 C and 1.62 V, the phase margin at G = 1 and "
                          f"500 pF is {value:.1f} degrees, against the project's limit of {limit:g} degrees."), ""]

    text += heading("Typical curves")
    text += image(output.parent / "datasheet_loop.png", output,
                  "Loop gain and phase at G = 1 with 100 and 500 pF, tt, from the loop testbench.")
    text += image(output.parent / "datasheet_step.png", output,
                  "The 400 mV output step at G = 2 into 500 pF, tt, rising and falling, with the 1% band of "
                  "each step.")
    text += image(model_sweep, output,
                  "Settling time against load from the model's sweep over every gain code and load.")
    text += image(output.parent / "datasheet_offset.png", output,
                  f"Input offset of the {len(offsets)} mismatch samples at tt, from the riba run.")
    text += image(output.parent / "datasheet_psrr.png", output,
                  "Input-referred supply rejection against frequency at G = 1 and 2, tt.")
    text += image(output.parent / "datasheet_noise.png", output,
                  "Input-referred noise density at G = 1, tt. The 1 kOhm source resistor adds 4 nV/√Hz.")

    text += heading("Layout")
    text += [wrap("Every leaf is drawn and extracted with its capacitance, and the divider's own configuration "
                  "extracts the resistance of its links too. The joins of N1 and N2 between the leaves are "
                  "estimated from the floorplan until the top cell is drawn."), ""]
    text += [list_table(["Block", "Contents", "Area (um2)"],
                        [[cell, contents, f"{areas[cell]:,.0f}"] for cell, contents in LAYOUTS.items()]), ""]
    for cell, contents in LAYOUTS.items():
        text += image(ROOT / "layout" / f"{cell}.png", output, f"{cell}, {contents}.")

    text += heading("Model")
    shows, omits = MODEL_SHOWS, MODEL_OMITS
    text += [wrap("The real-number model's unity-gain frequency, run under Icarus and under Verilator, is set "
                  "beside the transistor figure at each corner. The error column is the model bench's own. "
                  f"The model shows {join(shows)}. It does not show {join(omits)}, for which the transistor "
                  "figures above stand."), ""]
    rows = []
    for corner in corners:
        figures = model["corners"][corner]
        rows.append([corner, *[number(figures[key]) for key in MODEL_KEYS[:3]], number(figures["error_pct"], 1)])
    text += [list_table(["Corner", "Icarus (MHz)", "Verilator (MHz)", "Transistors (MHz)", "Error (%)"], rows), ""]

    # the sweep page's own errors and verdicts, taken before its figures were rounded
    commit, points = sweep
    ratios = {step: [] for step in ("G = 2", "G = 1.25")}
    beyond = {step: 0 for step in ratios}
    for _, step, _, _, error, within in points:
        gain = step.split(",")[0]
        ratios[gain].append(error)
        beyond[gain] += not within
    two, one = ratios["G = 2"], ratios["G = 1.25"]
    text += [wrap(f"The model's settling sweep (make model-sweep on commit {commit}) covers every gain code and "
                  "loads of 100 to 500 pF at tt, ss_cold and ff_hot. Beside the transistor settle testbench, the "
                  f"model's settling time differs from the transistors' by {min(two):+.0f}% to {max(two):+.0f}% at "
                  f"G = 2 and by {min(one):+.0f}% to {max(one):+.0f}% at G = 1.25, where "
                  f"{beyond['G = 1.25']} of the {len(one)} points lie beyond 10%. At G = 1.25 the "
                  "model leaves out the second stage's recovery from N2's clamp on a falling step."),
             ""]
    text += [list_table(["Corner", "Step", "Model (us)", "Transistors (us)"],
                        [[corner, step, f"{model:.3f}", f"{transistors:.3f}"]
                         for corner, step, model, transistors, _, _ in points]), ""]
    output.write_text("\n".join(text))


def join(items):
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


# run

def read_limits(path):
    with open(path, "rb") as file:
        limits = tomllib.load(file)
    corners = {corner["name"]: corner for corner in limits.get("corner", [])}
    if "tt" not in corners:
        raise DatasheetError(f"{path}: no tt corner")
    samples = next((row.get("samples") for row in limits.get("spec", []) if row["name"] == "offset_sigma"), None)
    if not samples:
        raise DatasheetError(f"{path}: offset_sigma has no samples")
    return corners, samples


def read_offset_long(path):
    """Sigma, sample count and corner of the one offset_sigma figure of the long offset run."""
    found = [value for value in read_values(path) if value.row == "offset_sigma"]
    if len(found) != 1 or not found[0].statistic:
        raise DatasheetError(f"{path}: {len(found)} offset_sigma figures, not one with its statistic")
    statistic = STATISTIC.fullmatch(found[0].statistic)
    if statistic is None or statistic["kind"] != "sigma":
        raise DatasheetError(f"{path}: offset_sigma is {found[0].statistic}, not a sigma")
    return found[0].value, int(statistic["samples"]), found[0].corner


def build(arguments):
    corners, samples = read_limits(LIMITS)
    names = {"riba": arguments.run, "datasheet": arguments.curves_run, "model": arguments.model_run or arguments.run,
             "offset": arguments.offset_run}
    folders = {"riba": arguments.signoff / "riba", "riba_core": arguments.signoff / "riba_core",
               "datasheet": arguments.curves}
    values = {run: read_values(folder / "spec" / "values.csv") for run, folder in folders.items()}
    drawn = {run: drawn_cells(path) for run, path in CONFIGURATIONS.items()}
    for value in values["riba"]:
        if value.statistic and int(STATISTIC.fullmatch(value.statistic)["samples"]) != samples:
            raise DatasheetError(f"{value.row} at {value.corner}: {value.statistic}, not of {samples} samples")

    lines = []
    for title, figures in GROUPS:
        lines.append((title, [characterize(values[figure.run], figure, list(corners), drawn[figure.run])
                              for figure in figures]))

    model = read_model(arguments.model or folders["riba"] / "spec" / "model", list(corners))
    lines.append(("Model", model_lines(model, list(corners))))
    if not arguments.model_sweep.is_file():
        raise DatasheetError(f"{arguments.model_sweep}: missing, make model-sweep writes it")
    if drawn["riba"] != list(LAYOUTS):
        raise DatasheetError(f"{CONFIGURATIONS['riba']} draws {', '.join(drawn['riba'])}, and the layout section "
                             f"describes {', '.join(LAYOUTS)}")
    areas = {}
    for cell in LAYOUTS:
        picture = ROOT / "layout" / f"{cell}.png"
        if not picture.is_file():
            raise DatasheetError(f"{picture}: missing, make picture writes it")
        report = arguments.signoff / cell / "report.json"
        figures = json.loads(report.read_text()).get("figures", {})
        if f"{cell}.area_um2" not in figures:
            raise DatasheetError(f"{report}: no {cell}.area_um2")
        areas[cell] = figures[f"{cell}.area_um2"]
    offset_long = read_offset_long(arguments.offset_long / "spec" / "values.csv")

    offsets = read_offsets(folders["riba"] / "spec" / "offset", samples)
    sigma = [value.value for value in values["riba"] if value.row == "offset_sigma" and value.corner == "tt"]
    if len(sigma) != 1 or not math.isclose(statistics.stdev(offsets), sigma[0], rel_tol=1e-6):
        raise DatasheetError("the offset runs at tt do not give the sigma of offset_sigma in values.csv")

    low_supply = [value.value for value in values["riba"] if value.row == "phase_margin_low_supply"]
    if len(low_supply) != 1:
        raise DatasheetError(f"{len(low_supply)} figures for phase_margin_low_supply, not one")
    with open(CONFIGURATIONS["riba"], "rb") as file:
        limit = next(row["min"] for row in tomllib.load(file)["spec"] if row["name"] == "phase_margin_low_supply")

    curves = read_curves(arguments.curves)
    curve_values = values["datasheet"]
    margins = {}
    for load in ("100p", "500p"):
        found = [value.value for value in curve_values
                 if value.row == "loop_margin" and value.conditions.get("cload") == load]
        if len(found) != 1:
            raise DatasheetError(f"{len(found)} figures for loop_margin at {load}F in the datasheet run, not one")
        margins[load] = found[0]
    settling = [value.value for value in curve_values if value.row == "step_settling"]
    if len(settling) != 2:
        raise DatasheetError(f"{len(settling)} figures for step_settling in the datasheet run, not two")

    output = arguments.output
    pyplot = plotting()
    plot_loop(pyplot, curves, margins, output.parent / "datasheet_loop.png")
    plot_step(pyplot, curves["step"], settling, output.parent / "datasheet_step.png")
    plot_offset(pyplot, offsets, output.parent / "datasheet_offset.png")
    plot_psrr(pyplot, curves, output.parent / "datasheet_psrr.png")
    typical = {line.figure.row: line.typical for _, group in lines for line in group}
    marks = [(1e3, typical["noise_1k"]), (1e5, typical["noise_100k"])]
    plot_noise(pyplot, curves, marks, output.parent / "datasheet_noise.png")
    sweep = read_sweep(arguments.model_sweep.with_suffix(".rst"))
    write_document(output, lines, corners, names, model, arguments.model_sweep, sweep, offsets,
                   (low_supply[0], limit), offset_long, areas)
    return lines


def main():
    parser = argparse.ArgumentParser(description="Write RIBA's datasheet and its plots from the CI run, the "
                                                 "datasheet runs and the model figures.")
    parser.add_argument("--run", required=True, help='name of the CI run, for example "CI of 1a2b3c4"')
    parser.add_argument("--curves-run", required=True, help="name of the run of runs/datasheet.toml")
    parser.add_argument("--model-run", help="name of the run that wrote the model figures (default: --run)")
    parser.add_argument("--offset-run", required=True, help="name of the make offset-sigma run")
    parser.add_argument("--offset-long", type=Path, default=OFFSET_LONG, help="the output of make offset-sigma")
    parser.add_argument("--signoff", type=Path, default=SIGNOFF, help="the CI run's build/signoff")
    parser.add_argument("--curves", type=Path, default=CURVES, help="the output of runs/datasheet.toml")
    parser.add_argument("--model", type=Path, help="the model bench's runs, a folder a corner (default: the riba run's)")
    parser.add_argument("--model-sweep", type=Path, default=MODEL_SWEEP, help="the model sweep's plot")
    parser.add_argument("--output", type=Path, default=DOCUMENT, help="the datasheet, its plots beside it")
    arguments = parser.parse_args()

    try:
        lines = build(arguments)
    except (OSError, DatasheetError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    for _, group in lines:
        for line in group:
            row = table_row(line)
            print(f"{row[0]}, {row[1]}: min {row[2] or '-'}, typ {row[3] or '-'}, max {row[4] or '-'} {row[5]}")
    print(f"wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
