#!/usr/bin/env python3
import argparse
import json
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SIMULATORS = ("icarus", "verilator")

SHOWS = [
    "the dominant pole, the non-dominant pair and both zeros of the DACRNM relations at the load in question",
    "slew in each direction",
    "the systematic input offset",
    "the four gain codes and EN",
]
OMITS = [
    "the offset from mismatch",
    "supply rejection and noise",
    "the load mirror's pole and zero",
    "the bias start-up after a supply ramp or EN",
    "the output stage's current limits and the headroom near the rails",
]


def collect(folder, corners):
    """Each corner's model bench summary, in the form that the datasheet reads."""
    found = {}
    for corner in corners:
        path = folder / corner / "summary.json"
        if not path.is_file():
            raise ValueError(f"{path} is missing; the model bench of the sign-off run writes it")
        summary = json.loads(path.read_text())
        errors = [summary[simulator]["ugf_error_pct"] for simulator in SIMULATORS]
        found[corner] = {
            "icarus_ugf_mhz": summary["icarus"]["ugf_hz"] / 1e6,
            "verilator_ugf_mhz": summary["verilator"]["ugf_hz"] / 1e6,
            "transistor_ugf_mhz": summary["transistor_ugf_hz"] / 1e6,
            "error_pct": max(errors, key=abs),
        }
    return {"corners": found, "shows": SHOWS, "omits": OMITS}


def main():
    parser = argparse.ArgumentParser(description="the model bench's figures of every corner for the datasheet")
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "signoff" / "riba" / "spec" / "model")
    parser.add_argument("--limits", type=Path, default=ROOT / "signoff" / "riba.limits.toml")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "model" / "summary.json")
    args = parser.parse_args()
    with open(args.limits, "rb") as file:
        corners = [corner["name"] for corner in tomllib.load(file)["corner"]]
    summary = collect(args.runs, corners)
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(json.dumps(summary, indent=1) + "\n")


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, ValueError) as error:
        sys.exit(f"model summary: {error}")
