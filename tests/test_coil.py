import math
from pathlib import Path

import numpy as np
import pytest

from jiatrimpa.spicedata import read_wrdata, run_ngspice

CASES = Path(__file__).parent / "cases"
F0 = 850e6

# instances in coil_board.cir
COILS = {"1": 4.7e-9, "2": 10e-9, "3": 22e-9}


@pytest.fixture(scope="module")
def coil_run(tmp_path_factory):
    workdir = tmp_path_factory.mktemp("coil")
    run_ngspice(CASES / "coil_board.cir", workdir)
    names = [f"z{index}" for index in COILS]
    ac = read_wrdata(workdir / "coil_ac.dat", ["frequency", *names])
    dc = read_wrdata(workdir / "coil_dc.dat", [f"r{index}" for index in COILS])
    return ac, dc


@pytest.fixture(scope="module")
def trap_run(tmp_path_factory):
    workdir = tmp_path_factory.mktemp("trap")
    run_ngspice(CASES / "coil_board.cir", workdir)
    ac = read_wrdata(workdir / "coil_trap.dat", ["frequency", "z4"])
    dc = read_wrdata(workdir / "coil_dc.dat", ["r4"])
    return ac, dc


@pytest.mark.parametrize("index", COILS)
def test_quality_factor(coil_run, index):
    ac, _ = coil_run
    assert np.array_equal(ac["frequency"], [F0])
    impedance = ac[f"z{index}"][0]
    assert abs(impedance.imag / impedance.real / 10 - 1) < 0.01


@pytest.mark.parametrize("index", COILS)
def test_dc_resistance(coil_run, index):
    _, dc = coil_run
    expected = 2 * math.pi * F0 * COILS[index] / 100
    assert abs(dc[f"r{index}"][0] / expected - 1) < 0.01


# trap coil, l = 18 nH and f0 = 1.7 GHz

def test_trap_coil_quality_factor_at_its_own_frequency(trap_run):
    ac, _ = trap_run
    assert np.array_equal(ac["frequency"], [1.7e9])
    impedance = ac["z4"][0]
    assert abs(impedance.imag / impedance.real / 10 - 1) < 0.01


def test_trap_coil_dc_resistance(trap_run):
    _, dc = trap_run
    assert abs(dc["r4"][0] / (2 * math.pi * 1.7e9 * 18e-9 / 100) - 1) < 0.01
