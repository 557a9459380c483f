import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from jiatrimpa.loadline import (
    capacitances,
    internal_current,
    loop_width,
    read_iv_table,
    read_y_parameters,
    time_derivative,
)
from jiatrimpa.spicedata import SpiceDataError, read_wrdata, run_ngspice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

# values in loadline_rc.cir
C_GD = 0.3e-12
C_DB = 1.0e-12
R_DS = 200.0


@pytest.fixture(scope="module")
def rc_run(tmp_path_factory):
    workdir = tmp_path_factory.mktemp("loadline")
    run_ngspice(CASES / "loadline_rc.cir", workdir)
    raw = read_wrdata(
        workdir / "loadline_tran.dat", ["time", "v(gate)", "v(drain)", "v(src)", "i(vdrain)"]
    )
    tran = {
        "time": raw["time"],
        "v_gs": raw["v(gate)"] - raw["v(src)"],
        "v_ds": raw["v(drain)"] - raw["v(src)"],
        "i_d": raw["i(vdrain)"],
        "raw": raw,
    }
    yparams = read_wrdata(workdir / "loadline_y.dat", ["frequency", "y12", "y22"])
    return workdir, tran, yparams


def residual(tran, c_gd, c_db, v_gs=None, v_ds=None):
    # skip the first nanosecond, where the sources start with a slope step
    window = tran["time"] > 1e-9
    current = internal_current(
        tran["time"],
        tran["v_gs"] if v_gs is None else v_gs,
        tran["v_ds"] if v_ds is None else v_ds,
        tran["i_d"],
        c_gd,
        c_db,
    )
    error = current - tran["v_ds"] / R_DS
    peak = np.max(np.abs(tran["v_ds"] / R_DS))
    return np.max(np.abs(error[window])) / peak


# capacitances

def test_capacitances_known_values(rc_run):
    _, _, yparams = rc_run
    for frequency in yparams["frequency"].real:
        found = capacitances(yparams["frequency"].real, yparams["y12"], yparams["y22"], frequency)
        assert found.frequency == frequency
        assert abs(found.c_gd / C_GD - 1) < 0.01
        assert abs(found.c_db / C_DB - 1) < 0.01
        assert abs(found.c_db / (C_DB + C_GD) - 1) > 0.1


def test_capacitances_nearest_point():
    frequency = np.array([1e8, 8.5e8, 2e9])
    omega = 2 * math.pi * frequency
    y12 = -1j * omega * np.array([1e-12, 2e-12, 3e-12])
    y22 = 1j * omega * np.array([5e-12, 7e-12, 9e-12])
    # pytest.approx keeps an absolute floor of 1e-12, so set it to zero here
    found = capacitances(frequency, y12, y22, at=9e8)
    assert found == pytest.approx((2e-12, 5e-12, 8.5e8), rel=1e-9, abs=0)
    found = capacitances(frequency, y12, y22)
    assert found == pytest.approx((1e-12, 4e-12, 1e8), rel=1e-9, abs=0)


# internal current

def test_terminal_loop_is_open(rc_run):
    _, tran, _ = rc_run
    window = tran["time"] > 1e-9
    assert loop_width(tran["v_ds"][window], tran["i_d"][window]) > 0.5


def test_internal_current_collapses(rc_run):
    _, tran, yparams = rc_run
    found = capacitances(yparams["frequency"].real, yparams["y12"], yparams["y22"], 850e6)
    assert residual(tran, found.c_gd, found.c_db) < 0.002

    window = tran["time"] > 1e-9
    current = internal_current(
        tran["time"], tran["v_gs"], tran["v_ds"], tran["i_d"], found.c_gd, found.c_db
    )
    assert loop_width(tran["v_ds"][window], current[window]) < 0.002


@pytest.mark.parametrize(
    "c_gd, c_db",
    [
        (-C_GD, -C_DB),
        (-C_GD, C_DB),
        (C_GD, -C_DB),
        (2 * C_GD, C_DB),
        (C_GD, 2 * C_DB),
        (2 * C_GD, 2 * C_DB),
        (0.0, C_DB + C_GD),
    ],
)
def test_wrong_correction_is_caught(rc_run, c_gd, c_db):
    _, tran, _ = rc_run
    assert residual(tran, c_gd, c_db) > 0.02


def test_source_node_is_needed(rc_run):
    _, tran, _ = rc_run
    raw = tran["raw"]
    assert residual(tran, C_GD, C_DB, v_gs=raw["v(gate)"], v_ds=raw["v(drain)"]) > 0.02


def test_derivative_on_non_uniform_grid():
    generator = np.random.default_rng(7)
    time = np.sort(generator.uniform(0, 1e-6, 4000))
    omega = 2 * math.pi * 3e6
    slope = time_derivative(time, np.sin(omega * time))
    assert np.max(np.abs(slope - omega * np.cos(omega * time))) < 1e-2 * omega


def test_derivative_needs_increasing_time():
    with pytest.raises(ValueError, match="strictly increasing"):
        time_derivative(np.array([0.0, 1.0, 1.0, 2.0]), np.zeros(4))


# loop width

def test_loop_width_of_an_ellipse():
    phase = np.linspace(0, 2 * math.pi, 2001)
    v_ds = np.sin(phase)
    current = 1.0 * np.sin(phase) + 0.5 * np.cos(phase)
    assert loop_width(v_ds, current) == pytest.approx(2 * 0.5 / math.hypot(1.0, 0.5), rel=1e-3)
    assert loop_width(v_ds, 0.01 * v_ds + 0.02) == pytest.approx(0.0, abs=1e-12)


# I-V table

def test_iv_table():
    table = read_iv_table(CASES / "loadline_iv.csv")
    assert list(table) == [0.8, 1.2, 1.6]
    vds, current = table[1.2]
    assert list(vds) == [0.0, 0.5, 1.0, 2.0, 3.3]
    assert current[-1] == pytest.approx(3.6e-3)


def test_iv_table_missing(tmp_path):
    with pytest.raises(SpiceDataError, match="no such I-V table"):
        read_iv_table(tmp_path / "absent.csv")


@pytest.mark.parametrize(
    "text, message",
    [
        ("vgs,id,vds\n0.8,0,0\n", "header must be exactly vgs,vds,id"),
        ("", "header must be exactly vgs,vds,id"),
        ("vgs,vds,id\n", "header only"),
        ("vgs,vds,id\n0.8,0.5\n", "line 2: expected 3 fields, found 2"),
        ("vgs,vds,id\n0.8,0,0\n0.8,1.0,1mA\n", "line 3: not a number"),
        ("vgs,vds,id\n0.8,0,nan\n", "line 2: non-finite value"),
    ],
)
def test_iv_table_garbled(tmp_path, text, message):
    path = tmp_path / "garbled.csv"
    path.write_text(text)
    with pytest.raises(SpiceDataError, match=message):
        read_iv_table(path)


# command line

def run_command(*arguments):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run(
        [sys.executable, "-m", "jiatrimpa.loadline", *arguments],
        capture_output=True,
        text=True,
        env=environment,
        timeout=120,
    )


def test_command_line(rc_run, tmp_path):
    workdir, _, _ = rc_run
    png = tmp_path / "loadline.png"
    result = run_command(
        "--tran", str(workdir / "loadline_tran.dat"),
        "--yparams", str(workdir / "loadline_y.dat"),
        "--iv", str(CASES / "loadline_iv.csv"),
        "--fingers", "4",
        "--png", str(png),
        "--at", "850e6",
        "--start", "1e-9",
    )
    assert result.returncode == 0, result.stderr

    figures = {}
    for line in result.stdout.splitlines():
        name, separator, value = line.partition(" = ")
        if separator:
            figures[name] = float(value)
    assert abs(figures["c_gd"] / C_GD - 1) < 0.01
    assert abs(figures["c_db"] / C_DB - 1) < 0.01
    assert figures["terminal_loop_width"] > 0.5
    assert figures["internal_loop_width"] < 0.002

    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert png.stat().st_size < 200_000


def test_command_line_missing_input(rc_run, tmp_path):
    workdir, _, _ = rc_run
    result = run_command(
        "--tran", str(tmp_path / "absent.dat"),
        "--yparams", str(workdir / "loadline_y.dat"),
        "--iv", str(CASES / "loadline_iv.csv"),
        "--fingers", "4",
        "--png", str(tmp_path / "loadline.png"),
    )
    assert result.returncode == 2
    assert "no such wrdata file" in result.stderr


def test_command_line_wrong_vector_name(rc_run, tmp_path):
    workdir, _, _ = rc_run
    result = run_command(
        "--tran", str(workdir / "loadline_tran.dat"),
        "--yparams", str(workdir / "loadline_y.dat"),
        "--iv", str(CASES / "loadline_iv.csv"),
        "--fingers", "4",
        "--png", str(tmp_path / "loadline.png"),
        "--current", "i(vid)",
    )
    assert result.returncode == 2
    assert "vector 'i(vid)' not found" in result.stderr


def test_command_line_current_out_of_drain(rc_run, tmp_path):
    workdir, _, _ = rc_run
    lines = (workdir / "loadline_tran.dat").read_text().splitlines()
    flipped = [lines[0]]
    for line in lines[1:]:
        fields = line.split()
        fields[-1] = repr(-float(fields[-1]))
        flipped.append(" ".join(fields))
    tran = tmp_path / "flipped.dat"
    tran.write_text("\n".join(flipped) + "\n")
    result = run_command(
        "--tran", str(tran),
        "--yparams", str(workdir / "loadline_y.dat"),
        "--iv", str(CASES / "loadline_iv.csv"),
        "--fingers", "4",
        "--png", str(tmp_path / "loadline.png"),
    )
    assert result.returncode == 2
    assert "reads the current out of the drain" in result.stderr


def test_command_line_far_from_y_point(rc_run, tmp_path):
    workdir, _, _ = rc_run
    result = run_command(
        "--tran", str(workdir / "loadline_tran.dat"),
        "--yparams", str(workdir / "loadline_y.dat"),
        "--iv", str(CASES / "loadline_iv.csv"),
        "--fingers", "4",
        "--png", str(tmp_path / "loadline.png"),
        "--at", "1e9",
    )
    assert result.returncode == 2
    assert "no Y point within 1 % of 1e+09 Hz" in result.stderr


def two_port_touchstone(path, c_gd, c_db):
    import skrf

    frequency = np.array([800e6, 850e6, 900e6])
    omega = 2 * math.pi * frequency
    y = np.zeros((3, 2, 2), dtype=complex)
    y[:, 0, 0] = 1j * omega * (0.5e-12 + c_gd) + 1e-3
    y[:, 0, 1] = -1j * omega * c_gd
    y[:, 1, 0] = 0.1 - 1j * omega * c_gd
    y[:, 1, 1] = 1j * omega * (c_gd + c_db) + 5e-3
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"),
                           s=skrf.network.y2s(y, 50))
    network.write_touchstone(str(path.with_suffix("")))
    return path


def test_y_from_touchstone(tmp_path):
    path = two_port_touchstone(tmp_path / "device.s2p", 0.3e-12, 1.0e-12)
    found = capacitances(*read_y_parameters(path), at=850e6)
    assert found == pytest.approx((0.3e-12, 1.0e-12, 850e6), rel=1e-6, abs=0)


def test_y_real_vector(tmp_path):
    path = tmp_path / "real.dat"
    path.write_text(" frequency y12 y22 y22\n 8.5e8 1e-3 0 1e-3\n")
    with pytest.raises(SpiceDataError, match="vector 'y12' is real"):
        read_y_parameters(path)


def test_command_line_touchstone(rc_run, tmp_path):
    workdir, _, _ = rc_run
    path = two_port_touchstone(tmp_path / "device.s2p", C_GD, C_DB)
    result = run_command(
        "--tran", str(workdir / "loadline_tran.dat"),
        "--yparams", str(path),
        "--iv", str(CASES / "loadline_iv.csv"),
        "--fingers", "4",
        "--png", str(tmp_path / "loadline.png"),
        "--start", "1e-9",
    )
    assert result.returncode == 0, result.stderr
    assert "internal_loop_width = " in result.stdout
    width = float(result.stdout.split("internal_loop_width = ")[1].split()[0])
    assert width < 0.002


# kit deck

def test_kit_deck(tmp_path, monkeypatch):
    kit = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "combined"
    assert (kit / "sky130.lib.spice").is_file(), f"no kit model library under {kit}"
    monkeypatch.setenv("NGSPICE_INPUT_DIR", str(kit))
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    # the schematic array stands in for the extraction that make loadline copies
    (tmp_path / "cells.spice").write_text((ROOT / "cells" / "jtp_out.spice").read_text())
    log = run_ngspice(ROOT / "benches" / "loadline_y.spice", tmp_path)

    # 160 fingers of 5 um at vgs = 1.01 V carry about 7 mA at tt, and about
    # 13 % less when ngbehavior=hsa is missing
    current = float(log.split("i(vdrain) = ")[1].split()[0])
    assert 6.5e-3 < current < 7.5e-3

    found = capacitances(*read_y_parameters(tmp_path / "loadline_y.dat"), at=850e6)
    assert found.frequency == 850e6
    assert 0.1e-12 < found.c_gd < 0.4e-12
    assert 0.02e-12 < found.c_db < 0.2e-12
