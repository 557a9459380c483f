"""Whole-circuit run: trim search, then power-up through the trim register under drive,
with changes of the power setting."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from jiatrimpa import spicedata
from jiatrimpa.powersweep import SAMPLES_PER_CYCLE, PowerSweepError, fourier
from jiatrimpa.spicedata import SpiceDataError, read_wrdata, run_deck

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "whole.spice"
VVP = ROOT / "build" / "rtl" / "jtp_trim_reg.vvp"

F0 = 850e6
LOAD_OHM = 50.0
WINDOW_CYCLES = 10
TAU_CYCLES = 16
SETTLE_DB = 0.05

# Schedule of benches/whole.spice: the host latches the complement of the code
# at 1.25 us, the enabling word at 2.05 us, the low setting at 4.25 us, the
# high setting at 5.05 us and the disabling word at 5.85 us. The code is read
# at 1.35 us (complement loaded), 4.15 us (trimmed code, en high, high
# setting), 5.0 us (low setting) and 5.8 us (high setting again). The drive
# starts at 3.9 us, a whole number of cycles, and the output has settled to
# 0.0001 dB 255 cycles later (tt run of the bench to 4.3 us), so the high
# setting is judged on the cycles that end at 4.2 us.
PRELOAD_READ = 1.35e-6
ENABLED_READ = 4.15e-6
LOW_READ = 5.0e-6
RETURN_READ = 5.8e-6
MEASURE_END = 4.2e-6
DISABLE_SEARCH = 0.8e-6
QUIET_END = 3.9e-6
REFERENCE_SETTLE = 1e-3
REFERENCE = "v(xboard.xcore.xref.nres)"

# Setting changes. The slowest time constant in the bias path is about 35 ns,
# so each new setting is judged on two windows 0.3 us apart that end 50 ns
# before the next word latches. The output is within SWITCH_DB of its settled
# level from the end of the last cycle that lies outside it.
SWITCH_DB = 0.1
SWITCH_SETTLE_DB = 0.02
SWITCH_CHECK_GAP = 0.3e-6
SWITCH_GUARD = 50e-9
SWITCH_EARLIEST = MEASURE_END
SWITCH_LATEST = 5.5e-6

# The low pin rises over about 15 ns with the carrier on it (ss_cold), so it
# crosses mid-rail several times on one edge. The next edge is sought only
# this long after the last.
PIN_HOLDOFF = 100e-9

DRAIN = "v(drain)"
ARRAY_CURRENT = "i(v.xboard.vdrain)"
VECTORS = ["time", "v(load)", DRAIN, "i(vvdd)", ARRAY_CURRENT, "v(en)", "v(low)", "v(t0)", "v(t1)",
           "v(t2)", "v(t3)", "v(t4)", "v(chip_vdd18)", "v(chip_vss)", REFERENCE]
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.I | re.M)
CODE_LINE = re.compile(r"^\.param code=\d+\s*$", re.M)


class WholeError(Exception):
    """The whole-circuit run failed or can't be judged."""


@dataclass
class SwitchResult:
    """One change of the power setting under drive."""
    edge: float
    settle_us: float
    pout_dbm: float
    vd_peak_v: float
    id_peak_ma: float
    id_cycle_peak_ma: float


@dataclass
class WholeResult:
    pout_dbm: float
    settle_db: float
    preload_code: int
    loaded_code: int
    en_high: bool
    en_fall: float
    idd_driven_ma: float
    idd_disable_peak_ma: float
    idd_off_ma: float
    iref_drive_pct: float
    settings: tuple
    to_low: SwitchResult
    to_high: SwitchResult


def inline(path, root=ROOT, depth=0):
    """Deck text with its project .include lines replaced by the files, $ROOT filled in."""
    if depth > 4:
        raise WholeError(f"{path}: includes nest too deep")
    text = Path(path).read_text().replace("$ROOT", str(root))
    return expand(text, path, root, depth + 1)


def expand(text, path, root, depth):
    def replace(match):
        target = root / match.group(1)
        if not target.is_file():
            raise WholeError(f"{path}: included file {match.group(1)} does not exist")
        return inline(target, root, depth)

    return INCLUDE.sub(replace, text)


def whole_deck(header, netlist, code, deck=DECK, root=ROOT):
    """The bench deck for one code, with the corner's header and the leaf cells."""
    if not 0 <= code <= 31:
        raise WholeError(f"code {code} is outside 0 to 31")
    if not Path(deck).is_file():
        raise WholeError(f"{deck}: no such deck")
    text = Path(deck).read_text()
    title, _, body = text.partition("\n")
    body, count = CODE_LINE.subn(f".param code={code}", body)
    if count != 1:
        raise WholeError(f"{deck}: expected one '.param code=' line, found {count}")
    body = expand(body, deck, root, 0)
    return f"{title}\n.include {Path(header).resolve()}\n.include {Path(netlist).resolve()}\n{body}"


def pin_bit(waves, name, at):
    """A register pin's logic level at one time, from its level against the chip rails."""
    time = waves["time"]
    low = np.interp(at, time, waves["v(chip_vss)"])
    high = np.interp(at, time, waves["v(chip_vdd18)"])
    swing = high - low
    if swing < 1.0:
        raise WholeError(f"chip supply is only {swing:.3f} V at {at * 1e6:.3f} us")
    level = (np.interp(at, time, waves[f"v({name})"]) - low) / swing
    if 0.1 < level < 0.9:
        raise WholeError(f"{name} sits at {level:.2f} of the rail at {at * 1e6:.3f} us")
    return int(level >= 0.9)


def pin_code(waves, at):
    """Trim code on the t0..t4 pins at one time."""
    return sum(pin_bit(waves, f"t{bit}", at) << bit for bit in range(5))


def load_power_dbm(time, v_load, stop):
    start = stop - WINDOW_CYCLES / F0
    try:
        _, phasor = fourier(time, v_load, start, stop, F0)
    except PowerSweepError as error:
        raise WholeError(str(error)) from None
    watts = abs(phasor) ** 2 / (2 * LOAD_OHM)
    if watts <= 0:
        raise WholeError("no output power at the load")
    return 10 * math.log10(watts / 1e-3)


def window_mean(time, values, start, stop):
    try:
        return spicedata.window_mean(time, values, start, stop)
    except SpiceDataError as error:
        raise WholeError(f"reference current: {error}") from None


def reference_shift_pct(time, drop, driven_stop):
    """Change of the mean drop on the reference resistor under drive, in percent.

    Both means are taken over whole carrier cycles: WINDOW_CYCLES ending at
    driven_stop, and as many ending one cycle before the drive starts.
    """
    if not np.all(np.isfinite(drop)):
        raise WholeError("reference current: the resistor drop is not finite")
    span = WINDOW_CYCLES / F0
    quiet_stop = (math.floor(QUIET_END * F0 + 1e-6) - 1) / F0
    quiet = window_mean(time, drop, quiet_stop - span, quiet_stop)
    earlier = window_mean(time, drop, quiet_stop - span - TAU_CYCLES / F0,
                          quiet_stop - TAU_CYCLES / F0)
    driven = window_mean(time, drop, driven_stop - span, driven_stop)
    if quiet <= 1e-3:
        raise WholeError(
            f"reference current: the resistor drop before the drive is {quiet * 1e3:.3f} mV, "
            "so the reference is not running"
        )

    # A reference still settling from enable would pass for a drive effect.
    if abs(quiet / earlier - 1) > REFERENCE_SETTLE:
        raise WholeError(
            f"reference current: still moves by {100 * (quiet / earlier - 1):+.3f} % over "
            f"{TAU_CYCLES} cycles before the drive"
        )
    return 100 * (driven - quiet) / quiet


def cycle_levels(time, v_load, start, stop):
    """Output power in dBm of every whole carrier cycle between start and stop.

    One spline through the span is sampled SAMPLES_PER_CYCLE times a cycle, as
    in powersweep.fourier, and each cycle's fundamental is taken from its own
    samples.
    """
    from scipy.interpolate import CubicSpline

    first = math.ceil(start * F0 - 1e-6)
    last = math.floor(stop * F0 + 1e-6)
    if last <= first:
        raise WholeError(f"no whole cycle between {start * 1e6:.4f} us and {stop * 1e6:.4f} us")
    begin, end = first / F0, last / F0
    inside = (time >= begin - 2 / F0) & (time <= end + 2 / F0)
    if np.count_nonzero((time >= begin) & (time <= end)) < 4 * (last - first):
        raise WholeError(f"fewer than 4 time points a cycle between {begin * 1e6:.4f} us and "
                         f"{end * 1e6:.4f} us")
    count = (last - first) * SAMPLES_PER_CYCLE
    grid = begin + (np.arange(count) + 0.5) / (F0 * SAMPLES_PER_CYCLE)
    samples = CubicSpline(time[inside], v_load[inside])(grid).reshape(last - first, SAMPLES_PER_CYCLE)
    phase = np.exp(-2j * math.pi * (np.arange(SAMPLES_PER_CYCLE) + 0.5) / SAMPLES_PER_CYCLE)
    amplitude = np.abs(2 * np.mean(samples * phase, axis=1))
    watts = np.maximum(amplitude ** 2 / (2 * LOAD_OHM), 1e-30)
    return np.arange(first + 1, last + 1) / F0, 10 * np.log10(watts / 1e-3)


def pin_edge(waves, name, rising, after, before):
    """First time in (after, before) at which a pin crosses mid-rail in one direction."""
    time = waves["time"]
    middle = 0.5 * (waves["v(chip_vdd18)"] + waves["v(chip_vss)"])
    above = waves[f"v({name})"] > middle
    inside = (time > after) & (time < before)
    change = np.nonzero(inside[1:] & (above[1:] != above[:-1]) & (above[1:] == rising))[0]
    if change.size == 0:
        raise WholeError(
            f"{name} never {'rises' if rising else 'falls'} between {after * 1e6:.3f} us and "
            f"{before * 1e6:.3f} us"
        )
    return float(time[change[0] + 1])


def setting_change(waves, edge, next_edge, label):
    """Settling, drain peak and array current after the setting changes at `edge`."""
    time = waves["time"]
    stop = math.floor((next_edge - SWITCH_GUARD) * F0 + 1e-6) / F0
    settled = load_power_dbm(time, waves["v(load)"], stop)
    earlier = load_power_dbm(time, waves["v(load)"], stop - SWITCH_CHECK_GAP)
    if abs(settled - earlier) > SWITCH_SETTLE_DB:
        raise WholeError(
            f"after the change to the {label} setting the output still moves by "
            f"{settled - earlier:+.3f} dB between {(stop - SWITCH_CHECK_GAP) * 1e6:.3f} us "
            f"and {stop * 1e6:.3f} us"
        )

    ends, levels = cycle_levels(time, waves["v(load)"], edge, stop)
    outside = np.nonzero(np.abs(levels - settled) > SWITCH_DB)[0]
    settle = float(ends[outside[-1]] - edge) if outside.size else 0.0
    if outside.size and outside[-1] >= len(levels) - WINDOW_CYCLES:
        raise WholeError(f"after the change to the {label} setting the output never settles "
                         f"within {SWITCH_DB} dB")

    span = (time >= edge) & (time <= next_edge)
    current = waves[ARRAY_CURRENT]
    try:
        cycle_means = [spicedata.window_mean(time, current, end - 1 / F0, end) for end in ends]
    except SpiceDataError as error:
        raise WholeError(f"array current after the change to the {label} setting: {error}") from None
    return SwitchResult(
        edge=edge,
        settle_us=settle * 1e6,
        pout_dbm=settled,
        vd_peak_v=float(np.max(waves[DRAIN][span])),
        id_peak_ma=float(np.max(current[span]) * 1e3),
        id_cycle_peak_ma=float(max(cycle_means) * 1e3),
    )


def analyse(waves):
    for name in VECTORS:
        if name not in waves:
            raise WholeError(f"vector {name} missing from the run")
    time = waves["time"]
    for name in VECTORS[1:]:
        if len(waves[name]) != len(time):
            raise WholeError(f"vector {name} has {len(waves[name])} points and time {len(time)}")
    if np.any(np.diff(time) < 0):
        raise WholeError("time runs backwards in the run")
    if time[-1] < MEASURE_END + DISABLE_SEARCH:
        raise WholeError(f"the run stops at {time[-1] * 1e6:.3f} us, before the disable edge")

    # output power, settled
    stop = math.floor(MEASURE_END * F0 + 1e-6) / F0
    pout = load_power_dbm(time, waves["v(load)"], stop)
    earlier = load_power_dbm(time, waves["v(load)"], stop - TAU_CYCLES / F0)
    settle = pout - earlier
    if abs(settle) > SETTLE_DB:
        raise WholeError(
            f"output power still moves by {settle:+.3f} dB over {TAU_CYCLES} cycles at "
            f"{stop * 1e6:.3f} us"
        )

    # register path
    preload = pin_code(waves, PRELOAD_READ)
    loaded = pin_code(waves, ENABLED_READ)
    rail = np.interp(ENABLED_READ, time, waves["v(chip_vdd18)"])
    en_high = np.interp(ENABLED_READ, time, waves["v(en)"]) > 0.9 * rail
    settings = tuple(pin_bit(waves, "low", at) for at in (ENABLED_READ, LOW_READ, RETURN_READ))

    # disable under drive
    after = time > MEASURE_END
    falling = np.nonzero(after & (waves["v(en)"] < 0.5 * rail))[0]
    if falling.size == 0:
        raise WholeError("en never falls after the disabling word")
    en_fall = time[falling[0]]
    supply = -waves["i(vvdd)"]
    driven = (time > stop - WINDOW_CYCLES / F0) & (time <= stop)
    edge = (time >= en_fall) & (time <= en_fall + DISABLE_SEARCH)
    tail = time >= time[-1] - 50e-9

    # setting changes under drive
    to_low_edge = pin_edge(waves, "low", True, SWITCH_EARLIEST, SWITCH_LATEST)
    to_high_edge = pin_edge(waves, "low", False, to_low_edge + PIN_HOLDOFF, en_fall)
    to_low = setting_change(waves, to_low_edge, to_high_edge, "low")
    to_high = setting_change(waves, to_high_edge, en_fall, "high")

    # reference current, from the drop on xr1 against the chip ground
    drop = waves[REFERENCE] - waves["v(chip_vss)"]
    iref_shift = reference_shift_pct(time, drop, stop)
    return WholeResult(
        pout_dbm=pout,
        settle_db=settle,
        preload_code=preload,
        loaded_code=loaded,
        en_high=bool(en_high),
        en_fall=float(en_fall),
        idd_driven_ma=float(np.mean(supply[driven]) * 1e3),
        idd_disable_peak_ma=float(np.max(supply[edge]) * 1e3),
        idd_off_ma=float(np.mean(supply[tail]) * 1e3),
        iref_drive_pct=float(iref_shift),
        settings=settings,
        to_low=to_low,
        to_high=to_high,
    )


def run_whole(header, netlist, code, workdir, timeout=None):
    if not VVP.is_file():
        raise WholeError(f"{VVP}: the register is not built (make rtl)")
    workdir = Path(workdir)
    try:
        run_deck(whole_deck(header, netlist, code), "whole", workdir, timeout=timeout)
    except SpiceDataError as error:
        raise WholeError(str(error)) from None
    try:
        waves = read_wrdata(workdir / "whole.txt", VECTORS)
    except SpiceDataError as error:
        raise WholeError(str(error)) from None
    return analyse(waves)
