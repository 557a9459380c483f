"""Compression, efficiency and harmonics from one stepped-drive transient."""

import argparse
import math
import sys
from collections import namedtuple
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np

from jiatrimpa.spicedata import SpiceDataError, read_wrdata

LOAD_OHM = 50.0
WINDOW_CYCLES = 10
SETTLE_LIMIT_DB = 0.05
SAMPLES_PER_CYCLE = 128

# Allowance for the time grid and for a rounded schedule
EDGE_TOLERANCE_CYCLES = 1e-3

# A passive source never delivers more than its available power
AVAILABLE_LIMIT_DB = 0.1

SWEEP_VECTORS = ["time", "v(load)", "v(drain)", "i(vvdd)", "i(vvdd18)", "v(rfin)", "i(vrf)"]
DRIVER_VECTORS = ["time", "idrv"]

# Supply power and the driver's load are compared at this output power, which
# the low setting must reach at 1 dB compression.
REFERENCE_OUTPUT_DBM = 0.0

FIGURES = [
    "p1db_dbm",
    "psat_dbm",
    "eff_sat_pct",
    "pdc_sat_mw",
    "vd_peak_v",
    "h2_rejection_db",
    "pae_sat_pct",
    "gain_ss_db",
    "past_sat_db",
]


class PowerSweepError(Exception):
    """The sweep cannot be judged: bad input, an unsettled level or too little drive."""


@dataclass(frozen=True)
class Schedule:
    """Drive levels: coarse_levels steps of coarse_step_db from start_dbm, then steps of step_db."""
    f0: float
    start_dbm: float
    step_db: float
    levels: int
    level_cycles: int
    lead_cycles: int
    tau_cycles: int
    vdd: float
    vdd18: float
    coarse_levels: int = 0
    coarse_step_db: float = 0.0

    def available_dbm(self, level):
        coarse = np.minimum(level, self.coarse_levels)
        return self.start_dbm + coarse * self.coarse_step_db + (level - coarse) * self.step_db

    def level_start(self, level):
        return (self.lead_cycles + level * self.level_cycles) / self.f0

    def level_end(self, level):
        return self.level_start(level + 1)


INTEGER_KEYS = {"levels", "level_cycles", "lead_cycles", "tau_cycles", "coarse_levels"}
OPTIONAL_KEYS = {"coarse_levels", "coarse_step_db"}


def read_schedule(path):
    """Read the deck's `key value` schedule file. Every key must appear exactly once."""
    path = Path(path)
    if not path.is_file():
        raise PowerSweepError(f"{path}: no such schedule file")

    keys = [field.name for field in fields(Schedule)]
    values = {}
    for number, line in enumerate(path.read_text(encoding="utf-8", errors="replace").splitlines(), 1):
        parts = line.split()
        if not parts:
            continue
        if len(parts) != 2:
            raise PowerSweepError(f"{path} line {number}: expected 'key value', found '{line.strip()}'")
        key, text = parts
        if key not in keys:
            raise PowerSweepError(f"{path} line {number}: unknown key '{key}'")
        if key in values:
            raise PowerSweepError(f"{path} line {number}: key '{key}' given twice")
        try:
            value = float(text)
        except ValueError:
            raise PowerSweepError(f"{path} line {number}: not a number: '{text}'") from None
        if not math.isfinite(value):
            raise PowerSweepError(f"{path} line {number}: non-finite value '{text}'")
        if key in INTEGER_KEYS:
            if value != int(value):
                raise PowerSweepError(f"{path} line {number}: '{key}' must be a whole number")
            value = int(value)
        values[key] = value

    missing = [key for key in keys if key not in values and key not in OPTIONAL_KEYS]
    if missing:
        raise PowerSweepError(f"{path}: missing keys {', '.join(missing)}")
    schedule = Schedule(**values)
    try:
        check_schedule(schedule)
    except PowerSweepError as error:
        raise PowerSweepError(f"{path}: {error}") from None
    return schedule


def check_schedule(schedule):
    if schedule.f0 <= 0 or schedule.step_db <= 0 or schedule.vdd <= 0 or schedule.vdd18 <= 0:
        raise PowerSweepError("f0, step_db, vdd and vdd18 must be positive")
    if schedule.levels < 2:
        raise PowerSweepError(f"at least 2 levels are needed, found {schedule.levels}")
    if schedule.tau_cycles < 1 or schedule.lead_cycles < 0:
        raise PowerSweepError("tau_cycles must be at least 1 and lead_cycles not negative")
    if not 0 <= schedule.coarse_levels < schedule.levels:
        raise PowerSweepError(
            f"coarse_levels ({schedule.coarse_levels}) must lie from 0 to levels - 1"
        )
    if schedule.coarse_levels and schedule.coarse_step_db <= 0:
        raise PowerSweepError("coarse_step_db must be positive where coarse_levels is given")
    if schedule.level_cycles < WINDOW_CYCLES + schedule.tau_cycles:
        raise PowerSweepError(
            f"level_cycles ({schedule.level_cycles}) must hold two {WINDOW_CYCLES}-cycle windows "
            f"tau_cycles ({schedule.tau_cycles}) apart"
        )


def read_sweep(path):
    """Read the power deck's wrdata file into a dict of real arrays."""
    try:
        sweep = read_wrdata(path, SWEEP_VECTORS)
    except SpiceDataError as error:
        raise PowerSweepError(str(error)) from None
    for name in SWEEP_VECTORS:
        if np.iscomplexobj(sweep[name]):
            raise PowerSweepError(f"{path}: vector '{name}' is complex, expected a transient")
    return sweep


def fourier(time, values, start, stop, f0, harmonics=(0, 1)):
    """Complex Fourier amplitudes of `values` over [start, stop] (a whole number of cycles).

    Harmonic 0 is the mean and harmonic n the peak phasor at n f0. ngspice's
    time steps vary, so the trace is resampled onto a uniform grid through a
    cubic spline. Linear interpolation would lose about 0.03 dB of a sine
    sampled 32 times a cycle.
    """
    from scipy.interpolate import CubicSpline

    count = int(round((stop - start) * f0)) * SAMPLES_PER_CYCLE
    step = (stop - start) / count
    grid = start + (np.arange(count) + 0.5) * step

    # Fit only the window's own samples, because the next level may start
    # with a step exactly at its end.
    first = int(np.searchsorted(time, start, side="left"))
    last = int(np.searchsorted(time, stop - EDGE_TOLERANCE_CYCLES / f0, side="left"))
    if last - first < 4 * (stop - start) * f0:
        raise PowerSweepError(
            f"fewer than 4 time points a cycle between {start:.6g} s and {stop:.6g} s"
        )
    samples = CubicSpline(time[first:last], values[first:last])(grid)

    result = []
    for harmonic in harmonics:
        phasor = np.mean(samples * np.exp(-2j * math.pi * harmonic * f0 * grid))
        result.append(phasor if harmonic == 0 else 2 * phasor)
    return result


def dbm(watts):
    return 10 * math.log10(max(watts, 1e-30) / 1e-3)


LevelResult = namedtuple(
    "LevelResult",
    "available_dbm pout_dbm gain_db pin_dbm h2_dbm pdc_vdd_mw pdc_vdd18_mw vd_peak_v settle_db",
)

SweepResult = namedtuple(
    "SweepResult",
    "levels p1db_dbm psat_dbm eff_sat_pct pdc_sat_mw vd_peak_v h2_rejection_db pae_sat_pct "
    "gain_ss_db sat_level past_sat_db",
)


def measure_level(schedule, sweep, level):
    time = sweep["time"]
    f0 = schedule.f0
    end = schedule.level_end(level)
    window = WINDOW_CYCLES / f0
    earlier = end - schedule.tau_cycles / f0

    _, v_load, v_load2 = fourier(time, sweep["v(load)"], end - window, end, f0, (0, 1, 2))
    _, v_settle = fourier(time, sweep["v(load)"], earlier - window, earlier, f0)
    i_vdd, = fourier(time, sweep["i(vvdd)"], end - window, end, f0, (0,))
    i_vdd18, = fourier(time, sweep["i(vvdd18)"], end - window, end, f0, (0,))
    _, v_in = fourier(time, sweep["v(rfin)"], end - window, end, f0)
    _, i_source = fourier(time, sweep["i(vrf)"], end - window, end, f0)

    pout = abs(v_load) ** 2 / (2 * LOAD_OHM)
    p2 = abs(v_load2) ** 2 / (2 * LOAD_OHM)
    pout_earlier = abs(v_settle) ** 2 / (2 * LOAD_OHM)

    # ngspice gives a source's current from its + node through it to its -
    # node, so a supply that delivers power reads negative. The RF source's +
    # node feeds the 50 ohm source resistor towards rfin, so the current into
    # the amplifier is -i(vrf).
    pdc_vdd = -schedule.vdd * i_vdd.real
    pdc_vdd18 = -schedule.vdd18 * i_vdd18.real
    pin = (v_in * np.conj(-i_source)).real / 2

    inside = (time >= schedule.level_start(level)) & (time <= end)
    if not np.any(inside):
        raise PowerSweepError(f"level {level} holds no time point")
    available_dbm = schedule.available_dbm(level)
    return LevelResult(
        available_dbm=available_dbm,
        pout_dbm=dbm(pout),
        gain_db=dbm(pout) - available_dbm,
        pin_dbm=dbm(pin) if pin > 0 else -math.inf,
        h2_dbm=dbm(p2),
        pdc_vdd_mw=pdc_vdd * 1e3,
        pdc_vdd18_mw=pdc_vdd18 * 1e3,
        vd_peak_v=float(np.max(sweep["v(drain)"][inside])),
        settle_db=dbm(pout) - dbm(pout_earlier),
    )


def check_levels(levels):
    problems = []
    for index, level in enumerate(levels):
        if abs(level.settle_db) > SETTLE_LIMIT_DB:
            problems.append(
                f"level {index} ({level.available_dbm:g} dBm) has not settled: Pout moved "
                f"{level.settle_db:+.3f} dB between windows, more than {SETTLE_LIMIT_DB} dB"
            )
        if level.pdc_vdd_mw <= 0 or level.pdc_vdd18_mw <= 0:
            problems.append(
                f"level {index}: a supply absorbs power ({level.pdc_vdd_mw:.4g} mW on vdd, "
                f"{level.pdc_vdd18_mw:.4g} mW on vdd18), so a supply current has the wrong sign"
            )
        if level.pin_dbm == -math.inf:
            problems.append(
                f"level {index}: no input power flows into rfin, so i(vrf) has the wrong sign"
            )
        elif level.pin_dbm > level.available_dbm + AVAILABLE_LIMIT_DB:
            problems.append(
                f"level {index}: {level.pin_dbm:.2f} dBm flows into rfin, more than the "
                f"{level.available_dbm:g} dBm the source has available"
            )
    if problems:
        raise PowerSweepError("\n".join(problems))


def crossing(compression, target):
    """Fractional level where the compression first reaches `target` dB, or None."""
    for index in range(1, len(compression)):
        if compression[index] >= target:
            low, high = compression[index - 1], compression[index]
            return index - 1 + (target - low) / (high - low)
    return None


def at_level(values, position):
    low = int(math.floor(position))
    if low >= len(values) - 1:
        return float(values[-1])
    fraction = position - low
    return float(values[low] + fraction * (values[low + 1] - values[low]))


def analyse(schedule, sweep):
    """Judge every level and reduce the sweep to the bench's figures."""
    check_schedule(schedule)
    time = sweep["time"]
    if len(time) < 3 or np.any(np.diff(time) <= 0):
        raise PowerSweepError("the time vector must rise strictly and hold at least 3 points")
    tolerance = EDGE_TOLERANCE_CYCLES / schedule.f0
    if time[0] > schedule.level_start(0) + tolerance:
        raise PowerSweepError(
            f"the transient starts at {time[0]:.6g} s, after the first level at "
            f"{schedule.level_start(0):.6g} s"
        )
    last = schedule.level_end(schedule.levels - 1)
    if time[-1] < last - tolerance:
        raise PowerSweepError(
            f"the transient ends at {time[-1]:.6g} s, before the last level ends at {last:.6g} s"
        )

    levels = [measure_level(schedule, sweep, level) for level in range(schedule.levels)]
    check_levels(levels)

    gain = np.array([level.gain_db for level in levels])
    compression = gain[0] - gain
    p1db_level = crossing(compression, 1.0)
    sat_level = crossing(compression, 3.0)
    if p1db_level is None or sat_level is None:
        raise PowerSweepError(
            f"the gain never falls by {1 if p1db_level is None else 3} dB (largest compression "
            f"{compression.max():.2f} dB at {levels[int(np.argmax(compression))].available_dbm:g} "
            "dBm available), so the sweep must be driven harder"
        )

    # Interpolation between coarse steps would be too rough for a figure.
    if p1db_level < schedule.coarse_levels:
        raise PowerSweepError(
            f"the gain falls by 1 dB at level {p1db_level:.2f}, among the first "
            f"{schedule.coarse_levels} coarse levels, so the sweep must start its fine steps lower"
        )

    # Every quantity at saturation is interpolated linearly at the same
    # fractional level as the 3 dB crossing, powers in dBm and DC powers in mW,
    # and the ratios are formed afterwards.
    def sat(field):
        return at_level([getattr(level, field) for level in levels], sat_level)

    pout_mw = 10 ** (sat("pout_dbm") / 10)
    pin_mw = 10 ** (sat("pin_dbm") / 10)
    pdc_vdd_mw = sat("pdc_vdd_mw")
    pdc_total_mw = pdc_vdd_mw + sat("pdc_vdd18_mw")

    return SweepResult(
        levels=levels,
        p1db_dbm=at_level([level.pout_dbm for level in levels], p1db_level),
        psat_dbm=sat("pout_dbm"),
        eff_sat_pct=100 * pout_mw / pdc_vdd_mw,
        pdc_sat_mw=pdc_total_mw,
        vd_peak_v=max(level.vd_peak_v for level in levels),
        h2_rejection_db=sat("pout_dbm") - sat("h2_dbm"),
        pae_sat_pct=100 * (pout_mw - pin_mw) / pdc_total_mw,
        gain_ss_db=float(gain[0]),
        sat_level=sat_level,
        past_sat_db=float(schedule.available_dbm(schedule.levels - 1)
                          - at_level([level.available_dbm for level in levels], sat_level)),
    )


def analyse_files(schedule_path, sweep_path):
    return analyse(read_schedule(schedule_path), read_sweep(sweep_path))


OutputPoint = namedtuple("OutputPoint", "output_dbm pdc_mw driver_ma driver_share_pct")


def read_driver(path):
    """Read the power deck's driver current (idrv, the channel current of jtp_drv)."""
    try:
        driver = read_wrdata(path, DRIVER_VECTORS)
    except SpiceDataError as error:
        raise PowerSweepError(str(error)) from None
    if np.iscomplexobj(driver["idrv"]):
        raise PowerSweepError(f"{path}: vector 'idrv' is complex, expected a transient")
    return driver


def driver_level(schedule, driver, level):
    """The driver's mean current and the peak of its fundamental over one level's window (A)."""
    end = schedule.level_end(level)
    mean, fundamental = fourier(driver["time"], driver["idrv"], end - WINDOW_CYCLES / schedule.f0,
                                end, schedule.f0, (0, 1))
    return float(mean.real), float(abs(fundamental))


def at_output(schedule, result, driver, output_dbm=REFERENCE_OUTPUT_DBM):
    """Supply power and the driver's current where Pout first reaches output_dbm.

    The driver's share is the peak of its fundamental current over its mean
    current, in percent: a class-A stage clips where it reaches 100 %. Every
    quantity is interpolated linearly at the same fractional level.
    """
    pout = [level.pout_dbm for level in result.levels]
    if pout[0] >= output_dbm:
        raise PowerSweepError(
            f"the output is already {pout[0]:.2f} dBm at the first level, above {output_dbm:g} dBm"
        )
    position = None
    for index in range(1, len(pout)):
        if pout[index] >= output_dbm:
            position = index - 1 + (output_dbm - pout[index - 1]) / (pout[index] - pout[index - 1])
            break
    if position is None:
        raise PowerSweepError(
            f"the output never reaches {output_dbm:g} dBm (at most {max(pout):.2f} dBm)"
        )

    pdc = at_level([level.pdc_vdd_mw + level.pdc_vdd18_mw for level in result.levels], position)
    currents = [driver_level(schedule, driver, index) for index in range(schedule.levels)]
    mean = at_level([current[0] for current in currents], position)
    fundamental = at_level([current[1] for current in currents], position)
    if not mean > 0:
        raise PowerSweepError(f"the driver's mean current is {mean * 1e3:.4g} mA, so it is off")
    return OutputPoint(output_dbm, pdc, mean * 1e3, 100 * fundamental / mean)


def report_output(point):
    """The figures at the reference output power, as printed lines."""
    return [
        f"at {point.output_dbm:g} dBm out: {point.pdc_mw:.3f} mW from both rails, driver at "
        f"{point.driver_ma:.3f} mA with {point.driver_share_pct:.1f} % of it as peak signal current",
        f"pdc_0dbm_mw = {point.pdc_mw:.6g}",
        f"drv_0dbm_ma = {point.driver_ma:.6g}",
        f"drv_share_0dbm_pct = {point.driver_share_pct:.6g}",
    ]


def report(result):
    """The per-level table and the figures, as printed lines."""
    lines = [
        "level  Pavail   Pout     gain    Pin      H2      Pdc3v3   Pdc1v8   eff    vd_peak  settle",
        "       dBm      dBm      dB      dBm      dBc     mW       mW       %      V        dB",
    ]
    for index, level in enumerate(result.levels):
        efficiency = 100 * 10 ** (level.pout_dbm / 10) / level.pdc_vdd_mw
        lines.append(
            f"{index:5d}  {level.available_dbm:7.2f}  {level.pout_dbm:7.2f}  {level.gain_db:6.2f}  "
            f"{level.pin_dbm:7.2f}  {level.h2_dbm - level.pout_dbm:6.1f}  "
            f"{level.pdc_vdd_mw:7.2f}  {level.pdc_vdd18_mw:7.2f}  {efficiency:5.1f}  "
            f"{level.vd_peak_v:7.3f}  {level.settle_db:+6.3f}"
        )
    lines.append(f"saturation at level {result.sat_level:.2f}, figures interpolated there")
    for name in FIGURES:
        lines.append(f"{name} = {getattr(result, name):.6g}")
    return lines


def plot_sweep(result, png, title=None):
    """Pout, gain and drain efficiency against available input power, for the datasheet."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    available = [level.available_dbm for level in result.levels]
    pout = [level.pout_dbm for level in result.levels]
    gain = [level.gain_db for level in result.levels]
    efficiency = [
        100 * 10 ** (level.pout_dbm / 10) / level.pdc_vdd_mw for level in result.levels
    ]

    figure, power_axes = plt.subplots(figsize=(5.2, 3.6), dpi=100)
    power_axes.plot(available, pout, color="tab:blue", marker=".", label="Pout (dBm)")
    power_axes.plot(available, gain, color="tab:green", marker=".", label="gain (dB)")
    power_axes.axhline(result.p1db_dbm, color="tab:blue", linewidth=0.5, linestyle=":")
    power_axes.axhline(result.psat_dbm, color="tab:blue", linewidth=0.5, linestyle="--")
    power_axes.set_xlabel("available input power (dBm)")
    power_axes.set_ylabel("Pout (dBm), gain (dB)")
    power_axes.grid(linewidth=0.3)

    efficiency_axes = power_axes.twinx()
    efficiency_axes.plot(available, efficiency, color="tab:red", marker=".", label="drain efficiency")
    efficiency_axes.set_ylabel("drain efficiency (%)")

    handles = power_axes.get_legend_handles_labels()
    more = efficiency_axes.get_legend_handles_labels()
    power_axes.legend(handles[0] + more[0], handles[1] + more[1], fontsize=7, loc="upper left")
    power_axes.set_title(title or "power sweep", fontsize=9)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


def plot_settings(results, png, title=None):
    """Pout and DC power from both rails against available input power, one pair of curves
    for each setting in `results` (a dict of label to SweepResult)."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, power_axes = plt.subplots(figsize=(5.2, 3.6), dpi=100)
    supply_axes = power_axes.twinx()
    colours = ["tab:blue", "tab:orange", "tab:green", "tab:red"]
    for colour, (label, result) in zip(colours, results.items()):
        available = [level.available_dbm for level in result.levels]
        power_axes.plot(available, [level.pout_dbm for level in result.levels], color=colour,
                        marker=".", label=f"Pout, {label} (dBm)")
        supply_axes.plot(available, [level.pdc_vdd_mw + level.pdc_vdd18_mw for level in result.levels],
                         color=colour, linestyle="--", label=f"supply, {label} (mW)")
    power_axes.set_xlabel("available input power (dBm)")
    power_axes.set_ylabel("Pout (dBm)")
    supply_axes.set_ylabel("DC power, both rails (mW)")
    power_axes.grid(linewidth=0.3)
    handles, labels = power_axes.get_legend_handles_labels()
    more_handles, more_labels = supply_axes.get_legend_handles_labels()
    power_axes.legend(handles + more_handles, labels + more_labels, fontsize=7, loc="upper left")
    power_axes.set_title(title or "both settings", fontsize=9)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m jiatrimpa.powersweep",
        description="Compression, efficiency and harmonics from a stepped-drive transient.",
    )
    parser.add_argument("schedule", help="schedule file written by the power deck")
    parser.add_argument("sweep", help="wrdata file of the sweep")
    parser.add_argument("--png", help="also plot Pout, gain and efficiency into this PNG")
    parser.add_argument("--low", nargs=2, metavar=("SCHEDULE", "SWEEP"),
                        help="the same bench's low-setting run, for --settings-png")
    parser.add_argument("--settings-png",
                        help="plot Pout and supply power of both settings into this PNG (needs --low)")
    arguments = parser.parse_args(argv)
    if arguments.settings_png and not arguments.low:
        parser.error("--settings-png needs --low")

    try:
        result = analyse_files(arguments.schedule, arguments.sweep)
        low = analyse_files(*arguments.low) if arguments.low else None
    except PowerSweepError as error:
        print(f"powersweep: {error}", file=sys.stderr)
        return 1
    print("\n".join(report(result)))
    if low is not None:
        print("low setting")
        print("\n".join(report(low)))
    if arguments.png:
        plot_sweep(result, arguments.png)
    if arguments.settings_png:
        plot_settings({"high": result, "low": low}, arguments.settings_png,
                      "both settings at the typical corner")
    return 0


if __name__ == "__main__":
    sys.exit(main())
