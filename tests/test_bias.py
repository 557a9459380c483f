import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from jiatrimpa.bias import BiasError, analyse_folder, figures, report, span_pct

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

TEMPERATURES = (-40, 27, 85)


def run_post(folder):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run(
        [sys.executable, str(ROOT / "benches" / "bias_post.py")],
        cwd=ROOT, capture_output=True, text=True, env=environment, timeout=120,
    )


def printed_figures(stdout):
    found = {}
    for line in stdout.splitlines():
        if "=" in line:
            name, value = (part.strip() for part in line.split("=", 1))
            assert name not in found
            found[name] = float(value)
    return found


def write_trace(path, high, low, reference=150.0):
    """Ramp to 3 us, high from 3 to 4 us, a spike between the windows, low from 5 to 6 us."""
    time = np.linspace(0, 6e-6, 601)
    driver = np.interp(time, [0, 1e-6, 3e-6], [0, 3 * high, high])
    driver = np.where(time >= 3e-6, high, driver)
    driver = np.where((time > 4e-6) & (time < 5e-6), 5 * high, driver)
    driver = np.where(time >= 5e-6, low, driver)
    table = np.column_stack((time, driver, time, np.full_like(time, reference)))
    np.savetxt(path, table, fmt="%.10e", header="time idrv_ma time iref_ua", comments=" ")


def write_run(folder, high, low):
    shutil.copy(CASES / "bias_windows.txt", folder / "bias_windows.txt")
    for temperature, high_ma, low_ma in zip(TEMPERATURES, high, low):
        write_trace(folder / f"bias_{temperature}.txt", high_ma, low_ma)


# known answers

def test_window_means_and_span(tmp_path):
    write_run(tmp_path, high=(8.0, 10.0, 12.0), low=(4.4, 4.0, 4.2))
    found = figures(analyse_folder(tmp_path))
    assert found["drv_high_m40_ma"] == pytest.approx(8.0, rel=1e-9)
    assert found["drv_high_27_ma"] == pytest.approx(10.0, rel=1e-9)
    assert found["drv_high_85_ma"] == pytest.approx(12.0, rel=1e-9)
    assert found["drv_low_m40_ma"] == pytest.approx(4.4, rel=1e-9)
    assert found["drv_low_27_ma"] == pytest.approx(4.0, rel=1e-9)
    assert found["drv_low_85_ma"] == pytest.approx(4.2, rel=1e-9)
    assert found["drv_low_span_pct"] == pytest.approx(100 * 0.4 / 4.2, rel=1e-9)
    assert len(found) == 7


def test_flat_low_setting_has_no_span(tmp_path):
    write_run(tmp_path, high=(8.0, 10.0, 12.0), low=(4.0, 4.0, 4.0))
    assert figures(analyse_folder(tmp_path))["drv_low_span_pct"] == pytest.approx(0.0, abs=1e-9)


def test_the_span_ignores_the_high_setting(tmp_path):
    write_run(tmp_path, high=(2.0, 10.0, 40.0), low=(4.0, 4.1, 4.0))
    assert figures(analyse_folder(tmp_path))["drv_low_span_pct"] == pytest.approx(100 * 0.1 / (12.1 / 3), rel=1e-9)


@pytest.mark.parametrize("low", [(3.0, 4.0, 5.0), (5.0, 4.0, 3.0), (4.0, 5.0, 3.0), (3.0, 5.0, 4.0)])
def test_span_in_every_order(tmp_path, low):
    write_run(tmp_path, high=(10.0, 10.0, 10.0), low=low)
    assert figures(analyse_folder(tmp_path))["drv_low_span_pct"] == pytest.approx(50.0, rel=1e-9)


def test_span_of_unequal_values():
    assert span_pct([1.0, 3.0]) == pytest.approx(100.0)
    assert span_pct([3.0, 1.0]) == pytest.approx(100.0)


def test_report_lists_every_window(tmp_path):
    write_run(tmp_path, high=(8.0, 10.0, 12.0), low=(4.4, 4.0, 4.2))
    lines = report(analyse_folder(tmp_path))
    table = [line for line in lines if "=" not in line]
    assert sum(line.startswith(("high", "low")) for line in table) == 6


# post script

def test_post_prints_only_the_figures(tmp_path):
    write_run(tmp_path, high=(8.0, 10.0, 12.0), low=(4.4, 4.0, 4.2))
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    found = printed_figures(result.stdout)
    assert set(found) == {
        "drv_high_m40_ma", "drv_high_27_ma", "drv_high_85_ma",
        "drv_low_m40_ma", "drv_low_27_ma", "drv_low_85_ma", "drv_low_span_pct",
    }
    assert found["drv_low_m40_ma"] == pytest.approx(4.4, rel=1e-5)


def test_post_needs_signoff_dir():
    result = run_post(None)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


def test_post_fails_without_figures(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert printed_figures(result.stdout) == {}


# missing and garbled inputs

def test_missing_windows(tmp_path):
    with pytest.raises(BiasError, match="no such windows file"):
        analyse_folder(tmp_path)


def test_missing_trace(tmp_path):
    write_run(tmp_path, high=(8.0, 10.0, 12.0), low=(4.4, 4.0, 4.2))
    (tmp_path / "bias_85.txt").unlink()
    with pytest.raises(BiasError, match="bias_85.txt: no such wrdata file"):
        analyse_folder(tmp_path)


@pytest.mark.parametrize("case, message", [
    ("bias_windows_garbled.txt", "not a number"),
    ("bias_windows_no_header.txt", "expected the header"),
    ("bias_windows_one_setting.txt", "no window for the low setting at 85 C"),
    ("bias_windows_twice.txt", "two windows for the low setting at -40 C"),
    ("bias_windows_backwards.txt", "before its start"),
    ("bias_windows_one_temperature.txt", "fewer than two temperatures"),
    ("bias_windows_unknown_setting.txt", "unknown setting 'medium'"),
])
def test_bad_windows(tmp_path, case, message):
    write_run(tmp_path, high=(8.0, 10.0, 12.0), low=(4.4, 4.0, 4.2))
    shutil.copy(CASES / case, tmp_path / "bias_windows.txt")
    with pytest.raises(BiasError, match=message):
        analyse_folder(tmp_path)


@pytest.mark.parametrize("case, message", [
    ("bias_trace_garbled.txt", "not a number"),
    ("bias_trace_no_driver.txt", "vector 'idrv_ma' not found"),
    ("bias_trace_short.txt", "outside the run"),
])
def test_bad_trace(tmp_path, case, message):
    write_run(tmp_path, high=(8.0, 10.0, 12.0), low=(4.4, 4.0, 4.2))
    shutil.copy(CASES / case, tmp_path / "bias_27.txt")
    with pytest.raises(BiasError, match=message):
        analyse_folder(tmp_path)


def test_reversed_driver_current_fails(tmp_path):
    write_run(tmp_path, high=(8.0, -10.0, 12.0), low=(4.4, 4.0, 4.2))
    with pytest.raises(BiasError, match="not biased"):
        analyse_folder(tmp_path)


def test_garbled_run_prints_no_figures(tmp_path):
    write_run(tmp_path, high=(8.0, 10.0, 12.0), low=(4.4, 4.0, 4.2))
    shutil.copy(CASES / "bias_trace_garbled.txt", tmp_path / "bias_27.txt")
    result = run_post(tmp_path)
    assert result.returncode == 1
    assert printed_figures(result.stdout) == {}
    assert "not a number" in result.stderr
