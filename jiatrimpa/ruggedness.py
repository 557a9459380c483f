"""Ruggedness: the drain under a mismatched load, burst by burst, and its ring-down."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from jiatrimpa import mismatch, trim
from jiatrimpa.powersweep import PowerSweepError, fourier
from jiatrimpa.spicedata import SpiceDataError, read_wrdata, run_deck

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "benches" / "ruggedness.spice"

F0 = 850e6
MAGNITUDE = 0.5

# The drive is 3 dB above the highest 50 ohm saturation input of the four
# corners, which is tt's (-6.34 dBm high, -1.96 dBm low: sweep reach of the
# power bench in the clean-clone CI of commit 7bdb91b), so every corner is
# driven at least 3 dB past its own saturation.
DRIVE_DBM = {0: -3.3, 1: 1.1}

# Shortest drive ramp with which the row holds at ff_cold. Ramps of 1, 2, 3,
# 4, 5 and 7 cycles read 7.56, 7.55, 7.44, 7.42, 7.35 and 7.27 V and the step
# 8.07 V (make ruggedness-ramps).
RAMP_CYCLES = 3

# The gate's self-bias walks for about 80 cycles after the drive starts: the
# drain peak still rose 11 mV (high, tt) and 23 mV (low, ff_cold) in the last
# 5 of 40 cycles.
DRIVE_CYCLES = {0: 100, 1: 120}

# The step with no ramp is printed for its first cycles only.
STEP_DRIVE_CYCLES = 30
STEP_OFF_CYCLES = 10
LEAD_CYCLES = 20
START_CYCLES = 10
WINDOW_CYCLES = 10
GUARD_CYCLES = 5
RINGDOWN_DELAY = 200e-9

# step control: at most this long anywhere, and the pacing sine in the bursts and windows
TMAX = 0.5e-9
PACE_HARMONIC = 6

# acceptance of the run itself
SETTLE_LIMIT_V = 0.01
SETTLE_LIMIT_DB = 0.1
MIN_POINTS_PER_CYCLE = 40
EDGE_TOLERANCE = 1e-12

VECTORS = ["time", "v(load)", "i(vprobe)", "v(drain)", "i(vvdd)", "v(envelope)"]


class RuggednessError(Exception):
    """The bursts can't be judged: bad input, a failed run or an unsettled burst."""


@dataclass(frozen=True)
class Schedule:
    loads: tuple
    drive_dbm: float
    ramp_s: float = 0.0
    f0: float = F0
    lead_cycles: int = LEAD_CYCLES
    drive_cycles: int = DRIVE_CYCLES[0]
    start_cycles: int = START_CYCLES
    window_cycles: int = WINDOW_CYCLES
    guard_cycles: int = GUARD_CYCLES
    ringdown_delay_s: float = RINGDOWN_DELAY

    def __post_init__(self):
        if not self.loads:
            raise RuggednessError("the schedule has no load")
        if not self.ramp_s >= 0:
            raise RuggednessError(f"a ramp of {self.ramp_s:g} s")
        if self.ramp_s * self.f0 + self.start_cycles + 2 * self.window_cycles > self.drive_cycles:
            raise RuggednessError("the drive is too short for its ramp, the first cycles and two windows")

    @property
    def ringdown_cycles(self):
        return math.ceil(self.ringdown_delay_s * self.f0 - 1e-9)

    @property
    def slot_cycles(self):
        """From one burst's start to the next, in whole cycles."""
        return (self.drive_cycles + self.ringdown_cycles + self.window_cycles
                + 2 * self.guard_cycles)

    @property
    def period(self):
        return self.slot_cycles / self.f0

    def burst_start(self, index):
        return (self.lead_cycles + index * self.slot_cycles) / self.f0

    def drive_stop(self, index):
        return self.burst_start(index) + self.drive_cycles / self.f0

    def first_cycles(self, index):
        """From the burst's start to start_cycles after its ramp."""
        start = self.burst_start(index)
        return start, start + self.ramp_s + self.start_cycles / self.f0

    def window(self, index):
        start = self.drive_stop(index) + self.ringdown_delay_s
        return start, start + self.window_cycles / self.f0

    def switch_on(self, index):
        return 0.0 if index == 0 else self.burst_start(index) - self.guard_cycles / self.f0

    def switch_off(self, index):
        return self.burst_start(index + 1) - self.guard_cycles / self.f0

    @property
    def stop(self):
        return self.switch_off(len(self.loads) - 1)


def check_setting(low):
    if low not in DRIVE_DBM:
        raise RuggednessError(f"setting {low!r} is neither 0 (high) nor 1 (low)")


def schedule_for(low, ramp_s=RAMP_CYCLES / F0, magnitude=MAGNITUDE):
    check_setting(low)
    return Schedule(tuple(mismatch.ring(magnitude)), DRIVE_DBM[low], ramp_s,
                    drive_cycles=DRIVE_CYCLES[low])


def step_schedule_for(low, magnitude=MAGNITUDE):
    """Short bursts with no ramp, for the first cycles of a step."""
    check_setting(low)
    return Schedule(tuple(mismatch.ring(magnitude)), DRIVE_DBM[low], 0.0,
                    drive_cycles=STEP_DRIVE_CYCLES, ringdown_delay_s=STEP_OFF_CYCLES / F0)


# deck

def load_lines(schedule):
    """Each load behind its switch, with the switch's control from the schedule."""
    lines = []
    for index, load in enumerate(schedule.loads):
        on, off = schedule.switch_on(index), schedule.switch_off(index)
        if index == 0:
            control = f"pwl(0 1 {off:.9g} 1 {off + 10e-12:.9g} 0)"
        else:
            control = f"pwl(0 0 {on:.9g} 0 {on + 10e-12:.9g} 1 {off:.9g} 1 {off + 10e-12:.9g} 0)"
        lines.append(f"* load {index}: |Gamma| {load.magnitude:.3f} at {load.phase_deg:g} deg")
        lines.append(f"vswitch{index} control{index} 0 {control}")
        lines.append(f"sload{index} loads node{index} control{index} 0 load_switch")
        lines.extend(load.spice(f"load{index}", f"node{index}"))
    return "\n".join(lines)


def deck(header, netlist, code, low, schedule, output="ruggedness.txt", template=TEMPLATE):
    if not 0 <= int(code) <= 31:
        raise RuggednessError(f"code {code} is outside 0 to 31")
    amplitude = math.sqrt(8 * 50 * 1e-3 * 10 ** (schedule.drive_dbm / 10))
    first_window = schedule.window(0)[0]
    values = {
        "header": Path(header).resolve(),
        "netlist": Path(netlist).resolve(),
        "root": ROOT,
        "code": int(code),
        "low": int(low),
        "f0": f"{schedule.f0:g}",
        "first": f"{schedule.burst_start(0):.9g}",
        "ramp": f"{max(schedule.ramp_s, 1e-12):.9g}",
        "width": f"{schedule.drive_cycles / schedule.f0 - max(schedule.ramp_s, 1e-12):.9g}",
        "period": f"{schedule.period:.9g}",
        "amplitude": f"{amplitude:.6g}",
        "loads": load_lines(schedule),
        "drive_first": f"{schedule.burst_start(0) - 1 / schedule.f0:.9g}",
        "drive_width": f"{(schedule.drive_cycles + 2) / schedule.f0:.9g}",
        "window_first": f"{first_window - 1 / schedule.f0:.9g}",
        "window_width": f"{(schedule.window_cycles + 2) / schedule.f0:.9g}",
        "pace": f"{PACE_HARMONIC * schedule.f0:g}",
        "tstep": f"{TMAX:.6g}",
        "tmax": f"{TMAX:.6g}",
        "stop": f"{schedule.stop + 10e-12:.9g}",
        "output": output,
    }
    try:
        return trim.render(template, values)
    except trim.TrimError as error:
        raise RuggednessError(str(error)) from None


# measurement

@dataclass(frozen=True)
class Burst:
    load: object
    vd_peak_v: float          # over the burst and everything after it until the next load
    vd_start_peak_v: float    # over the first cycles of the drive
    vd_settled_peak_v: float  # over the last window of the drive
    pout_dbm: float           # into the load, last window of the drive
    settle_db: float          # last window against the one before
    ringdown_mv: float        # drain ringing in the window after the delay


def between(time, start, stop):
    return (time >= start - EDGE_TOLERANCE) & (time <= stop + EDGE_TOLERANCE)


def section(waves, start, stop):
    return between(waves["time"], start, stop)


def peak(time, values):
    """Highest value, refined by a parabola through the highest sample and its neighbours."""
    if len(values) < 3:
        raise RuggednessError("a peak needs at least three points")
    index = int(np.argmax(values))
    if index == 0 or index == len(values) - 1:
        return float(values[index])
    t0, t1, t2 = time[index - 1:index + 2]
    v0, v1, v2 = values[index - 1:index + 2]
    # vertex of the parabola through three unequally spaced points
    d1, d2 = (v1 - v0) / (t1 - t0), (v2 - v1) / (t2 - t1)
    curvature = (d2 - d1) / (t2 - t0)
    if curvature >= 0:
        return float(v1)
    slope = d1 - curvature * (t1 - t0)
    vertex = t0 - slope / (2 * curvature)
    if not t0 <= vertex <= t2:
        return float(v1)
    return float(v0 + slope * (vertex - t0) + curvature * (vertex - t0) ** 2)


def points_per_cycle(time, start, stop, f0):
    inside = between(time, start, stop)
    return inside.sum() / ((stop - start) * f0)


def cycle_mean(time, values, start, stop):
    inside = between(time, start, stop)
    if inside.sum() < 3:
        raise RuggednessError(f"the cycle {start:.6g} s to {stop:.6g} s holds under three points")
    return float(np.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def ringing(time, values, start, stop, f0=F0):
    """Largest departure of the trace from its trend over the window.

    The trend is the line through the means of the window's first and last
    cycles, which holds a slow drift of the drain and is zero for ringing
    alone. A least-squares line would lean into the ringing and read a sine
    about 5 % high over 10 cycles.
    """
    inside = between(time, start, stop)
    cycle = 1 / f0
    if stop - start < 2 * cycle:
        raise RuggednessError("the ring-down window is shorter than two cycles")
    first = cycle_mean(time, values, start, start + cycle)
    last = cycle_mean(time, values, stop - cycle, stop)
    slope = (last - first) / (stop - start - cycle)
    trend = first + slope * (time[inside] - start - cycle / 2)
    return float(np.max(np.abs(values[inside] - trend)))


def load_power(waves, start, stop, f0):
    """Power into the load at f0: the probe's current flows from load into the mismatch."""
    try:
        _, voltage = fourier(waves["time"], waves["v(load)"], start, stop, f0)
        _, current = fourier(waves["time"], waves["i(vprobe)"], start, stop, f0)
    except PowerSweepError as error:
        raise RuggednessError(str(error)) from None
    return (voltage * np.conj(current)).real / 2


def dbm(watts):
    if not watts > 0:
        raise RuggednessError(f"the load takes {watts:g} W at f0, so the probe reads the wrong way")
    return 10 * math.log10(watts / 1e-3)


def check_density(time, begin, end, f0, index, label):
    density = points_per_cycle(time, begin, end, f0)
    if density < MIN_POINTS_PER_CYCLE:
        raise RuggednessError(
            f"burst {index}: {density:.1f} points a cycle in the {label}, under {MIN_POINTS_PER_CYCLE}"
        )


def check_drive_on(waves, begin, end, index, label):
    if np.min(waves["v(envelope)"][section(waves, begin, end)]) < 0.999:
        raise RuggednessError(f"burst {index}: the drive envelope is not on through the {label}")


def measure_burst(schedule, waves, index):
    f0 = schedule.f0
    time, drain = waves["time"], waves["v(drain)"]
    start, stop = schedule.burst_start(index), schedule.drive_stop(index)
    window_start, window_stop = schedule.window(index)
    cycle = 1 / f0

    check_density(time, start, stop, f0, index, "drive")
    check_density(time, window_start, window_stop, f0, index, "ring-down window")
    check_drive_on(waves, start + schedule.ramp_s + cycle / 4, stop - cycle / 4, index, "burst")
    after = section(waves, window_start - cycle, window_stop)
    if np.max(np.abs(waves["v(envelope)"][after])) > 1e-9:
        raise RuggednessError(f"burst {index}: the drive is not off in the ring-down window")

    slot = section(waves, start, schedule.switch_off(index))
    first = section(waves, *schedule.first_cycles(index))
    last = section(waves, stop - schedule.window_cycles * cycle, stop)
    before = section(waves, stop - 2 * schedule.window_cycles * cycle, stop - schedule.window_cycles * cycle)

    late = load_power(waves, stop - schedule.window_cycles * cycle, stop, f0)
    early = load_power(waves, stop - 2 * schedule.window_cycles * cycle,
                       stop - schedule.window_cycles * cycle, f0)
    pout = dbm(late)
    settle = pout - dbm(early)
    if abs(settle) > SETTLE_LIMIT_DB:
        raise RuggednessError(
            f"burst {index} ({schedule.loads[index].label}) has not settled: the load power moved "
            f"{settle:+.3f} dB between its last two windows, more than {SETTLE_LIMIT_DB} dB"
        )
    # A falling peak is already held by the highest value of the slot, so
    # only a rising one means that the burst ended before its worst.
    settled_peak = peak(time[last], drain[last])
    drift = settled_peak - peak(time[before], drain[before])
    if drift > SETTLE_LIMIT_V:
        raise RuggednessError(
            f"burst {index} ({schedule.loads[index].label}) has not settled: the drain peak rose "
            f"{drift * 1e3:.1f} mV between its last two windows, more than {SETTLE_LIMIT_V * 1e3:g} mV"
        )

    # The parabola refines each peak around its own highest sample, so the
    # slot's peak is taken as at least the other two.
    start_peak = peak(time[first], drain[first])
    return Burst(
        load=schedule.loads[index],
        vd_peak_v=max(peak(time[slot], drain[slot]), start_peak, settled_peak),
        vd_start_peak_v=start_peak,
        vd_settled_peak_v=settled_peak,
        pout_dbm=pout,
        settle_db=settle,
        ringdown_mv=1e3 * ringing(time, drain, window_start, window_stop, f0),
    )


def check_run(schedule, waves):
    time = waves["time"]
    if len(time) < 3 or np.any(np.diff(time) <= 0):
        raise RuggednessError("the time vector must rise strictly and hold at least 3 points")
    if time[-1] < schedule.stop - 1e-11:
        raise RuggednessError(
            f"the transient ends at {time[-1]:.6g} s, before the last load's slot ends at "
            f"{schedule.stop:.6g} s"
        )


def analyse(schedule, waves):
    check_run(schedule, waves)
    return [measure_burst(schedule, waves, index) for index in range(len(schedule.loads))]


def start_peaks(schedule, waves):
    """Drain peak over the first cycles of each burst, with no settling asked."""
    check_run(schedule, waves)
    time, drain = waves["time"], waves["v(drain)"]
    peaks = []
    for index in range(len(schedule.loads)):
        begin, end = schedule.first_cycles(index)
        check_density(time, begin, end, schedule.f0, index, "first cycles")
        check_drive_on(waves, begin + schedule.ramp_s + 0.25 / schedule.f0, end, index, "first cycles")
        first = section(waves, begin, end)
        peaks.append(peak(time[first], drain[first]))
    return peaks


def worst(bursts, field):
    """The burst with the highest value of field."""
    if not bursts:
        raise RuggednessError("no burst to judge")
    return max(bursts, key=lambda burst: getattr(burst, field))


def report(schedule, bursts, step=None):
    """The table and figures of the judged bursts, and of the unramped ones beside them."""
    lines = [
        f"drive {schedule.drive_dbm:g} dBm available, ramp {schedule.ramp_s * 1e9:g} ns, "
        f"|Gamma| {schedule.loads[0].magnitude:.3f} (VSWR {mismatch.vswr(schedule.loads[0].magnitude):.1f}:1)",
        "phase  R ohm   X ohm    Pout dBm  vd peak  first   settled  ring-down",
        "deg                              V        V       V        mV",
    ]
    for burst in bursts:
        load = burst.load
        lines.append(
            f"{load.phase_deg:5g}  {load.resistance:6.1f}  {load.reactance:+6.1f}  "
            f"{burst.pout_dbm:8.2f}  {burst.vd_peak_v:7.3f}  {burst.vd_start_peak_v:6.3f}  "
            f"{burst.vd_settled_peak_v:7.3f}  {burst.ringdown_mv:9.4f}"
        )
    peak_burst = worst(bursts, "vd_peak_v")
    ring_burst = worst(bursts, "ringdown_mv")
    lines.append(f"highest drain at {peak_burst.load.phase_deg:g} deg, "
                 f"most ringing at {ring_burst.load.phase_deg:g} deg")
    figures = {
        "vd_peak_v": peak_burst.vd_peak_v,
        "vd_start_peak_v": worst(bursts, "vd_start_peak_v").vd_start_peak_v,
        "ringdown_mv": ring_burst.ringdown_mv,
        "pout_min_dbm": min(burst.pout_dbm for burst in bursts),
        "pout_max_dbm": max(burst.pout_dbm for burst in bursts),
        "drive_dbm": schedule.drive_dbm,
    }
    if step is not None:
        step_schedule, step_peaks = step
        if list(step_schedule.loads) != [burst.load for burst in bursts]:
            raise RuggednessError("the unramped bursts are not at the same loads")
        if len(step_peaks) != len(bursts):
            raise RuggednessError(f"{len(step_peaks)} unramped peaks for {len(bursts)} loads")
        lines.append(f"with no ramp, drain peak over the first {step_schedule.start_cycles} cycles:")
        lines.append("phase  vd peak V")
        for load, value in zip(step_schedule.loads, step_peaks):
            lines.append(f"{load.phase_deg:5g}  {value:7.3f}")
        figures["vd_step_peak_v"] = max(step_peaks)
    figures["ramp_ns"] = schedule.ramp_s * 1e9
    lines.extend(f"{name} = {value:.6g}" for name, value in figures.items())
    return lines


def read_waves(path):
    try:
        waves = read_wrdata(path, VECTORS)
    except SpiceDataError as error:
        raise RuggednessError(str(error)) from None
    for name in VECTORS:
        if np.iscomplexobj(waves[name]):
            raise RuggednessError(f"{path}: vector '{name}' is complex, expected a transient")
    return waves


def simulate(header, netlist, code, low, workdir, schedule, name):
    workdir = Path(workdir)
    output = workdir / f"{name}.txt"
    output.unlink(missing_ok=True)
    try:
        run_deck(deck(header, netlist, code, low, schedule, output.name), name, workdir)
    except SpiceDataError as error:
        raise RuggednessError(str(error)) from None
    return read_waves(output)


def run(header, netlist, code, low, workdir, schedule):
    return analyse(schedule, simulate(header, netlist, code, low, workdir, schedule, "ruggedness"))


def run_step(header, netlist, code, low, workdir, schedule):
    return start_peaks(schedule, simulate(header, netlist, code, low, workdir, schedule, "ruggedness_step"))
