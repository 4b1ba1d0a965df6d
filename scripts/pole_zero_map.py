#!/usr/bin/env python3
import argparse
import datetime
import math
import re
import subprocess
import sys
import textwrap
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from rst import list_table
import show_table
import wrdata

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "runs" / "pole_zero.toml"
OUT = ROOT / "build" / "pole_zero"
DOCUMENT = ROOT / "doc" / "pole_zero_map.rst"
BENCHES = ("pole_zero_op", "loop", "inner")
LOOP_BENCHES = {"outer": "loop", "inner": "inner"}
LOADS = ("100p", "500p")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

BAND = (1e3, 1e9)
LISTED_BELOW = 500e6
MAX_ORDER = 16
ITERATIONS = 40
TOLERANCE = 1e-4
FAILURE = 1e-2

# devices by their place in bench/pole_zero_op.sp
CORE = "xamp.xcore."
DEVICES = {
    "m1": "xamp.xcore.xm1", "m2": "xamp.xcore.xm2", "m6": "xamp.xcore.xm6", "m8b": "xamp.xcore.xm8b",
    "m9": "xamp.xstage2.xm9", "m10": "xamp.xstage2.xm10", "md_stage2": "xamp.xstage2.xmd",
    "m11": "xamp.xoutput.xm11", "m12": "xamp.xoutput.xm12", "m13": "xamp.xoutput.xm13",
    "m14": "xamp.xoutput.xm14", "m15": "xamp.xcore.xm15", "md2_output": "xamp.xoutput.xmd2",
}
N1_GATES = ("m9", "m14", "m15")
N1_DRAINS = ("m6", "m8b", "md2_output")


class MapError(Exception):
    pass


# loop gain files

def read_loop(path):
    """Frequency and complex loop gain from a wrdata file with vector names."""
    if not Path(path).is_file():
        raise OSError(f"{path}: missing")
    frequency, curves = wrdata.read_complex(path, ["loop_gain"], MapError)
    frequency = np.array(frequency)
    if frequency[0] <= 0:
        raise MapError(f"{path}: frequencies do not rise from above zero")
    return frequency, np.array(curves["loop_gain"])


# vector fitting

@dataclass
class Fit:
    order: int
    error: float
    poles: np.ndarray
    residues: np.ndarray
    constant: float
    scale: float
    next_order: "Fit | None"

    def __call__(self, frequency):
        s = 2j * np.pi * np.asarray(frequency) / self.scale
        return (self.residues[None, :] / (s[:, None] - self.poles[None, :])).sum(axis=1) + self.constant

    def roots(self, offset=0.0):
        """Roots of the fit plus offset, in rad/s, from its numerator over the common denominator."""
        numerator = (self.constant + offset) * np.poly(self.poles)
        for index, residue in enumerate(self.residues):
            numerator = numerator + np.concatenate([[0], residue * np.poly(np.delete(self.poles, index))])
        numerator = numerator.real
        # leading terms left by rounding would put false roots far above the band and spoil the eigenvalues
        top = 10 * 2 * np.pi * BAND[1] / self.scale
        size = np.abs(numerator) * top ** np.arange(len(numerator) - 1, -1, -1)
        first = int(np.argmax(size > 1e-9 * size.max()))
        return pair_up(np.roots(numerator[first:])) * self.scale

    def zeros(self):
        return self.roots()

    def closed_loop_poles(self):
        return self.roots(1.0)

    def pole_list(self):
        return self.poles * self.scale


def pair_up(roots):
    """Conjugate pairs made exact and real roots made real, in the order of the input."""
    roots = np.asarray(roots, dtype=complex)
    size = max(np.max(np.abs(roots)), 1.0) if len(roots) else 1.0
    done = np.zeros(len(roots), bool)
    result = []
    for index, root in enumerate(roots):
        if done[index]:
            continue
        done[index] = True
        if abs(root.imag) <= 1e-9 * max(abs(root), 1e-30 * size):
            result.append(complex(root.real, 0.0))
            continue
        others = [other for other in range(len(roots)) if not done[other]]
        if not others:
            result.append(complex(root.real, 0.0))
            continue
        partner = min(others, key=lambda other: abs(roots[other] - np.conj(root)))
        if abs(roots[partner] - np.conj(root)) > 1e-3 * abs(root):
            result.append(complex(root.real, 0.0))
            continue
        done[partner] = True
        middle = (root + np.conj(roots[partner])) / 2
        result += [complex(middle.real, abs(middle.imag)), complex(middle.real, -abs(middle.imag))]
    return np.array(result, dtype=complex)


def starting_poles(order, low, high):
    poles = []
    if order % 2:
        poles.append(complex(-math.sqrt(low * high), 0.0))
    for imaginary in np.geomspace(low, high, order // 2) if order // 2 else []:
        poles += [complex(-imaginary / 100, imaginary), complex(-imaginary / 100, -imaginary)]
    return np.array(poles, dtype=complex)


def basis(s, poles):
    """Real-coefficient partial fractions: one column a real pole, two a conjugate pair."""
    columns = []
    for pole in poles:
        if pole.imag == 0:
            columns.append(1 / (s - pole.real))
        elif pole.imag > 0:
            columns.append(1 / (s - pole) + 1 / (s - np.conj(pole)))
            columns.append(1j / (s - pole) - 1j / (s - np.conj(pole)))
    return np.array(columns).T


def residues(coefficients, poles):
    result = []
    index = 0
    for pole in poles:
        if pole.imag == 0:
            result.append(complex(coefficients[index]))
            index += 1
        elif pole.imag > 0:
            result.append(complex(coefficients[index], coefficients[index + 1]))
            index += 2
        else:
            result.append(np.conj(result[-1]))
    return np.array(result)


def least_squares(matrix, right):
    rows = np.vstack([matrix.real, matrix.imag])
    target = np.concatenate([right.real, right.imag])
    norms = np.linalg.norm(rows, axis=0)
    norms[norms == 0] = 1
    solution, *_ = np.linalg.lstsq(rows / norms, target, rcond=None)
    return solution / norms


def vector_fit(frequency, data, order, iterations=ITERATIONS):
    """Relaxed vector fit of one order, weighted by 1/|data| so that every decade counts."""
    scale = 2 * np.pi * math.sqrt(frequency[0] * frequency[-1])
    s = 2j * np.pi * frequency / scale
    weight = 1 / np.abs(data)
    poles = starting_poles(order, abs(s[0]), abs(s[-1]))

    for _ in range(iterations):
        phi = basis(s, poles)
        count = phi.shape[1]
        matrix = np.hstack([phi, np.ones((len(s), 1)), -data[:, None] * phi, -data[:, None]]) * weight[:, None]
        # relaxation row: the real part of sigma summed over the points is fixed
        relaxation = np.concatenate([np.zeros(count + 1), phi.sum(axis=0).real, [len(s)]]) / math.sqrt(len(s))
        rows = np.vstack([matrix.real, matrix.imag, relaxation[None, :]])
        target = np.concatenate([np.zeros(2 * len(s)), [math.sqrt(len(s))]])
        norms = np.linalg.norm(rows, axis=0)
        norms[norms == 0] = 1
        solution, *_ = np.linalg.lstsq(rows / norms, target, rcond=None)
        solution /= norms
        sigma_constant = solution[-1]
        sigma_residues = residues(solution[count + 1:-1], poles)
        if abs(sigma_constant) < 1e-8:
            sigma_constant = 1.0
        relocated = np.linalg.eigvals(np.diag(poles) - np.outer(np.ones(len(poles)), sigma_residues) / sigma_constant)
        poles = pair_up(relocated)

    phi = basis(s, poles)
    count = phi.shape[1]
    solution = least_squares(np.hstack([phi, np.ones((len(s), 1))]) * weight[:, None], data * weight)
    fit = Fit(order, 0.0, poles, residues(solution[:count], poles), float(solution[count]), scale, None)
    fit.error = float(np.sqrt(np.mean(np.abs(fit(frequency) - data) ** 2 / np.abs(data) ** 2)))
    return fit


def fit_loop(frequency, data, band=BAND, max_order=MAX_ORDER, tolerance=TOLERANCE):
    """Lowest order whose rms relative error is under the tolerance, else the best one tried."""
    keep = (frequency >= band[0]) & (frequency <= band[1])
    if keep.sum() < 20:
        raise MapError(f"only {keep.sum()} points between {band[0]:g} and {band[1]:g} Hz")
    frequency, data = frequency[keep], data[keep]
    fits = [vector_fit(frequency, data, order) for order in range(2, max_order + 2)]
    usable = [fit for fit in fits[:-1] if math.isfinite(fit.error)]
    if not usable:
        raise MapError("no order gave a finite fit")
    chosen = next((fit for fit in usable if fit.error < tolerance), min(usable, key=lambda fit: fit.error))
    chosen.next_order = fits[chosen.order - 1]
    return chosen


@dataclass
class Root:
    frequency: float
    damping: float
    complex_pair: bool
    right_half: bool

    def angle(self):
        return math.atan2(math.sqrt(max(1 - self.damping ** 2, 0.0)), -self.damping)

    def distance(self, other):
        """Distance of the logarithms in the upper half plane, so 0.05 is about 5%."""
        return math.hypot(math.log(other.frequency / self.frequency), other.angle() - self.angle())


def describe(roots, below=LISTED_BELOW):
    """Real roots and the upper member of each pair, under a frequency, lowest first."""
    result = []
    for root in roots:
        if root.imag < 0 or root == 0:
            continue
        size = abs(root)
        if size / (2 * np.pi) < below:
            result.append(Root(size / (2 * np.pi), -root.real / size, root.imag > 0, root.real > 0))
    return sorted(result, key=lambda item: item.frequency)


# operating point

def read_show(log):
    """Device tables between the bench's markers, as {path: {parameter: value}}."""
    lines, first = show_table.between(log, "small-signal table begin", "small-signal table end", MapError)
    return show_table.read(lines, first, r"(\S+):", MapError)


def printed_all(log, name):
    values = re.findall(rf"(?m)^{name}\s*=\s*({NUMBER})\s*$", log)
    if not values:
        raise MapError(f"no value printed as {name}")
    return [float(value) for value in values]


def printed(log, name):
    values = printed_all(log, name)
    if len(values) != 1:
        raise MapError(f"{len(values)} values printed as {name}, not one")
    return values[0]


def mos(table, key):
    matches = [path for path in table if path.startswith("m." + DEVICES[key] + ".")]
    if len(matches) != 1:
        raise MapError(f"{DEVICES[key]} is not in the small-signal table exactly once")
    values = table[matches[0]]
    needed = ("id", "gm", "gds", "gmbs", "cgg", "cdd", "capbd", "cgso", "cgdo")
    missing = [name for name in needed if name not in values]
    if missing:
        raise MapError(f"{DEVICES[key]} has no {', '.join(missing)}")
    return values


def summed(table, prefix, pattern, parameter):
    values = [entry[parameter] for path, entry in table.items()
              if path.startswith(prefix) and re.match(pattern, path[len(prefix):]) and parameter in entry]
    if not values:
        raise MapError(f"nothing under {prefix}{pattern} has a {parameter}")
    return sum(values), len(values)


def small_signal(log):
    table = read_show(log)
    device = {key: mos(table, key) for key in DEVICES}
    values = {}
    values["gm1"] = (device["m1"]["gm"] + device["m2"]["gm"]) / 2
    values["gmb"] = device["m6"]["gm"] + device["m6"]["gmbs"]
    values["gm6"] = device["m6"]["gm"]
    values["gm2"] = device["m9"]["gm"]
    values["r2"] = 1 / (device["m9"]["gds"] + device["m10"]["gds"] + device["md_stage2"]["gds"])
    values["gma"] = device["m15"]["gm"]
    resistor, pieces = summed(table, "r." + CORE + "xra.", r"r", "resistance")
    if pieces != 2:
        raise MapError(f"XRA has {pieces} resistor pieces, not a head and a body")
    values["xra"] = resistor
    values["ra"] = 1 / (1 / resistor + device["m15"]["gds"])
    values["a_ac"] = (values["gm2"] + values["gma"]) * parallel(values["ra"], values["r2"])
    values["gm11"] = device["m11"]["gm"]
    values["mirror"] = device["m13"]["gm"] / device["m12"]["gm"]
    values["gm3"] = values["gm11"] * values["mirror"]
    values["gmf"] = device["m14"]["gm"]
    values["gm_eff"] = values["gmf"] + values["a_ac"] * values["gm3"]
    values["id13"] = abs(device["m13"]["id"])
    values["cm1"], units1 = summed(table, "c." + CORE, r"xcm1[a-z]\.", "capacitance")
    values["cm2"], units2 = summed(table, "c." + CORE, r"xcm2[a-z]\.", "capacitance")
    if units1 != 6 or units2 != 6:
        raise MapError(f"Cm1 has {units1} and Cm2 {units2} MIM units, not six each")
    gates = sum(device[key]["cgg"] + device[key]["cgso"] + device[key]["cgdo"] for key in N1_GATES)
    drains = sum(device[key]["cdd"] + device[key]["capbd"] + device[key]["cgdo"] for key in N1_DRAINS)
    values["c1_gates"], values["c1_drains"] = gates, drains
    values["c1"] = gates + drains
    for node in ("out_v", "n1_v", "n2_v", "nb_v", "na_v"):
        values[node] = printed(log, node)
    return values


def parallel(first, second):
    return first * second / (first + second)


# paper relations

def relations(values, load):
    gm1, gmb, gm2, gm3 = values["gm1"], values["gmb"], values["gm2"], values["gm3"]
    a_ac, cm1, cm2, c1 = values["a_ac"], values["cm1"], values["cm2"], values["c1"]
    linear = (a_ac + 1) * cm2 / gm2
    square = cm2 * load * c1 / (gm2 * gm3 * cm1)
    return {
        "gbw": 3 * gm1 / (2 * cm1),
        "one_pole": gm1 / cm1,
        "z1": 3 * gmb / (2 * cm1),
        "z2": gm2 / ((a_ac + 1) * cm2),
        "p23": quadratic_roots(linear, square),
        "cm1_butterworth": 2 * math.sqrt(3 * gm1 * load * c1 / (2 * gm3 * (1 + a_ac))),
        "cm2_butterworth": gm2 * math.sqrt(2 * load * c1 / (3 * gm1 * gm3 * (1 + a_ac) ** 3)),
        "bound_10": gm3 * (1 + a_ac) * cm1 / (load * c1),
        "bound_11": 2 * math.sqrt(3 * gm1 * gm3 * (1 + a_ac) / (2 * load * c1)),
        "buffer": gmb / cm1,
        "inner": quadratic_roots(cm1 / values["gm_eff"], c1 * load / (gmb * values["gm_eff"])),
    }


def quadratic_roots(linear, square):
    """Roots in rad/s of 1 + s linear + s^2 square."""
    return pair_up(np.roots([square, linear, 1.0]))


def nearest(roots, target):
    if not roots:
        return None
    return min(roots, key=target.distance)


def real_root(frequency):
    return Root(frequency, 1.0, False, False)


# page

def si(value, unit):
    for factor, prefix in ((1e9, "G"), (1e6, "M"), (1e3, "k"), (1, ""), (1e-3, "m"), (1e-6, "u"), (1e-9, "n"),
                           (1e-12, "p"), (1e-15, "f")):
        if abs(value) >= factor * 0.9995:
            return f"{value / factor:.3g} {prefix}{unit}"
    return f"{value:.3g} {unit}"


def hertz(value):
    return si(value, "Hz")


def root_text(root, estimate=False):
    mark = "*" if estimate else ""
    if root is None:
        return "none"
    text = hertz(root.frequency) + mark
    if root.complex_pair:
        text += f", damping {root.damping:.2f}"
    if root.right_half:
        text += ", right half plane"
    return text


def moves(root, roots):
    match = nearest(roots, root)
    return match is None or root.distance(match) > 0.05


def root_rows(fit):
    poles = describe(fit.pole_list())
    zeros = describe(fit.zeros())
    following = {"pole": describe(fit.next_order.pole_list()), "zero": describe(fit.next_order.zeros())}
    rows = []
    for kind, roots, others in (("pole", poles, zeros), ("zero", zeros, poles)):
        for root in roots:
            notes = []
            if root.frequency < BAND[0]:
                notes.append("below the fitted band*")
            if any(root.distance(other) < 0.05 for other in others):
                notes.append("doublet")
            if moves(root, following[kind]):
                notes.append("moves at the next order")
            rows.append((root.frequency, [kind, hertz(root.frequency) + ("*" if root.frequency < BAND[0] else ""),
                                          f"{root.damping:.3f}" if root.complex_pair else "real",
                                          "right" if root.right_half else "left", ", ".join(notes)]))
    return [row for _, row in sorted(rows, key=lambda item: item[0])]


TITLE = """\
Pole and zero map
=================
"""

INTRODUCTION = [
    "RIBA's compensation follows the DACRNM paper (Section II). This page sets the paper's relations, evaluated "
    "from the small-signal operating point, beside the poles and zeros of the measured loop gains. Both come from "
    "the schematic at tt (1.8 V, 27 C), G = 1, IN at 0.4 V and 20 kOhm in parallel with the load. "
    "``make pole-zero`` runs the three testbenches of ``runs/pole_zero.toml`` and writes this page.",
    "The outer loop is cut between OUT and the divider, and the inner Miller loop in the Cm1 branch at the core's "
    "OUT port with the outer loop closed, each with a Tian probe, by the loop and inner-loop testbenches of the "
    "sign-off configuration, which write their loop gains for the fit. Each "
    "complex loop gain from {low} to {high} is fitted by a sum of partial fractions (relaxed vector fitting, "
    "weighted by the inverse magnitude). The order is the lowest that brings the rms relative error under "
    "{tolerance:.2g}%, up to {max_order}, and a fit that misses by more than {failure:.2g}% stops the run. Poles "
    "and zeros are listed below {listed}. A root that is not found again within 5% by the fit of the next order "
    "is noted, because the fit can share such roots out in more than one way.",
    "Values marked * are estimates. C1 is the sum, at the operating point, of the gate capacitance of M9, M14 and "
    "M15 (intrinsic plus both overlaps) and the drain capacitance of M6, M8B and the disable switch of the output "
    "stage (intrinsic, junction and gate overlap). The overlaps are counted once, with no Miller gain, and wiring "
    "is left out. CL is the load capacitor alone. Every relation that uses C1 is marked, and so is any root below "
    "the fitted band, where the fit extrapolates.",
]


def wrap(text):
    return textwrap.fill(text, 78)


def relation_rows(values, loops, load):
    paper = relations(values, float(load[:-1]) * 1e-12)
    outer, inner = loops["outer", load], loops["inner", load]
    outer_poles = describe(outer["fit"].pole_list())
    outer_zeros = describe(outer["fit"].zeros())
    inner_poles = describe(inner["fit"].pole_list())
    closed = describe(outer["fit"].closed_loop_poles())
    crossing = real_root(outer["ugf_mhz"] * 1e6)
    where = f"{load[:-1]} pF"
    rows = []

    def compare(name, value, measured, estimate=False):
        root = value if isinstance(value, Root) else real_root(value / (2 * np.pi))
        match = measured if isinstance(measured, Root) else nearest(measured, root)
        ratio = f"{root.frequency / match.frequency:.2f}" if match else ""
        rows.append([name, where, root_text(root, estimate), root_text(match), ratio])

    compare("GBW, equation 3 (outer crossing)", paper["gbw"], crossing)
    compare("gm1/Cm1 (outer crossing)", paper["one_pole"], crossing)
    compare("Bound, equation 10 (outer crossing)", paper["bound_10"], crossing, True)
    compare("Bound, equation 11 (outer crossing)", paper["bound_11"], crossing, True)
    compare("z1, equation 5 (outer zero)", paper["z1"], outer_zeros)
    compare("z2, equation 6 (outer zero)", paper["z2"], outer_zeros)
    for label, roots in (("p2,3, equation 7 (outer pole)", paper["p23"]),
                         ("Inner two-pole picture (closed-loop pole)", paper["inner"])):
        pair = describe(roots, math.inf)
        for index, root in enumerate(pair):
            compare(label if len(pair) == 1 else f"{label}, root {index + 1}", root,
                    closed if "closed" in label else outer_poles, True)
    compare("gmb/Cm1 (inner pole)", paper["buffer"], inner_poles)
    for label, key, drawn in (("Cm1, equation 8", "cm1_butterworth", "cm1"),
                              ("Cm2, equation 9", "cm2_butterworth", "cm2")):
        rows.append([f"{label} (drawn)", where, si(paper[key], "F") + "*", si(values[drawn], "F"),
                     f"{paper[key] / values[drawn]:.2f}"])
    return rows


def write_page(values, loops, commit, date):
    lines = [f".. generated by scripts/pole_zero_map.py on commit {commit}, {date}; rerun it rather than edit", ""]
    lines.append(TITLE)
    for paragraph in INTRODUCTION:
        lines += [wrap(paragraph.format(low=hertz(BAND[0]), high=hertz(BAND[1]), tolerance=100 * TOLERANCE,
                                        max_order=MAX_ORDER, listed=hertz(LISTED_BELOW), failure=100 * FAILURE)), ""]

    lines += ["Small-signal values", "-------------------", ""]
    rows = [
        ["gm1", si(values["gm1"], "S"), "M1 and M2, mean"],
        ["gmb", si(values["gmb"], "S"), f"M6, gm plus gmbs (gm alone {si(values['gm6'], 'S')})"],
        ["gm2", si(values["gm2"], "S"), "M9"],
        ["R2", si(values["r2"], "Ohm"), "M9, M10 and the disable switch, output conductances"],
        ["gma", si(values["gma"], "S"), "M15"],
        ["Ra", si(values["ra"], "Ohm"), f"XRA ({si(values['xra'], 'Ohm')}) in parallel with M15"],
        ["A_ac", f"{values['a_ac']:.2f}", "equation 2, (gm2 + gma)(Ra || R2)"],
        ["gm3", si(values["gm3"], "S"), f"M11 times the M13 to M12 ratio of gm ({values['mirror']:.2f})"],
        ["gmf", si(values["gmf"], "S"), "M14"],
        ["gm_eff", si(values["gm_eff"], "S"), f"gmf + A_ac gm3, at {si(values['id13'], 'A')} in M13"],
        ["Cm1", si(values["cm1"], "F"), "XCM1A to XCM1F"],
        ["Cm2", si(values["cm2"], "F"), "XCM2A to XCM2F"],
        ["CL", ", ".join(f"{load[:-1]} pF" for load in LOADS), "the load capacitor"],
        ["C1", si(values["c1"], "F") + "*", f"gates {si(values['c1_gates'], 'F')}, drains "
                                            f"{si(values['c1_drains'], 'F')}"],
        ["N1, N2, NA, NB", ", ".join(f"{values[node]:.3f}" for node in ("n1_v", "n2_v", "na_v", "nb_v")) + " V",
         "node voltages"],
    ]
    lines += [list_table(["Quantity", "Value", "Source"], rows), ""]

    text = ("Frequencies are the magnitude of a root over 2 pi. Each relation is set beside the measured root of "
            "its kind that lies nearest to it in the s-plane (by the logarithm), and the ratio is the operating "
            "point's value over the measured one. GBW and the bounds are set beside the outer loop's crossing. "
            "The inner two-pole picture is that of the RIBA architecture (section Inner Miller loop across the "
            "load range), set beside the closed-loop poles.")
    split = []
    for load in LOADS:
        paper = relations(values, float(load[:-1]) * 1e-12)
        pair = describe(paper["p23"], math.inf)
        if len(pair) == 2:
            split.append((load, pair[0].frequency / (paper["z2"] / (2 * np.pi))))
    if split:
        text += (" Equation 7 gives two real roots at " + " and ".join(f"{load[:-1]} pF" for load, _ in split)
                 + ", and each is set beside its own measured pole. The lower one lies at "
                 + " and ".join(f"{ratio:.2f}" for _, ratio in split)
                 + " times z2 of equation 6, so that it forms a doublet with z2.")
    lines += ["DACRNM relations", "----------------", "", wrap(text), ""]
    rows = []
    for load in LOADS:
        rows += relation_rows(values, loops, load)
    lines += [list_table(["Relation (compared with)", "Load", "Operating point", "Measured", "Ratio"], rows), ""]

    lines += ["Margins", "-------", "",
              "The crossing is the last fall through 0 dB, as in the loop and inner-loop testbenches.", ""]
    rows = []
    for loop, name in (("outer", "Outer"), ("inner", "Inner Miller")):
        for load in LOADS:
            run = loops[loop, load]
            rows.append([name, f"{load[:-1]} pF", f"{run['ugf_mhz']:.3g} MHz", f"{run['pm_deg']:.1f} deg"])
    lines += [list_table(["Loop", "Load", "Crossing", "Phase margin"], rows), ""]

    for loop, title, text in (
            ("outer", "Outer loop", "The dominant pole lies below the fitted band, where the fit places it from "
                                    "the slope."),
            ("inner", "Inner Miller loop", "With Cm1 cut, the outer loop is closed around an amplifier that "
                                           "lacks its main compensation, so the inner loop gain can have poles in "
                                           "the right half plane. Its phase margin at the crossing is then a "
                                           "guide, and the closed-loop poles below decide stability.")):
        lines += [title, "-" * len(title), "", wrap(text), ""]
        for load in LOADS:
            fit = loops[loop, load]["fit"]
            text = f"At {load[:-1]} pF the fit has order {fit.order} and an rms relative error of {100 * fit.error:.3g}%."
            if load == LOADS[0]:
                text += " A doublet is a pole and a zero within 5% of each other in the s-plane."
            lines += [wrap(text), ""]
            lines += [list_table(["Root", "Frequency", "Damping", "Half plane", "Note"], root_rows(fit)), ""]

    unstable = [f"{load[:-1]} pF from the {loop} loop" for load in LOADS for loop in ("outer", "inner")
                if np.any(loops[loop, load]["fit"].closed_loop_poles().real > 0)]
    text = ("The roots of 1 + T from either fit are the poles of the closed amplifier, so the two loops must agree "
            "on them. ")
    text += ("Every closed-loop pole of every fit lies in the left half plane." if not unstable else
             "Closed-loop poles lie in the right half plane at " + ", ".join(unstable) + ".")
    lines += ["Closed-loop poles", "-----------------", "", wrap(text), ""]
    rows = []
    for load in LOADS:
        for loop, name in (("outer", "outer"), ("inner", "inner Miller")):
            roots = describe(loops[loop, load]["fit"].closed_loop_poles())
            rows.append([f"{load[:-1]} pF", f"from the {name} loop", "; ".join(root_text(root) for root in roots)])
    lines += [list_table(["Load", "Fit", "Poles below " + hertz(LISTED_BELOW)], rows), ""]
    DOCUMENT.write_text("\n".join(lines))


# runs

def run_folder(bench, load=None):
    name = "tt" if load is None else f"tt_cload_{load}"
    return OUT / "spec" / bench / name


def read_runs():
    log = (run_folder("pole_zero_op") / "run.log").read_text(errors="replace")
    values = small_signal(log)
    loops = {}
    for loop in ("outer", "inner"):
        for load in LOADS:
            folder = run_folder(LOOP_BENCHES[loop], load)
            run_log = (folder / "run.log").read_text(errors="replace")
            frequency, data = read_loop(folder / f"{loop}_loop.txt")
            fit = fit_loop(frequency, data)
            if fit.error > FAILURE:
                raise MapError(f"{loop} loop at {load}F: best fit misses by {100 * fit.error:.2g}%")
            # the loop testbench prints the margin at its first and at its last crossing
            loops[loop, load] = {"fit": fit, "ugf_mhz": printed(run_log, "ugf_mhz"),
                                 "pm_deg": min(printed_all(run_log, "pm_deg"))}
    return values, loops


def main():
    parser = argparse.ArgumentParser(description="Pole and zero map of the outer and inner loops at tt.")
    parser.add_argument("-j", dest="jobs", default="2", help="cores for signoff sim")
    parser.add_argument("--reuse", action="store_true", help="read the runs already in build/pole_zero")
    parser.add_argument("--commit", help="commit of the run (default: HEAD)")
    parser.add_argument("--date", help="date of the run (default: today)")
    arguments = parser.parse_args()

    if not arguments.reuse:
        command = ["signoff", "sim", str(CONFIG.relative_to(ROOT)), *BENCHES, "-j", arguments.jobs,
                   "--schematic", "--corner", "tt", "--out", str(OUT.relative_to(ROOT))]
        if subprocess.run(command, cwd=ROOT).returncode != 0:
            print("pole_zero_map: signoff sim failed", file=sys.stderr)
            return 1

    try:
        values, loops = read_runs()
    except (OSError, MapError, np.linalg.LinAlgError) as error:
        print(f"pole_zero_map: {error}", file=sys.stderr)
        return 1

    commit = arguments.commit or subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                                                capture_output=True, text=True, check=True).stdout.strip()
    date = arguments.date or datetime.date.today().isoformat()
    write_page(values, loops, commit, date)

    print(f"a_ac = {values['a_ac']:.3f}")
    print(f"c1_pf = {values['c1'] * 1e12:.4f}")
    for load in LOADS:
        for loop in ("outer", "inner"):
            run = loops[loop, load]
            fit = run["fit"]
            print(f"{loop} {load}F: order {fit.order}, error {100 * fit.error:.3g}%, "
                  f"crossing {run['ugf_mhz']:.3g} MHz, margin {run['pm_deg']:.1f} deg")
            print("  poles: " + "; ".join(root_text(root) for root in describe(fit.pole_list())))
            print("  zeros: " + "; ".join(root_text(root) for root in describe(fit.zeros())))
            print("  closed-loop poles: " + "; ".join(root_text(root) for root in describe(fit.closed_loop_poles())))
        for name, where, paper, measured, ratio in relation_rows(values, loops, load):
            print(f"  {name}, {where}: {paper} against {measured} ({ratio})")
    print(f"wrote {DOCUMENT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
