import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from jiatrimpa import startup
from jiatrimpa.startup import FIGURES, StartupError, analyse_folder, report

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

IREF_UA = 5.0
IQ_MA = 7.0
STEP = 2.5e-9


def run_post(folder):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run(
        [sys.executable, str(ROOT / "benches" / "startup_post.py")],
        cwd=ROOT, capture_output=True, text=True, env=environment, timeout=120,
    )


def figures(stdout):
    found = {}
    for line in stdout.splitlines():
        if "=" in line:
            name, value = (part.strip() for part in line.split("=", 1))
            assert name not in found
            found[name] = float(value)
    return found


def grid(stop):
    return np.arange(int(round(stop / STEP)) + 1) * STEP


def settling(time, start, stop, final, tau=1e-6, ripple=0.0, frequency=10e6):
    """Zero outside [start, stop], an exponential rise to final inside, plus a sine of relative amplitude ripple."""
    elapsed = time - start
    rise = final * (1 - np.exp(-np.clip(elapsed, 0, None) / tau))
    rise += final * ripple * np.sin(2 * math.pi * frequency * elapsed)
    return np.where((time >= start) & (time <= stop), rise, 0.0)


def write_trace(folder, run, time, current, supply=None):
    if supply is None:
        supply = np.full_like(time, IQ_MA)
    table = np.column_stack((time, current, time, supply))
    np.savetxt(
        folder / f"startup_{run}.txt", table, fmt="%.10e", header="time iref_ua time idd_ma", comments=" "
    )


def write_events(folder, events, iref_op_ua=IREF_UA, iq_op_ma=IQ_MA, step=STEP):
    lines = [f"iref_op_ua {iref_op_ua}", f"iq_op_ma {iq_op_ma}"]
    lines += [f"step {step:.9g} {run}" for run in dict.fromkeys(run for _, _, run in events)]
    lines += [f"{kind} {time:.9g} {run}" for kind, time, run in events]
    (folder / "startup_events.txt").write_text("\n".join(lines) + "\n")


def one_start(folder, current, start=10e-6, stop=40e-6):
    time = grid(stop)
    write_trace(folder, "order0", time, current(time))
    write_events(folder, [("start", start, "order0")])
    return analyse_folder(folder)


def two_starts(folder, first, second, separate_runs):
    """Two starts with the given settling() keywords, in one run with a stop between or in two runs."""
    if separate_runs:
        time = grid(40e-6)
        write_trace(folder, "order0", time, settling(time, 10e-6, 40e-6, **first))
        write_trace(folder, "order1", time, settling(time, 10e-6, 40e-6, **second))
        write_events(folder, [("start", 10e-6, "order0"), ("start", 10e-6, "order1")])
    else:
        time = grid(80e-6)
        current = settling(time, 10e-6, 40e-6, **first) + settling(time, 50e-6, 80e-6, **second)
        write_trace(folder, "order0", time, current)
        write_events(folder, [("start", 10e-6, "order0"), ("stop", 40e-6, "order0"), ("start", 50e-6, "order0")])
    return analyse_folder(folder)


# settling

def test_exponential_settles_at_tau_ln50(tmp_path):
    tau = 1.5e-6
    result = one_start(tmp_path, lambda time: settling(time, 10e-6, 40e-6, IREF_UA, tau=tau))
    assert result.time_us == pytest.approx(1e6 * tau * math.log(50), rel=1e-3)
    assert result.iref_ratio == pytest.approx(1.0, abs=1e-6)
    assert result.ripple_pct == pytest.approx(0.0, abs=1e-4)
    assert result.starts[0].settled and not result.starts[0].dead


def test_overshoot_leaves_the_band_from_above(tmp_path):
    # 0 to 1.2 in 1 us, back to 1.0 over 2 us, crossing 1.02 at 2.8 us
    def current(time):
        elapsed = time - 10e-6
        shape = np.interp(elapsed, [0, 1e-6, 3e-6], [0, 1.2, 1.0], left=0.0, right=1.0)
        return IREF_UA * shape

    result = one_start(tmp_path, current)
    assert result.time_us == pytest.approx(2.8, abs=1e-6)


def test_inside_the_band_from_the_start(tmp_path):
    result = one_start(tmp_path, lambda time: np.full_like(time, 0.99 * IREF_UA))
    assert result.time_us == 0
    assert result.iref_ratio == pytest.approx(0.99)


def test_still_moving_at_the_end_fails_the_start(tmp_path):
    # 10 %/us ramp ending at IREF_UA, 5 % above its last-microsecond mean
    result = one_start(tmp_path, lambda time: IREF_UA * (1 + 0.1e6 * (time - 40e-6)))
    assert result.time_us == pytest.approx(30.0)
    assert not result.starts[0].settled
    assert "still outside" in "\n".join(report(result))


def test_sine_ripple(tmp_path):
    result = one_start(tmp_path, lambda time: settling(time, 10e-6, 40e-6, IREF_UA, ripple=0.003))
    assert result.ripple_pct == pytest.approx(0.6, rel=1e-3)
    assert result.iref_ratio == pytest.approx(1.0, abs=1e-5)


def test_dead_reference(tmp_path):
    result = one_start(tmp_path, lambda time: np.full_like(time, 1e-4))
    start = result.starts[0]
    assert start.dead and not start.settled
    assert result.time_us == pytest.approx(30.0)
    assert result.iref_ratio == pytest.approx(2e-5)
    assert math.isfinite(result.ripple_pct)
    assert "dead" in "\n".join(report(result))


# worst of two starts, in both orders

@pytest.mark.parametrize("separate_runs", [False, True])
@pytest.mark.parametrize("swap", [False, True])
def test_worst_time(tmp_path, swap, separate_runs):
    fast, slow = dict(final=IREF_UA, tau=1e-6), dict(final=IREF_UA, tau=2e-6)
    pair = (slow, fast) if swap else (fast, slow)
    result = two_starts(tmp_path, *pair, separate_runs)
    assert result.time_us == pytest.approx(2 * math.log(50), rel=1e-3)


@pytest.mark.parametrize("separate_runs", [False, True])
@pytest.mark.parametrize("swap", [False, True])
@pytest.mark.parametrize("ratios, worst", [((0.95, 1.08), 1.08), ((1.04, 0.9), 0.9)])
def test_worst_ratio(tmp_path, swap, separate_runs, ratios, worst):
    pair = [dict(final=ratio * IREF_UA) for ratio in ratios]
    if swap:
        pair.reverse()
    result = two_starts(tmp_path, *pair, separate_runs)
    assert result.iref_ratio == pytest.approx(worst, rel=1e-5)


@pytest.mark.parametrize("separate_runs", [False, True])
@pytest.mark.parametrize("swap", [False, True])
def test_worst_ripple(tmp_path, swap, separate_runs):
    quiet, noisy = dict(final=IREF_UA, ripple=0.001), dict(final=IREF_UA, ripple=0.003)
    pair = (noisy, quiet) if swap else (quiet, noisy)
    result = two_starts(tmp_path, *pair, separate_runs)
    assert result.ripple_pct == pytest.approx(0.6, rel=1e-3)


# inrush

def inrush(time, start, stop, iq, peak, at=0.3e-6, width=0.1e-6):
    """Zero outside [start, stop], iq inside, plus a triangle that reaches peak at start + at."""
    bump = (peak - iq) * np.clip(1 - np.abs(time - start - at) / width, 0, None)
    return np.where((time >= start) & (time <= stop), iq + bump, 0.0)


def test_known_peak_and_ratio(tmp_path):
    # 21 mA on a 7 mA Iq is 3.0, and the grid hits the triangle's tip
    time = grid(40e-6)
    write_trace(
        tmp_path, "order0", time, settling(time, 10e-6, 40e-6, IREF_UA),
        inrush(time, 10e-6, 40e-6, IQ_MA, 21.0),
    )
    write_events(tmp_path, [("start", 10e-6, "order0")])
    result = analyse_folder(tmp_path)
    assert result.inrush_peak_ma == pytest.approx(21.0, rel=1e-6)
    assert result.inrush_ratio == pytest.approx(3.0, rel=1e-6)
    assert result.starts[0].iq_ma == pytest.approx(IQ_MA, rel=1e-6)


def test_iq_is_the_end_of_the_window(tmp_path):
    # Iq steps from 14 to 7 mA at 30 us, so the ratio is over 7 mA, not a mean
    time = grid(40e-6)
    supply = np.where(time < 30e-6, 14.0, 7.0) * (time >= 10e-6)
    write_trace(tmp_path, "order0", time, settling(time, 10e-6, 40e-6, IREF_UA), supply)
    write_events(tmp_path, [("start", 10e-6, "order0")])
    result = analyse_folder(tmp_path)
    assert result.inrush_peak_ma == pytest.approx(14.0)
    assert result.inrush_ratio == pytest.approx(2.0, rel=1e-6)


def test_peak_before_the_start_is_not_counted(tmp_path):
    # a 50 mA spike at 5 us belongs to no start
    time = grid(40e-6)
    supply = inrush(time, 10e-6, 40e-6, IQ_MA, 14.0) + 50.0 * (np.abs(time - 5e-6) < 1e-9)
    write_trace(tmp_path, "order0", time, settling(time, 10e-6, 40e-6, IREF_UA), supply)
    write_events(tmp_path, [("start", 10e-6, "order0")])
    result = analyse_folder(tmp_path)
    assert result.inrush_peak_ma == pytest.approx(14.0)


def test_array_off_takes_the_operating_point(tmp_path):
    time = grid(40e-6)
    supply = inrush(time, 10e-6, 40e-6, 0.01, 3.5)
    write_trace(tmp_path, "order0", time, settling(time, 10e-6, 40e-6, IREF_UA), supply)
    write_events(tmp_path, [("start", 10e-6, "order0")])
    result = analyse_folder(tmp_path)
    assert result.starts[0].array_off
    assert result.inrush_ratio == pytest.approx(3.5 / IQ_MA, rel=1e-6)
    assert "array is off" in "\n".join(report(result))


@pytest.mark.parametrize("separate_runs", [False, True])
@pytest.mark.parametrize("swap", [False, True])
def test_worst_inrush(tmp_path, swap, separate_runs):
    # the worst ratio (15 on 5 mA) and the highest peak (20 on 10 mA) come from different starts
    pairs = [(10.0, 20.0), (5.0, 15.0)]
    if swap:
        pairs.reverse()
    if separate_runs:
        time = grid(40e-6)
        for run, (iq, peak) in zip(["order0", "order1"], pairs):
            write_trace(
                tmp_path, run, time, settling(time, 10e-6, 40e-6, IREF_UA), inrush(time, 10e-6, 40e-6, iq, peak)
            )
        write_events(tmp_path, [("start", 10e-6, "order0"), ("start", 10e-6, "order1")])
    else:
        time = grid(80e-6)
        current = settling(time, 10e-6, 40e-6, IREF_UA) + settling(time, 50e-6, 80e-6, IREF_UA)
        (first_iq, first_peak), (second_iq, second_peak) = pairs
        supply = inrush(time, 10e-6, 40e-6, first_iq, first_peak) + inrush(time, 50e-6, 80e-6, second_iq, second_peak)
        write_trace(tmp_path, "order0", time, current, supply)
        write_events(tmp_path, [("start", 10e-6, "order0"), ("stop", 40e-6, "order0"), ("start", 50e-6, "order0")])
    result = analyse_folder(tmp_path)
    assert result.inrush_ratio == pytest.approx(3.0, rel=1e-6)
    assert result.inrush_peak_ma == pytest.approx(20.0, rel=1e-6)


# command line

def test_post_prints_the_figures_and_one_line_per_start(tmp_path):
    two_starts(tmp_path, dict(final=IREF_UA), dict(final=1.05 * IREF_UA, tau=2e-6), separate_runs=False)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert list(found) == FIGURES
    assert found["time_us"] == pytest.approx(2 * math.log(50), rel=1e-3)
    assert found["iref_ratio"] == pytest.approx(1.05, rel=1e-5)
    assert found["inrush_ratio"] == pytest.approx(1.0, rel=1e-6)
    assert found["inrush_peak_ma"] == pytest.approx(IQ_MA, rel=1e-6)
    rows = [line for line in result.stdout.splitlines() if line.startswith("order0 ")]
    assert len(rows) == 2


def test_dead_reference_is_a_result_not_an_error(tmp_path):
    one_start(tmp_path, lambda time: np.zeros_like(time))
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["iref_ratio"] == pytest.approx(0.0, abs=1e-9)
    assert found["time_us"] == pytest.approx(30.0)


def test_post_needs_signoff_dir():
    result = run_post(None)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


# bad inputs

def good_trace(folder, run="order0"):
    time = grid(60e-6)
    write_trace(folder, run, time, settling(time, 10e-6, 60e-6, IREF_UA))


def assert_fails(folder, message):
    with pytest.raises(StartupError, match=re.escape(message)):
        analyse_folder(folder)
    result = run_post(folder)
    assert result.returncode == 1
    assert message in result.stderr
    assert not figures(result.stdout)


def test_missing_events(tmp_path):
    good_trace(tmp_path)
    assert_fails(tmp_path, "no such events file")


def test_missing_trace(tmp_path):
    good_trace(tmp_path)
    shutil.copy(CASES / "startup_events_two_runs.txt", tmp_path / "startup_events.txt")
    assert_fails(tmp_path, "startup_order1.txt: no such wrdata file")


@pytest.mark.parametrize("case, message", [
    ("startup_events_garbled.txt", "line 5: not a number: '4O0e-6'"),
    ("startup_events_no_iref.txt", "line 1: expected 'iref_op_ua <value>'"),
    ("startup_events_zero_iref.txt", "iref_op_ua is 0"),
    ("startup_events_negative_iref.txt", "iref_op_ua is -4.9"),
    ("startup_events_no_iq.txt", "line 2: expected 'iq_op_ma <value>'"),
    ("startup_events_zero_iq.txt", "iq_op_ma is 0"),
    ("startup_events_no_step.txt", "no step line for run order0"),
    ("startup_events_two_steps.txt", "line 4: a second step for run order0"),
    ("startup_events_outside.txt", "start at 75 us lies outside the data"),
    ("startup_events_short.txt", "window of 1.5 us, shorter than 2 us"),
])
def test_bad_events(tmp_path, case, message):
    good_trace(tmp_path)
    shutil.copy(CASES / case, tmp_path / "startup_events.txt")
    assert_fails(tmp_path, message)


@pytest.mark.parametrize("case, message", [
    ("startup_trace_garbled.txt", "line 4: not a number: '4.9OOOOOOOOOe+00'"),
    ("startup_trace_garbled_supply.txt", "line 4: not a number: '7.0000O00000e+00'"),
    ("startup_trace_no_supply.txt", "vector 'idd_ma' not found"),
    ("startup_trace_no_names.txt", "without wr_vecnames"),
    ("startup_trace_backwards.txt", "time goes back at data row 4"),
    ("startup_trace_empty.txt", "header only"),
])
def test_bad_trace(tmp_path, case, message):
    write_events(tmp_path, [("start", 1e-6, "order0")])
    shutil.copy(CASES / case, tmp_path / "startup_order0.txt")
    assert_fails(tmp_path, message)


def test_missing_section_of_a_trace(tmp_path):
    shutil.copy(CASES / "startup_events_gap.txt", tmp_path / "startup_events.txt")
    shutil.copy(CASES / "startup_trace_gap.txt", tmp_path / "startup_order0.txt")
    assert_fails(tmp_path, "3000 ns without a sample after 5 us, longer than the run's step of 1000 ns")


def test_gap_check_passes_the_same_trace_at_its_own_step(tmp_path):
    (tmp_path / "startup_events.txt").write_text(
        (CASES / "startup_events_gap.txt").read_text().replace("step 1e-6", "step 3e-6")
    )
    shutil.copy(CASES / "startup_trace_gap.txt", tmp_path / "startup_order0.txt")
    result = analyse_folder(tmp_path)
    assert result.inrush_peak_ma == pytest.approx(7.0)


def test_repeated_time_keeps_the_last_sample():
    # wrdata prints ngspice's fs steps at a breakpoint as one time
    time, current, supply = startup.read_trace(CASES / "startup_trace_repeated.txt")
    np.testing.assert_allclose(time, [0.0, 10e-6, 32.00001e-6, 40e-6])
    np.testing.assert_allclose(current, [0.0, 4.9, 4.0, 4.9])
    np.testing.assert_allclose(supply, [0.0, 7.0, 7.5, 7.0])
