#!/usr/bin/env python3
import math
import os
import re
import sys
from pathlib import Path

import show_table

BEGIN = "headroom table begin"
END = "headroom table end"
PARAMETERS = ("id", "vgs", "vds", "vdsat", "vth")
FET = re.compile(r"sky130_fd_pr__[np]fet_\w+")

# devices that are never meant to be in saturation
NOT_JUDGED = [
    ("decode", r"m[np]\d+", "static CMOS logic of the gain decoder and EN inverter"),
    ("divider", r"m\d+", "gain switch, in triode at the selected tap and off at the others"),
    ("bias", r"md\d+", "power-down pull-off, off while EN is high"),
    ("stage2", r"md", "power-down pull-off, off while EN is high"),
    ("output", r"md\d+", "power-down pull-off, off while EN is high"),
    ("bias", r"ms1", "start-up pull-up, a weak load on SX that XMS2 overrides once the bias runs"),
    ("bias", r"ms2", "start-up sense, holds SX low in triode once the bias runs"),
    ("bias", r"ms[345]", "start-up injector, off once the bias runs"),
    ("bias", r"mhd", "output-hold sense, holds HOLD low in triode once the bias runs"),
    ("stage2", r"mh", "output hold, off once the bias runs"),
    ("stage2", r"mc", "N2 clamp, off at rest"),
    ("stage2", r"mch", "N2 clamp's pull-off, off once the bias runs"),
]


class HeadroomError(Exception):
    pass


def read_table(log):
    """Operating points from the show table between the bench's markers, by instance path."""
    lines, first = show_table.between(log, BEGIN, END, HeadroomError)
    table = show_table.read(lines, first, r"m\.(\S+)\.m\w+:", HeadroomError, PARAMETERS)

    for path, values in table.items():
        missing = [name for name in PARAMETERS if name not in values]
        if missing:
            raise HeadroomError(f"{path} has no {', '.join(missing)}")
    if not table:
        raise HeadroomError("the operating-point table is empty")
    return table


def deck_lines(path, seen=None):
    """Lines of a deck and of its relative includes, continuations joined and comments dropped."""
    seen = seen if seen is not None else set()
    path = Path(path).resolve()
    if path in seen:
        return []
    seen.add(path)
    joined = []
    for raw in path.read_text().splitlines():
        line = re.split(r"\s[$;]", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line.strip())

    # the kit's own includes are absolute and hold no project devices
    result = []
    for line in joined:
        words = line.split()
        if words[0].lower() in (".include", ".inc") and len(words) > 1:
            target = words[1].strip("'\"")
            if not os.path.isabs(target):
                result.extend(deck_lines(path.parent / target, seen))
            continue
        result.append(line)
    return result


def deck_devices(deck):
    """Instance paths of every kit MOS below the deck's top level, in netlist order."""
    subcircuits = {}
    top = []
    body = top
    in_control = False
    for line in deck_lines(deck):
        words = re.sub(r"\s*=\s*", "=", line).lower().split()
        if words[0] == ".control":
            in_control = True
        elif words[0] == ".endc":
            in_control = False
        elif in_control:
            continue
        elif words[0] == ".subckt":
            body = subcircuits.setdefault(words[1], [])
        elif words[0] == ".ends":
            body = top
        elif words[0].startswith("x"):
            positional = [word for word in words if "=" not in word]
            body.append((words[0], positional[-1]))

    devices = []

    def expand(instances, prefix, depth):
        if depth > 20:
            raise HeadroomError("the deck's subcircuits nest more than 20 deep")
        for name, cell in instances:
            if cell in subcircuits:
                expand(subcircuits[cell], prefix + name + ".", depth + 1)
            elif FET.fullmatch(cell):
                devices.append(prefix + name)

    expand(top, "", 0)
    if not devices:
        raise HeadroomError(f"{deck} holds no MOS")
    return devices


def short_name(path):
    parts = path.split(".")
    if len(parts) < 2:
        raise HeadroomError(f"{path} lies in no block")
    return f"{parts[-2].removeprefix('x')}_{parts[-1].removeprefix('x')}"


def reason_not_judged(name):
    block, device = name.split("_", 1)
    for rule_block, pattern, reason in NOT_JUDGED:
        if block == rule_block and re.fullmatch(pattern, device):
            return reason
    return None


def margins(log, deck):
    """Margins in mV of the devices judged, and the reasons for those that are not."""
    table = read_table(log)
    expected = deck_devices(deck)
    missing = [path for path in expected if path not in table]
    if missing:
        raise HeadroomError(f"missing from the operating-point table: {', '.join(missing)}")
    unknown = sorted(set(table) - set(expected))
    if unknown:
        raise HeadroomError(f"not in the deck: {', '.join(unknown)}")

    judged, skipped = {}, {}
    for path in expected:
        name = short_name(path)
        if name in judged or name in skipped:
            raise HeadroomError(f"two devices are both named {name}")
        reason = reason_not_judged(name)
        if reason:
            skipped[name] = reason
        else:
            values = table[path]
            judged[name] = 1000 * (abs(values["vds"]) - abs(values["vdsat"]))
    if not judged:
        raise HeadroomError("no device is judged")
    return judged, skipped


def main(arguments):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    log = Path(arguments[0]) if arguments else folder / "run.log"
    deck = Path(arguments[1]) if len(arguments) > 1 else folder / "run.sp"
    try:
        judged, skipped = margins(log.read_text(errors="replace"), deck)
    except (OSError, HeadroomError) as error:
        print(f"headroom: {error}", file=sys.stderr)
        return 1

    for name, margin in judged.items():
        print(f"margin_{name}_mv = {margin:.2f}")
    worst = min(judged, key=judged.get)
    print(f"min_margin_mv = {judged[worst]:.2f}")
    print(f"worst device: {worst}")
    for name, reason in skipped.items():
        print(f"not judged: {name}, {reason}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
