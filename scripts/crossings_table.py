#!/usr/bin/env python3
import argparse
import csv
import datetime
import subprocess
import textwrap
import sys
import tomllib
from pathlib import Path

from rst import list_table

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "runs" / "crossings.toml"

# title, row, conditions, digits; limits come from the rows of runs/crossings.toml
COLUMNS = [
    ("PM, G = 1, 100 pF", "phase_margin", {"gcode": "0", "cload": "100p"}, 1),
    ("PM, G = 1, 500 pF", "phase_margin", {"gcode": "0", "cload": "500p"}, 1),
    ("PM, G = 2, 100 pF", "phase_margin", {"gcode": "3", "cload": "100p"}, 1),
    ("PM, G = 2, 500 pF", "phase_margin", {"gcode": "3", "cload": "500p"}, 1),
    ("UGF, G = 1, 500 pF", "unity_gain_freq", {"gcode": "0", "cload": "500p"}, 2),
    ("DC gain", "dc_gain", {"gcode": "0", "cload": "500p"}, 1),
    ("Offset, no mismatch", "offset_nominal", {}, 2),
    ("Function error", "function", {}, 3),
    ("Start-up, 1 us ramp", "startup", {"tramp": "1u"}, 1),
    ("Start-up, 1 ms ramp", "startup", {"tramp": "1m"}, 1),
    ("Inner PM, G = 1, 100 pF", "inner_margin_g1", {"gcode": "0", "vin": "0.4", "cload": "100p"}, 1),
    ("Inner PM, G = 2, 100 pF", "inner_margin_g2", {"gcode": "3", "vin": "0.6", "cload": "100p"}, 1),
    ("Inner PM, G = 2, 100 pF, 100 uA", "inner_margin_drawn",
     {"gcode": "3", "vin": "0.6", "iload": "100u", "cload": "100p"}, 1),
    ("Ring peak ratio, G = 2, 100 pF", "ring_damping", {}, 2),
    ("Rest after 15 pC", "rest_charge", {}, 2),
    ("Rest after a 40 mV fall", "rest_step", {}, 2),
]

INTRODUCTION = """\
Crossings
=========

The crossings take every combination of the ranges that the specification
allows: process ss, tt and ff, resistors and capacitors both high or both low,
-10 and 110 C, and 1.62 and 1.98 V, which gives 24 cases. A name gives the
process, the passives, the temperature (m10 for -10 C) and the supply, so
``ff_rclow_110_1v62`` is ff with low resistors and capacitors at 110 C and
1.62 V. Four of them are corners of the sign-off configuration:
``ss_rchigh_m10_1v62`` is ss_cold, ``ff_rclow_110_1v98`` is ff_hot, and
``ss_rclow_110_1v62`` and ``ff_rchigh_m10_1v62``, the two ends of the loop's
window, keep their names there. Three more (``ss_rclow_110_1v98``,
``ss_rclow_m10_1v98`` and ``ff_rchigh_110_1v98``) are the corners of the
crossings configuration of CI, which holds the unity-gain frequency, phase
margin and function rows there.

The crossings run outside CI with ``make crossings`` (configuration
``runs/crossings.toml``) with every leaf extracted, without mismatch. Phase
margin, unity-gain frequency and DC gain come from the loop bench at G = 1
(code 0) and G = 2 (code 3), each the worst over IN 0.2, 0.4 and 0.6 V, the
offset from the offset bench at IN 0.4 V, the function error is the worst over
IN 0.2, 0.4 and 0.6 V at every gain code after a supply ramp, and the start-up
time is counted from the end of a 1 us or 1 ms supply ramp (0 when the output
is already within 1% of 0.8 V as the ramp ends).

The inner Miller loop is judged at 100 pF, its worst load. Its phase margin
comes from the inner bench at G = 1 with IN 0.4 V, and at G = 2 with IN 0.6 V
without and with 100 uA drawn from OUT. Its ring comes from the damping bench,
which steps 100 uA out of OUT at G = 2 with IN 0.6 V, and is given as the
least ratio per cycle of the swings of N2 between successive peaks.

The rest columns give the largest peak to peak of OUT over 2 us from 5 us
after 15 pC is pushed into OUT, or after IN falls by 40 mV, at G = 1 and 1.25
with 220 and 500 pF and IN at 0.2 and 0.4 V (rest bench).

A miss is either mended in the circuit, with the case then kept as a project
row in the sign-off configuration, or listed in the pending list with its
figure and the reason.
"""


def git(*arguments):
    done = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise SystemExit(f"crossings_table: git {' '.join(arguments)} failed: {done.stderr.strip()}")
    return done.stdout.strip()


def read_config():
    with open(CONFIG, "rb") as file:
        config = tomllib.load(file)
    corners = [corner["name"] for corner in config["corner"]]
    rows = {row["name"]: row for row in config.get("spec", [])}
    columns = []
    for title, name, conditions, digits in COLUMNS:
        if name not in rows:
            raise SystemExit(f"crossings_table: {CONFIG.name} has no row {name}")
        row = rows[name]
        bound = "min" if "min" in row else "max" if "max" in row else None
        if "min" in row and "max" in row:
            raise SystemExit(f"crossings_table: row {name} has two bounds, which the table cannot mark")
        columns.append((f"{title} ({row['unit']})", name, conditions, bound, row.get(bound), row["unit"], digits))
    return corners, columns


def read_values(path):
    """Values by (row, corner, conditions), every value printed under each."""
    values = {}
    with open(path, newline="") as file:
        for record in csv.DictReader(file):
            words = record["where"].split()
            if not words:
                raise SystemExit(f"crossings_table: a value of {record['row']} has no corner")
            conditions = {}
            for word in words[1:]:
                name, separator, value = word.partition("=")
                if not separator:
                    raise SystemExit(f"crossings_table: cannot read the condition {word!r}")
                conditions[name] = value
            key = (record["row"], words[0], tuple(sorted(conditions.items())))
            values.setdefault(key, []).append(float(record["value"]))
    return values


def pick(values, row, corner, conditions, bound):
    """The worst value printed under a row at one corner and condition, or None."""
    found = []
    for (name, where, held), figures in values.items():
        held = dict(held)
        if name == row and where == corner and all(held.get(key) == value for key, value in conditions.items()):
            found.extend(figures)
    if not found:
        return None
    if bound == "min":
        return min(found)
    if bound == "max":
        return max(found)
    return max(found, key=abs)


def misses(value, bound, limit):
    return (bound == "min" and value < limit) or (bound == "max" and value > limit)


def cell(value, bound, limit, digits):
    if value is None:
        return "**no value**"
    text = f"{value:.{digits}f}"
    return f"**{text}**" if misses(value, bound, limit) else text


def main():
    parser = argparse.ArgumentParser(description="Write the crossings table from a crossings run.")
    parser.add_argument("values", type=Path, help="spec/values.csv of the crossings run")
    parser.add_argument("output", type=Path, help="the reStructuredText file to write")
    parser.add_argument("--commit", help="commit of the run (default: HEAD)")
    parser.add_argument("--date", help="date of the run (default: the date values.csv was written)")
    arguments = parser.parse_args()

    all_corners, columns = read_config()
    values = read_values(arguments.values)
    commit = arguments.commit or git("rev-parse", "--short", "HEAD")
    if not arguments.commit and git("status", "--porcelain", "--", "circuits", "bench", "runs"):
        commit += " with local changes"
    date = arguments.date or datetime.date.fromtimestamp(arguments.values.stat().st_mtime).isoformat()

    run_corners = {corner for (_, corner, _) in values}
    corners = [corner for corner in all_corners if corner in run_corners]
    strays = run_corners - set(corners)
    if strays:
        raise SystemExit(f"crossings_table: corners not in {CONFIG.name}: {', '.join(sorted(strays))}")
    if not corners:
        raise SystemExit("crossings_table: the run holds no crossing")

    # one row a crossing
    rows, empty, worst = [], [], {}
    for corner in corners:
        row = [f"``{corner}``"]
        for title, name, conditions, bound, limit, _, digits in columns:
            value = pick(values, name, corner, conditions, bound)
            row.append(cell(value, bound, limit, digits))
            if value is None:
                empty.append(f"{title} at {corner}")
                continue
            if bound:
                known = worst.get(title)
                if known is None or (value < known[0] if bound == "min" else value > known[0]):
                    worst[title] = (value, corner)
        rows.append(row)

    summary = []
    for title, _, _, bound, limit, unit, digits in columns:
        if bound and title in worst:
            value, corner = worst[title]
            status = "missed" if misses(value, bound, limit) else "met"
            summary.append([title.rsplit(" (", 1)[0], f"{limit} {unit} {bound}", f"{value:.{digits}f} {unit}",
                            f"``{corner}``", status])

    coverage = "" if len(corners) == len(all_corners) else (
        f" The run covered {len(corners)} of the {len(all_corners)} crossings.")
    results = textwrap.fill(f"The figures are from the run on commit {commit}, {date}.{coverage} "
                            "A figure in bold misses its limit.", 78)
    text = "\n".join([
        f".. generated by scripts/crossings_table.py from {arguments.values.as_posix()}; rerun it rather than edit",
        "",
        INTRODUCTION,
        "Results",
        "-------",
        "",
        results,
        "",
        list_table(["Crossing", *[column[0] for column in columns]], rows),
        "",
        "The worst case of each figure that has a limit:",
        "",
        list_table(["Figure", "Limit", "Worst", "Crossing", "Status"], summary),
        "",
    ])
    arguments.output.write_text(text)

    for title, limit, value, corner, status in summary:
        print(f"{title}: worst {value} at {corner.strip('`')}, {status} ({limit})")
    if empty:
        print("crossings_table: no value for " + "; ".join(empty), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
