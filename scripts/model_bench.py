#!/usr/bin/env python3
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from model_parameters import LOOP_PARAMETERS, VDD_ON_V, model_parameters
import model_sim
import wrdata

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("riba_bias", "riba_core", "riba_stage2", "riba_output", "riba_divider", "riba_decode")
SIMULATORS = ("icarus", "verilator")
LOAD = 500e-12
INPUT = 0.4
SLEW_DRIVE = 0.3
LOW = 1e3
UNITS = 30
RELEASE_STEP = "5n"
RELEASE_STOP = "10u"
C1_AT = 1e6
RA_AT = 10e6
SWEEP = "ac dec 20 100 1g"
BIAS = "XBIAS VDD 0 VDD 0 VBP VBPC VBNC VBN HOLD riba_bias"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BenchError(Exception):
    pass


def setting(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if not value:
        raise BenchError(f"SIGNOFF_{name} is not set; run this bench through signoff")
    return value


# ngspice

def deck(title, body):
    includes = [f".include {setting('HEADER')}", f".include {setting('NETLIST')}",
                f".include {ROOT}/circuits/riba.spice", f".include {ROOT}/circuits/riba_amp.spice"]
    return "\n".join([title, *includes, body.strip(), ".end", ""])


def ngspice(name, text, folder):
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines() if re.match(r"\s*error", line, re.I)]
    if done.returncode or errors:
        raise BenchError(f"ngspice failed on {name}.sp: {(errors or ['exit ' + str(done.returncode)])[0].strip()}")
    return log


def printed(log, name):
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*({NUMBER})\s*$", log)
    if len(found) != 1:
        raise BenchError(f"{name} was printed {len(found)} times, not once")
    return float(found[0])


def read_ac(path, names):
    frequency, curves = wrdata.read_complex(path, names, BenchError, least=2)
    return np.array(frequency), {name: np.array(curve) for name, curve in curves.items()}


def at(frequency, curve, where):
    """A complex curve at one frequency, by interpolation on a log scale."""
    if not frequency[0] <= where <= frequency[-1]:
        raise BenchError(f"{where:g} Hz lies outside the sweep")
    axis = np.log(frequency)
    return np.interp(math.log(where), axis, curve.real) + 1j * np.interp(math.log(where), axis, curve.imag)


# whole amplifier, dc only

def operating_point(folder):
    body = f"""
.param cload=500p gcode=0
VIN SRC 0 {INPUT}
.include {ROOT}/bench/drive.inc
.include {ROOT}/bench/dut.inc
.control
op
let in_v = v(in)
let out_v = v(out)
let n1_v = v(xdut.xamp.n1)
let n2_v = v(xdut.xamp.n2)
let fb_v = v(xdut.fb)
print in_v out_v n1_v n2_v fb_v
.endc
"""
    log = ngspice("operating_point", deck("* riba operating point at g = 1", body), folder)
    return {name: printed(log, name) for name in ("in_v", "out_v", "n1_v", "n2_v", "fb_v")}


# blocks, each with its other ports held at the operating point by sources that read their currents

def block(name, title, instances, held, runs, folder, extra=""):
    """Run one block deck: an ac sweep for each drive, writing the named port currents, then any extra lines.
    Returns the log and, for each run, the frequency and its complex currents."""
    sources = [f"V{port} {port} 0 dc {volts} ac 0" for port, volts in held.items()]
    control = ["set wr_singlescale", "set wr_vecnames"]
    for run, drive, currents in runs:
        control += [f"alter v{port.lower()} ac = {value}" for port, value in drive.items()]
        control += [SWEEP, f"wrdata {run}.txt {' '.join(f'i(v{port.lower()})' for port in currents)}"]
        control += [f"alter v{port.lower()} ac = 0" for port in drive]
    body = "\n".join(["VDD VDD 0 {vdd}", *instances, *sources, ".control", *control, extra, ".endc"])
    log = ngspice(name, deck(title, body), folder)
    curves = {run: read_ac(folder / f"{run}.txt", [f"i(v{port.lower()})" for port in currents])
              for run, _, currents in runs}
    return log, curves


def capacitance(frequency, current):
    return abs(at(frequency, current, C1_AT).imag) / (2 * math.pi * C1_AT)


def first_stage(folder, point):
    """riba_core with its bias: the first stage and the compensation."""
    held = {"INP": point["in_v"], "INN": point["fb_v"], "OUT": point["out_v"], "N1": point["n1_v"],
            "N2": point["n2_v"]}
    runs = [("input", {"INP": 0.5, "INN": -0.5}, ["N1"]), ("output", {"OUT": 1}, ["N1"]),
            ("n1", {"N1": 1}, ["N1", "N2"]), ("n2", {"N2": 1}, ["N2"]), ("inn", {"INN": 1}, ["INN"])]
    slew = f"""dc vinp {point['in_v'] - SLEW_DRIVE} {point['in_v'] + SLEW_DRIVE} {2 * SLEW_DRIVE}
let slew_low = i(vn1)[0]
let slew_high = i(vn1)[1]
print slew_low slew_high"""
    log, curves = block("first_stage", "* riba first stage and compensation",
                        [BIAS, "XCORE VDD 0 INP INN OUT N1 N2 VBP VBPC VBNC VBN riba_core"], held, runs, folder, slew)
    values = {}

    # transconductance at low frequency, and the fold nodes' pole where its phase has fallen by 45 degrees
    frequency, currents = curves["input"]
    values["gm1"] = abs(at(frequency, currents["i(vn1)"], LOW))
    values["fold_pole_hz"] = fold_pole(frequency, currents["i(vn1)"])

    # the pair's gate on inn, which loads the divider's tap
    frequency, currents = curves["inn"]
    values["c_inn"] = capacitance(frequency, currents["i(vinn)"])

    # cm1 through the current buffer, and the buffer's corner gmb/cm1
    frequency, currents = curves["output"]
    through = np.abs(currents["i(vn1)"]) / (2 * np.pi * frequency)
    values["cm1"] = float(np.interp(math.log(100e3), np.log(frequency), through))
    below = np.nonzero(through < values["cm1"] / math.sqrt(2))[0]
    below = below[frequency[below] > 100e3]
    if not len(below):
        raise BenchError("the current buffer shows no corner below 1 GHz")
    values["gmb"] = 2 * math.pi * frequency[below[0]] * values["cm1"]

    # n1: output resistance of the first stage, its share of c1, and the gma path into n2
    frequency, currents = curves["n1"]
    values["r1"] = 1 / abs(at(frequency, currents["i(vn1)"], LOW).real)
    values["c1_core"] = capacitance(frequency, currents["i(vn1)"])
    n1_to_n2 = at(frequency, currents["i(vn2)"], RA_AT)

    # n2: cm2 in series with ra
    frequency, currents = curves["n2"]
    impedance = 1 / at(frequency, currents["i(vn2)"], 100e3)
    values["cm2"] = 1 / (2 * math.pi * 100e3 * abs(impedance.imag))
    values["ra"] = abs((1 / at(frequency, currents["i(vn2)"], RA_AT)).real)

    # gma: m15's current reaches n2 through cm2 in the share ra/(ra + 1/(s cm2))
    s = 2j * math.pi * RA_AT
    values["gma"] = abs(n1_to_n2 * (values["ra"] + 1 / (s * values["cm2"])) / values["ra"])

    # slew currents that the first stage can put into cm1
    values["slew_current_up"] = abs(printed(log, "slew_high"))
    values["slew_current_down"] = abs(printed(log, "slew_low"))
    return values


def fold_pole(frequency, current):
    reference = at(frequency, current, LOW)
    phase = np.degrees(np.unwrap(np.angle(current / reference)))
    beyond = np.nonzero((phase < -45) & (frequency > LOW))[0]
    if not len(beyond):
        raise BenchError("the first stage's transconductance never falls 45 degrees behind below 1 GHz")
    index = beyond[0]
    return float(np.exp(np.interp(-45, [phase[index], phase[index - 1]],
                                  [np.log(frequency[index]), np.log(frequency[index - 1])])))


def divider(folder, point):
    """riba_divider with fb held: the unit resistance, the lead capacitor, fb's own capacitance and, at G = 2
    with out at twice fb, the switch."""
    held = {"OUT": point["out_v"], "FB": point["fb_v"], "S0": 0, "S1": 0, "S2": 0, "S3": 0}
    runs = [("lead", {"OUT": 1}, ["FB"]), ("fb", {"FB": 1}, ["FB"])]
    switch = f"""let string_current = -i(vout)
print string_current
alter vout dc = {2 * point["fb_v"]}
let supply = v(vdd)
alter vs3 dc = $&supply
alter vfb ac = 1
{SWEEP}
wrdata switch.txt i(vfb)"""
    log, curves = block("divider", "* riba divider", ["XDIVIDER 0 OUT FB S0 S1 S2 S3 riba_divider"], held, runs,
                        folder, "op\n" + switch)
    values = {"r_unit": point["out_v"] / printed(log, "string_current") / UNITS}
    frequency, currents = curves["lead"]
    values["c_lead"] = capacitance(frequency, currents["i(vfb)"])
    frequency, currents = curves["fb"]
    values["c_fb_divider"] = capacitance(frequency, currents["i(vfb)"]) - values["c_lead"]
    frequency, currents = read_ac(folder / "switch.txt", ["i(vfb)"])
    tap = values["r_unit"] * (UNITS / 2) / 2
    values["r_switch"] = 1 / abs(at(frequency, currents["i(vfb)"], LOW).real) - tap
    return values


def crossing(time, trace, level, rising, after=0.0):
    """First time after `after` that a trace passes a level in one direction, or None."""
    above = trace > level
    found = np.nonzero((above[1:] == rising) & (above[:-1] != rising) & (time[1:] > after))[0]
    return None if not len(found) else float(time[found[0] + 1])


def release(folder, point):
    """riba_bias loaded by the core and the second stage: the time from en rising, and from the supply reaching
    VDD_ON_V with en high, until hold falls and lets the second stage go."""
    held = {"INP": point["in_v"], "INN": point["fb_v"], "OUT": point["out_v"], "N1": point["n1_v"],
            "N2": point["n2_v"]}
    runs = {"enable": ("{vdd}", "pwl(0 0 1u 0 1.01u {vdd})", "pwl(0 {vdd} 1u {vdd} 1.01u 0)"),
            "supply": ("pwl(0 0 1u {vdd})", "pwl(0 0 1u {vdd})", "0")}
    delays = {}
    for run, (supply, enable, disable) in runs.items():
        body = "\n".join([f"VDD VDD 0 {supply}", f"VEN EN 0 {enable}", f"VENB ENB 0 {disable}",
                          "XBIAS VDD 0 EN ENB VBP VBPC VBNC VBN HOLD riba_bias",
                          "XCORE VDD 0 INP INN OUT N1 N2 VBP VBPC VBNC VBN riba_core",
                          "XSTAGE2 VDD 0 N1 N2 VBP ENB HOLD riba_stage2",
                          *(f"V{port} {port} 0 {volts}" for port, volts in held.items()),
                          ".control", "save v(vdd) v(en) v(hold)", f"tran {RELEASE_STEP} {RELEASE_STOP} 0 {RELEASE_STEP}",
                          "set wr_singlescale", "set wr_vecnames", f"wrdata release_{run}.txt v(vdd) v(en) v(hold)",
                          ".endc"])
        ngspice(f"release_{run}", deck(f"* riba release after {run}", body), folder)
        columns = wrdata.read_columns(folder / f"release_{run}.txt", 4, BenchError, ["time", "v(vdd)", "v(en)", "v(hold)"])
        time, vdd, enable_v, hold = map(np.array, columns)
        if run == "enable":
            start = crossing(time, enable_v - vdd / 2, 0, True)
        else:
            start = crossing(time, vdd, VDD_ON_V, True)
        risen = None if start is None else crossing(time, hold - vdd / 2, 0, True)
        fallen = None if risen is None else crossing(time, hold - vdd / 2, 0, False, risen)
        if fallen is None:
            raise BenchError(f"hold never rose and fell again after {run} in {RELEASE_STOP}")
        delays[f"{run}_delay_us"] = (fallen - start) * 1e6
    return delays


def second_stage(folder, point):
    """riba_stage2 with its bias."""
    runs = [("stage2_n1", {"N1": 1}, ["N1", "N2"]), ("stage2_n2", {"N2": 1}, ["N2"])]
    _, curves = block("second_stage", "* riba second stage", [BIAS, "XSTAGE2 VDD 0 N1 N2 VBP 0 HOLD riba_stage2"],
                      {"N1": point["n1_v"], "N2": point["n2_v"]}, runs, folder)
    frequency, currents = curves["stage2_n1"]
    values = {"gm2": abs(at(frequency, currents["i(vn2)"], LOW)), "c1_stage2": capacitance(frequency, currents["i(vn1)"])}
    frequency, currents = curves["stage2_n2"]
    values["r2"] = 1 / abs(at(frequency, currents["i(vn2)"], LOW).real)
    return values


def output_stage(folder, point):
    """riba_output, enabled, with OUT held."""
    runs = [("output_n2", {"N2": 1}, ["OUT"]), ("output_n1", {"N1": 1}, ["N1", "OUT"]),
            ("output_out", {"OUT": 1}, ["OUT"])]
    _, curves = block("output_stage", "* riba output stage", ["XOUTPUT VDD 0 N1 N2 OUT VDD 0 riba_output"],
                      {"N1": point["n1_v"], "N2": point["n2_v"], "OUT": point["out_v"]}, runs, folder)
    frequency, currents = curves["output_n2"]
    values = {"gm3": abs(at(frequency, currents["i(vout)"], LOW))}
    frequency, currents = curves["output_n1"]
    values["gmf"] = abs(at(frequency, currents["i(vout)"], LOW))
    values["c1_output"] = capacitance(frequency, currents["i(vn1)"])
    frequency, currents = curves["output_out"]
    values["g_out"] = abs(at(frequency, currents["i(vout)"], LOW).real)
    return values


# transistors: the loop bench at g = 1 and 500 pF

def transistor_ugf(folder):
    kept = []
    for line in (ROOT / "bench" / "loop.sp").read_text().split("\n")[1:]:
        include = re.match(r"\.include\s+(\S+)", line, re.I)
        if include:
            name = Path(include[1]).name
            if Path(name).stem not in CELLS:
                kept.append(f".include {(ROOT / 'bench' / include[1]).resolve()}")
            continue
        if line.lower().startswith(".param"):
            line = re.sub(r"\bvdd=\S+\s*", "", line)
            line = re.sub(r"\bcload=\S+", "cload=500p", line)
            line = re.sub(r"\bgcode=\S+", "gcode=0", line)
        kept.append(line)
    text = "\n".join(["* riba loop gain for the model comparison", f".include {setting('HEADER')}",
                      f".include {setting('NETLIST')}", *kept])
    log = ngspice("loop", text, folder)
    found = re.findall(rf"(?m)^ugf_mhz\s*=\s*({NUMBER})\s*$", log)
    if len(found) != 1:
        raise BenchError(f"the loop bench printed ugf_mhz {len(found)} times")
    return float(found[0]) * 1e6


def main():
    folder = Path(setting("DIR"))
    point = operating_point(folder)
    values = first_stage(folder, point)
    values |= second_stage(folder, point)
    values |= output_stage(folder, point)
    values |= divider(folder, point)
    values |= release(folder, point)
    values["c1"] = values["c1_core"] + values["c1_stage2"] + values["c1_output"]
    values["offset"] = point["out_v"] - point["in_v"]
    values |= {f"op_{name}": value for name, value in point.items()}
    (folder / "values.json").write_text(json.dumps(values, indent=1, sort_keys=True) + "\n")

    parameters = model_parameters(values, LOAD)
    (folder / "parameters.json").write_text(json.dumps(parameters, indent=1, sort_keys=True) + "\n")

    transistors = transistor_ugf(folder)
    summary = {"corner": setting("CORNER"), "transistor_ugf_hz": transistors, "parameters": parameters}
    print(f"transistor_ugf_mhz = {transistors / 1e6:.6g}")
    for simulator in SIMULATORS:
        loop = {name: parameters[name] for name in LOOP_PARAMETERS}
        figures = model_sim.simulate("ugf_tb", loop, simulator, folder / simulator)
        model = figures["ugf_hz"]
        error = 100 * (model / transistors - 1)
        summary[simulator] = {"ugf_hz": model, "ugf_error_pct": error}
        print(f"model_ugf_mhz = {model / 1e6:.6g}")
        print(f"ugf_error_pct = {error:.4g}")
    (folder / "summary.json").write_text(json.dumps(summary, indent=1, sort_keys=True) + "\n")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, model_sim.ModelError, OSError, KeyError, ValueError) as error:
        sys.exit(f"model bench: {error}")
