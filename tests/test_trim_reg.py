import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from jiatrimpa.spicedata import SpiceDataError, run_ngspice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
RAIL = 1.8
OUTPUTS = ["en", "low", "t4", "t3", "t2", "t1", "t0"]
WORD_BITS = len(OUTPUTS)
EN = 64
LOW = 32
PERIOD = 100e-9

# Icarus messages when the shim did not start, which ngspice reports as warnings
COSIM_FAILURES = [
    "Unable to open input file",
    "mismatched XSPICE/co-simulator",
    "can not be reused",
]

MEASURE_LINE = re.compile(r"^(\w+)\s+=\s+(\S+)")
FAILED_LINE = re.compile(r"measure '(\w+)'\s+failed")


class TrimRunError(Exception):
    """A trim register run did not start, or its output can't be read."""


# log reading

def check_cosim(log):
    for line in log.splitlines():
        for marker in COSIM_FAILURES:
            if marker in line:
                raise TrimRunError(f"co-simulation of jtp_trim_reg did not run: {line.strip()}")


def read_measures(log, names):
    values = {}
    failed = set(FAILED_LINE.findall(log))
    for line in log.splitlines():
        match = MEASURE_LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, text = match.groups()
        if name in values:
            raise TrimRunError(f"measure '{name}' printed twice, so its value is ambiguous")
        try:
            value = float(text)
        except ValueError:
            raise TrimRunError(f"measure '{name}': not a number: '{text}'") from None
        if not math.isfinite(value):
            raise TrimRunError(f"measure '{name}': non-finite value '{text}'")
        values[name] = value

    for name in names:
        if name in failed:
            raise TrimRunError(f"measure '{name}' failed in ngspice")
        if name not in values:
            raise TrimRunError(f"measure '{name}' not found in the ngspice output")
    return values


def level(name, value, rail=RAIL):
    if abs(value) <= 0.1 * rail:
        return 0
    if abs(value - rail) <= 0.1 * rail:
        return 1
    raise TrimRunError(f"{name} = {value:.3f} V is not within 10% of a {rail} V rail")


def word_at(values, stage, rail=RAIL):
    # en first, then low and trim[4:0]
    word = 0
    for pin in OUTPUTS:
        name = f"{pin}_{stage}"
        word = 2 * word + level(name, values[name], rail)
    return word


def read_back(values, stage):
    word = 0
    for k in range(WORD_BITS):
        name = f"sdo_{stage}_{k}"
        word = 2 * word + level(name, values[name])
    return word


def output_names(stage):
    return [f"{pin}_{stage}" for pin in OUTPUTS]


def sdo_names(stage):
    return [f"sdo_{stage}_{k}" for k in range(WORD_BITS)]


# runs

def make_root(path, with_rtl=True):
    # ngspice lowercases the sim_args path, so a root with capitals can't work.
    if str(path) != str(path).lower():
        raise TrimRunError(f"{path}: ngspice lowercases the .vvp path, use a folder without capitals")

    (path / "benches").mkdir(parents=True)
    for name in ["trim_reg.spice", "trim_host.spice"]:
        text = (ROOT / "benches" / name).read_text()
        (path / "benches" / name).write_text(text.replace("$ROOT", str(path)))

    if with_rtl:
        iverilog = shutil.which("iverilog")
        if iverilog is None:
            raise TrimRunError("iverilog is not on PATH")
        (path / "build" / "rtl").mkdir(parents=True)
        result = subprocess.run(
            [iverilog, "-g2012", "-o", str(path / "build" / "rtl" / "jtp_trim_reg.vvp"),
             str(ROOT / "rtl" / "jtp_trim_reg.sv")],
            capture_output=True, text=True, timeout=60,
        )
        if result.returncode != 0:
            raise TrimRunError(f"iverilog failed\n{result.stdout}{result.stderr}")
    return path


def replace_line(text, pattern, line, case):
    text, count = re.subn(pattern, line, text, flags=re.M)
    if count != 1:
        raise TrimRunError(f"{case}: expected one line matching '{pattern}', found {count}")
    return text


def kit_models():
    # The register's output buffers are the kit's transistors.
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise TrimRunError("PDK_ROOT is not set, so the kit's models can't be found")
    library = Path(pdk_root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise TrimRunError(f"{library}: no such model library")
    return f".lib {library} tt\n"


def run_case(root, case, code=None, supply=None, timeout=30):
    text = (CASES / case).read_text().replace("$ROOT", str(root))
    title, _, body = text.partition("\n")
    text = f"{title}\n{kit_models()}{body}"
    if code is not None:
        text = replace_line(text, r"^\.param code=\d+$", f".param code={code}", case)
    if supply is not None:
        text = replace_line(text, r"^vdd vdd18 0 1\.8$", f"vdd vdd18 0 {supply}", case)
    deck = root / case
    deck.write_text(text)
    try:
        log = run_ngspice(deck, root, timeout=timeout)
    except SpiceDataError as error:
        raise TrimRunError(f"ngspice run of {case} failed: {error}") from None
    check_cosim(log)
    return log


@pytest.fixture(scope="module")
def root(tmp_path_factory):
    return make_root(tmp_path_factory.mktemp("trim_reg"))


@pytest.fixture(scope="module")
def load_run(root):
    return run_case(root, "trim_reg_load.cir")


# register with its host, code 21

def test_outputs_from_time_zero(load_run):
    names = ["t4_start_min"] + [f"{pin}_start_max" for pin in ["t3", "t2", "t1", "t0", "en", "low"]]
    values = read_measures(load_run, names)
    assert values["t4_start_min"] > 0.9 * RAIL
    for name in names[1:]:
        assert values[name] < 0.1 * RAIL, name


def test_reset_code(load_run):
    values = read_measures(load_run, output_names("reset"))
    assert word_at(values, "reset") == 16


def test_load_enable_disable(load_run):
    stages = ["load", "enable", "disable"]
    values = read_measures(load_run, sum((output_names(stage) for stage in stages), []))
    assert word_at(values, "load") == 21
    assert word_at(values, "enable") == EN + 21
    assert word_at(values, "disable") == 21


def test_read_back(load_run):
    stages = ["reset", "load", "enable"]
    values = read_measures(load_run, sum((sdo_names(stage) for stage in stages), []))
    assert read_back(values, "reset") == 16
    assert read_back(values, "load") == 21
    assert read_back(values, "enable") == EN + 21


@pytest.mark.parametrize("supply", [1.62, 1.98])
def test_supply_corners(root, supply):
    log = run_case(root, "trim_reg_load.cir", supply=supply)
    values = read_measures(log, output_names("reset") + output_names("enable"))
    assert word_at(values, "reset", supply) == 16
    assert word_at(values, "enable", supply) == EN + 21


# bit order on a supply ramp

@pytest.mark.parametrize("code", [1, 22])
def test_bit_order_on_ramp(root, code):
    log = run_case(root, "trim_reg_ramp.cir", code=code)
    ramp = ["t4_gap_ramp"] + [f"{pin}_ramp" for pin in ["t3", "t2", "t1", "t0", "en", "low"]]
    names = ramp + output_names("load") + output_names("enable") + sdo_names("load")
    values = read_measures(log, names)

    assert values["t4_gap_ramp"] < 0.1 * RAIL
    for name in ramp[1:]:
        assert values[name] < 0.1 * RAIL, name
    assert word_at(values, "load") == code
    assert word_at(values, "enable") == EN + code
    assert read_back(values, "load") == code


# setting changes with en high, code 13

def test_high_low_high(root):
    log = run_case(root, "trim_reg_setting.cir")
    stages = ["enable", "low", "high"]
    names = sum((output_names(stage) for stage in stages), []) + sdo_names("low")
    values = read_measures(log, names + ["low_rise", "low_fall"])

    assert word_at(values, "enable") == EN + 13
    assert word_at(values, "low") == EN + LOW + 13
    assert word_at(values, "high") == EN + 13
    assert read_back(values, "low") == EN + LOW + 13

    # The low pin follows each latch edge within 3 ns.
    assert values["low_rise"] == pytest.approx(3e-6 + 7.5 * PERIOD + 1.5e-9, abs=1.5e-9)
    assert values["low_fall"] == pytest.approx(4e-6 + 7.5 * PERIOD + 1.5e-9, abs=1.5e-9)


# host alone

def host_frame(values, frame, code):
    word = 0
    for k in range(WORD_BITS):
        word = 2 * word + level(f"sdi_{frame}_{k}", values[f"sdi_{frame}_{k}_{code}"])
    latches = [level(f"sle_{frame}_{k}", values[f"sle_{frame}_{k}_{code}"]) for k in range(WORD_BITS + 1)]
    return word, latches


def test_host_code_from_param_and_alterparam(root):
    log = run_case(root, "trim_reg_host.cir")
    for code in [1, 22]:
        edges = [1, 8, 9, 16]
        names = [f"rst_n_rise_{code}"] + [f"sclk_rise_{edge}_{code}" for edge in edges]
        for frame in ["load", "low"]:
            names += [f"sdi_{frame}_{k}_{code}" for k in range(WORD_BITS)]
            names += [f"sle_{frame}_{k}_{code}" for k in range(WORD_BITS + 1)]
        values = read_measures(log, names)

        # first shift edge at start + 0.5 periods, latch edge at start + 7.5 periods
        assert values[f"rst_n_rise_{code}"] == pytest.approx(0.5e-6, abs=2e-9)
        assert values[f"sclk_rise_1_{code}"] == pytest.approx(2e-6 + 0.5 * PERIOD, abs=2e-9)
        assert values[f"sclk_rise_8_{code}"] == pytest.approx(2e-6 + 7.5 * PERIOD, abs=2e-9)
        assert values[f"sclk_rise_9_{code}"] == pytest.approx(3e-6 + 0.5 * PERIOD, abs=2e-9)
        assert values[f"sclk_rise_16_{code}"] == pytest.approx(3e-6 + 7.5 * PERIOD, abs=2e-9)

        latches = [0] * WORD_BITS + [1]
        assert host_frame(values, "load", code) == (code, latches)
        assert host_frame(values, "low", code) == (EN + LOW + code, latches)


# failures

def test_missing_vvp_fails(tmp_path_factory):
    # Without its .vvp, ngspice either runs on with the outputs stuck low or
    # hangs, so the run is given a short time-out.
    empty = make_root(tmp_path_factory.mktemp("trim_reg_novvp"), with_rtl=False)
    with pytest.raises(TrimRunError, match="did not run|did not finish"):
        run_case(empty, "trim_reg_load.cir", timeout=8)


def test_garbled_and_missing_measures():
    log = (CASES / "trim_reg_garbled.log").read_text()
    assert read_measures(log, ["en_load"]) == {"en_load": 0.0}
    with pytest.raises(TrimRunError, match="not a number"):
        read_measures(log, ["t4_load"])
    with pytest.raises(TrimRunError, match="failed"):
        read_measures(log, ["t3_load"])
    with pytest.raises(TrimRunError, match="not found"):
        read_measures(log, ["t2_load"])
    with pytest.raises(TrimRunError, match="twice"):
        read_measures(log, ["t1_load"])


def test_levels():
    assert level("x", 1.75) == 1
    assert level("x", 0.05) == 0
    assert level("x", 1.62 * 0.95, rail=1.62) == 1
    for value in [0.9, 0.3, 1.5, 2.1, -0.3]:
        with pytest.raises(TrimRunError, match="within 10%"):
            level("x", value)
    with pytest.raises(TrimRunError, match="within 10%"):
        level("x", 1.8, rail=0.9)


def test_words_msb_first():
    values = {f"{pin}_probe": RAIL * bit for pin, bit in zip(OUTPUTS, [0, 1, 1, 0, 1, 1, 0])}
    assert word_at(values, "probe") == 54
    values = {f"{pin}_probe": RAIL * bit for pin, bit in zip(OUTPUTS, [1, 0, 0, 0, 1, 1, 0])}
    assert word_at(values, "probe") == 70
    values = {f"sdo_probe_{k}": RAIL * bit for k, bit in enumerate([1, 0, 0, 0, 0, 0, 1])}
    assert read_back(values, "probe") == 65


def test_capital_root_refused(tmp_path):
    with pytest.raises(TrimRunError, match="capitals"):
        make_root(tmp_path / "Trim")
