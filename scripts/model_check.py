#!/usr/bin/env python3
import argparse
import json
import re
import subprocess
import sys
from pathlib import Path

from rst import list_tables

ROOT = Path(__file__).resolve().parent.parent
DATASHEET = ROOT / "doc" / "datasheet.rst"
LABEL = "Unity-gain frequency of the model"
TOLERANCE_PCT = 15
SIMULATORS = ("icarus", "verilator")


class CheckError(Exception):
    pass


def datasheet_typical(text):
    """The typical model unity-gain frequency in MHz from the datasheet's characteristics."""
    found = [(table[0], row) for table in list_tables(text) for row in table[1:] if row and row[0] == LABEL]
    if len(found) != 1:
        raise CheckError(f"the datasheet lists '{LABEL}' {len(found)} times, not once")
    header, row = found[0]
    try:
        typical, unit = row[header.index("Typ")], row[header.index("Unit")]
    except (ValueError, IndexError):
        raise CheckError("the model's row has no Typ or Unit column") from None
    if unit != "MHz" or not re.fullmatch(r"[0-9.]+", typical):
        raise CheckError(f"the model's typical unity-gain frequency reads '{typical} {unit}', not a figure in MHz")
    return float(typical)


def model_figures(out):
    done = subprocess.run(["signoff", "sim", "signoff/riba.toml", "model", "--corner", "tt", "-j", "1", "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True)
    summary = out / "spec" / "model" / "tt" / "summary.json"
    if not summary.exists():
        raise CheckError(f"the model bench wrote no summary (signoff sim exit {done.returncode}): "
                         f"{(done.stdout + done.stderr).strip().splitlines()[-1:]}")
    figures = json.loads(summary.read_text())
    return {simulator: figures[simulator]["ugf_hz"] / 1e6 for simulator in SIMULATORS}


def main():
    parser = argparse.ArgumentParser(description="model unity-gain frequency at tt against the datasheet's typical figure")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "model_check")
    args = parser.parse_args()
    if not DATASHEET.exists():
        raise CheckError("doc/datasheet.rst is missing")
    typical = datasheet_typical(DATASHEET.read_text())
    failed = False
    for simulator, model in model_figures(args.out).items():
        off = 100 * (model / typical - 1)
        print(f"{simulator}: model unity-gain frequency {model:.4g} MHz, datasheet typical {typical:.4g} MHz, {off:+.1f}%")
        failed |= abs(off) > TOLERANCE_PCT
    if failed:
        print(f"model unity-gain frequency more than {TOLERANCE_PCT}% from the datasheet")
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except (CheckError, OSError, KeyError, ValueError) as error:
        sys.exit(f"model check: {error}")
