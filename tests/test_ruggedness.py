import math
from pathlib import Path

import numpy as np
import pytest

from jiatrimpa import mismatch, ruggedness
from jiatrimpa.ruggedness import RuggednessError, Schedule

CASES = Path(__file__).parent / "cases"
F0 = ruggedness.F0
SUPPLY = 3.6
SWING = 3.0
LOADS = (mismatch.Mismatch(0.5, 0), mismatch.Mismatch(0.5, 90))


def short_schedule(loads=LOADS, ramp_s=0.0):
    return Schedule(loads, drive_dbm=-3.3, ramp_s=ramp_s, lead_cycles=4, drive_cycles=30,
                    start_cycles=4, window_cycles=10, guard_cycles=2, ringdown_delay_s=20 / F0)


def waves_for(schedule, points=48, phase=0.37, current_sign=1.0, growth=0.0, spikes=(),
              ringing=(), leftover=0.0, drain_growth=0.0):
    """Waves as the deck writes them.

    The drain swings SWING about SUPPLY through each burst, the load takes
    1 V peak in phase with 20 mA peak, and the grid is offset by phase of a
    step so that no sample falls on a crest. growth is the load amplitude's
    rise per cycle, drain_growth the drain swing's in volts per cycle, spikes are (burst, cycle, height) on the drain, ringing
    (burst, millivolts) at f0 in that burst's window, and leftover the drive
    still on in the windows.
    """
    step = 1 / (points * F0)
    time = (np.arange(int(schedule.stop / step) + 2) + phase) * step
    time = np.concatenate(([0.0], time))
    envelope = np.zeros_like(time)
    drain = np.full_like(time, SUPPLY)
    amplitude = np.zeros_like(time)
    carrier = np.sin(2 * math.pi * F0 * time)
    for index in range(len(schedule.loads)):
        start, stop = schedule.burst_start(index), schedule.drive_stop(index)
        on = (time >= start) & (time < stop)
        envelope[on] = 1.0
        amplitude[on] = 1.0 + growth * (time[on] - start) * F0
        drain[on] += (SWING + drain_growth * (time[on] - start) * F0) * carrier[on]
        window_start, window_stop = schedule.window(index)
        window = (time >= window_start - 1 / F0) & (time <= window_stop)
        envelope[window] = leftover
    for index, cycle, height in spikes:
        at = schedule.burst_start(index) + (cycle + 0.25) / F0
        drain += height * np.exp(-0.5 * ((time - at) * F0 / 0.05) ** 2)
    for index, millivolts in ringing:
        window_start, window_stop = schedule.window(index)
        inside = (time >= window_start - 2 / F0) & (time <= window_stop + 2 / F0)
        drain[inside] += 1e-3 * millivolts * carrier[inside]
    return {
        "time": time,
        "v(load)": amplitude * carrier,
        "i(vprobe)": current_sign * 0.02 * amplitude * carrier,
        "v(drain)": drain,
        "i(vvdd)": np.full_like(time, -0.02),
        "v(envelope)": envelope,
    }


def test_known_burst():
    schedule = short_schedule()
    bursts = ruggedness.analyse(schedule, waves_for(schedule))
    assert len(bursts) == 2
    for burst in bursts:
        assert burst.pout_dbm == pytest.approx(10 * math.log10(1.0 * 0.02 / 2 / 1e-3), abs=0.01)
        assert burst.vd_peak_v == pytest.approx(SUPPLY + SWING, abs=2e-3)
        assert burst.vd_settled_peak_v == pytest.approx(SUPPLY + SWING, abs=2e-3)
        assert burst.ringdown_mv < 0.01
        assert abs(burst.settle_db) < 1e-3


def test_peak_is_refined_between_samples():
    time = (np.arange(25) + 0.5) / (25 * F0)
    values = np.sin(2 * math.pi * F0 * time)
    assert values.max() < 0.9985
    assert ruggedness.peak(time, values) == pytest.approx(1.0, abs=2e-4)


def test_first_cycles_and_worst_burst_in_both_orders():
    for order in ((0, 1), (1, 0)):
        loads = tuple(LOADS[index] for index in order)
        schedule = short_schedule(loads)
        spikes = [(order.index(1), 1, 0.5)]
        bursts = ruggedness.analyse(schedule, waves_for(schedule, spikes=spikes))
        spiked = bursts[order.index(1)]
        assert spiked.vd_start_peak_v > SUPPLY + SWING + 0.3
        assert spiked.vd_peak_v == pytest.approx(spiked.vd_start_peak_v)
        assert ruggedness.worst(bursts, "vd_peak_v").load == LOADS[1]


def test_ringdown_is_measured_and_the_worst_phase_picked_in_both_orders():
    for order in ((0, 1), (1, 0)):
        loads = tuple(LOADS[index] for index in order)
        schedule = short_schedule(loads)
        ringing = [(order.index(1), 2.0), (order.index(0), 0.5)]
        bursts = ruggedness.analyse(schedule, waves_for(schedule, ringing=ringing))
        assert bursts[order.index(1)].ringdown_mv == pytest.approx(2.0, rel=0.02)
        assert bursts[order.index(0)].ringdown_mv == pytest.approx(0.5, rel=0.02)
        assert ruggedness.worst(bursts, "ringdown_mv").load == LOADS[1]


def test_slow_drift_is_no_ringing():
    schedule = short_schedule()
    waves = waves_for(schedule)
    waves["v(drain)"] = waves["v(drain)"] + 0.05 * waves["time"] / schedule.stop
    bursts = ruggedness.analyse(schedule, waves)
    assert max(burst.ringdown_mv for burst in bursts) < 0.01


def test_report_figures():
    schedule = short_schedule()
    waves = waves_for(schedule, ringing=[(1, 3.0)], spikes=[(0, 1, 0.2)])
    lines = ruggedness.report(schedule, ruggedness.analyse(schedule, waves))
    figures = dict(line.split(" = ") for line in lines if " = " in line)
    assert float(figures["ringdown_mv"]) == pytest.approx(3.0, rel=0.02)
    assert float(figures["vd_start_peak_v"]) > SUPPLY + SWING + 0.15
    assert float(figures["drive_dbm"]) == -3.3


def test_current_read_the_wrong_way_fails():
    schedule = short_schedule()
    with pytest.raises(RuggednessError, match="wrong way"):
        ruggedness.analyse(schedule, waves_for(schedule, current_sign=-1.0))


def test_unsettled_burst_fails():
    schedule = short_schedule()
    with pytest.raises(RuggednessError, match="not settled"):
        ruggedness.analyse(schedule, waves_for(schedule, growth=0.01))


def test_drain_peak_still_moving_fails():
    schedule = short_schedule()
    # 1.5 mV a cycle is 15 mV between the last two windows, against 10 mV
    with pytest.raises(RuggednessError, match="drain peak rose"):
        ruggedness.analyse(schedule, waves_for(schedule, drain_growth=1.5e-3))
    bursts = ruggedness.analyse(schedule, waves_for(schedule, drain_growth=0.5e-3))
    assert bursts[0].vd_settled_peak_v == pytest.approx(SUPPLY + SWING + 0.5e-3 * 29.25, abs=3e-3)

    # a falling peak has passed its worst, which the slot's peak holds
    bursts = ruggedness.analyse(schedule, waves_for(schedule, drain_growth=-1.5e-3))
    assert bursts[0].vd_peak_v == pytest.approx(SUPPLY + SWING, abs=3e-3)
    assert bursts[0].vd_settled_peak_v < SUPPLY + SWING - 0.03


def test_low_setting_bursts_are_longer():
    assert ruggedness.schedule_for(1).drive_cycles > ruggedness.schedule_for(0).drive_cycles


def test_sparse_window_fails():
    schedule = short_schedule()
    with pytest.raises(RuggednessError, match="points a cycle"):
        ruggedness.analyse(schedule, waves_for(schedule, points=12))


def test_drive_left_on_fails():
    schedule = short_schedule()
    with pytest.raises(RuggednessError, match="not off"):
        ruggedness.analyse(schedule, waves_for(schedule, leftover=0.5))


def test_short_run_fails():
    schedule = short_schedule()
    waves = waves_for(schedule)
    keep = waves["time"] < schedule.stop / 2
    with pytest.raises(RuggednessError, match="before the last load"):
        ruggedness.analyse(schedule, {name: values[keep] for name, values in waves.items()})


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(RuggednessError):
        ruggedness.read_waves(tmp_path / "absent.txt")
    with pytest.raises(RuggednessError):
        ruggedness.read_waves(CASES / "ruggedness_garbled.txt")
    with pytest.raises(RuggednessError):
        ruggedness.read_waves(CASES / "ruggedness_no_probe.txt")


def test_schedule_slots_and_deck():
    schedule = ruggedness.schedule_for(0)
    assert len(schedule.loads) == 8
    assert schedule.ringdown_cycles == 170
    assert schedule.drive_cycles == 100
    for index in range(8):
        start, stop = schedule.window(index)
        assert stop < schedule.switch_off(index) < schedule.burst_start(index + 1)
        assert schedule.switch_on(index) < schedule.burst_start(index)
        assert (schedule.burst_start(index) * F0) == pytest.approx(round(schedule.burst_start(index) * F0))
    assert schedule.ramp_s == pytest.approx(ruggedness.RAMP_CYCLES / F0)
    text = ruggedness.deck("header.spice", "cells.spice", 12, 0, schedule, "burst.txt")
    assert "wrdata burst.txt" in text
    assert text.count("load_switch\n") + text.count("load_switch") >= 8
    assert "{{" not in text
    assert "code=12" in text


@pytest.mark.parametrize("setting", [2, "1", None])
def test_unknown_setting_fails(setting):
    with pytest.raises(RuggednessError):
        ruggedness.schedule_for(setting)


def test_ramp_that_leaves_no_settled_windows_fails():
    short_schedule(ramp_s=6 / F0)
    with pytest.raises(RuggednessError, match="too short"):
        short_schedule(ramp_s=7 / F0)
    with pytest.raises(RuggednessError):
        short_schedule(ramp_s=-1e-9)


def test_first_cycles_run_past_the_ramp():
    schedule = short_schedule(ramp_s=3 / F0)
    assert schedule.first_cycles(1) == pytest.approx(
        (schedule.burst_start(1), schedule.burst_start(1) + 7 / F0))

    # a spike in the last of the first cycles counts, one after them does not
    inside = ruggedness.analyse(schedule, waves_for(schedule, spikes=[(0, 6, 0.5)]))[0]
    outside = ruggedness.analyse(schedule, waves_for(schedule, spikes=[(0, 8, 0.5)]))[0]
    assert inside.vd_start_peak_v > SUPPLY + SWING + 0.3
    assert outside.vd_start_peak_v == pytest.approx(SUPPLY + SWING, abs=2e-3)
    assert outside.vd_peak_v > SUPPLY + SWING + 0.3


def test_report_prints_the_step_beside_the_ramp():
    ramped = short_schedule(ramp_s=3 / F0)
    step = short_schedule()
    ramp_bursts = ruggedness.analyse(ramped, waves_for(ramped))
    step_peaks = ruggedness.start_peaks(step, waves_for(step, spikes=[(1, 1, 0.8)]))
    lines = ruggedness.report(ramped, ramp_bursts, (step, step_peaks))
    figures = dict(line.split(" = ") for line in lines if " = " in line)
    assert float(figures["vd_peak_v"]) == pytest.approx(SUPPLY + SWING, abs=2e-3)
    assert float(figures["vd_step_peak_v"]) > SUPPLY + SWING + 0.6
    assert float(figures["ramp_ns"]) == pytest.approx(3e9 / F0)

    # the step's bursts must be at the same loads, one peak each
    with pytest.raises(RuggednessError, match="same loads"):
        ruggedness.report(ramped, ramp_bursts, (short_schedule(LOADS[::-1]), step_peaks))
    with pytest.raises(RuggednessError, match="unramped peaks"):
        ruggedness.report(ramped, ramp_bursts, (step, step_peaks[:1]))


def test_start_peaks_in_both_orders_and_without_settling():
    for order in ((0, 1), (1, 0)):
        loads = tuple(LOADS[index] for index in order)
        schedule = short_schedule(loads)
        # the load still grows, which start_peaks does not judge
        waves = waves_for(schedule, growth=0.01, spikes=[(order.index(1), 2, 0.4), (order.index(0), 8, 0.9)])
        peaks = ruggedness.start_peaks(schedule, waves)
        assert peaks[order.index(1)] == pytest.approx(SUPPLY + SWING + 0.4, abs=0.05)
        assert peaks[order.index(0)] == pytest.approx(SUPPLY + SWING, abs=2e-3)


def test_start_peaks_fail_on_sparse_or_missing_drive():
    schedule = short_schedule()
    with pytest.raises(RuggednessError, match="points a cycle"):
        ruggedness.start_peaks(schedule, waves_for(schedule, points=12))
    waves = waves_for(schedule)
    waves["v(envelope)"] = np.zeros_like(waves["time"])
    with pytest.raises(RuggednessError, match="not on"):
        ruggedness.start_peaks(schedule, waves)


def test_step_schedule():
    step = ruggedness.step_schedule_for(0)
    assert step.ramp_s == 0
    assert step.loads == ruggedness.schedule_for(0).loads
    assert step.period < ruggedness.schedule_for(0).period / 2
    with pytest.raises(RuggednessError):
        ruggedness.step_schedule_for(3)
