"""Settling, final value and ripple of the reference current after every start."""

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

EVENTS_FILE = "startup_events.txt"
TRACE_VECTORS = ["time", "iref_ua"]
FIGURES = ["time_us", "iref_ratio", "ripple_pct"]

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
    starts: list
    time_us: float
    iref_ratio: float
    ripple_pct: float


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


def read_events(path):
    """The operating-point current in uA and the list of start and stop events."""
    path = Path(path)
    if not path.is_file():
        raise StartupError(f"{path}: no such events file")
    lines = path.read_text(encoding="utf-8", errors="replace").splitlines()

    if not lines or not lines[0].split():
        raise StartupError(f"{path}: empty first line, expected 'iref_op_ua <value>'")
    fields = lines[0].split()
    if fields[0] != "iref_op_ua":
        raise StartupError(f"{path} line 1: expected 'iref_op_ua <value>', found '{lines[0].strip()}'")
    if len(fields) != 2:
        raise StartupError(f"{path} line 1: expected one value after iref_op_ua, found {len(fields) - 1}")
    iref_op_ua = _number(fields[1], path, 1)
    if iref_op_ua <= 0:
        raise StartupError(
            f"{path} line 1: iref_op_ua is {iref_op_ua:g}, so the operating point has no reference current"
        )

    events = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 3 or fields[0] not in ("start", "stop"):
            raise StartupError(
                f"{path} line {number}: expected 'start <time> <run>' or 'stop <time> <run>', "
                f"found '{line.strip()}'"
            )
        kind, text, run = fields
        if not RUN_NAME.fullmatch(run):
            raise StartupError(f"{path} line {number}: '{run}' is not a run name")
        events.append(Event(kind, _number(text, path, number), run))

    if not any(event.kind == "start" for event in events):
        raise StartupError(f"{path}: no start events")
    return iref_op_ua, events


def read_trace(path):
    """Time in s and the reference current in uA of one run."""
    try:
        vectors = read_wrdata(path, TRACE_VECTORS)
    except SpiceDataError as error:
        raise StartupError(str(error)) from None
    time = vectors["time"]
    current = vectors["iref_ua"]
    if np.iscomplexobj(current):
        raise StartupError(f"{path}: iref_ua is complex, expected a transient trace")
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
    return time[last], current[last]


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


def measure_start(run, time, current, start, end, iref_op_ua):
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
    )


def measure_run(run, events, time, current, iref_op_ua, path):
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
        starts.append(measure_start(run, time, current, event.time, end, iref_op_ua))
    return starts


def analyse(iref_op_ua, events, traces):
    """Figures from the events and a (time, current, path) trace for every run named in them."""
    runs = list(dict.fromkeys(event.run for event in events))
    starts = []
    for run in runs:
        time, current, path = traces[run]
        own = [event for event in events if event.run == run]
        starts.extend(measure_run(run, own, time, current, iref_op_ua, path))
    if not starts:
        raise StartupError("no start events")

    return Result(
        iref_op_ua=iref_op_ua,
        starts=starts,
        time_us=1e6 * max(start.settle for start in starts),
        iref_ratio=max((start.ratio for start in starts), key=lambda ratio: abs(ratio - 1)),
        ripple_pct=max(start.ripple_pct for start in starts),
    )


def analyse_folder(folder):
    folder = Path(folder)
    iref_op_ua, events = read_events(folder / EVENTS_FILE)
    traces = {}
    for run in dict.fromkeys(event.run for event in events):
        path = trace_path(folder, run)
        traces[run] = (*read_trace(path), path)
    return analyse(iref_op_ua, events, traces)


def report(result):
    """One line per start, the failures in words and the figures, as printed lines."""
    lines = [
        f"reference at the operating point {result.iref_op_ua:.6g} uA",
        "run         start    window   settle   final     ratio    ripple  status",
        "            us       us       us       uA                 %",
    ]
    for start in result.starts:
        lines.append(
            f"{start.run:10s}  {start.time * 1e6:7.2f}  {start.window * 1e6:7.2f}  "
            f"{start.settle * 1e6:7.3f}  {start.final_ua:8.4f}  {start.ratio:7.4f}  "
            f"{start.ripple_pct:6.3f}  {start.status}"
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
    for name in FIGURES:
        lines.append(f"{name} = {getattr(result, name):.6g}")
    return lines
