import os
import subprocess
import sys
from pathlib import Path

import pytest

from jiatrimpa import logic
from jiatrimpa.logic import LogicError, read_bench, read_figure, read_reset_bench

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


# parser

@pytest.mark.parametrize("name, failures, unknown", [
    ("logic_figures.txt", 3, 7),
    ("logic_figures_swapped.txt", 7, 3),
])
def test_figures_in_either_order(name, failures, unknown):
    text = case(name)
    assert read_figure(text, "failures") == failures
    assert read_figure(text, "unknown_outputs") == unknown


def test_bench_output():
    assert read_bench(case("logic_bench.txt")) == (4211, 2)


def test_reset_output():
    assert read_reset_bench(case("logic_reset.txt")) == (24, 7)


@pytest.mark.parametrize("name, message", [
    ("logic_bench_missing.txt", "no 'failures"),
    ("logic_bench_duplicate.txt", "printed 2 times"),
    ("logic_bench_garbled.txt", "not an integer"),
    ("logic_bench_non_integer.txt", "not an integer"),
    ("logic_bench_no_checks.txt", "no check"),
])
def test_bad_bench_output(name, message):
    with pytest.raises(LogicError, match=message):
        read_bench(case(name))


def test_reset_output_is_not_bench_output():
    with pytest.raises(LogicError, match="no 'failures"):
        read_bench(case("logic_reset.txt"))


def test_missing_iverilog(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(LogicError, match="iverilog not found"):
        logic.run(tmp_path / "run")


def test_command_bench_needs_signoff_dir():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run(
        [sys.executable, str(ROOT / "benches" / "logic.py")],
        cwd=ROOT, capture_output=True, text=True, env=environment,
    )
    assert result.returncode != 0
    assert "failures" not in result.stdout


# real runs in Icarus

def slipped(tmp_path, old, new):
    text = logic.REGISTER.read_text()
    assert text.count(old) == 1
    register = tmp_path / "jtp_trim_reg.sv"
    register.write_text(text.replace(old, new))
    return register


def test_icarus_register(tmp_path):
    result = logic.run(tmp_path)
    assert result["failures"] == 0
    assert result["unknown_outputs"] == 0
    assert result["checks"] > 5000
    assert result["reset_checks"] > 0


def test_icarus_sdo_from_wrong_stage(tmp_path):
    register = slipped(tmp_path, "assign sdo             = shift_word[6];", "assign sdo             = shift_word[5];")
    result = logic.run(tmp_path / "run", register)
    assert result["failures"] > 0
    assert result["unknown_outputs"] == 0


@pytest.mark.parametrize("new", [
    "assign {low, en, trim} = latched_word;",
    "assign {en, low, trim} = {latched_word[6], 1'b0, latched_word[4:0]};",
])
def test_icarus_setting_bit(tmp_path, new):
    register = slipped(tmp_path, "assign {en, low, trim} = latched_word;", new)
    result = logic.run(tmp_path / "run", register)
    assert result["failures"] > 0
    assert result["unknown_outputs"] == 0


def test_icarus_outputs_without_reset(tmp_path):
    register = slipped(tmp_path, "            latched_word <= RESET_WORD;\n", "")
    result = logic.run(tmp_path / "run", register)
    assert result["failures"] > 0
    assert result["unknown_outputs"] > 0


def test_icarus_compile_error(tmp_path):
    register = slipped(tmp_path, "endmodule", "endmodul")
    with pytest.raises(LogicError, match="iverilog failed"):
        logic.run(tmp_path / "run", register)
