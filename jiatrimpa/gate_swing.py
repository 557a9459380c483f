"""Gate-source swing of the output array at 3 dB compression, from one power bench run."""

import argparse
import sys
from pathlib import Path

import numpy as np

from jiatrimpa.powersweep import (
    WINDOW_CYCLES,
    PowerSweepError,
    analyse,
    at_level,
    fourier,
    read_schedule,
    read_sweep,
)
from jiatrimpa.spicedata import SpiceDataError, read_wrdata

GATE = "v(xboard.xcore.gate)"
SOURCE = "v(xboard.chip_src)"


def level_swings(schedule, device, gate=GATE, source=SOURCE):
    """Peak fundamental of v_gs in the window that judges each level."""
    time = device["time"]
    v_gs = device[gate] - device[source]
    swings = []
    for level in range(schedule.levels):
        end = schedule.level_end(level)
        _, fundamental = fourier(time, v_gs, end - WINDOW_CYCLES / schedule.f0, end, schedule.f0)
        swings.append(abs(fundamental))
    return np.array(swings)


def swing_at_saturation(folder, gate=GATE, source=SOURCE):
    """The sweep's 3 dB level and the gate-source swing there, interpolated as the figures are."""
    folder = Path(folder)
    schedule = read_schedule(folder / "power_schedule.txt")
    result = analyse(schedule, read_sweep(folder / "power_sweep.txt"))
    try:
        device = read_wrdata(folder / "power_device.txt", ["time", gate, source])
    except SpiceDataError as error:
        raise PowerSweepError(str(error)) from None
    for name in (gate, source):
        if np.iscomplexobj(device[name]):
            raise PowerSweepError(f"{folder / 'power_device.txt'}: vector '{name}' is complex")

    swings = level_swings(schedule, device, gate, source)
    return result.sat_level, at_level(swings, result.sat_level)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m jiatrimpa.gate_swing",
        description="Gate-source swing of the output array at 3 dB compression in a power run.",
    )
    parser.add_argument("folder", help="power bench run folder (power_schedule.txt, "
                        "power_sweep.txt, power_device.txt)")
    parser.add_argument("--gate", default=GATE)
    parser.add_argument("--source", default=SOURCE)
    arguments = parser.parse_args(argv)

    try:
        level, swing = swing_at_saturation(arguments.folder, arguments.gate, arguments.source)
    except PowerSweepError as error:
        print(f"gate_swing: {error}", file=sys.stderr)
        return 1
    print(f"3 dB compression at level: {level:.2f}")
    print(f"gate-source swing at 3 dB compression: {swing:.3f} V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
