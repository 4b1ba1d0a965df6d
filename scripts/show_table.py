import math
import re

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def between(log, begin, end, error):
    """The lines of a log between its single pair of marker lines, and the number of the first."""
    lines = log.splitlines()
    if lines.count(begin) != 1 or lines.count(end) != 1 or lines.index(end) < lines.index(begin):
        raise error(f"the log holds no single table between '{begin}' and '{end}'")
    first = lines.index(begin) + 1
    return lines[first:lines.index(end)], first + 1


def read(lines, first, device, error, parameters=None):
    """Device tables of ngspice's altshow output, as {path: {parameter: value}}; anything else fails."""
    table = {}
    current = None
    for number, line in enumerate(lines, first):
        if not line.strip():
            continue
        name = re.fullmatch(device, line)
        value = re.fullmatch(rf"\s*(\w+)\s+({NUMBER})", line)
        if name:
            current = name.group(1).lower()
            if current in table:
                raise error(f"line {number}: {current} is listed twice")
            table[current] = {}
        elif re.fullmatch(r"\s*model\s+=\s+\S+", line) and current is not None:
            continue
        elif value and current is not None and (parameters is None or value.group(1) in parameters):
            figure = float(value.group(2))
            if not math.isfinite(figure):
                raise error(f"line {number}: {value.group(1)} of {current} is not a number")
            table[current][value.group(1)] = figure
        else:
            raise error(f"line {number} is not part of a show table: {line.strip()!r}")
    return table
