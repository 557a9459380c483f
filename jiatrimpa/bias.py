"""Driver current in each bias setting and temperature, and its spread in the low setting."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from jiatrimpa.spicedata import SpiceDataError, read_wrdata, window_mean

WINDOWS_FILE = "bias_windows.txt"
HEADER = ["setting", "temperature", "start", "stop", "trace"]
SETTINGS = ("high", "low")
TRACE_VECTORS = ["time", "idrv_ma", "iref_ua"]


class BiasError(Exception):
    """The bias run cannot be judged: a file is missing, garbled or incomplete."""


@dataclass(frozen=True)
class Window:
    setting: str
    temperature: float
    start: float
    stop: float
    trace: str


@dataclass(frozen=True)
class Reading:
    setting: str
    temperature: float
    driver_ma: float
    driver_spread_pct: float
    reference_ua: float


def _number(text, path, number):
    try:
        value = float(text)
    except ValueError:
        raise BiasError(f"{path} line {number}: not a number: '{text}'") from None
    if not math.isfinite(value):
        raise BiasError(f"{path} line {number}: non-finite value '{text}'")
    return value


def read_windows(path):
    path = Path(path)
    if not path.is_file():
        raise BiasError(f"{path}: no such windows file")
    lines = path.read_text(encoding="utf-8", errors="replace").splitlines()
    if not lines or lines[0].split() != HEADER:
        raise BiasError(f"{path} line 1: expected the header '{' '.join(HEADER)}'")

    windows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 6 or fields[0] != "window":
            raise BiasError(
                f"{path} line {number}: expected 'window <setting> <temperature> <start> <stop> <trace>', "
                f"found '{line.strip()}'"
            )
        setting, temperature, start, stop, trace = fields[1:]
        if setting not in SETTINGS:
            raise BiasError(f"{path} line {number}: unknown setting '{setting}'")
        start = _number(start, path, number)
        stop = _number(stop, path, number)
        if stop <= start:
            raise BiasError(f"{path} line {number}: the window ends at {stop:g} s, before its start at {start:g} s")
        windows.append(Window(setting, _number(temperature, path, number), start, stop, trace))

    seen = set()
    for window in windows:
        key = (window.setting, window.temperature)
        if key in seen:
            raise BiasError(f"{path}: two windows for the {window.setting} setting at {window.temperature:g} C")
        seen.add(key)
    for setting in SETTINGS:
        other = SETTINGS[1 - SETTINGS.index(setting)]
        for temperature in {window.temperature for window in windows if window.setting == other}:
            if (setting, temperature) not in seen:
                raise BiasError(f"{path}: no window for the {setting} setting at {temperature:g} C")
    if len({window.temperature for window in windows}) < 2:
        raise BiasError(f"{path}: fewer than two temperatures, so no spread can be taken")
    return windows


def read_trace(path):
    try:
        vectors = read_wrdata(path, TRACE_VECTORS)
    except SpiceDataError as error:
        raise BiasError(str(error)) from None
    time = vectors["time"]
    if any(np.iscomplexobj(vectors[name]) for name in TRACE_VECTORS):
        raise BiasError(f"{path}: complex data, expected a transient trace")
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise BiasError(f"{path}: time does not increase, expected a transient trace")
    return time, vectors["idrv_ma"], vectors["iref_ua"]


def measure(window, time, driver, reference, path):
    try:
        driver_ma = window_mean(time, driver, window.start, window.stop)
        reference_ua = window_mean(time, reference, window.start, window.stop)
    except SpiceDataError as error:
        raise BiasError(f"{path}: {error}") from None
    if driver_ma <= 0:
        raise BiasError(
            f"{path}: the driver draws {driver_ma:.4g} mA in the {window.setting} setting "
            f"at {window.temperature:g} C, so it is not biased"
        )
    inside = (time >= window.start) & (time <= window.stop)
    spread = 100 * np.ptp(driver[inside]) / driver_ma if inside.any() else 0.0
    return Reading(window.setting, window.temperature, driver_ma, spread, reference_ua)


def span_pct(values):
    values = np.asarray(values, dtype=float)
    return float(100 * (values.max() - values.min()) / values.mean())


def analyse_folder(folder):
    folder = Path(folder)
    windows = read_windows(folder / WINDOWS_FILE)
    traces = {}
    readings = []
    for window in windows:
        if window.trace not in traces:
            traces[window.trace] = read_trace(folder / window.trace)
        readings.append(measure(window, *traces[window.trace], folder / window.trace))
    readings.sort(key=lambda reading: (SETTINGS.index(reading.setting), reading.temperature))
    return readings


def temperature_name(temperature):
    text = f"{abs(temperature):g}".replace(".", "p")
    return f"m{text}" if temperature < 0 else text


def figures(readings):
    found = {f"drv_{reading.setting}_{temperature_name(reading.temperature)}_ma": reading.driver_ma
             for reading in readings}
    found["drv_low_span_pct"] = span_pct([reading.driver_ma for reading in readings if reading.setting == "low"])
    return found


def report(readings):
    lines = [
        "setting  temperature  driver   spread   jtp_ref supply",
        "         C            mA       %        uA",
    ]
    for reading in readings:
        lines.append(
            f"{reading.setting:7s}  {reading.temperature:11g}  {reading.driver_ma:7.4f}  "
            f"{reading.driver_spread_pct:7.3f}  {reading.reference_ua:9.3f}"
        )
    lines += [f"{name} = {value:.6g}" for name, value in figures(readings).items()]
    return lines
