import cmath
import math

import pytest

from jiatrimpa import mismatch
from jiatrimpa.mismatch import Mismatch, MismatchError

F0 = mismatch.F0


@pytest.mark.parametrize("magnitude, phase, resistance, reactance", [
    (0.5, 0, 150.0, 0.0),
    (0.5, 180, 50 / 3, 0.0),
    (0.5, 90, 30.0, 40.0),
    (0.5, 270, 30.0, -40.0),
    (1 / 3, 0, 100.0, 0.0),
    (0.0, 0, 50.0, 0.0),
])
def test_known_loads(magnitude, phase, resistance, reactance):
    load = Mismatch(magnitude, phase)
    assert load.resistance == pytest.approx(resistance, abs=1e-9)
    assert load.reactance == pytest.approx(reactance, abs=1e-9)


@pytest.mark.parametrize("load", mismatch.grid())
def test_gamma_at_f0_is_the_one_asked_for(load):
    assert abs(load.gamma(F0) - load.gamma_f0) < 1e-12
    assert abs(load.gamma(F0)) == pytest.approx(load.magnitude, abs=1e-12)


def test_harmonics_follow_the_series_elements():
    inductive = Mismatch(0.5, 90)
    assert inductive.impedance(2 * F0) == pytest.approx(complex(30, 80))
    assert inductive.impedance(0) == pytest.approx(complex(30, 0))
    capacitive = Mismatch(0.5, 270)
    assert capacitive.impedance(2 * F0) == pytest.approx(complex(30, -20))
    assert capacitive.admittance(0) == 0
    assert capacitive.gamma(0) == 1


def test_spice_lines_give_the_elements():
    assert Mismatch(0.5, 0).spice("a", "n") == ["ra n 0 150"]
    inductive = Mismatch(0.5, 90).spice("a", "n")
    assert inductive[0] == "ra n a_mid 30"
    henry = float(inductive[1].split()[-1])
    assert 2 * math.pi * F0 * henry == pytest.approx(40, rel=1e-6)
    capacitive = Mismatch(0.5, 270).spice("a", "n")
    farad = float(capacitive[1].split()[-1])
    assert capacitive[1].startswith("ca a_mid 0 ")
    assert 1 / (2 * math.pi * F0 * farad) == pytest.approx(40, rel=1e-6)


def test_grid_has_the_centre_and_three_rings():
    points = mismatch.grid()
    assert len(points) == 25
    assert points[0].magnitude == 0
    assert [point.phase_deg for point in points[1:9]] == [45.0 * k for k in range(8)]
    assert {round(point.magnitude, 6) for point in points[1:]} == {round(1 / 6, 6), round(1 / 3, 6), 0.5}


def test_vswr():
    assert mismatch.vswr(0.5) == pytest.approx(3.0)


@pytest.mark.parametrize("magnitude, phase", [(1.0, 0), (-0.1, 0), (math.nan, 0), (0.5, math.inf)])
def test_impossible_loads_fail(magnitude, phase):
    with pytest.raises(MismatchError):
        Mismatch(magnitude, phase)


def test_negative_frequency_fails():
    with pytest.raises(MismatchError):
        Mismatch(0.5, 90).impedance(-1)


def test_phase_sign():
    # A load at +90 deg is inductive, the one at -90 deg capacitive.
    assert cmath.phase(Mismatch(0.5, 90).gamma_f0) > 0
    assert Mismatch(0.5, 90).reactance > 0 > Mismatch(0.5, -90).reactance
