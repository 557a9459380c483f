"""Load pull on transistors, with the model beside it, and its report."""

import argparse
import json
import math
import os
import re
import sys
import time
from collections import namedtuple
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from jiatrimpa import mismatch as mismatches
from jiatrimpa import powersweep, trim
from jiatrimpa.mismatch import Mismatch, MismatchError
from jiatrimpa.spicedata import SpiceDataError, read_wrdata, run_deck

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "benches" / "loadpull.spice"
F0 = mismatches.F0

WORKERS_VARIABLE = "LOADPULL_WORKERS"
DEFAULT_WORKERS = 2
LOADS_VARIABLE = "LOADPULL_LOADS"
MODEL_FOLDER = "model"

VECTORS = ["time", "v(load)", "v(drain)", "i(vvdd)", "i(vvdd18)", "v(rfin)", "i(vrf)", "i(vprobe)"]
WINDOW_CYCLES = powersweep.WINDOW_CYCLES
SETTLE_LIMIT_DB = powersweep.SETTLE_LIMIT_DB
AVAILABLE_LIMIT_DB = powersweep.AVAILABLE_LIMIT_DB

# The stage is driven 3 dB past its 3 dB compression point as the second level.
OVERDRIVE_DB = 3.0

SETTINGS = {0: "high", 1: "low"}
DRIVES = ("saturating", "saturating + 3 dB")
CORNERS = ("tt", "ff_cold")
RECORD_NAME = "loadpull.json"

# The model is judged against the transistors inside this ring.
MODEL_RING = 1 / 3
MODEL_LIMIT_DB = 1.0

# The centre load is 50 ohm, so it must repeat the power bench.
CENTRE_LIMIT_DB = 0.1

MODEL_FIELDS = ("pout_dbm", "drain_efficiency_pct", "pae_pct", "vd_peak_v", "h2_dbc")


class LoadPullError(Exception):
    """A load-pull run or file cannot be judged."""


# schedule

@dataclass(frozen=True)
class Schedule:
    """Two drive levels, both from t = 0: the first holds through the lead as well."""
    f0: float
    drives_dbm: tuple
    vdd: float
    vdd18: float
    lead_cycles: int
    level_cycles: int
    tau_cycles: int

    def __post_init__(self):
        if len(self.drives_dbm) != 2:
            raise LoadPullError(f"two drive levels are needed, found {len(self.drives_dbm)}")
        if not all(math.isfinite(value) for value in self.drives_dbm):
            raise LoadPullError(f"drive levels {self.drives_dbm} are not all finite")
        if self.lead_cycles < 0 or self.tau_cycles < 1:
            raise LoadPullError("lead_cycles must not be negative and tau_cycles must be at least 1")
        if self.level_cycles < WINDOW_CYCLES + self.tau_cycles:
            raise LoadPullError(
                f"level_cycles ({self.level_cycles}) must hold two {WINDOW_CYCLES}-cycle windows "
                f"tau_cycles ({self.tau_cycles}) apart"
            )

    @property
    def levels(self):
        return len(self.drives_dbm)

    def available_dbm(self, level):
        return self.drives_dbm[level]

    def level_start(self, level):
        return 0.0 if level == 0 else (self.lead_cycles + level * self.level_cycles) / self.f0

    def level_end(self, level):
        return (self.lead_cycles + (level + 1) * self.level_cycles) / self.f0

    def stop(self):
        return self.level_end(self.levels - 1)

    def amplitude_expression(self):
        """Open-circuit drive amplitude against time, one step at the second level's start."""
        first, second = (open_circuit_amplitude(value) for value in self.drives_dbm)
        return f"{first:.6g} {second - first:+.6g}*(time >= {self.level_start(1):.9g})"


def open_circuit_amplitude(available_dbm, source_ohm=50.0):
    """Peak open-circuit voltage of a source with this available power."""
    return math.sqrt(8 * source_ohm * 1e-3 * 10 ** (available_dbm / 10))


# measurement

LevelResult = namedtuple(
    "LevelResult",
    "available_dbm pout_dbm pin_dbm pdc_vdd_mw pdc_vdd18_mw drain_efficiency_pct pae_pct "
    "vd_peak_v h2_dbc settle_db",
)


def load_power(time, voltage, current, start, stop, f0, harmonic=1):
    """Real power Re(V I*)/2 at harmonic n f0 over [start, stop], with I into the load."""
    harmonics = (0, harmonic)
    try:
        _, v = powersweep.fourier(time, voltage, start, stop, f0, harmonics)
        _, i = powersweep.fourier(time, current, start, stop, f0, harmonics)
    except powersweep.PowerSweepError as error:
        raise LoadPullError(str(error)) from None
    return float((v * np.conj(i)).real / 2)


def dbm(watts):
    return 10 * math.log10(watts / 1e-3)


def measure_level(schedule, wave, level):
    time = wave["time"]
    f0 = schedule.f0
    end = schedule.level_end(level)
    window = WINDOW_CYCLES / f0
    earlier = end - schedule.tau_cycles / f0
    start = end - window

    # The probe's current runs from load into the mismatch, so it is the
    # load's current as it stands.
    pout = load_power(time, wave["v(load)"], wave["i(vprobe)"], start, end, f0)
    pout_earlier = load_power(time, wave["v(load)"], wave["i(vprobe)"], earlier - window, earlier, f0)
    p2 = load_power(time, wave["v(load)"], wave["i(vprobe)"], start, end, f0, 2)
    if not (pout > 0 and pout_earlier > 0):
        raise LoadPullError(
            f"level {level}: {pout * 1e3:.4g} mW flows into the load, so i(vprobe) has the wrong sign"
        )
    if not p2 > 0:
        raise LoadPullError(f"level {level}: {p2 * 1e3:.4g} mW flows into the load at 2 f0")

    try:
        i_vdd, = powersweep.fourier(time, wave["i(vvdd)"], start, end, f0, (0,))
        i_vdd18, = powersweep.fourier(time, wave["i(vvdd18)"], start, end, f0, (0,))
    except powersweep.PowerSweepError as error:
        raise LoadPullError(str(error)) from None

    # A supply that delivers power reads a negative current, and the current
    # into rfin is -i(vrf), as in the power bench.
    pdc_vdd = -schedule.vdd * float(i_vdd.real)
    pdc_vdd18 = -schedule.vdd18 * float(i_vdd18.real)
    pin = load_power(time, wave["v(rfin)"], -wave["i(vrf)"], start, end, f0)

    inside = (time >= earlier - window) & (time <= end)
    return LevelResult(
        available_dbm=schedule.available_dbm(level),
        pout_dbm=dbm(pout),
        pin_dbm=dbm(pin) if pin > 0 else -math.inf,
        pdc_vdd_mw=pdc_vdd * 1e3,
        pdc_vdd18_mw=pdc_vdd18 * 1e3,
        drain_efficiency_pct=100 * pout / pdc_vdd if pdc_vdd > 0 else math.nan,
        pae_pct=100 * (pout - max(pin, 0.0)) / (pdc_vdd + pdc_vdd18),
        vd_peak_v=float(np.max(wave["v(drain)"][inside])),
        h2_dbc=dbm(p2) - dbm(pout),
        settle_db=dbm(pout) - dbm(pout_earlier),
    )


def check_levels(levels, label=""):
    """Every level must be settled and its powers must have the expected signs."""
    where = f" at {label}" if label else ""
    problems = []
    for index, level in enumerate(levels):
        name = f"level {index} ({level.available_dbm:.2f} dBm){where}"
        if abs(level.settle_db) > SETTLE_LIMIT_DB:
            problems.append(
                f"{name} has not settled: Pout moved {level.settle_db:+.3f} dB between windows, "
                f"more than {SETTLE_LIMIT_DB} dB"
            )
        if level.pdc_vdd_mw <= 0 or level.pdc_vdd18_mw <= 0:
            problems.append(
                f"{name}: a supply absorbs power ({level.pdc_vdd_mw:.4g} mW on vdd, "
                f"{level.pdc_vdd18_mw:.4g} mW on vdd18)"
            )
        supplied = level.pdc_vdd_mw + level.pdc_vdd18_mw + max(10 ** (level.pin_dbm / 10), 0.0)
        if 10 ** (level.pout_dbm / 10) > supplied:
            problems.append(
                f"{name}: {level.pout_dbm:.2f} dBm into the load is more than the "
                f"{supplied:.4g} mW that the rails and the input give"
            )
        if level.pin_dbm == -math.inf:
            problems.append(f"{name}: no input power flows into rfin, so i(vrf) has the wrong sign")
        elif level.pin_dbm > level.available_dbm + AVAILABLE_LIMIT_DB:
            problems.append(
                f"{name}: {level.pin_dbm:.2f} dBm flows into rfin, more than the source has available"
            )
    if problems:
        raise LoadPullError("\n".join(problems))


def analyse(schedule, wave, label=""):
    time = wave["time"]
    if len(time) < 3 or np.any(np.diff(time) <= 0):
        raise LoadPullError("the time vector must rise strictly and hold at least 3 points")
    tolerance = powersweep.EDGE_TOLERANCE_CYCLES / schedule.f0
    if time[-1] < schedule.stop() - tolerance:
        raise LoadPullError(
            f"the transient ends at {time[-1]:.6g} s, before the last level ends at {schedule.stop():.6g} s"
        )
    levels = [measure_level(schedule, wave, level) for level in range(schedule.levels)]
    check_levels(levels, label)
    return levels


def read_wave(path):
    try:
        wave = read_wrdata(path, VECTORS)
    except SpiceDataError as error:
        raise LoadPullError(str(error)) from None
    for name in VECTORS:
        if np.iscomplexobj(wave[name]):
            raise LoadPullError(f"{path}: vector '{name}' is complex, expected a transient")
    return wave


# worst of a set

def worst(items, key, highest):
    """The item with the highest (or lowest) key; the first such on a tie."""
    items = list(items)
    if not items:
        raise LoadPullError("nothing to pick a worst from")
    values = [key(item) for item in items]
    if not all(math.isfinite(value) for value in values):
        raise LoadPullError("a value to pick the worst from is not finite")
    pick = max if highest else min
    target = pick(values)
    return items[values.index(target)]


# drive file

def power_run(folder, corner, low):
    """The power bench's run folder of one corner and setting (spec/power/CORNER_low_N)."""
    found = setting_folders(folder, "power", corner, low)
    if len(found) != 1:
        raise LoadPullError(
            f"{folder}: expected one power run at {corner} with low={low}, found {len(found)}"
        )
    return found[0]


def saturating_drive(run):
    """Available power (dBm) at the 3 dB compression point of one power bench run."""
    run = Path(run)
    try:
        schedule = powersweep.read_schedule(run / "power_schedule.txt")
        result = powersweep.analyse(schedule, powersweep.read_sweep(run / "power_sweep.txt"))
    except powersweep.PowerSweepError as error:
        raise LoadPullError(f"{run}: {error}") from None
    return float(schedule.available_dbm(result.sat_level))


def write_drives(power_folder, path, corners=CORNERS):
    lines = ["# corner setting available power at 3 dB compression (dBm), from the power bench"]
    for corner in corners:
        for low, setting in SETTINGS.items():
            drive = saturating_drive(power_run(power_folder, corner, low))
            lines.append(f"{corner} {setting} {drive:.4f}")
    Path(path).write_text("\n".join(lines) + "\n")
    return lines[1:]


def read_drives(path):
    """{(corner, low): dBm} from a drive file; every line 'corner setting dBm'."""
    path = Path(path)
    if not path.is_file():
        raise LoadPullError(f"{path}: no such drive file")
    names = {name: low for low, name in SETTINGS.items()}
    drives = {}
    for number, line in enumerate(path.read_text(encoding="utf-8", errors="replace").splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        parts = text.split()
        if len(parts) != 3:
            raise LoadPullError(f"{path} line {number}: expected 'corner setting dBm', found '{text}'")
        corner, setting, value = parts
        if setting not in names:
            raise LoadPullError(f"{path} line {number}: unknown setting '{setting}'")
        try:
            drive = float(value)
        except ValueError:
            raise LoadPullError(f"{path} line {number}: not a number: '{value}'") from None
        if not math.isfinite(drive):
            raise LoadPullError(f"{path} line {number}: non-finite drive '{value}'")
        key = (corner, names[setting])
        if key in drives:
            raise LoadPullError(f"{path} line {number}: {corner} {setting} given twice")
        drives[key] = drive
    if not drives:
        raise LoadPullError(f"{path}: no drive lines")
    return drives


def drive_levels(drives, corner, low):
    if (corner, low) not in drives:
        raise LoadPullError(f"the drive file has no line for {corner} in the {SETTINGS[low]} setting")
    saturating = drives[(corner, low)]
    return (saturating, saturating + OVERDRIVE_DB)


def workers(environ=os.environ):
    text = environ.get(WORKERS_VARIABLE, "").strip()
    if not text:
        return DEFAULT_WORKERS
    try:
        count = int(text)
    except ValueError:
        raise LoadPullError(f"{WORKERS_VARIABLE}='{text}' is not a whole number") from None
    if count < 1:
        raise LoadPullError(f"{WORKERS_VARIABLE} must be at least 1, found {count}")
    return count


# runs

ANALYSIS_TIME = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", re.MULTILINE)

PointRun = namedtuple("PointRun", "levels cpu_s")


def analysis_seconds(log):
    """CPU seconds of the transient, from the line that the deck's `rusage time` prints."""
    found = ANALYSIS_TIME.findall(log)
    if len(found) != 1:
        raise LoadPullError(f"expected one analysis time in the ngspice log, found {len(found)}")
    return float(found[0])


def selected_loads(environ=os.environ):
    """The grid, or the grid's loads that LOADPULL_LOADS names by index while working."""
    loads = mismatches.grid()
    text = environ.get(LOADS_VARIABLE, "").strip()
    if not text:
        return loads
    try:
        indices = [int(item) for item in text.split(",")]
    except ValueError:
        raise LoadPullError(f"{LOADS_VARIABLE}='{text}' is not a list of whole numbers") from None
    if len(set(indices)) != len(indices) or not all(0 <= index < len(loads) for index in indices):
        raise LoadPullError(f"{LOADS_VARIABLE}='{text}' must name distinct loads from 0 to {len(loads) - 1}")
    return [loads[index] for index in indices]


def point_deck(header, netlist, code, low, load, schedule):
    return trim.render(TEMPLATE, {
        "header": Path(header).resolve(),
        "netlist": Path(netlist).resolve(),
        "root": ROOT,
        "code": int(code),
        "low": int(low),
        "amplitude": schedule.amplitude_expression(),
        "f0": f"{schedule.f0:g}",
        "load": "\n".join(load.spice("mismatch", "mismatch", f0=schedule.f0)),
        "tmax": f"{1 / (40 * schedule.f0):.6g}",
        "stop": f"{schedule.stop() + 10e-12:.9g}",
    })


def run_point(header, netlist, code, low, load, schedule, folder):
    try:
        log = run_deck(point_deck(header, netlist, code, low, load, schedule), "loadpull", folder)
        levels = analyse(schedule, read_wave(Path(folder) / "loadpull.txt"), f"load {load.label}")
        return PointRun(levels, analysis_seconds(log))
    except (trim.TrimError, SpiceDataError, LoadPullError) as error:
        raise LoadPullError(f"load {load.label}: {error}") from None


def run_points(pool, header, netlist, code, low, schedule, loads, workdir):
    """Every load in its own folder on the pool's workers; any failure fails them all."""
    workdir = Path(workdir)
    futures = [
        pool.submit(run_point, header, netlist, code, low, load, schedule,
                    workdir / f"point_{index:02d}")
        for index, load in enumerate(loads)
    ]
    outcomes = []
    for future in futures:
        try:
            outcomes.append(future.result())
        except LoadPullError as error:
            outcomes.append(error)
    failures = [str(outcome) for outcome in outcomes if isinstance(outcome, Exception)]
    if failures:
        raise LoadPullError("\n".join(failures))
    return outcomes


# model beside the transistors

class ModelMissing(LoadPullError):
    """The model's load-point functions are not in jiatrimpa.model."""


def model_table(model, blocks, loads, drives):
    """The model at every load and drive: [[{field: value} for each drive] for each load].

    A point where the model raises its own error is None, so that one load it
    can't solve does not empty the rest of the grid. Any other failure stops
    the table.
    """
    if not hasattr(model, "load_point"):
        raise ModelMissing("jiatrimpa.model has no load_point")
    unsolved = getattr(model, "ModelError", LoadPullError)
    table = []
    for load in loads:
        row = []
        for drive in drives:
            try:
                point = model.load_point(blocks, load, drive)
            except unsolved:
                row.append(None)
                continue
            values = {name: float(getattr(point, name)) for name in MODEL_FIELDS}
            if not all(math.isfinite(value) for value in values.values()):
                raise LoadPullError(f"the model gives a non-finite figure at {load.label}, {drive:g} dBm")
            row.append(values)
        table.append(row)
    return table


def unsolved_points(run, table):
    """(point, drive) pairs where the model gave no solution."""
    return [(point, drive) for point, row in zip(run.points, table)
            for drive, entry in enumerate(row) if entry is None]


ModelRun = namedtuple("ModelRun", "table seconds note")


def model_from_folder(model, run):
    """The model's grid from the block runs that the bench left in its model folder.

    A model that fails leaves the table empty and says why in the note, so
    the report can still show the transistors.
    """
    for name in ("read_folder", "load_point"):
        if not hasattr(model, name):
            return ModelRun(None, 0.0, f"jiatrimpa.model has no {name}")
    started = time.process_time()
    try:
        blocks = model.read_folder(run.folder / MODEL_FOLDER)
        table = model_table(model, blocks, [point.load for point in run.points], run.drives)
    except (LoadPullError, getattr(model, "ModelError", LoadPullError)) as error:
        return ModelRun(None, 0.0, f"the model failed: {error}")
    return ModelRun(table, time.process_time() - started, "")


# records

def record(corner, low, code, schedule, loads, runs, cpu_s):
    return {
        "corner": corner,
        "low": int(low),
        "code": int(code),
        "drives_dbm": list(schedule.drives_dbm),
        "schedule": {"lead_cycles": schedule.lead_cycles, "level_cycles": schedule.level_cycles,
                     "tau_cycles": schedule.tau_cycles, "vdd": schedule.vdd, "vdd18": schedule.vdd18},
        "cpu_s": float(cpu_s),
        "points": [
            {
                "magnitude": load.magnitude,
                "phase_deg": load.phase_deg,
                "cpu_s": point.cpu_s,
                "transistors": [level._asdict() for level in point.levels],
            }
            for load, point in zip(loads, runs)
        ],
    }


Point = namedtuple("Point", "load transistors cpu_s")
Run = namedtuple("Run", "corner low code drives points cpu_s folder")


def read_record(path):
    path = Path(path)
    if not path.is_file():
        raise LoadPullError(f"{path}: no such load-pull record")
    try:
        data = json.loads(path.read_text(encoding="utf-8"))
        points = []
        for item in data["points"]:
            load = Mismatch(float(item["magnitude"]), float(item["phase_deg"]))
            levels = [LevelResult(**{name: float(level[name]) for name in LevelResult._fields})
                      for level in item["transistors"]]
            points.append(Point(load, levels, float(item["cpu_s"])))
        run = Run(str(data["corner"]), int(data["low"]), int(data["code"]),
                  [float(value) for value in data["drives_dbm"]], points, float(data["cpu_s"]),
                  path.parent)
    except (ValueError, KeyError, TypeError, MismatchError) as error:
        raise LoadPullError(f"{path}: not a load-pull record ({type(error).__name__}: {error})") from None
    expected = mismatches.grid()
    if [point.load for point in run.points] != expected:
        raise LoadPullError(f"{path}: the points are not the {len(expected)} loads of mismatch.grid()")
    for point in run.points:
        if len(point.transistors) != len(run.drives):
            raise LoadPullError(f"{path}: load {point.load.label} lacks a drive level")
    return run


def setting_folders(folder, bench, corner, low):
    """Run folders spec/BENCH/CORNER_low_N under folder with N equal to low."""
    found = []
    for candidate in sorted(Path(folder).glob(f"spec/{bench}/{corner}_low_*")):
        try:
            value = float(candidate.name[len(corner) + len("_low_"):])
        except ValueError:
            continue
        if value == low:
            found.append(candidate)
    return found


def find_records(folder, corners=CORNERS):
    """The four runs of the target: spec/loadpull/CORNER_low_N/loadpull.json under folder."""
    runs = {}
    for corner in corners:
        for low in SETTINGS:
            matches = setting_folders(folder, "loadpull", corner, low)
            if len(matches) != 1:
                raise LoadPullError(
                    f"{folder}: expected one load-pull run at {corner} with low={low}, found {len(matches)}"
                )
            runs[(corner, low)] = read_record(matches[0] / RECORD_NAME)
    return runs


# against the power bench

def power_sweep(folder, corner, low):
    """Levels of one power bench run, each a powersweep.LevelResult."""
    run = power_run(folder, corner, low)
    try:
        schedule = powersweep.read_schedule(run / "power_schedule.txt")
        return powersweep.analyse(schedule, powersweep.read_sweep(run / "power_sweep.txt")).levels
    except powersweep.PowerSweepError as error:
        raise LoadPullError(f"{run}: {error}") from None


def sweep_at(levels, available_dbm):
    """Pout (dBm) and drain efficiency (%) of a power sweep at this drive, or None past its ends.

    Pout is interpolated in dBm and the 3.3 V rail's power in mW, as the
    power bench does at saturation.
    """
    drives = [level.available_dbm for level in levels]
    if not drives[0] <= available_dbm <= drives[-1]:
        return None
    pout = float(np.interp(available_dbm, drives, [level.pout_dbm for level in levels]))
    pdc = float(np.interp(available_dbm, drives, [level.pdc_vdd_mw for level in levels]))
    return pout, 100 * 10 ** (pout / 10) / pdc


CentreRow = namedtuple("CentreRow", "run drive loadpull_dbm loadpull_eff_pct power_dbm power_eff_pct")


def centre_rows(runs, sweeps):
    """The centre load of every run beside the power sweep of its corner and setting."""
    rows = []
    for key, run in runs.items():
        levels = sweeps[key]
        centre = run.points[0]
        for drive, available in enumerate(run.drives):
            found = sweep_at(levels, available)
            level = centre.transistors[drive]
            rows.append(CentreRow(run, drive, level.pout_dbm, level.drain_efficiency_pct,
                                  *(found if found else (None, None))))
    return rows


def centre_misses(rows):
    """Rows where the centre load and the power bench differ by more than CENTRE_LIMIT_DB."""
    return [row for row in rows
            if row.power_dbm is not None and abs(row.loadpull_dbm - row.power_dbm) > CENTRE_LIMIT_DB]


# report

def impedance_text(load):
    z = load.impedance(F0)
    return f"{z.real:.1f} {'+' if z.imag >= 0 else '-'} j{abs(z.imag):.1f}"


def phase_text(load):
    return "-" if load.magnitude == 0 else f"{load.phase_deg:g}"


def model_misses(run, table, drive):
    """Points inside MODEL_RING where the model's Pout is more than MODEL_LIMIT_DB off or unsolved.

    An unsolved point carries None in place of the difference.
    """
    misses = []
    for point, row in zip(run.points, table):
        if point.load.magnitude > MODEL_RING + 1e-9:
            continue
        if row[drive] is None:
            misses.append((point, None))
            continue
        difference = row[drive]["pout_dbm"] - point.transistors[drive].pout_dbm
        if abs(difference) > MODEL_LIMIT_DB:
            misses.append((point, difference))
    return misses


def worst_model_difference(run, table, drive):
    """The solved point inside MODEL_RING with the largest |model - transistors|, or None."""
    inside = [(point, row[drive]["pout_dbm"] - point.transistors[drive].pout_dbm)
              for point, row in zip(run.points, table)
              if point.load.magnitude <= MODEL_RING + 1e-9 and row[drive] is not None]
    if not inside:
        return None
    return worst(inside, lambda item: abs(item[1]), highest=True)


def ring_points(run, magnitude):
    return [point for point in run.points if math.isclose(point.load.magnitude, magnitude)]


def run_title(run):
    return f"{run.corner}, {SETTINGS[run.low]} setting"


def point_table(run, table, drive):
    lines = [
        "| abs(Gamma) | Phase (deg) | Z at f0 (ohm) | Pout (dBm) | Drain eff. (%) | PAE (%) "
        "| Drain peak (V) | H2 (dBc) | Model Pout (dBm) | Model - transistors (dB) |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for index, point in enumerate(run.points):
        level = point.transistors[drive]
        if table is None:
            model_text, difference = "not run", "not run"
        elif table[index][drive] is None:
            model_text, difference = "no solution", "-"
        else:
            model_pout = table[index][drive]["pout_dbm"]
            model_text, difference = f"{model_pout:.2f}", f"{model_pout - level.pout_dbm:+.2f}"
        lines.append(
            f"| {point.load.magnitude:.3f} | {phase_text(point.load)} | {impedance_text(point.load)} "
            f"| {level.pout_dbm:.2f} | {level.drain_efficiency_pct:.1f} | {level.pae_pct:.1f} "
            f"| {level.vd_peak_v:.2f} | {level.h2_dbc:.1f} | {model_text} | {difference} |"
        )
    return lines


def mismatch_table(runs):
    magnitude = max(mismatches.GRID_MAGNITUDES)
    lines = [
        "| Corner | Setting | Drive (dBm) | Highest drain peak (V) | at phase (deg) "
        "| Lowest Pout (dBm) | at phase (deg) | Pout into 50 ohm (dBm) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for run in runs.values():
        ring = ring_points(run, magnitude)
        centre = run.points[0]
        for drive, available in enumerate(run.drives):
            peak = worst(ring, lambda point: point.transistors[drive].vd_peak_v, highest=True)
            power = worst(ring, lambda point: point.transistors[drive].pout_dbm, highest=False)
            lines.append(
                f"| {run.corner} | {SETTINGS[run.low]} | {available:.2f} "
                f"| {peak.transistors[drive].vd_peak_v:.2f} | {peak.load.phase_deg:g} "
                f"| {power.transistors[drive].pout_dbm:.2f} | {power.load.phase_deg:g} "
                f"| {centre.transistors[drive].pout_dbm:.2f} |"
            )
    return lines


def centre_table(rows):
    lines = [
        "| Corner | Setting | Drive (dBm) | Pout, load pull (dBm) | Pout, power bench (dBm) "
        "| Difference (dB) | Drain eff., load pull (%) | Drain eff., power bench (%) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        head = (f"| {row.run.corner} | {SETTINGS[row.run.low]} | {row.run.drives[row.drive]:.2f} "
                f"| {row.loadpull_dbm:.2f} ")
        if row.power_dbm is None:
            lines.append(head + f"| past the sweep | - | {row.loadpull_eff_pct:.1f} | - |")
        else:
            lines.append(head + f"| {row.power_dbm:.2f} | {row.loadpull_dbm - row.power_dbm:+.3f} "
                         f"| {row.loadpull_eff_pct:.1f} | {row.power_eff_pct:.1f} |")
    return lines


def model_summary(runs, models):
    lines = []
    for key, run in runs.items():
        result = models[key]
        if result.table is None:
            lines.append(f"The model was not run at {run_title(run)} ({result.note}), so its columns "
                         "are empty there.")
            continue
        for drive, available in enumerate(run.drives):
            worst_point = worst_model_difference(run, result.table, drive)
            misses = model_misses(run, result.table, drive)
            head = f"At {run_title(run)} and {available:.2f} dBm available"
            worst_text = "" if worst_point is None else (
                f" (worst of the solved loads {worst_point[1]:+.2f} dB at {worst_point[0].load.label})")
            if not misses:
                lines.append(
                    f"{head} the model stays within {MODEL_LIMIT_DB:g} dB of the transistors' Pout up "
                    f"to abs(Gamma) = 1/3{worst_text}."
                )
                continue
            where = ", ".join(
                f"{point.load.label} ({'no solution' if difference is None else f'{difference:+.2f} dB'})"
                for point, difference in misses)
            lines.append(
                f"{head} the model misses {MODEL_LIMIT_DB:g} dB of the transistors' Pout or finds no "
                f"solution at {len(misses)} of the 17 loads up to abs(Gamma) = 1/3{worst_text}: {where}."
            )
        unsolved = unsolved_points(run, result.table)
        outside = [(point, drive) for point, drive in unsolved if point.load.magnitude > MODEL_RING + 1e-9]
        if outside:
            lines.append(
                f"At {run_title(run)} the model also finds no solution at abs(Gamma) = 1/2 at "
                + ", ".join(f"{point.load.label} ({run.drives[drive]:.2f} dBm)" for point, drive in outside)
                + "."
            )
    return lines


def cpu_summary(runs, models):
    points = [point for run in runs.values() for point in run.points]
    seconds = [point.cpu_s for point in points]
    bench = sum(run.cpu_s for run in runs.values())
    modelled = [result for result in models.values() if result.table is not None]
    lines = [
        f"Each load's transient took {min(seconds):.0f} to {max(seconds):.0f} CPU seconds of "
        f"ngspice analysis ({np.mean(seconds):.0f} s on average). The four load-pull runs took "
        f"{bench / 60:.0f} CPU minutes in all, with the trim searches and the model's block runs.",
    ]
    if modelled:
        total = sum(result.seconds for result in modelled)
        lines[0] += (f" The model gives the same {len(points)} loads at both drives in "
                     f"{total:.1f} CPU seconds from the recorded block runs.")
    return lines


def write_markdown(runs, models, centre, path, made_by):
    magnitude = max(mismatches.GRID_MAGNITUDES)
    misses = centre_misses(centre)
    lines = [
        "# Load pull",
        "",
        "The amplifier is a class-AB stage on SKY130 that delivers +10 dBm at 850 MHz into 50 ohm "
        "from 3.3 V, in a high and a low power setting. Here its 50 ohm load at the board's output is "
        "replaced by a mismatch: a resistor in series with an inductor or a capacitor, set to give "
        "each reflection coefficient at f0 as an impedance tuner would. The grid holds the centre "
        "and eight phases on each of the rings at abs(Gamma) of 1/6, 1/3 and 1/2 (VSWR 1.4, 2 and 3). "
        "The harmonics see what the same two elements give there, which is not the fixed harmonic "
        f"load of a tuner with harmonic control. {made_by}",
        "",
        "Each corner and setting is driven at two levels of available power: the level that takes "
        "the stage to 3 dB compression into 50 ohm (power bench, same corner and setting) and 3 dB "
        "more. Every load is one transient from the operating point at the trimmed code, in its own "
        "folder with one ngspice thread. The first drive is on from the start and holds for a lead "
        "and a level, then the second drive holds for a level. Each level is judged on two 10-cycle "
        "windows a bias time constant apart, as in the power bench, and a level whose output moved "
        "by more than 0.05 dB between them fails the run, as does one whose load takes more power "
        "than the rails and the input give. Pout is Re(V I*)/2 at f0 into the mismatch, drain "
        "efficiency is Pout over the 3.3 V rail's DC power, and PAE is Pout less the input power "
        "over both rails' DC power. The drain peak is the highest drain voltage from the first "
        "window to the level's end, and H2 is the power into the load at 2 f0 against Pout. The "
        "transients use trapezoidal integration with at most 1/40 of a cycle a step, as the power "
        "bench's sweep does. Only tt and ff_cold were run, and the slow corners have no load pull.",
        "",
    ]
    lines += cpu_summary(runs, models)
    lines += [
        "",
        "## Centre against the power bench",
        "",
        "At the centre the load is 50 ohm, so the point must agree with the power bench's sweep at "
        f"the same drive within {CENTRE_LIMIT_DB:g} dB. The sweep's figures are interpolated "
        "between its 1 dB steps.",
        "",
    ]
    lines += centre_table(centre)
    lines.append("")
    if misses:
        lines.append("The centre misses the power bench by more than "
                     f"{CENTRE_LIMIT_DB:g} dB at " + ", ".join(
                         f"{run_title(row.run)} and {row.run.drives[row.drive]:.2f} dBm" for row in misses)
                     + ", so those runs are in doubt.")
    else:
        lines.append(f"Every compared centre point is within {CENTRE_LIMIT_DB:g} dB of the power bench.")
    lines += [
        "",
        "## Model",
        "",
        "The model columns come from the quasi-static model of the amplifier, given the same load "
        "and available power, with its blocks measured at the same corner and setting in the "
        "load-pull run. Its Pout should be within 1 dB of the transistors up to abs(Gamma) = 1/3. "
        "Where its harmonic solution does not settle within its iteration limit, the load is marked "
        "as having no solution and counts as a miss.",
        "",
    ]
    for sentence in model_summary(runs, models):
        lines += [sentence, ""]
    lines += [
        f"## Mismatch at {mismatches.vswr(magnitude):g}:1",
        "",
        "The worst of the eight phases at abs(Gamma) = 1/2 for the drain peak and for the output "
        "power, against the output into 50 ohm at the same drive.",
        "",
    ]
    lines += mismatch_table(runs)
    lines += [
        "",
        "## Smith chart",
        "",
        "![load pull at saturating drive](loadpull.png)",
        "",
        "The chart shows the output power and drain efficiency over the grid at the saturating drive, "
        "with the drain peak written at each load. Gamma is the reflection coefficient at f0 seen "
        "from the board's output.",
        "",
    ]
    for key, run in runs.items():
        for drive, available in enumerate(run.drives):
            lines += [
                f"## {run.corner}, {SETTINGS[run.low]} setting, {DRIVES[drive]} drive",
                "",
                f"Available power {available:.2f} dBm, trim code {run.code}.",
                "",
            ]
            lines += point_table(run, models[key].table, drive)
            lines.append("")
    Path(path).write_text("\n".join(lines).rstrip() + "\n")


def smith_axes(axes):
    """Unit circle, constant-r circles and constant-x arcs on the Gamma plane."""
    angle = np.linspace(0, 2 * np.pi, 361)
    style = {"color": "0.75", "linewidth": 0.5}
    axes.plot(np.cos(angle), np.sin(angle), color="0.3", linewidth=0.8)
    axes.plot([-1, 1], [0, 0], **style)
    for r in (0.2, 0.5, 1.0, 2.0):
        centre, radius = r / (1 + r), 1 / (1 + r)
        axes.plot(centre + radius * np.cos(angle), radius * np.sin(angle), **style)
    for x in (0.5, 1.0, 2.0):
        for sign in (1, -1):
            z = np.linspace(0, 50, 2000) + 1j * sign * x
            gamma = (z - 1) / (z + 1)
            axes.plot(gamma.real, gamma.imag, **style)
    axes.set_xlim(-0.62, 0.62)
    axes.set_ylim(-0.62, 0.62)
    axes.set_aspect("equal")
    axes.set_xticks([])
    axes.set_yticks([])


def smooth(gamma, values, step=0.01):
    """Values on a square grid over the rings, from a cubic interpolant through the loads."""
    from scipy.interpolate import CloughTocher2DInterpolator

    reach = max(mismatches.GRID_MAGNITUDES)
    axis = np.arange(-reach, reach + step / 2, step)
    real, imag = np.meshgrid(axis, axis)
    surface = CloughTocher2DInterpolator(np.column_stack([gamma.real, gamma.imag]), values)(real, imag)
    return real, imag, np.ma.masked_invalid(surface)


def plot_chart(runs, png, drive=0):
    import matplotlib
    from PIL import Image

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, panes = plt.subplots(len(SETTINGS), len(CORNERS), figsize=(7.6, 8.0), dpi=80, squeeze=False)
    for row, low in enumerate(SETTINGS):
        for column, corner in enumerate(CORNERS):
            axes = panes[row][column]
            run = runs.get((corner, low))
            if run is None:
                axes.set_axis_off()
                continue
            smith_axes(axes)
            gamma = np.array([point.load.gamma(F0) for point in run.points])
            pout = smooth(gamma, [point.transistors[drive].pout_dbm for point in run.points])
            efficiency = smooth(gamma, [point.transistors[drive].drain_efficiency_pct
                                        for point in run.points])
            power_lines = axes.contour(*pout, levels=6, colors="tab:blue", linewidths=0.8)
            axes.clabel(power_lines, fmt="%.1f", fontsize=6)
            efficiency_lines = axes.contour(*efficiency, levels=6, colors="tab:red", linewidths=0.8,
                                            linestyles="--")
            axes.clabel(efficiency_lines, fmt="%.0f", fontsize=6)
            for point, value in zip(gamma, run.points):
                axes.plot(point.real, point.imag, ".", color="k", markersize=2)
                axes.annotate(f"{value.transistors[drive].vd_peak_v:.1f}", (point.real, point.imag),
                              fontsize=5.5, xytext=(2, 2), textcoords="offset points")
            axes.set_title(f"{run_title(run)}, {run.drives[drive]:.1f} dBm available\n"
                           "Pout (dBm, blue), drain eff. (%, red), drain peak (V)", fontsize=7)
    figure.tight_layout()
    figure.canvas.draw()
    image = Image.fromarray(np.asarray(figure.canvas.buffer_rgba())[:, :, :3])
    plt.close(figure)

    # a 64-colour palette keeps the chart near 60 kB
    image.quantize(colors=64).save(png, optimize=True)


def read_run_file(path):
    """Commit and date of a `make loadpull` run, from its 'commit X' and 'date Y' lines."""
    path = Path(path)
    if not path.is_file():
        raise LoadPullError(f"{path}: no such run file")
    values = {}
    for line in path.read_text(encoding="utf-8", errors="replace").splitlines():
        parts = line.split()
        if len(parts) == 2 and parts[0] in ("commit", "date") and parts[0] not in values:
            values[parts[0]] = parts[1]
        elif line.strip():
            raise LoadPullError(f"{path}: unexpected line '{line.strip()}'")
    if set(values) != {"commit", "date"}:
        raise LoadPullError(f"{path}: needs one 'commit' and one 'date' line")
    return values["commit"], values["date"]


def made_by_text(run_file, folder, commit, blocks_file=None):
    run_commit, run_date = read_run_file(run_file)
    text = (f"The figures come from one `make loadpull` run on commit {run_commit}, {run_date} "
            f"(transistor runs in {folder}).")
    if blocks_file is not None and Path(blocks_file).is_file():
        blocks_commit, blocks_date = read_run_file(blocks_file)
        text += (f" The model's block runs were made again on commit {blocks_commit}, {blocks_date}, "
                 f"in the same run folders and from their netlists (`make loadpull-model`), and the "
                 f"report was generated on commit {commit}.")
    elif commit != run_commit:
        text += (f" The report, with the model's columns from the run's block runs, was generated "
                 f"on commit {commit}.")
    return text


def remeasure_blocks(runs, model, workers=2):
    """The model's block runs again in each run folder, from its own header, netlist and code."""
    from concurrent.futures import ThreadPoolExecutor

    jobs = {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        for key, run in runs.items():
            header, netlist = run.folder / "header.spice", run.folder / "cells.spice"
            for path in (header, netlist):
                if not path.is_file():
                    raise LoadPullError(f"{path}: missing, so the blocks can't be measured again")
            folder = run.folder / MODEL_FOLDER
            folder.mkdir(exist_ok=True)
            jobs[key] = pool.submit(model.measure_blocks, header, netlist, run.code, folder, low=run.low)
        for key, job in jobs.items():
            try:
                job.result()
            except model.ModelError as error:
                raise LoadPullError(f"{run_title(runs[key])}: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jiatrimpa.loadpull",
                                     description="Load-pull drives and report.")
    commands = parser.add_subparsers(dest="command", required=True)
    drives = commands.add_parser("drives", help="the 3 dB compression drives from the power runs")
    drives.add_argument("power", help="the power bench's --out folder")
    drives.add_argument("--out", required=True, help="drive file to write")
    drives.add_argument("--corners", default=",".join(CORNERS), help="corners, with commas between them")
    blocks = commands.add_parser("blocks", help="the model's block runs again in the recorded run folders")
    blocks.add_argument("runs", help="the load-pull bench's --out folder")
    report = commands.add_parser("report", help="doc/loadpull.md and its chart from the four runs")
    report.add_argument("runs", help="the load-pull bench's --out folder")
    report.add_argument("--power", required=True, help="the power bench's --out folder of the same run")
    report.add_argument("--run-file", required=True, help="file with the run's commit and date")
    report.add_argument("--commit", required=True, help="commit of the model code")
    report.add_argument("--out", required=True, help="markdown file to write")
    report.add_argument("--png", required=True, help="chart to write")
    report.add_argument("--blocks-file", help="file with the commit and date of block runs made again")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "drives":
            for line in write_drives(arguments.power, arguments.out, arguments.corners.split(",")):
                print(line)
            return 0
        from jiatrimpa import model

        runs = find_records(arguments.runs)
        if arguments.command == "blocks":
            remeasure_blocks(runs, model)
            return 0
        models = {key: model_from_folder(model, run) for key, run in runs.items()}
        sweeps = {key: power_sweep(arguments.power, *key) for key in runs}
        centre = centre_rows(runs, sweeps)
        made_by = made_by_text(arguments.run_file, arguments.runs, arguments.commit, arguments.blocks_file)
        write_markdown(runs, models, centre, arguments.out, made_by)
        plot_chart(runs, arguments.png)
    except LoadPullError as error:
        print(f"loadpull: {error}", file=sys.stderr)
        return 1

    print("\n".join(centre_table(centre)))
    print("\n".join(model_summary(runs, models)))
    failed = False
    for key, run in runs.items():
        if models[key].table is None:
            print(f"loadpull: the model was not run at {run_title(run)}: {models[key].note}", file=sys.stderr)
            failed = True
            continue
        unsolved = unsolved_points(run, models[key].table)
        if unsolved:
            print(f"loadpull: the model finds no solution at {run_title(run)}, " + ", ".join(
                f"{point.load.label} {run.drives[drive]:.2f} dBm" for point, drive in unsolved), file=sys.stderr)
            failed = True
    for row in centre_misses(centre):
        print(f"loadpull: the centre at {run_title(row.run)}, {row.run.drives[row.drive]:.2f} dBm is "
              f"{row.loadpull_dbm - row.power_dbm:+.3f} dB off the power bench", file=sys.stderr)
        failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
