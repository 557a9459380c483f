import cmath
import math
from pathlib import Path

import numpy as np
import pytest
import skrf

from jiatrimpa.spicedata import SpiceDataError, run_ngspice
from jiatrimpa.stability import edwards_sinsky_mu, gain_db, s11_db, stability_summary, worst_mu

CASES = Path(__file__).parent / "cases"


def two_port(s11=0, s12=0, s21=0, s22=0):
    return np.array([[s11, s12], [s21, s22]], dtype=complex)


def attenuator(mu):
    # a matched attenuator with S21 = S12 = a has mu = 1 / a^2
    a = 1 / math.sqrt(mu)
    return two_port(s12=a, s21=a)


# closed forms

def test_matched_attenuator():
    a = 10 ** (-3 / 20)
    assert edwards_sinsky_mu(two_port(s12=a, s21=a)) == pytest.approx(1 / a**2, rel=1e-12)


def test_unilateral_amplifier():
    s = two_port(s11=cmath.rect(0.3, 0.7), s21=3.0, s22=cmath.rect(0.4, -1.0))
    assert edwards_sinsky_mu(s) == pytest.approx(1 / 0.4, rel=1e-12)


def test_unilateral_with_gain_at_the_output():
    s = two_port(s11=0.2j, s21=3.0, s22=cmath.rect(1.25, 2.0))
    assert edwards_sinsky_mu(s) == pytest.approx(0.8, rel=1e-12)


def test_matched_with_feedback():
    s = two_port(s12=0.5j, s21=-4.0)
    assert edwards_sinsky_mu(s) == pytest.approx(0.5, rel=1e-12)


def test_agrees_with_rollett():
    # mu > 1 exactly when K > 1 and |Delta| < 1
    generator = np.random.default_rng(11)
    s = generator.uniform(0, 1.2, (1000, 2, 2)) * np.exp(
        1j * generator.uniform(-math.pi, math.pi, (1000, 2, 2))
    )
    s[:, 1, 0] *= 3
    s[:, 0, 1] *= 0.3
    network = skrf.Network(frequency=np.arange(1, 1001) * 1e6, s=s, z0=50)
    rollett = network.stability
    delta = s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0]
    mu = edwards_sinsky_mu(s)

    clear = np.abs(mu - 1) > 1e-6
    stable = (rollett > 1) & (np.abs(delta) < 1)
    assert np.count_nonzero(clear & (mu > 1)) > 50
    assert np.count_nonzero(clear & (mu < 1)) > 50
    assert np.array_equal((mu > 1)[clear], stable[clear])


def test_shape_is_checked():
    with pytest.raises(ValueError, match=r"shape \(\.\.\., 2, 2\)"):
        edwards_sinsky_mu(np.zeros((3, 3)))


# worst over frequency

FREQUENCY = np.array([1e8, 4e8, 8.5e8, 1.2e9, 2e9])


def test_worst_lowest_first():
    s = np.array([attenuator(mu) for mu in (1.5, 2.0, 3.0, 2.5, 4.0)])
    assert worst_mu(FREQUENCY, s, 0, 3e9) == pytest.approx((1.5, 1e8))


def test_worst_lowest_last():
    s = np.array([attenuator(mu) for mu in (4.0, 3.0, 2.5, 2.0, 1.5)])
    assert worst_mu(FREQUENCY, s, 0, 3e9) == pytest.approx((1.5, 2e9))


def test_worst_inside_band_only():
    s = np.array([attenuator(mu) for mu in (1.1, 2.0, 1.8, 2.5, 1.2)])
    assert worst_mu(FREQUENCY, s, 4e8, 1.2e9) == pytest.approx((1.8, 8.5e8))


def test_worst_band_edges_are_included():
    s = np.array([attenuator(mu) for mu in (1.1, 2.0, 1.8, 2.5, 1.2)])
    assert worst_mu(FREQUENCY, s, 1e8, 1e8) == pytest.approx((1.1, 1e8))


def test_worst_at_upper_band_edge():
    s = np.array([attenuator(mu) for mu in (1.1, 2.0, 1.8, 1.3, 1.2)])
    assert worst_mu(FREQUENCY, s, 4e8, 1.2e9) == pytest.approx((1.3, 1.2e9))


def test_worst_empty_band():
    s = np.array([attenuator(2.0)] * 5)
    with pytest.raises(ValueError, match="no frequency point between"):
        worst_mu(FREQUENCY, s, 5e8, 6e8)


# gain

def test_gain_at_a_point_and_between():
    s = np.array([two_port(s21=gain) for gain in (1.0, 2.0, 4.0, 8.0, 16.0)])
    assert gain_db(FREQUENCY, s, 8.5e8) == pytest.approx(20 * math.log10(4))

    # interpolated in dB, so half way between 6.02 dB and 12.04 dB
    halfway = (FREQUENCY[1] + FREQUENCY[2]) / 2
    assert gain_db(FREQUENCY, s, halfway) == pytest.approx(20 * math.log10(2 * math.sqrt(2)))


def test_gain_outside_data():
    s = np.array([two_port(s21=2.0)] * 5)
    with pytest.raises(ValueError, match="outside the data"):
        gain_db(FREQUENCY, s, 3e9)


# input match

def test_s11_reads_the_input_not_the_output_or_the_gain():
    s = np.array([two_port(s11=-0.1j * k, s21=4.0, s22=0.8) for k in (1.0, 2.0, 4.0, 8.0, 9.0)])
    assert s11_db(FREQUENCY, s, 8.5e8) == pytest.approx(20 * math.log10(0.4))
    halfway = (FREQUENCY[0] + FREQUENCY[1]) / 2
    assert s11_db(FREQUENCY, s, halfway) == pytest.approx(20 * math.log10(0.1 * math.sqrt(2)))


def test_s11_of_exactly_zero_raises():
    s = np.array([two_port(s21=2.0)] * 5)
    with pytest.raises(ValueError, match="S11 is zero"):
        s11_db(FREQUENCY, s, 8.5e8)


# Touchstone from ngspice

def amplifier(frequency):
    # values in stability_amplifier.cir
    omega = 2 * math.pi * frequency
    tank = 1 / (1 / 1e3 + 1 / (1j * omega * 10e-9) + 1j * omega * 3.5e-12)
    z22 = 50 + tank
    mu = np.abs((z22 + 50) / (z22 - 50))
    s21 = -0.12 * z22 * 50 / (z22 + 50)
    return mu, 20 * np.log10(np.abs(s21))


@pytest.fixture(scope="module")
def amplifier_file(tmp_path_factory):
    workdir = tmp_path_factory.mktemp("stability")
    run_ngspice(CASES / "stability_amplifier.cir", workdir)
    return workdir / "stability_amplifier.s2p"


def test_summary_from_touchstone(amplifier_file):
    summary = stability_summary(amplifier_file, 1e8, 2.1e9, 8.5e8)
    grid = np.linspace(1e8, 2.1e9, 41)
    mu, gain = amplifier(grid)
    assert 1e8 < summary.mu_frequency < 2.1e9
    assert summary.mu_frequency == pytest.approx(grid[np.argmin(mu)])
    assert summary.mu_min == pytest.approx(mu.min(), rel=1e-4)
    assert summary.gain_db == pytest.approx(gain[grid == 8.5e8][0], abs=1e-3)
    assert summary.s11_db == pytest.approx(20 * math.log10(0.2), abs=1e-3)


def test_summary_interpolates_gain(amplifier_file):
    summary = stability_summary(amplifier_file, 1e8, 2.1e9, 8.75e8)
    _, gain = amplifier(np.array([8.5e8, 9e8]))
    assert summary.gain_db == pytest.approx(gain.mean(), abs=1e-3)
    assert abs(summary.gain_db - gain[0]) > 0.05
    assert abs(summary.gain_db - gain[1]) > 0.05


def test_summary_band_outside_file(amplifier_file):
    with pytest.raises(SpiceDataError, match="does not cover the band"):
        stability_summary(amplifier_file, 3e9, 4e9, 8.5e8)


@pytest.mark.parametrize("f_low, f_high", [(5e7, 2.1e9), (1e8, 2.2e9)])
def test_summary_band_edge_beyond_file(amplifier_file, f_low, f_high):
    with pytest.raises(SpiceDataError, match="does not cover the band"):
        stability_summary(amplifier_file, f_low, f_high, 8.5e8)


def test_summary_gain_outside_file(amplifier_file):
    with pytest.raises(SpiceDataError, match="outside the data"):
        stability_summary(amplifier_file, 1e8, 2.1e9, 2.5e9)


def test_summary_missing_file(tmp_path):
    with pytest.raises(SpiceDataError, match="no such Touchstone file"):
        stability_summary(tmp_path / "absent.s2p", 1e8, 2e9, 8.5e8)


def test_summary_garbled_file(amplifier_file, tmp_path):
    lines = amplifier_file.read_text().splitlines()
    lines[6] = lines[6].replace("e", "q", 3)
    garbled = tmp_path / "garbled.s2p"
    garbled.write_text("\n".join(lines) + "\n")
    with pytest.raises(SpiceDataError, match="not a readable Touchstone file"):
        stability_summary(garbled, 1e8, 2e9, 8.5e8)
