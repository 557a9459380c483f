import math
import re
from pathlib import Path

import numpy as np
import pytest

from jiatrimpa import whole
from jiatrimpa.whole import WholeError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

F0 = whole.F0
STEP = 1 / (40 * F0)
RUN_END = 6.05e-6
RF_START = 3.9e-6
EN_RISE = 2.0e-6
TO_LOW = 4.25e-6
TO_HIGH = 5.05e-6
EN_FALL = 5.85e-6
DRIVEN_A = 0.030
OFF_A = 50e-6
BUMP_SIGMA = 5e-9
REFERENCE_V = 0.070
LOW_AMPLITUDE = 0.25


def pulse(time, start, stop):
    return ((time >= start) & (time < stop)).astype(float)


def bump(time, at, height):
    return height * np.exp(-0.5 * ((time - at) / BUMP_SIGMA) ** 2)


def settling(time, edge, tau, start, final):
    """A level that moves from start to final after edge, exponentially with tau."""
    return np.where(time < edge, start,
                    final + (start - final) * np.exp(-np.clip(time - edge, 0, None) / tau))


def bench(code=21, preload=None, rail=1.8, vss=0.0, amplitude=1.0, growth_db=0.0,
          bumps=((5.9e-6, 0.08), (5.98e-6, 0.12)), run_end=RUN_END, reference_shift=0.0,
          tau_low=20e-9, tau_high=20e-9, drain_peaks=(), current_peaks=()):
    """Waves as the whole deck writes them, with growth_db of output change per 16 cycles.

    The reference resistor's drop moves by the fraction reference_shift once
    the drive starts, and carries the carrier and its second harmonic. The
    output falls to LOW_AMPLITUDE at TO_LOW with tau_low and comes back at
    TO_HIGH with tau_high. drain_peaks and current_peaks are (time, value)
    spikes on the drain and the array current.
    """
    time = np.arange(int(round(run_end / STEP)) + 1) * STEP
    preload = 31 - code if preload is None else preload
    vdd18 = vss + rail * np.clip(time / 0.5e-6, 0, 1)
    waves = {"time": time, "v(chip_vss)": np.full_like(time, vss), "v(chip_vdd18)": vdd18}

    # register pins
    words = np.where(time < 0.6e-6, 16, np.where(time < EN_RISE, preload, code))
    for bit in range(5):
        waves[f"v(t{bit})"] = vss + (vdd18 - vss) * ((words >> bit) & 1)
    waves["v(en)"] = vss + (vdd18 - vss) * pulse(time, EN_RISE, EN_FALL)
    waves["v(low)"] = vss + (vdd18 - vss) * pulse(time, TO_LOW, TO_HIGH)

    # drive and supply
    cycles = (time - whole.MEASURE_END) * F0
    growth = 10 ** (growth_db / 20 * np.minimum(cycles, 0.0) / whole.TAU_CYCLES)
    setting = settling(time, TO_LOW, tau_low, 1.0, LOW_AMPLITUDE)
    setting = np.where(time < TO_HIGH, setting, settling(time, TO_HIGH, tau_high, LOW_AMPLITUDE, 1.0))
    envelope = amplitude * growth * setting
    driven = time >= RF_START
    carrier = np.sin(2 * math.pi * F0 * (time - RF_START))
    waves["v(load)"] = np.where(driven, envelope * carrier, 0)
    waves["v(drain)"] = 3.3 + np.where(driven, 3 * envelope * carrier, 0)
    waves["i(v.xboard.vdrain)"] = np.where(driven, 0.01 * envelope * (1 + carrier), 0.007)
    for at, value in drain_peaks:
        waves["v(drain)"] = np.where(np.abs(time - at) < STEP / 2, value, waves["v(drain)"])
    for at, value in current_peaks:
        waves["i(v.xboard.vdrain)"] = np.where(np.abs(time - at) < STEP / 2, value,
                                               waves["i(v.xboard.vdrain)"])
    ripple = 0.01 * np.sin(4 * math.pi * F0 * time)
    supply = np.where(time < EN_FALL, np.where(driven, DRIVEN_A + ripple, 0.002), OFF_A)
    for at, height in bumps:
        supply = supply + bump(time, at, height)
    waves["i(vvdd)"] = -supply

    # reference resistor
    carrier = 0.02 * np.sin(2 * math.pi * F0 * time + 0.4) + 0.005 * np.cos(4 * math.pi * F0 * time)
    drop = REFERENCE_V * np.where(driven, 1 + reference_shift, 1) + np.where(driven, carrier, 0)
    waves[whole.REFERENCE] = vss + drop
    return waves


def read_level(waves, name, at, level):
    """Hold one pin at a fraction of the chip rail for 20 ns around a read time."""
    time = waves["time"]
    near = np.abs(time - at) < 10e-9
    vss = waves["v(chip_vss)"]
    waves[name] = np.where(near, vss + level * (waves["v(chip_vdd18)"] - vss), waves[name])


# output power

def test_one_volt_peak_is_ten_dbm():
    result = whole.analyse(bench(amplitude=1.0))
    assert result.pout_dbm == pytest.approx(10.0, abs=0.01)
    assert abs(result.settle_db) < 1e-3


def test_twice_the_amplitude_is_six_db_more():
    low = whole.analyse(bench(amplitude=1.0)).pout_dbm
    high = whole.analyse(bench(amplitude=2.0)).pout_dbm
    assert high == pytest.approx(10.0 + 20 * math.log10(2), abs=0.01)
    assert high - low == pytest.approx(6.0206, abs=0.002)


def test_offset_on_the_load_is_not_power():
    waves = bench(amplitude=1.0)
    waves["v(load)"] = waves["v(load)"] + 0.4
    assert whole.analyse(waves).pout_dbm == pytest.approx(10.0, abs=0.01)


def test_slow_growth_is_reported():
    result = whole.analyse(bench(growth_db=0.03))
    assert result.settle_db == pytest.approx(0.03, abs=0.002)
    assert result.pout_dbm == pytest.approx(10.0, abs=0.01)


@pytest.mark.parametrize("growth_db", [0.1, -0.1])
def test_unsettled_output_raises(growth_db):
    with pytest.raises(WholeError, match="still moves"):
        whole.analyse(bench(growth_db=growth_db))


# register pins

@pytest.mark.parametrize("code, rail, vss", [
    (1, 1.62, 0.25), (16, 1.98, 0.3), (22, 1.62, 0.25), (13, 1.98, 0.3), (0, 1.8, 0.0),
    (31, 1.8, 0.0),
])
def test_pin_code_against_the_chip_rails(code, rail, vss):
    result = whole.analyse(bench(code=code, rail=rail, vss=vss))
    assert result.loaded_code == code
    assert result.preload_code == 31 - code


@pytest.mark.parametrize("level, code", [(0.95, 21 | 4), (0.05, 21 & ~4)])
def test_pin_near_a_rail_reads_as_that_rail(level, code):
    waves = bench(code=21)
    read_level(waves, "v(t2)", whole.ENABLED_READ, level)
    assert whole.analyse(waves).loaded_code == code


@pytest.mark.parametrize("level", [0.5, 0.85, 0.15])
def test_pin_between_rails_raises(level):
    waves = bench(code=21, rail=1.62, vss=0.25)
    read_level(waves, "v(t2)", whole.ENABLED_READ, level)
    with pytest.raises(WholeError, match=f"t2 sits at {level:.2f} of the rail at 4.150 us"):
        whole.analyse(waves)


def test_low_chip_supply_raises():
    with pytest.raises(WholeError, match="chip supply is only 0.900 V at 1.350 us"):
        whole.analyse(bench(rail=0.9))


# enable

def test_en_high_at_the_read_time():
    assert whole.analyse(bench()).en_high


def test_en_low_at_the_read_time():
    waves = bench()
    read_level(waves, "v(en)", whole.ENABLED_READ, 0.0)
    assert not whole.analyse(waves).en_high


def test_disable_edge_ignores_glitches_before_the_measurement_end():
    waves = bench(rail=1.62, vss=0.25)
    time = waves["time"]
    glitches = pulse(time, 3.8e-6, 3.81e-6) + pulse(time, 4.17e-6, 4.19e-6)
    waves["v(en)"] = np.where(glitches > 0, waves["v(chip_vss)"], waves["v(en)"])
    result = whole.analyse(waves)
    assert result.en_high
    assert result.en_fall == pytest.approx(EN_FALL, abs=1.5 * STEP)


def test_en_that_never_falls_raises():
    waves = bench()
    waves["v(en)"] = np.where(waves["time"] > EN_RISE, waves["v(chip_vdd18)"], waves["v(en)"])
    with pytest.raises(WholeError, match="en never falls"):
        whole.analyse(waves)


# supply current

@pytest.mark.parametrize("first, second", [(0.08, 0.12), (0.12, 0.08)])
def test_disable_peak_is_the_larger_bump(first, second):
    bumps = ((3.8e-6, 0.3), (4.5e-6, 0.3), (5.9e-6, first), (5.98e-6, second))
    result = whole.analyse(bench(bumps=bumps))
    assert result.idd_disable_peak_ma == pytest.approx(120.05, abs=0.01)
    assert result.idd_driven_ma == pytest.approx(30.0, abs=0.05)
    assert result.idd_off_ma == pytest.approx(0.05, abs=1e-3)


# reference current under drive

def test_reference_shift_known_answer():
    result = whole.analyse(bench(reference_shift=0.005))
    assert result.iref_drive_pct == pytest.approx(0.5, abs=0.005)


def test_reference_fall_is_negative():
    result = whole.analyse(bench(reference_shift=-0.01))
    assert result.iref_drive_pct == pytest.approx(-1.0, abs=0.005)


def test_reference_carrier_alone_is_no_shift():
    assert abs(whole.analyse(bench()).iref_drive_pct) < 0.005


def test_reference_is_measured_against_the_chip_ground():
    result = whole.analyse(bench(rail=1.62, vss=0.25, reference_shift=0.005))
    assert result.iref_drive_pct == pytest.approx(0.5, abs=0.005)


def test_reference_with_long_steps_before_the_drive():
    waves = bench(reference_shift=0.005)
    time = waves["time"]
    # two points a cycle while quiet, as ngspice gives
    keep = (time >= RF_START - 0.5 * STEP) | (np.arange(len(time)) % 20 == 0)
    waves = {name: values[keep] for name, values in waves.items()}
    result = whole.analyse(waves)
    assert result.iref_drive_pct == pytest.approx(0.5, abs=0.005)


@pytest.mark.parametrize("slope", [1e5, -1e5])
def test_reference_still_settling_raises(slope):
    waves = bench()
    time = waves["time"]
    # 1e5 per second is 0.19 % over 16 cycles
    settling = np.where(time < RF_START, 1 + slope * (time - RF_START), 1)
    waves[whole.REFERENCE] = waves[whole.REFERENCE] * settling
    with pytest.raises(WholeError, match="still moves by .* before the drive"):
        whole.analyse(waves)


def test_dead_reference_raises():
    waves = bench()
    waves[whole.REFERENCE] = waves["v(chip_vss)"].copy()
    with pytest.raises(WholeError, match="reference is not running"):
        whole.analyse(waves)


def test_garbled_reference_raises():
    waves = bench()
    waves[whole.REFERENCE] = waves[whole.REFERENCE].copy()
    waves[whole.REFERENCE][np.abs(waves["time"] - 4.195e-6) < 2e-9] = np.nan
    with pytest.raises(WholeError, match="reference current: .*not finite"):
        whole.analyse(waves)


# unusable runs

@pytest.mark.parametrize("name", ["v(load)", "i(vvdd)", "v(t3)", "v(chip_vss)",
                                  "v(xboard.xcore.xref.nres)"])
def test_missing_vector_raises(name):
    waves = bench()
    del waves[name]
    with pytest.raises(WholeError, match=rf"vector {re.escape(name)} missing"):
        whole.analyse(waves)


def test_run_that_stops_early_raises():
    with pytest.raises(WholeError, match="stops at 4.900 us, before the disable edge"):
        whole.analyse(bench(run_end=4.9e-6))


def test_short_vector_raises():
    waves = bench()
    waves["v(t1)"] = waves["v(t1)"][:-100]
    with pytest.raises(WholeError, match="v\\(t1\\) has .* points"):
        whole.analyse(waves)


def test_time_running_backwards_raises():
    waves = bench()
    waves["time"] = waves["time"].copy()
    waves["time"][5000] = waves["time"][4990]
    with pytest.raises(WholeError, match="time runs backwards"):
        whole.analyse(waves)


# deck

@pytest.fixture
def corner(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "netlist.spice"
    header.write_text("* header\n")
    netlist.write_text("* netlist\n")
    return header, netlist


def test_deck_inlines_includes_after_the_title(corner):
    header, netlist = corner
    text = whole.whole_deck(header, netlist, 5, deck=CASES / "whole_deck.spice", root=CASES)
    lines = text.splitlines()
    assert lines[:3] == [
        "* whole_deck inlining case",
        f".include {header.resolve()}",
        f".include {netlist.resolve()}",
    ]
    assert [line for line in lines if line.startswith(".include")] == lines[1:3]
    assert [line for line in lines if line.startswith(".param code=")] == [".param code=5"]
    assert "* A comment such as .param code=7 must not count as the code line." in lines
    assert "xhost vdd18 0 host code={code} load_code={31-code}" in lines
    assert ".subckt whole_cell a b" in lines
    assert "rleaf a b 1k" in lines
    assert f'+ sim_args=["{CASES}/build/rtl/leaf.vvp"]' in lines
    assert "$ROOT" not in text
    assert lines.index(".ends whole_leaf") < lines.index(".subckt whole_cell a b")


@pytest.mark.parametrize("code", [0, 31])
def test_deck_takes_the_end_codes(corner, code):
    text = whole.whole_deck(*corner, code, deck=CASES / "whole_deck.spice", root=CASES)
    assert f"\n.param code={code}\n" in text


@pytest.mark.parametrize("code", [-1, 32])
def test_deck_refuses_codes_outside_the_range(corner, code):
    with pytest.raises(WholeError, match=f"code {code} is outside 0 to 31"):
        whole.whole_deck(*corner, code, deck=CASES / "whole_deck.spice", root=CASES)


@pytest.mark.parametrize("change, count", [
    (lambda text: text.replace(".param code=21\n", ""), 0),
    (lambda text: text.replace(".param code=21\n", ".param code=21\n.param code=3\n"), 2),
])
def test_deck_needs_exactly_one_code_line(corner, tmp_path, change, count):
    deck = tmp_path / "deck.spice"
    deck.write_text(change((CASES / "whole_deck.spice").read_text()))
    with pytest.raises(WholeError, match=f"expected one '.param code=' line, found {count}"):
        whole.whole_deck(*corner, 5, deck=deck, root=CASES)


def test_deck_with_a_missing_include_raises(corner):
    deck = CASES / "whole_deck_missing_include.spice"
    with pytest.raises(WholeError, match="whole_absent.spice does not exist"):
        whole.whole_deck(*corner, 5, deck=deck, root=CASES)


def test_deck_with_a_missing_nested_include_raises(corner, tmp_path):
    (tmp_path / "whole_cell.spice").write_text("* cell\n.include $ROOT/whole_absent.spice\n")
    deck = tmp_path / "deck.spice"
    deck.write_text((CASES / "whole_deck.spice").read_text())
    with pytest.raises(WholeError, match="whole_absent.spice does not exist"):
        whole.whole_deck(*corner, 5, deck=deck, root=tmp_path)


def test_bench_deck_builds(corner):
    text = whole.whole_deck(*corner, 9)
    lines = text.splitlines()
    assert lines[0].startswith("* jiatrimpa whole")
    assert [line for line in lines if line.startswith(".include")] == lines[1:3]
    assert [line for line in lines if line.startswith(".param code=")] == [".param code=9"]
    assert f"{ROOT}/build/rtl/jtp_trim_reg.vvp" in text


# run

def test_run_without_the_register_build_raises(corner, tmp_path, monkeypatch):
    monkeypatch.setattr(whole, "VVP", tmp_path / "jtp_trim_reg.vvp")
    with pytest.raises(WholeError, match="register is not built"):
        whole.run_whole(*corner, 5, tmp_path)
    assert not (tmp_path / "whole.cir").exists()


def test_missing_deck_raises(corner, tmp_path):
    with pytest.raises(WholeError, match="no such deck"):
        whole.whole_deck(*corner, 5, deck=tmp_path / "absent.spice", root=CASES)


def test_deck_that_includes_itself_raises(corner, tmp_path):
    (tmp_path / "loop.spice").write_text("* loop\n.include loop.spice\n")
    deck = tmp_path / "deck.spice"
    deck.write_text("* deck\n.include loop.spice\n.param code=1\n")
    with pytest.raises(WholeError, match="includes nest too deep"):
        whole.whole_deck(*corner, 5, deck=deck, root=tmp_path)


# setting changes under drive

def settle_to_low_us(tau):
    # |20 log10(level / LOW_AMPLITUDE)| reaches 0.1 dB
    excess = LOW_AMPLITUDE * (10 ** (0.1 / 20) - 1)
    return 1e6 * tau * math.log((1 - LOW_AMPLITUDE) / excess)


def settle_to_high_us(tau):
    shortfall = 1 - 10 ** (-0.1 / 20)
    return 1e6 * tau * math.log((1 - LOW_AMPLITUDE) / shortfall)


@pytest.mark.parametrize("tau_low, tau_high", [(50e-9, 30e-9), (30e-9, 50e-9)])
def test_settling_known_answers(tau_low, tau_high):
    result = whole.analyse(bench(tau_low=tau_low, tau_high=tau_high))
    # a cycle is 1.18 ns and the one-cycle level smooths the edge a little
    assert result.to_low.settle_us == pytest.approx(settle_to_low_us(tau_low), abs=0.003)
    assert result.to_high.settle_us == pytest.approx(settle_to_high_us(tau_high), abs=0.003)
    assert result.to_low.edge == pytest.approx(TO_LOW, abs=1.5 * STEP)
    assert result.to_high.edge == pytest.approx(TO_HIGH, abs=1.5 * STEP)


def test_settled_levels_of_both_settings():
    result = whole.analyse(bench())
    assert result.to_low.pout_dbm == pytest.approx(10 + 20 * math.log10(LOW_AMPLITUDE), abs=0.01)
    assert result.to_high.pout_dbm == pytest.approx(10.0, abs=0.01)
    assert result.settings == (0, 1, 0)


def test_instant_change_settles_at_once():
    result = whole.analyse(bench(tau_low=1e-12, tau_high=1e-12))
    assert result.to_low.settle_us < 0.0025
    assert result.to_high.settle_us < 0.0025


@pytest.mark.parametrize("low_peak, high_peak", [(7.7, 7.2), (7.2, 7.7)])
def test_drain_peak_in_each_direction(low_peak, high_peak):
    result = whole.analyse(bench(drain_peaks=((4.6e-6, low_peak), (5.5e-6, high_peak))))
    assert result.to_low.vd_peak_v == pytest.approx(low_peak)
    assert result.to_high.vd_peak_v == pytest.approx(high_peak)


@pytest.mark.parametrize("low_peak, high_peak", [(0.05, 0.035), (0.035, 0.05)])
def test_array_current_peak_in_each_direction(low_peak, high_peak):
    result = whole.analyse(bench(current_peaks=((4.4e-6, low_peak), (5.3e-6, high_peak))))
    assert result.to_low.id_peak_ma == pytest.approx(1e3 * low_peak)
    assert result.to_high.id_peak_ma == pytest.approx(1e3 * high_peak)


def test_array_cycle_mean_peak():
    # the settled high setting's cycle mean is 10 mA, the low one's 2.5 mA
    result = whole.analyse(bench())
    assert result.to_high.id_cycle_peak_ma == pytest.approx(10.0, abs=0.05)
    fast = whole.analyse(bench(tau_low=1e-12))
    assert fast.to_low.id_cycle_peak_ma == pytest.approx(2.5, abs=0.05)


@pytest.mark.parametrize("tau_low, tau_high, label", [(300e-9, 20e-9, "low"), (20e-9, 300e-9, "high")])
def test_change_that_never_settles_raises(tau_low, tau_high, label):
    with pytest.raises(WholeError, match=f"change to the {label} setting the output still moves"):
        whole.analyse(bench(tau_low=tau_low, tau_high=tau_high))


def test_low_pin_that_never_rises_raises():
    waves = bench()
    waves["v(low)"] = waves["v(chip_vss)"].copy()
    with pytest.raises(WholeError, match="low sits at|low never rises"):
        whole.analyse(waves)


def test_low_pin_between_rails_raises():
    waves = bench()
    read_level(waves, "v(low)", whole.LOW_READ, 0.5)
    with pytest.raises(WholeError, match="low sits at 0.50 of the rail at 5.000 us"):
        whole.analyse(waves)


@pytest.mark.parametrize("name", ["v(low)", "v(drain)", "i(v.xboard.vdrain)"])
def test_missing_switch_vector_raises(name):
    waves = bench()
    del waves[name]
    with pytest.raises(WholeError, match=rf"vector {re.escape(name)} missing"):
        whole.analyse(waves)


def test_ripple_on_the_low_edge_is_one_edge():
    waves = bench()
    time = waves["time"]
    # the carrier rides on a slow edge and crosses mid-rail three times
    near = (time > TO_LOW) & (time < TO_LOW + 20e-9)
    rail = waves["v(chip_vdd18)"] - waves["v(chip_vss)"]
    ramp = np.clip((time - TO_LOW) / 20e-9, 0, 1) + 0.08 * np.sin(2 * math.pi * F0 * time)
    waves["v(low)"] = np.where(near, waves["v(chip_vss)"] + rail * ramp, waves["v(low)"])
    result = whole.analyse(waves)
    assert result.to_high.edge == pytest.approx(TO_HIGH, abs=1.5 * STEP)
