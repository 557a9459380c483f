import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
FIGURES = ("ratio_err_high_pct", "ratio_err_low_pct", "ratio_err_pct")


def run_bench(tmp_path, cell, err_high=0.0, err_low=0.0):
    """The array deck after the lines that signoff puts ahead of it, with `cell` as jtp_out."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    body = (ROOT / "benches" / "array.spice").read_text().split("\n", 1)[1]
    include = f".include {cell}\n" if cell else ""
    deck = tmp_path / "run.sp"
    deck.write_text(f"* array bench on a stand-in\n.param vdd=3.3\n"
                    f".param err_high={err_high} err_low={err_low}\n{include}{body}")
    result = subprocess.run([ngspice, "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    log = result.stdout + result.stderr
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", log, re.MULTILINE)}


# known ratio errors, worse in each setting in turn

@pytest.mark.parametrize("err_high, err_low", [(0.03, 0.01), (0.01, 0.03)])
def test_known_errors(tmp_path, err_high, err_low):
    figures = run_bench(tmp_path, CASES / "array_stub.spice", err_high, err_low)
    assert figures["ratio_err_high_pct"] == pytest.approx(100 * err_high, abs=0.01)
    assert figures["ratio_err_low_pct"] == pytest.approx(100 * err_low, abs=0.01)
    assert figures["ratio_err_pct"] == pytest.approx(100 * max(err_high, err_low), abs=0.01)


def test_error_below_ideal(tmp_path):
    figures = run_bench(tmp_path, CASES / "array_stub.spice", -0.02, 0.005)
    assert figures["ratio_err_high_pct"] == pytest.approx(2.0, abs=0.01)
    assert figures["ratio_err_pct"] == pytest.approx(2.0, abs=0.01)


# no figure without a cell of the new ports

@pytest.mark.parametrize("cell", [CASES / "array_stub_old_ports.spice", None])
def test_no_figure_without_cell(tmp_path, cell):
    figures = run_bench(tmp_path, cell)
    assert not set(FIGURES) & set(figures)
