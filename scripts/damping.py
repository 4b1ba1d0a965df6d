#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import wrdata

TRACE = "damping_n2.txt"
HEADER = ["time", "n2", "load"]

# the final level is the mean of n2 over the last fifth of the time after the step, and n2 must have come
# within the floor of it there, or the trace is taken as cut short
TAIL_FRACTION = 0.2

# floor for a half-cycle swing: 10 uV lies far above the solver's scatter on n2 (well under 1 uV before the
# step), and 1% of the first swing keeps out the last swings, which the slow settling of the level bends
FLOOR_V = 10e-6
FLOOR_FRACTION = 0.01


class DampingError(Exception):
    pass


def read_trace(path):
    time, n2, load = wrdata.read_columns(path, len(HEADER), DampingError, HEADER)
    return time, n2, load


def step_index(load):
    """First sample past the middle of the load step's edge."""
    change = load[-1] - load[0]
    if change == 0:
        raise DampingError("the load current never steps")
    for index, value in enumerate(load):
        if abs(value - load[0]) >= abs(change) / 2:
            return index
    raise DampingError("the load current never reaches half its step")


def mean(time, values, first):
    """Time-weighted mean from sample first to the end."""
    area = sum((time[index + 1] - time[index]) * (values[index] + values[index + 1]) / 2
               for index in range(first, len(time) - 1))
    return area / (time[-1] - time[first])


def refined_peak(time, deviation, index):
    """Vertex of the parabola through a peak sample and its neighbours, or the sample itself at an end."""
    if index == 0 or index == len(time) - 1:
        return time[index], deviation[index]
    (t0, t1, t2), (y0, y1, y2) = time[index - 1:index + 2], deviation[index - 1:index + 2]
    slope_left = (y1 - y0) / (t1 - t0)
    slope_right = (y2 - y1) / (t2 - t1)
    curvature = (slope_right - slope_left) / (t2 - t0)
    if curvature == 0:
        return t1, y1
    vertex = (t0 + t1) / 2 - slope_left / (2 * curvature)
    if not t0 <= vertex <= t2:
        return t1, y1
    return vertex, y0 + slope_left * (vertex - t0) + curvature * (vertex - t0) * (vertex - t1)


def extremes(time, values, start, hysteresis):
    """Alternating maxima and minima from sample start on, each as (time, value); a turn counts once the
    trace has moved back by more than the hysteresis, so the solver's scatter makes none."""
    found = []
    low = high = best = start
    direction = 0
    for index in range(start + 1, len(values)):
        value = values[index]
        if direction == 0:
            low = index if value < values[low] else low
            high = index if value > values[high] else high
            if values[high] - values[low] > hysteresis:
                direction = 1 if high > low else -1
                best = high if direction == 1 else low
        elif direction * (value - values[best]) >= 0:
            best = index
        elif abs(value - values[best]) > hysteresis:
            found.append(refined_peak(time, values, best))
            direction = -direction
            best = index
    return found


def ring(time, n2, load):
    """Final level, floor and the half-cycle swings of n2 after the step, each as (time, swing)."""
    step = step_index(load)
    tail = next(index for index, moment in enumerate(time)
                if moment >= time[-1] - TAIL_FRACTION * (time[-1] - time[step]))
    if tail >= len(time) - 2:
        raise DampingError("the trace ends at the load step")
    final = mean(time, n2, tail)

    turns = extremes(time, n2, step, FLOOR_V)
    if len(turns) < 2:
        raise DampingError(f"no ring: n2 turns {len(turns)} times after the step, and a swing needs two turns")

    # each swing from one extreme to the next; a slow settling of the level under the ring cancels in it
    swings = [(later[0], abs(later[1] - earlier[1])) for earlier, later in zip(turns, turns[1:])]
    floor = max(FLOOR_V, FLOOR_FRACTION * swings[0][1])
    left = max(abs(value - final) for value in n2[tail:])
    if left >= floor:
        raise DampingError(f"truncated: n2 has not settled by the end of the trace "
                           f"({left * 1e3:.3g} mV from its final level in the last "
                           f"{(time[-1] - time[tail]) * 1e9:.0f} ns, floor {floor * 1e3:.3g} mV)")
    end = next((index for index, swing in enumerate(swings) if swing[1] < floor), len(swings))
    return final, floor, swings[:end]


def measure(time, n2, load):
    """Least ratio per cycle of the ring's swings, the ring's frequency in Hz, and a line on what was read.
    A ring that falls under the floor within a cycle gives its first swing over the floor, a lower bound."""
    final, floor, swings = ring(time, n2, load)
    if not swings:
        raise DampingError(f"no ring: no swing of n2 clears the floor of {floor * 1e3:.3g} mV")
    ratios = [first[1] / later[1] for first, later in zip(swings, swings[2:])]
    if len(swings) < 3:
        ratios.append(swings[0][1] / floor)
    least = min(range(len(ratios)), key=ratios.__getitem__)
    if len(swings) > 1:
        frequency = (len(swings) - 1) / (2 * (swings[-1][0] - swings[0][0]))
    else:
        frequency = 0.0
    bound = " (a bound: the ring falls under the floor within a cycle)" if len(swings) < 3 else ""
    summary = (f"final level {final:.6f} V, floor {floor * 1e3:.3g} mV, {len(swings)} swings from "
               f"{swings[0][1] * 1e3:.3g} mV ending at {swings[0][0] * 1e6:.4f} us to {swings[-1][1] * 1e3:.3g} mV "
               f"ending at {swings[-1][0] * 1e6:.4f} us, least ratio from swing {least + 1}{bound}")
    return ratios[least], frequency, summary


def main(arguments):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = Path(arguments[0]) if arguments else folder / TRACE
    try:
        ratio, frequency, summary = measure(*read_trace(path))
    except (OSError, UnicodeDecodeError, DampingError) as error:
        print(f"damping: {error}", file=sys.stderr)
        return 1

    print(f"peak_ratio = {ratio:.4f}")
    print(f"ring_mhz = {frequency / 1e6:.3f}")
    print(f"ring: {summary}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
