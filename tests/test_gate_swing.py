import math

import numpy as np
import pytest

from jiatrimpa.gate_swing import GATE, SOURCE, main, swing_at_saturation
from jiatrimpa.powersweep import PowerSweepError
from test_powersweep import SCHEDULE, SCHEDULE_TEXT, dbm, expected_at, synthetic, write_sweep

DEVICE_VECTORS = [GATE, "v(xboard.core_drain)", SOURCE, "i(v.xboard.vdrain)"]


def gate_amplitude(level):
    return 0.01 * (level + 1)


def device_trace(sweep):
    """Gate and source that move in phase, so v_gs carries 0.7 of the gate's swing.

    Each level opens with the swing six times too large, decaying over 3 cycles, so
    only the level's last window reads the settled swing.
    """
    time = sweep["time"]
    f0 = SCHEDULE.f0
    level = np.clip(
        np.ceil((time * f0 - SCHEDULE.lead_cycles) / SCHEDULE.level_cycles) - 1, 0, SCHEDULE.levels - 1
    )
    cycles = np.clip(time * f0 - SCHEDULE.lead_cycles - level * SCHEDULE.level_cycles, 0, None)
    omega = 2 * math.pi * f0 * time
    amplitude = gate_amplitude(level) * (1 + 5 * np.exp(-cycles / 3))
    return {
        "time": time,
        GATE: 1.0 - 0.5 * amplitude + amplitude * np.cos(omega) + 0.2 * amplitude * np.cos(2 * omega),
        "v(xboard.core_drain)": 3.3 - 20 * amplitude * np.cos(omega),
        SOURCE: 0.3 * amplitude * np.cos(omega),
        "i(v.xboard.vdrain)": 7e-3 + 0.1 * amplitude * np.cos(omega),
    }


def write_device(path, device):
    # the layout of the power deck's wrdata, one time column for each vector
    header = "".join(f" {'time':<15} {name:<15}" for name in DEVICE_VECTORS)
    columns = []
    for name in DEVICE_VECTORS:
        columns += [device["time"], device[name]]
    np.savetxt(path, np.column_stack(columns), fmt="%.8e", header=header, comments="")
    return path


@pytest.fixture(scope="module")
def run_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gate_swing")
    sweep = synthetic()
    (folder / "power_schedule.txt").write_text(SCHEDULE_TEXT)
    write_sweep(folder / "power_sweep.txt", sweep)
    write_device(folder / "power_device.txt", device_trace(sweep))
    return folder


def copy_folder(source, target):
    target.mkdir()
    for name in ("power_schedule.txt", "power_sweep.txt", "power_device.txt"):
        (target / name).write_text((source / name).read_text())
    return target


# known answer

def test_swing_at_the_3db_level(run_folder):
    available, _ = expected_at(3.0)
    position = (dbm(available) - SCHEDULE.start_dbm) / SCHEDULE.step_db
    level, swing = swing_at_saturation(run_folder)
    assert level == pytest.approx(position, abs=0.05)

    # gate less source, so 0.7 of the gate's fundamental; gate plus source would give 1.3
    assert swing == pytest.approx(0.7 * gate_amplitude(level), rel=1e-3)
    assert swing == pytest.approx(0.7 * gate_amplitude(position), abs=5e-4)


def test_command_line(run_folder, capsys):
    assert main([str(run_folder)]) == 0
    lines = capsys.readouterr().out.splitlines()
    level, swing = swing_at_saturation(run_folder)
    assert lines == [
        f"3 dB compression at level: {level:.2f}",
        f"gate-source swing at 3 dB compression: {swing:.3f} V",
    ]


# missing and garbled runs

def test_missing_device_file(run_folder, tmp_path, capsys):
    folder = copy_folder(run_folder, tmp_path / "run")
    (folder / "power_device.txt").unlink()
    assert main([str(folder)]) == 1
    assert "power_device.txt: no such wrdata file" in capsys.readouterr().err


def test_missing_source_vector(run_folder, tmp_path, capsys):
    folder = copy_folder(run_folder, tmp_path / "run")
    assert main([str(folder), "--source", "v(xboard.src)"]) == 1
    assert "vector 'v(xboard.src)' not found" in capsys.readouterr().err


def test_garbled_device_file(run_folder, tmp_path, capsys):
    folder = copy_folder(run_folder, tmp_path / "run")
    lines = (folder / "power_device.txt").read_text().splitlines()
    fields = lines[40].split()
    fields[1] = "1.0O"
    lines[40] = " ".join(fields)
    (folder / "power_device.txt").write_text("\n".join(lines) + "\n")
    assert main([str(folder)]) == 1
    assert "line 41: not a number: '1.0O'" in capsys.readouterr().err


def test_device_trace_shorter_than_the_sweep(run_folder, tmp_path):
    folder = copy_folder(run_folder, tmp_path / "run")
    sweep = synthetic()
    device = device_trace(sweep)
    keep = device["time"] < SCHEDULE.level_start(SCHEDULE.levels - 1)
    write_device(folder / "power_device.txt", {name: values[keep] for name, values in device.items()})
    with pytest.raises(PowerSweepError, match="fewer than 4 time points a cycle"):
        swing_at_saturation(folder)


def test_missing_sweep(run_folder, tmp_path):
    folder = copy_folder(run_folder, tmp_path / "run")
    (folder / "power_sweep.txt").unlink()
    with pytest.raises(PowerSweepError, match="no such wrdata file"):
        swing_at_saturation(folder)
