"""Trim register benches in Icarus: the model comparison and the reset test."""

import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
REGISTER = ROOT / "rtl" / "jtp_trim_reg.sv"
BENCH = ROOT / "rtl" / "jtp_trim_reg_tb.sv"
RESET_BENCH = ROOT / "rtl" / "jtp_trim_reg_reset_tb.sv"

FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(.*?)\s*$")
INTEGER = re.compile(r"^[+-]?\d+$")


class LogicError(Exception):
    """A register bench did not build or run, or its output can't be read."""


# output reading

def read_figure(text, name):
    values = []
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match and match.group(1) == name:
            values.append(match.group(2))
    if not values:
        raise LogicError(f"no '{name} = N' line in the bench output")
    if len(values) > 1:
        raise LogicError(f"'{name}' printed {len(values)} times, so its value is ambiguous")
    if not INTEGER.match(values[0]):
        raise LogicError(f"'{name}': not an integer: '{values[0]}'")
    value = int(values[0])
    if value < 0:
        raise LogicError(f"'{name}' is negative: {value}")
    return value


def read_bench(text):
    checks = read_figure(text, "checks")
    if checks == 0:
        raise LogicError("the bench ran no check")
    return checks, read_figure(text, "failures")


def read_reset_bench(text):
    checks = read_figure(text, "checks")
    if checks == 0:
        raise LogicError("the reset bench ran no check")
    return checks, read_figure(text, "unknown_outputs")


# compile and run

def tool(name):
    path = shutil.which(name)
    if path is None:
        raise LogicError(f"{name} not found on PATH")
    return path


def simulate(sources, top, workdir):
    image = workdir / f"{top}.vvp"
    compiled = subprocess.run(
        [tool("iverilog"), "-g2012", "-s", top, "-o", str(image)] + [str(source) for source in sources],
        capture_output=True, text=True,
    )
    (workdir / f"{top}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise LogicError(f"iverilog failed on {top} (exit {compiled.returncode}): {compiled.stderr.strip()}")

    # The benches end with $finish, so vvp runs without a time limit.
    run = subprocess.run([tool("vvp"), "-n", str(image)], cwd=workdir, capture_output=True, text=True)
    (workdir / f"{top}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise LogicError(f"vvp failed on {top} (exit {run.returncode}): {run.stderr.strip()}")
    return run.stdout


def run(workdir, register=REGISTER):
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    register = Path(register)
    if not register.is_file():
        raise LogicError(f"{register}: no such file")

    checks, failures = read_bench(simulate([register, BENCH], "jtp_trim_reg_tb", workdir))
    reset_checks, unknown = read_reset_bench(simulate([register, RESET_BENCH], "jtp_trim_reg_reset_tb", workdir))
    return {
        "checks": checks,
        "failures": failures,
        "reset_checks": reset_checks,
        "unknown_outputs": unknown,
    }
