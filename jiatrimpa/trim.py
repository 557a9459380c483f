"""Quiescent-current trim: code search and supply-grid check in ngspice."""

import re
from pathlib import Path

import numpy as np

from jiatrimpa import spicedata
from jiatrimpa.spicedata import SpiceDataError, read_wrdata, run_deck

ROOT = Path(__file__).resolve().parent.parent
SEARCH_TEMPLATE = ROOT / "benches" / "trim_search.spice"
GRID_TEMPLATE = ROOT / "benches" / "trim_grid.spice"

TARGET_DECK = ROOT / "benches" / "trim_target.spice"
CODES = 32
UNTRIMMED_CODE = 16
TRIM_TEMP = 27.0
TRIM_SUPPLIES = (3.3, 1.8)
SUPPLY_PAIRS = [(vdd, vdd18) for vdd in (3.0, 3.3, 3.6) for vdd18 in (1.62, 1.8, 1.98)]

# The low setting is read at the trim supplies and the grid's four corners.
# Iq is monotonic in each rail, so the corners hold its extremes, and the
# rail shares come from the same pairs.
LOW_PAIRS = [TRIM_SUPPLIES] + [(vdd, vdd18) for vdd in (3.0, 3.6) for vdd18 in (1.62, 1.98)]

# search schedule
SEARCH_LEAD = 4e-6
CODE_STEP = 250e-9
MEASURED_SHARE = 0.4

# grid schedule
GRID_LEAD = 4e-6
# Iq settles to 0.001 % within 1 us of a supply step (ss_hot sample runs of
# the trim bench), so 2.5 us a pair leaves the early window a full 1 us after
# it. With 2 us a pair the early window came 0.5 us after the step, and one
# ss_hot sample of CI still moved 0.2 % between the windows after the step
# from 1.98 V to 1.62 V.
PAIR_HOLD = 2.5e-6
PAIR_RAMP = 100e-9
PAIR_WINDOW = 0.5e-6
PAIR_EARLY = 1.5e-6

# acceptance of the runs themselves
SETTLE_TOLERANCE = 0.002
SUPPLY_TOLERANCE = 1e-3
TEMP_TOLERANCE = 0.01
AGREEMENT_TOLERANCE = 0.005
DEAD_SHARE = 0.1
TIE_TOLERANCE = 1e-9

CURRENT = "vvdd#branch"
VECTORS = ["time", CURRENT, "v(vdd)", "v(vdd18)", "v(tn)"]
TOKEN = re.compile(r"\{\{(\w+)\}\}")


class TrimError(Exception):
    """A trim run failed, or its output can't be trusted."""


SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6}


def read_target(path=TARGET_DECK, name="iq_target"):
    """A trim target in A, from the .param line that the decks include."""
    found = re.findall(rf"^\.param\s+{name}\s*=\s*([0-9.eE+-]+)([mu]?)\s*$",
                       Path(path).read_text(), flags=re.MULTILINE)
    if len(found) != 1:
        raise TrimError(f"{path}: expected one '.param {name}=' line, found {len(found)}")
    number, unit = found[0]
    try:
        value = float(number) * SCALE[unit]
    except ValueError:
        raise TrimError(f"{path}: {name} '{number}{unit}' is not a number") from None
    if not value > 0:
        raise TrimError(f"{path}: {name} must be positive, got {value:g}")
    return value


TARGET = read_target()
LOW_TARGET = read_target(name="iq_target_low")


# decks

def render(template, values):
    """Fill the {{name}} tokens of a deck template, each token with exactly one value."""
    text = Path(template).read_text()
    wanted = set(TOKEN.findall(text))
    missing = wanted - set(values)
    unused = set(values) - wanted
    if missing or unused:
        raise TrimError(
            f"{template}: template tokens and values differ "
            f"(no value for {sorted(missing)}, no token for {sorted(unused)})"
        )
    return TOKEN.sub(lambda match: str(values[match.group(1)]), text)


def _seconds(value):
    return f"{value:.6g}"


def search_stop():
    return SEARCH_LEAD + CODES * CODE_STEP


def search_deck(header, netlist, temp=TRIM_TEMP, output="trim_search.txt"):
    return render(SEARCH_TEMPLATE, {
        "header": Path(header).resolve(),
        "netlist": Path(netlist).resolve(),
        "root": ROOT,
        "temp": f"{temp:g}",
        "lead": _seconds(SEARCH_LEAD),
        "step": _seconds(CODE_STEP),
        "tstep": "1n",
        "tmax": "10n",
        "stop": _seconds(search_stop()),
        "output": output,
    })


def pair_ends(pairs=SUPPLY_PAIRS):
    # whole ns, so that the last end is the deck's printed stop time: 4 us +
    # 4 x 2.5 us came to 1.4000000000000001e-05 s, past a run ending at 1.4e-05
    return [round((GRID_LEAD + index * PAIR_HOLD) * 1e9) / 1e9 for index in range(len(pairs))]


def supply_points(level, scale=1.0, pairs=SUPPLY_PAIRS):
    """PWL points of one rail, times scale: a ramp from zero, then one 100 ns ramp per pair."""
    levels = [scale * pair[level] for pair in pairs]
    points = [(0.0, 0.0), (100e-9, 0.0), (200e-9, levels[0])]
    for end, previous, value in zip(pair_ends(pairs), levels, levels[1:]):
        points.append((end, previous))
        points.append((end + PAIR_RAMP, value))
    return " ".join(f"{_seconds(time)} {value:g}" for time, value in points)


def grid_deck(header, netlist, code, temp=TRIM_TEMP, output="trim_grid.txt", setting=0):
    if not 0 <= int(code) < CODES:
        raise TrimError(f"code {code} is outside 0 to {CODES - 1}")
    if setting not in (0, 1):
        raise TrimError(f"setting {setting} is neither 0 (high) nor 1 (low)")
    pairs = grid_pairs(setting)
    return render(GRID_TEMPLATE, {
        "header": Path(header).resolve(),
        "netlist": Path(netlist).resolve(),
        "root": ROOT,
        "code": int(code),
        "low_points": supply_points(1, setting, pairs),
        "temp": f"{temp:g}",
        "vdd_points": supply_points(0, 1.0, pairs),
        "vdd18_points": supply_points(1, 1.0, pairs),
        "tstep": "1n",
        "tmax": "20n",
        "stop": _seconds(pair_ends(pairs)[-1]),
        "output": output,
    })


def grid_pairs(setting):
    return LOW_PAIRS if setting else SUPPLY_PAIRS


# waveforms

def window_mean(time, values, start, stop):
    try:
        return spicedata.window_mean(time, values, start, stop, min_points=3)
    except SpiceDataError as error:
        raise TrimError(str(error)) from None


def _read_run(path, temp=TRIM_TEMP):
    try:
        waves = read_wrdata(path, VECTORS)
    except SpiceDataError as error:
        raise TrimError(str(error)) from None
    time = waves["time"]
    if np.any(np.diff(time) < 0):
        raise TrimError(f"{path}: time goes backwards")
    probe = waves["v(tn)"]
    if np.max(np.abs(probe - temp)) > TEMP_TOLERANCE:
        raise TrimError(
            f"{path}: the run was at {probe.min():.2f} to {probe.max():.2f} C, not {temp:g} C"
        )
    return waves


def _check_supplies(path, waves, start, stop, vdd, vdd18, label):
    for name, nominal in (("v(vdd)", vdd), ("v(vdd18)", vdd18)):
        level = window_mean(waves["time"], waves[name], start, stop)
        if abs(level - nominal) > SUPPLY_TOLERANCE:
            raise TrimError(f"{path}: {name} is {level:.4f} V at {label}, expected {nominal:g} V")


def _settled_mean(path, waves, early, late, label, target=TARGET):
    """Iq over the late window, after checking that it agrees with the early one."""
    time = waves["time"]
    drawn = -waves[CURRENT]
    before = window_mean(time, drawn, *early)
    after = window_mean(time, drawn, *late)
    if abs(after - before) > SETTLE_TOLERANCE * target:
        raise TrimError(
            f"{path}: Iq has not settled at {label} "
            f"({before * 1e3:.4f} mA, then {after * 1e3:.4f} mA)"
        )
    return after


def read_search(path, temp=TRIM_TEMP):
    """Iq (A) at every code from the search run's table, codes 0 to 31 in order."""
    waves = _read_run(path, temp)
    iq = []
    for code in range(CODES):
        start = SEARCH_LEAD + code * CODE_STEP
        stop = start + CODE_STEP
        first = stop - MEASURED_SHARE * CODE_STEP
        middle = stop - MEASURED_SHARE / 2 * CODE_STEP
        _check_supplies(path, waves, first, stop, *TRIM_SUPPLIES, f"code {code}")
        _settled_mean(path, waves, (first, middle), (middle, stop), f"code {code}")
        iq.append(window_mean(waves["time"], -waves[CURRENT], first, stop))
    return np.array(iq)


def read_grid(path, temp=TRIM_TEMP, target=TARGET, pairs=SUPPLY_PAIRS):
    """Iq (A) for each supply pair from the grid run's table, in the order of pairs."""
    waves = _read_run(path, temp)
    iq = []
    for (vdd, vdd18), end in zip(pairs, pair_ends(pairs)):
        label = f"{vdd:g} V and {vdd18:g} V"
        late = (end - PAIR_WINDOW, end)
        early = (end - PAIR_EARLY, end - PAIR_EARLY + PAIR_WINDOW)
        _check_supplies(path, waves, *late, vdd, vdd18, label)
        iq.append(_settled_mean(path, waves, early, late, label, target))
    return np.array(iq)


# decisions

def error_pct(iq, target=TARGET):
    return (np.asarray(iq) - target) / target * 100


def choose_code(iq):
    """Nearest code to the target. On a tie the lower code wins."""
    iq = np.asarray(iq, dtype=float)
    if iq.shape != (CODES,) or not np.all(np.isfinite(iq)):
        raise TrimError(f"expected {CODES} finite Iq values, one per code, got {iq.shape}")
    errors = np.abs(iq - TARGET)
    return int(np.flatnonzero(errors <= errors.min() + TIE_TOLERANCE * TARGET)[0])


def dead_reference(iq):
    return bool(np.max(iq) < DEAD_SHARE * TARGET)


def trim_failure(iq, code):
    """Why the trim rejects this part, or None when it passes."""
    iq = np.asarray(iq, dtype=float)
    if dead_reference(iq):
        return (
            f"dead reference, Iq stays below {DEAD_SHARE * TARGET * 1e3:.1f} mA at every code "
            f"(at most {np.max(iq) * 1e3:.4f} mA)"
        )
    if code in (0, CODES - 1):
        neighbour = 1 if code == 0 else CODES - 2
        left = abs(iq[code] - TARGET)
        half_step = abs(iq[code] - iq[neighbour]) / 2
        if left > half_step:
            return (
                f"the search ends on code {code} with {error_pct(iq[code]):+.2f} % left, "
                f"more than half a step ({half_step / TARGET * 100:.2f} %)"
            )
    return None


def grid_error(iq, target=TARGET, pairs=SUPPLY_PAIRS):
    """Worst |Iq - target| in percent over the pairs, and the index of that pair."""
    errors = np.abs(error_pct(iq, target))
    if errors.shape != (len(pairs),) or not np.all(np.isfinite(errors)):
        raise TrimError(f"expected {len(pairs)} finite Iq values, one per supply pair")
    worst = int(np.argmax(errors))
    return float(errors[worst]), worst


def rail_shares(iq, pairs=SUPPLY_PAIRS):
    """Worst span of Iq over vdd18, then over vdd, in % of Iq at the trim supplies.

    A span is taken over the pairs that share the other rail's level and hold
    at least two of this one's.
    """
    iq = np.asarray(iq, dtype=float)
    if iq.shape != (len(pairs),) or not np.all(np.isfinite(iq)):
        raise TrimError(f"expected {len(pairs)} finite Iq values, one per supply pair")
    nominal = iq[pairs.index(TRIM_SUPPLIES)]
    if not nominal > 0:
        raise TrimError(f"Iq at the trim supplies is {nominal:g} A, so no share can be given")
    shares = []
    for fixed in (0, 1):
        spans = []
        for level in sorted({pair[fixed] for pair in pairs}):
            values = [value for pair, value in zip(pairs, iq) if pair[fixed] == level]
            if len(values) > 1:
                spans.append(max(values) - min(values))
        if not spans:
            raise TrimError("no two pairs share a level of either rail, so no share can be given")
        shares.append(max(spans) / nominal * 100)
    return tuple(shares)


# runs

def _simulate(text, name, workdir, timeout):
    output = Path(workdir) / f"{name}.txt"
    output.unlink(missing_ok=True)
    try:
        run_deck(text, name, workdir, timeout=timeout)
    except SpiceDataError as error:
        raise TrimError(str(error)) from None
    return output


def search_code(header, netlist, workdir, timeout=None, temp=TRIM_TEMP):
    """Run the code sweep and return the nearest code and Iq (A) at every code."""
    output = _simulate(search_deck(header, netlist, temp), "trim_search", workdir, timeout)
    iq = read_search(output, temp)
    return choose_code(iq), iq


def grid_iq(header, netlist, code, workdir, temp=TRIM_TEMP, timeout=None, setting=0):
    """Iq (A) at the given code and setting for every supply pair, in SUPPLY_PAIRS order."""
    name = "trim_grid_low" if setting else "trim_grid"
    deck = grid_deck(header, netlist, code, temp, f"{name}.txt", setting)
    output = _simulate(deck, name, workdir, timeout)
    return read_grid(output, temp, LOW_TARGET if setting else TARGET, grid_pairs(setting))


def check_agreement(search_iq, grid_iq_values, code):
    """The two runs must see the same part, mismatch draws included."""
    nominal = SUPPLY_PAIRS.index(TRIM_SUPPLIES)
    difference = abs(grid_iq_values[nominal] - search_iq[code])
    if difference > AGREEMENT_TOLERANCE * TARGET:
        raise TrimError(
            f"the grid run gives {grid_iq_values[nominal] * 1e3:.4f} mA at code {code}, 3.3 V "
            f"and 1.8 V, but the search gave {search_iq[code] * 1e3:.4f} mA"
        )
