"""Reference settling and the array's inrush current after every start."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from jiatrimpa.spicedata import SpiceDataError, read_wrdata

BAND = 0.02
FINAL_WINDOW = 1e-6
MINIMUM_WINDOW = 2e-6
DEAD_FRACTION = 0.01

# wrdata prints eleven digits, so a step can read a few parts in 1e10 long
STEP_TOLERANCE = 1e-6

EVENTS_FILE = "startup_events.txt"
HEADER = ["iref_op_ua", "iq_op_ma"]
TRACE_VECTORS = ["time", "iref_ua", "idd_ma"]
FIGURES = ["time_us", "iref_ratio", "ripple_pct", "inrush_ratio", "inrush_peak_ma"]

RUN_NAME = re.compile(r"\w[\w-]*")


class StartupError(Exception):
    """The startup run cannot be judged: a file is missing, garbled or inconsistent."""


@dataclass(frozen=True)
class Event:
    kind: str
    time: float
    run: str


@dataclass(frozen=True)
class Start:
    run: str
    time: float
    end: float
    settle: float
    final_ua: float
    ratio: float
    ripple_pct: float
    settled: bool
    dead: bool
    peak_ma: float
    iq_ma: float
    inrush_ratio: float
    array_off: bool

    @property
    def window(self):
        return self.end - self.time

    @property
    def status(self):
        if self.dead:
            return "dead"
        return "settled" if self.settled else "unsettled"


@dataclass(frozen=True)
class Result:
    iref_op_ua: float
    iq_op_ma: float
    starts: list
    time_us: float
    iref_ratio: float
    ripple_pct: float
    inrush_ratio: float
    inrush_peak_ma: float


def trace_path(folder, run):
    return Path(folder) / f"startup_{run}.txt"


def _number(text, path, number):
    try:
        value = float(text)
    except ValueError:
        raise StartupError(f"{path} line {number}: not a number: '{text}'") from None
    if not math.isfinite(value):
        raise StartupError(f"{path} line {number}: non-finite value '{text}'")
    return value


def _header_value(lines, index, name, path):
    number = index + 1
    if len(lines) <= index or not lines[index].split():
        raise StartupError(f"{path} line {number}: expected '{name} <value>', found an empty line")
    fields = lines[index].split()
    if fields[0] != name:
        raise StartupError(f"{path} line {number}: expected '{name} <value>', found '{lines[index].strip()}'")
    if len(fields) != 2:
        raise StartupError(f"{path} line {number}: expected one value after {name}, found {len(fields) - 1}")
    value = _number(fields[1], path, number)
    if value <= 0:
        raise StartupError(
            f"{path} line {number}: {name} is {value:g}, so the operating point has no current there"
        )
    return value


def read_events(path):
    """The operating point's reference current in uA and idle current in mA, the largest
    time step of each run, and the list of start and stop events."""
    path = Path(path)
    if not path.is_file():
        raise StartupError(f"{path}: no such events file")
    lines = path.read_text(encoding="utf-8", errors="replace").splitlines()
    iref_op_ua, iq_op_ma = (_header_value(lines, index, name, path) for index, name in enumerate(HEADER))

    steps = {}
    events = []
    for number, line in enumerate(lines[len(HEADER):], start=len(HEADER) + 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 3 or fields[0] not in ("start", "stop", "step"):
            raise StartupError(
                f"{path} line {number}: expected 'start <time> <run>', 'stop <time> <run>' "
                f"or 'step <time> <run>', found '{line.strip()}'"
            )
        kind, text, run = fields
        if not RUN_NAME.fullmatch(run):
            raise StartupError(f"{path} line {number}: '{run}' is not a run name")
        value = _number(text, path, number)
        if kind == "step":
            if value <= 0:
                raise StartupError(f"{path} line {number}: the step of run {run} is {value:g} s")
            if run in steps:
                raise StartupError(f"{path} line {number}: a second step for run {run}")
            steps[run] = value
        else:
            events.append(Event(kind, value, run))

    if not any(event.kind == "start" for event in events):
        raise StartupError(f"{path}: no start events")
    for run in dict.fromkeys(event.run for event in events):
        if run not in steps:
            raise StartupError(f"{path}: no step line for run {run}, so its peaks cannot be trusted")
    return iref_op_ua, iq_op_ma, steps, events


def read_trace(path, step=None):
    """Time in s, the reference current in uA and the 3.3 V supply current in mA of one run.

    With a step, a gap between samples longer than it fails, because a peak can
    hide in it.
    """
    try:
        vectors = read_wrdata(path, TRACE_VECTORS)
    except SpiceDataError as error:
        raise StartupError(str(error)) from None
    time = vectors["time"]
    current = vectors["iref_ua"]
    supply = vectors["idd_ma"]
    if np.iscomplexobj(current) or np.iscomplexobj(supply):
        raise StartupError(f"{path}: complex data, expected a transient trace")
    steps = np.diff(time)
    if np.any(steps < 0):
        row = int(np.argmax(steps < 0)) + 2
        raise StartupError(
            f"{path}: time goes back at data row {row} "
            f"({time[row - 2]:.6g} s then {time[row - 1]:.6g} s)"
        )
    # ngspice steps a few fs at a breakpoint, which wrdata's 11 digits print
    # as one time; the last sample of each printed time stands for it.
    last = np.append(steps > 0, True)
    if np.count_nonzero(last) < 2:
        raise StartupError(f"{path}: a single time point, expected a transient trace")
    time, current, supply = time[last], current[last], supply[last]

    if step is not None:
        gaps = np.diff(time)
        widest = int(np.argmax(gaps))
        if gaps[widest] > step * (1 + STEP_TOLERANCE):
            raise StartupError(
                f"{path}: {gaps[widest] * 1e9:.4g} ns without a sample after {time[widest] * 1e6:.6g} us, "
                f"longer than the run's step of {step * 1e9:.4g} ns"
            )
    return time, current, supply


def _section(time, current, start, stop):
    # samples strictly inside, with the ends interpolated
    inside = (time > start) & (time < stop)
    times = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, current)], current[inside], [np.interp(stop, time, current)]))
    return times, values


def settle_time(times, values, final):
    """Time from times[0] to the last exit from the band around final, or None if never inside at the end."""
    limit = BAND * abs(final)
    outside = np.abs(values - final) > limit
    if not outside.any():
        return 0.0
    if outside[-1]:
        return None

    last = int(np.flatnonzero(outside)[-1])
    level = final + limit if values[last] > final else final - limit
    fraction = (level - values[last]) / (values[last + 1] - values[last])
    return times[last] + fraction * (times[last + 1] - times[last]) - times[0]


def measure_start(run, time, current, supply, start, end, iref_op_ua, iq_op_ma):
    if end - start < MINIMUM_WINDOW:
        raise StartupError(
            f"run {run}: the start at {start * 1e6:g} us has a window of {(end - start) * 1e6:g} us, "
            f"shorter than {MINIMUM_WINDOW * 1e6:g} us"
        )
    times, values = _section(time, current, start, end)
    tail_times, tail_values = _section(time, current, end - FINAL_WINDOW, end)

    final = np.trapezoid(tail_values, tail_times) / FINAL_WINDOW
    dead = final < DEAD_FRACTION * iref_op_ua

    # A dead start takes its ripple over iref_op_ua, because its own mean can be zero or negative.
    spread = tail_values.max() - tail_values.min()
    ripple = 100 * spread / (iref_op_ua if dead else final)

    settle = None if dead else settle_time(times, values, final)

    # A start whose array stays off takes its inrush over the operating point's Iq.
    peak = _section(time, supply, start, end)[1].max()
    supply_times, supply_values = _section(time, supply, end - FINAL_WINDOW, end)
    iq = np.trapezoid(supply_values, supply_times) / FINAL_WINDOW
    array_off = iq < DEAD_FRACTION * iq_op_ma

    return Start(
        run=run,
        time=start,
        end=end,
        settle=end - start if settle is None else settle,
        final_ua=final,
        ratio=final / iref_op_ua,
        ripple_pct=ripple,
        settled=settle is not None,
        dead=dead,
        peak_ma=peak,
        iq_ma=iq,
        inrush_ratio=peak / (iq_op_ma if array_off else iq),
        array_off=array_off,
    )


def measure_run(run, events, time, current, supply, iref_op_ua, iq_op_ma, path):
    """Every start of one run, each up to the run's next event or the end of the trace."""
    events = sorted(events, key=lambda event: event.time)
    for event in events:
        if not time[0] <= event.time <= time[-1]:
            raise StartupError(
                f"run {run}: {event.kind} at {event.time * 1e6:g} us lies outside the data of {path} "
                f"({time[0] * 1e6:g} to {time[-1] * 1e6:g} us)"
            )

    starts = []
    for index, event in enumerate(events):
        if event.kind == "stop":
            if index == 0 or events[index - 1].kind != "start":
                raise StartupError(f"run {run}: the stop at {event.time * 1e6:g} us ends no start")
            continue
        end = events[index + 1].time if index + 1 < len(events) else time[-1]
        starts.append(measure_start(run, time, current, supply, event.time, end, iref_op_ua, iq_op_ma))
    return starts


def analyse(iref_op_ua, iq_op_ma, events, traces):
    """Figures from the events and a (time, current, supply, path) trace for every run named in them."""
    runs = list(dict.fromkeys(event.run for event in events))
    starts = []
    for run in runs:
        time, current, supply, path = traces[run]
        own = [event for event in events if event.run == run]
        starts.extend(measure_run(run, own, time, current, supply, iref_op_ua, iq_op_ma, path))
    if not starts:
        raise StartupError("no start events")

    return Result(
        iref_op_ua=iref_op_ua,
        iq_op_ma=iq_op_ma,
        starts=starts,
        time_us=1e6 * max(start.settle for start in starts),
        iref_ratio=max((start.ratio for start in starts), key=lambda ratio: abs(ratio - 1)),
        ripple_pct=max(start.ripple_pct for start in starts),
        inrush_ratio=max(start.inrush_ratio for start in starts),
        inrush_peak_ma=max(start.peak_ma for start in starts),
    )


def analyse_folder(folder):
    folder = Path(folder)
    iref_op_ua, iq_op_ma, steps, events = read_events(folder / EVENTS_FILE)
    traces = {}
    for run in dict.fromkeys(event.run for event in events):
        path = trace_path(folder, run)
        traces[run] = (*read_trace(path, steps[run]), path)
    return analyse(iref_op_ua, iq_op_ma, events, traces)


def report(result):
    """One line per start, the failures in words and the figures, as printed lines."""
    lines = [
        f"operating point: reference {result.iref_op_ua:.6g} uA, idle current {result.iq_op_ma:.6g} mA",
        "run         start    window   settle   final     ratio    ripple  peak     Iq       inrush  status",
        "            us       us       us       uA                 %       mA       mA",
    ]
    for start in result.starts:
        lines.append(
            f"{start.run:10s}  {start.time * 1e6:7.2f}  {start.window * 1e6:7.2f}  "
            f"{start.settle * 1e6:7.3f}  {start.final_ua:8.4f}  {start.ratio:7.4f}  "
            f"{start.ripple_pct:6.3f}  {start.peak_ma:7.3f}  {start.iq_ma:7.4f}  "
            f"{start.inrush_ratio:6.3f}  {start.status}"
        )
    for start in result.starts:
        if start.dead:
            lines.append(
                f"run {start.run} start at {start.time * 1e6:g} us failed: the reference is dead "
                f"({start.final_ua:.4g} uA at the end of its window)"
            )
        elif not start.settled:
            lines.append(
                f"run {start.run} start at {start.time * 1e6:g} us failed: the current is still outside "
                f"the {100 * BAND:g} % band at the end of its {start.window * 1e6:g} us window"
            )
    for start in result.starts:
        if start.array_off:
            lines.append(
                f"run {start.run} start at {start.time * 1e6:g} us: the array is off at the end of its "
                f"window ({start.iq_ma:.4g} mA), so its inrush is taken over the operating point's Iq"
            )
    for name in FIGURES:
        lines.append(f"{name} = {getattr(result, name):.6g}")
    return lines
