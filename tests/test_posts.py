import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from jiatrimpa.spicedata import run_ngspice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
POWER_FIGURES = [
    "p1db_dbm", "psat_dbm", "eff_sat_pct", "pdc_sat_mw",
    "vd_peak_v", "h2_rejection_db", "pae_sat_pct", "gain_ss_db", "past_sat_db",
    "pdc_0dbm_mw", "drv_0dbm_ma", "drv_share_0dbm_pct",
]


def run_post(script, folder):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run(
        [sys.executable, str(ROOT / "benches" / script)],
        cwd=ROOT, capture_output=True, text=True, env=environment, timeout=120,
    )


def figures(stdout):
    found = {}
    for line in stdout.splitlines():
        if "=" in line:
            name, value = (part.strip() for part in line.split("=", 1))
            assert name not in found
            found[name] = float(value)
    return found


# sparam

def amplifier(frequency):
    # values in post_sparam.cir
    omega = 2 * math.pi * frequency
    tank = 1 / (1 / 1e3 + 1 / (1j * omega * 10e-9) + 1j * omega * 3.5e-12)
    z22 = 50 + tank
    mu = np.abs((z22 + 50) / (z22 - 50))
    s21 = -0.12 * z22 * 50 / (z22 + 50)
    return mu, 20 * np.log10(np.abs(s21))


def touchstone(path, frequency, mu, s21=4.0, s11=0.25):
    # two-port with S22 = 0 and S12 = (1 - S11) / (mu S21), so mu is exact
    lines = ["# Hz S RI R 50"]
    for point, value in zip(frequency, mu):
        s12 = (1 - s11) / (value * s21)
        lines.append(f"{point:.6e} {s11:.6e} 0 {s21:.6e} 0 {s12:.6e} 0 0 0")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_sparam_from_ngspice(tmp_path):
    run_ngspice(CASES / "post_sparam.cir", tmp_path)
    result = run_post("sparam_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert list(found) == ["mu_min", "mu_min_freq_ghz", "gain_db", "s11_db"]
    assert found["s11_db"] == pytest.approx(20 * math.log10(0.2), abs=1e-3)

    grid = np.linspace(1e8, 3e9, 30)
    mu, _ = amplifier(grid)
    assert found["mu_min"] == pytest.approx(mu.min(), rel=1e-4)
    assert found["mu_min_freq_ghz"] == pytest.approx(grid[np.argmin(mu)] / 1e9)

    # 850 MHz lies half way between two points, and gain is interpolated in dB
    _, gain = amplifier(np.array([8e8, 9e8]))
    assert found["gain_db"] == pytest.approx(gain.mean(), abs=1e-3)
    assert abs(found["gain_db"] - amplifier(np.array([8.5e8]))[1][0]) > 0.05


@pytest.mark.parametrize("worst, frequency_ghz", [(0, 0.1), (-1, 3.0)])
def test_sparam_worst_at_either_edge(tmp_path, worst, frequency_ghz):
    frequency = np.linspace(1e8, 3e9, 59)
    mu = np.linspace(1.8, 3.0, 59)
    if worst == -1:
        mu = mu[::-1]
    mu[worst] = 1.2
    touchstone(tmp_path / "sparam.s2p", frequency, mu)
    result = run_post("sparam_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["mu_min"] == pytest.approx(1.2, rel=1e-6)
    assert found["mu_min_freq_ghz"] == pytest.approx(frequency_ghz)
    assert found["gain_db"] == pytest.approx(20 * math.log10(4.0), abs=1e-6)
    assert found["s11_db"] == pytest.approx(20 * math.log10(0.25), abs=1e-6)


@pytest.mark.parametrize(
    "low, high",
    [(1e8, 2.9e9), (2e8, 3e9), (9e8, 3e9)],
)
def test_sparam_short_sweep(tmp_path, low, high):
    frequency = np.linspace(low, high, 30)
    touchstone(tmp_path / "sparam.s2p", frequency, np.full(30, 2.0))
    result = run_post("sparam_post.py", tmp_path)
    assert result.returncode != 0
    assert "does not cover the band" in result.stderr
    assert "=" not in result.stdout


def test_sparam_missing(tmp_path):
    result = run_post("sparam_post.py", tmp_path)
    assert result.returncode != 0
    assert "no such Touchstone file" in result.stderr


def test_sparam_garbled(tmp_path):
    path = touchstone(tmp_path / "sparam.s2p", np.linspace(1e8, 3e9, 30), np.full(30, 2.0))
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "q", 2)
    path.write_text("\n".join(lines) + "\n")
    result = run_post("sparam_post.py", tmp_path)
    assert result.returncode != 0
    assert "not a readable Touchstone file" in result.stderr


def test_sparam_without_signoff_dir():
    result = run_post("sparam_post.py", None)
    assert result.returncode != 0
    assert "SIGNOFF_DIR is not set" in result.stderr


# power

@pytest.fixture(scope="module")
def power_folder(tmp_path_factory):
    sys.path.insert(0, str(ROOT / "tests"))
    import test_powersweep as sweep_cases

    folder = tmp_path_factory.mktemp("power")
    (folder / "power_schedule.txt").write_text(sweep_cases.SCHEDULE_TEXT)
    sweep_cases.write_sweep(folder / "power_sweep.txt", sweep_cases.synthetic())
    driver = sweep_cases.synthetic_driver()
    np.savetxt(folder / "power_driver.txt", np.column_stack([driver["time"], driver["idrv"]]),
               fmt="%.10e", header=" time            idrv", comments="")
    return folder, sweep_cases


def test_power_figures(power_folder):
    folder, sweep_cases = power_folder
    result = run_post("power_post.py", folder)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert list(found) == POWER_FIGURES

    _, psat = sweep_cases.expected_at(3.0)
    _, p1db = sweep_cases.expected_at(1.0)
    assert found["psat_dbm"] == pytest.approx(sweep_cases.dbm(psat), abs=0.03)
    assert found["p1db_dbm"] == pytest.approx(sweep_cases.dbm(p1db), abs=0.03)
    assert found["vd_peak_v"] == pytest.approx(3.3 + 0.5 + 1.6, abs=1e-3)
    position = sweep_cases.position_at_output(0.0)
    assert found["drv_0dbm_ma"] == pytest.approx(1e3 * sweep_cases.driver_mean(position), rel=2e-3)


def test_power_without_driver_file(power_folder, tmp_path):
    folder, _ = power_folder
    for name in ("power_schedule.txt", "power_sweep.txt"):
        (tmp_path / name).write_text((folder / name).read_text())
    result = run_post("power_post.py", tmp_path)
    assert result.returncode != 0
    assert "power_driver.txt" in result.stderr


def test_power_unsettled(power_folder, tmp_path):
    folder, sweep_cases = power_folder
    (tmp_path / "power_schedule.txt").write_text(sweep_cases.SCHEDULE_TEXT)
    sweep = sweep_cases.synthetic()
    late = sweep["time"] > sweep_cases.SCHEDULE.level_end(16) - 5 / sweep_cases.SCHEDULE.f0
    sweep["v(load)"][late] *= 0.9
    sweep_cases.write_sweep(tmp_path / "power_sweep.txt", sweep)
    result = run_post("power_post.py", tmp_path)
    assert result.returncode != 0
    assert "level 16 (-4 dBm) has not settled" in result.stderr
    assert "=" not in result.stdout


def test_power_missing_sweep(power_folder, tmp_path):
    folder, sweep_cases = power_folder
    (tmp_path / "power_schedule.txt").write_text(sweep_cases.SCHEDULE_TEXT)
    result = run_post("power_post.py", tmp_path)
    assert result.returncode != 0
    assert "no such wrdata file" in result.stderr


def test_power_garbled_schedule(power_folder, tmp_path):
    folder, sweep_cases = power_folder
    (tmp_path / "power_schedule.txt").write_text(sweep_cases.SCHEDULE_TEXT.replace("levels 17", "levels x"))
    (tmp_path / "power_sweep.txt").write_text((folder / "power_sweep.txt").read_text())
    result = run_post("power_post.py", tmp_path)
    assert result.returncode != 0
    assert "not a number: 'x'" in result.stderr


def test_power_without_signoff_dir():
    result = run_post("power_post.py", None)
    assert result.returncode != 0
    assert "SIGNOFF_DIR is not set" in result.stderr
