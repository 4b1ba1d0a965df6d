#!/usr/bin/env python3
import argparse
import datetime
import re
import subprocess
import sys
import textwrap
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import headroom  # noqa: E402
import show_table  # noqa: E402
from rst import list_table  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "runs" / "crossings.toml"
OUT = ROOT / "build" / "operating_points"
DOCUMENT = ROOT / "doc" / "operating_points.rst"
LOCKED = {"ss_rchigh_m10_1v62": "ss_cold", "ff_rclow_110_1v98": "ff_hot"}
GAINS = {"0": "1", "1": "1.25", "2": "1.5", "3": "2"}

INTRODUCTION = """\
Operating points
================

Every device that works in saturation must keep its drain-source voltage at
least {limit} mV above its saturation voltage (RIBA architecture, section
Budgets). The margin is ``|VDS| - |VDsat|`` as ngspice reports them for the
kit's BSIM4 models. It is read from the operating point of the whole circuit on
the schematic (``bench/headroom.sp``, EN high, 20 kOhm load) at every crossing of
``runs/crossings.toml``, which include ss_cold (``ss_rchigh_m10_1v62``),
ff_hot (``ff_rclow_110_1v98``) and the locked corners ``ss_rclow_110_1v62``
and ``ff_rchigh_m10_1v62``, with IN at 0.2 and 0.6 V at G = 1 and G = 2.
The four cases put OUT at 0.2, 0.6, 0.4 and 1.2 V. ``make operating-points``
runs them and writes this page.

Note that in weak inversion the drain current flattens only at about four
thermal voltages (about 100 mV at 27 C), which is more than the model's VDsat
there, so a weak-inversion device close to the limit loses more output
resistance than its margin suggests.
"""


def read_config():
    with open(CONFIG, "rb") as file:
        config = tomllib.load(file)
    rows = [row for row in config.get("spec", []) if row["figure"] == "headroom.min_margin_mv"]
    if len(rows) != 1 or "min" not in rows[0]:
        raise SystemExit(f"operating_points: {CONFIG.name} needs exactly one headroom row with a min")
    at = rows[0].get("at", {})
    inputs = [str(value) for value in at.get("vin", [])]
    codes = [str(value) for value in at.get("gcode", [])]
    if not inputs or not codes:
        raise SystemExit("operating_points: the headroom row sets no vin and gcode")
    corners = [corner["name"] for corner in config["corner"]]
    return corners, rows[0]["min"], [(vin, gcode) for gcode in codes for vin in inputs]


def case_name(vin, gcode):
    return f"IN {vin} V, G = {GAINS.get(gcode, gcode)}"


def read_run(folder):
    log = (folder / "run.log").read_text(errors="replace")
    judged, skipped = headroom.margins(log, folder / "run.sp")
    output = re.findall(rf"(?m)^out_v\s*=\s*({show_table.NUMBER})\s*$", log)
    if len(output) != 1:
        raise headroom.HeadroomError(f"{folder}: no single out_v in run.log")
    return judged, skipped, float(output[0])


def main():
    parser = argparse.ArgumentParser(description="Headroom of every device at every crossing.")
    parser.add_argument("-j", dest="jobs", default="2", help="cores for signoff sim")
    parser.add_argument("--corner", help="these corners, with commas between them, in place of every crossing")
    parser.add_argument("--reuse", action="store_true", help="read the runs already in build/operating_points")
    parser.add_argument("--commit", help="commit of the run (default: HEAD)")
    parser.add_argument("--date", help="date of the run (default: today)")
    arguments = parser.parse_args()

    all_corners, limit, cases = read_config()
    corners = arguments.corner.split(",") if arguments.corner else all_corners
    unknown = [corner for corner in corners if corner not in all_corners]
    if unknown:
        raise SystemExit(f"operating_points: not in {CONFIG.name}: {', '.join(unknown)}")

    if not arguments.reuse:
        # the schematic keeps the device names that the table lists; the extracted core renumbers them
        command = ["signoff", "sim", str(CONFIG.relative_to(ROOT)), "headroom", "-j", arguments.jobs,
                   "--schematic", "--out", str(OUT.relative_to(ROOT))]
        if arguments.corner:
            command += ["--corner", arguments.corner]
        # signoff sim exits 1 when a row misses, and the runs are read below either way
        if subprocess.run(command, cwd=ROOT).returncode not in (0, 1):
            raise SystemExit("operating_points: signoff sim failed")

    # signoff sim names each run's folder after its corner and its conditions in name order
    worst, under, skipped_all, failures = {}, {}, {}, []
    runs = 0
    for corner in corners:
        for vin, gcode in cases:
            folder = OUT / "spec" / "headroom" / f"{corner}_gcode_{gcode}_vin_{vin}"
            try:
                judged, skipped, output = read_run(folder)
            except (OSError, headroom.HeadroomError) as error:
                failures.append(f"{corner}, {case_name(vin, gcode)}: {error}")
                continue
            runs += 1
            skipped_all.update(skipped)
            for device, margin in judged.items():
                where = (corner, f"{case_name(vin, gcode)} (OUT {output:.2f} V)")
                if device not in worst or margin < worst[device][0]:
                    worst[device] = (margin, *where)
                if margin < limit:
                    under.setdefault(device, []).append((margin, *where))
    if failures:
        print("operating_points: runs that gave no table:", *failures, sep="\n  ", file=sys.stderr)
        return 1

    commit = arguments.commit or subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                                                capture_output=True, text=True, check=True).stdout.strip()
    date = arguments.date or datetime.date.today().isoformat()
    coverage = f"all {len(all_corners)} crossings" if len(corners) == len(all_corners) else (
        f"{len(corners)} of the {len(all_corners)} crossings ({', '.join(corners)})")

    judged_rows = []
    for device, (margin, corner, case) in sorted(worst.items(), key=lambda item: item[1][0]):
        mark = f"**{margin:.0f}**" if margin < limit else f"{margin:.0f}"
        count = len(under.get(device, []))
        label = f"``{corner}``" + (f" ({LOCKED[corner]})" if corner in LOCKED else "")
        judged_rows.append([device, mark, label, case, f"{count} of {runs}"])
    skipped_rows = [[device, reason] for device, reason in skipped_all.items()]

    summary = textwrap.fill(
        f"The figures are from the run on commit {commit}, {date}, over {coverage} and the four cases, "
        f"{runs} operating points in all. Devices are named by block and instance (``core_m7a`` is XM7A of "
        f"riba_core) and sorted by their worst margin. A margin in bold is under {limit} mV.", 78)
    text = "\n".join([
        ".. generated by scripts/operating_points.py; rerun it rather than edit",
        "",
        INTRODUCTION.format(limit=limit),
        "Margins",
        "-------",
        "",
        summary,
        "",
        list_table(["Device", "Worst margin (mV)", "Crossing", "Case", f"Runs under {limit} mV"], judged_rows),
        "",
        "Devices not judged",
        "------------------",
        "",
        "These devices are not meant to be in saturation while the driver is enabled.",
        "",
        list_table(["Device", "Reason"], skipped_rows),
        "",
    ])
    DOCUMENT.write_text(text)

    for device, cases_under in sorted(under.items(), key=lambda item: worst[item[0]][0]):
        margin, corner, case = worst[device]
        print(f"{device}: {len(cases_under)} of {runs} runs under {limit} mV, worst {margin:.1f} mV at {corner}, {case}")
    if not under:
        print(f"every judged device keeps {limit} mV in all {runs} runs")
    return 0


if __name__ == "__main__":
    sys.exit(main())
