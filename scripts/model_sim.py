import hashlib
import math
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"
SIMULATORS = ("icarus", "verilator")

# real parameters of the model, by their lower-case names
MODEL_PARAMETERS = ("a0", "fp1_hz", "ff_hz", "fn_hz", "zeta", "fz1_hz", "fz2_hz", "slew_up_v_per_us",
                    "slew_down_v_per_us", "offset_v", "r_unit_ohm", "r_switch_ohm", "c_lead_f", "c_fb_f",
                    "enable_delay_us", "supply_delay_us", "vdd_on_v", "supply_v", "step_ps")

FIGURES = {
    "riba_tb": ("worst_error_mv",),
    "ugf_tb": ("ugf_hz",),
    "settle_tb": ("settle_up_us", "settle_down_us"),
}


class ModelError(Exception):
    pass


def literal(name, value):
    """A parameter value as both simulators read it on the command line."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ModelError(f"{name} = {value!r} is not a number")
    if name in MODEL_PARAMETERS or isinstance(value, float):
        if not math.isfinite(value):
            raise ModelError(f"{name} = {value!r} is not finite")
        # 17 significant digits, so that both simulators read back the same double
        return f"{float(value):.17e}"
    return str(value)


def build_folder(testbench, settings, simulator, folder):
    sources = [MODEL / "riba.sv", MODEL / f"{testbench}.sv"]
    digest = hashlib.sha256()
    for source in sources:
        digest.update(source.read_bytes())
    digest.update(repr(sorted(settings.items())).encode())
    return sources, Path(folder) / simulator / f"{testbench}-{digest.hexdigest()[:16]}"


def commands(testbench, settings, simulator, sources, build):
    if simulator == "icarus":
        binary = build / f"{testbench}.vvp"
        compile_command = ["iverilog", "-g2012", "-s", testbench, "-o", str(binary),
                           *[f"-P{testbench}.{name}={value}" for name, value in settings.items()],
                           *map(str, sources)]
        return compile_command, ["vvp", "-n", str(binary)]
    # no fused multiply-add, so that verilator rounds each operation as icarus does
    compile_command = ["verilator", "--binary", "--timing", "-j", "2", "--top-module", testbench,
                       "-Mdir", str(build), "-o", testbench, "-CFLAGS", "-ffp-contract=off",
                       *[f"-G{name}={value}" for name, value in settings.items()], *map(str, sources)]
    return compile_command, [str(build / testbench)]


def run(command, build, log_name):
    try:
        done = subprocess.run(command, cwd=build, capture_output=True, text=True)
    except FileNotFoundError:
        raise ModelError(f"{command[0]} is not installed") from None
    log = done.stdout + done.stderr
    (build / log_name).write_text(log)
    if done.returncode != 0:
        tail = "\n".join(log.strip().splitlines()[-8:])
        raise ModelError(f"{Path(command[0]).name} exited with {done.returncode} ({build / log_name}):\n{tail}")
    return log


def simulate(testbench, parameters, simulator, folder):
    """Figures printed as 'name = number' by one testbench, built once for each parameter set."""
    if simulator not in SIMULATORS:
        raise ModelError(f"unknown simulator {simulator!r}")
    if testbench not in FIGURES:
        raise ModelError(f"unknown testbench {testbench!r}")
    settings = {name.upper(): literal(name, value) for name, value in sorted(parameters.items())}
    declared = set(re.findall(r"parameter\s+(?:real|integer)\s+(\w+)", (MODEL / f"{testbench}.sv").read_text()))
    for name in settings:
        if name not in declared:
            raise ModelError(f"{testbench} has no parameter {name}")
    sources, build = build_folder(testbench, settings, simulator, folder)
    compile_command, run_command = commands(testbench, settings, simulator, sources, build)

    # the mark is written last, so that an interrupted build is made again
    mark = build / "built"
    if not mark.exists():
        build.mkdir(parents=True, exist_ok=True)
        run(compile_command, build, "compile.log")
        mark.write_text(" ".join(compile_command) + "\n")
    log = run(run_command, build, "run.log")

    figures = {}
    for name, text in re.findall(r"(?m)^(\w+) = (\S+)\s*$", log):
        try:
            figures[name] = float(text)
        except ValueError:
            raise ModelError(f"{testbench} under {simulator}: {name} = {text} is not a number") from None
    for name in FIGURES[testbench]:
        if name not in figures:
            raise ModelError(f"{testbench} under {simulator} printed no {name} ({build / 'run.log'})")
    for name, value in figures.items():
        if not math.isfinite(value):
            raise ModelError(f"{testbench} under {simulator}: {name} = {value} is not finite")
    return figures
