import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from jiatrimpa import trim
from jiatrimpa.trim import TrimError
from synthetic import write_grid_run, write_search_run

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
# Cases were written for a 4 mA target and scale with the real one.
MA = trim.TARGET / 4


def ramp(first_ma, step_ma):
    return (first_ma + step_ma * np.arange(trim.CODES)) * MA


@pytest.fixture(scope="module")
def search_ramp(tmp_path_factory):
    return write_search_run(tmp_path_factory.mktemp("trim") / "trim_search.txt", ramp(2.53, 0.1))


@pytest.fixture(scope="module")
def grid_pairs(tmp_path_factory):
    iq = np.array([4.04, 3.92, 4.12, 3.72, 4.02, 4.08, 3.96, 4.16, 4.26]) * MA
    return write_grid_run(tmp_path_factory.mktemp("trim") / "trim_grid.txt", iq)


def edit_column(source, destination, column, change):
    """Copy a wrdata table, changing one column through change(time, value)."""
    lines = source.read_text().splitlines()
    rows = [lines[0]]
    for line in lines[1:]:
        fields = [float(field) for field in line.split()]
        fields[column] = change(fields[0], fields[column])
        rows.append(" ".join(f"{value: .8e}" for value in fields))
    destination.write_text("\n".join(rows) + "\n")
    return destination


# code choice

def test_nearest_code_on_a_ramp():
    assert trim.choose_code(ramp(2.53, 0.1)) == 15


def test_tie_goes_to_the_lower_code():
    iq = ramp(2.5, 0.1)
    assert trim.choose_code(iq) == 15
    iq[16] = 2 * trim.TARGET - iq[15]
    assert trim.choose_code(iq) == 15


def test_unequal_neighbours_both_orders():
    iq = ramp(2.5, 0.1)
    iq[15], iq[16] = 3.95 * MA, 4.03 * MA
    assert trim.choose_code(iq) == 16
    iq[15], iq[16] = 3.97 * MA, 4.05 * MA
    assert trim.choose_code(iq) == 15


def test_falling_current_is_searched_too():
    assert trim.choose_code(ramp(5.63, -0.1)) == 16


def test_wrong_length_is_refused():
    with pytest.raises(TrimError, match="32 finite"):
        trim.choose_code(ramp(2.5, 0.1)[:31])
    iq = ramp(2.5, 0.1)
    iq[3] = np.nan
    with pytest.raises(TrimError, match="32 finite"):
        trim.choose_code(iq)


# end of range and dead reference

def test_top_code_with_more_than_half_a_step_fails():
    # 0.07 mA left against a 0.1 mA step: more than half, less than a whole step
    iq = ramp(3.93 - 31 * 0.1, 0.1)
    code = trim.choose_code(iq)
    assert code == 31
    assert "code 31" in trim.trim_failure(iq, code)


def test_top_code_within_half_a_step_passes():
    iq = ramp(3.96 - 31 * 0.1, 0.1)
    assert trim.choose_code(iq) == 31
    assert trim.trim_failure(iq, 31) is None


def test_bottom_code_with_more_than_half_a_step_fails():
    iq = ramp(4.07, 0.1)
    assert trim.choose_code(iq) == 0
    assert "code 0" in trim.trim_failure(iq, 0)


def test_bottom_code_within_half_a_step_passes():
    iq = ramp(4.04, 0.1)
    assert trim.choose_code(iq) == 0
    assert trim.trim_failure(iq, 0) is None


def test_far_end_of_range_fails():
    iq = ramp(2.0, 0.05)
    assert "code 31" in trim.trim_failure(iq, trim.choose_code(iq))


def test_inner_code_passes():
    iq = ramp(2.53, 0.1)
    assert trim.trim_failure(iq, trim.choose_code(iq)) is None


def test_dead_reference_fails():
    for iq in (np.zeros(trim.CODES), np.full(trim.CODES, 0.3 * MA), -ramp(2.5, 0.1)):
        assert trim.dead_reference(iq)
        assert "dead reference" in trim.trim_failure(iq, trim.choose_code(iq))


def test_live_reference_is_not_dead():
    iq = np.full(trim.CODES, 0.3 * MA)
    iq[31] = 0.5 * MA
    assert not trim.dead_reference(iq)
    assert "code 31" in trim.trim_failure(iq, trim.choose_code(iq))


# supply grid

def test_grid_error_picks_the_worst_pair_both_orders():
    iq = np.full(len(trim.SUPPLY_PAIRS), trim.TARGET)
    iq[2], iq[6] = 4.24 * MA, 3.72 * MA
    assert trim.grid_error(iq) == pytest.approx((7.0, 6))
    iq[2], iq[6] = 3.72 * MA, 4.24 * MA
    assert trim.grid_error(iq) == pytest.approx((7.0, 2))
    iq[2], iq[6] = 4.28 * MA, 3.76 * MA
    assert trim.grid_error(iq) == pytest.approx((7.0, 2))


def test_grid_error_needs_nine_pairs():
    with pytest.raises(TrimError, match="9 finite"):
        trim.grid_error(np.full(8, trim.TARGET))


def planar_grid(vdd18_slope, vdd_slope):
    """Iq over the pairs, with fractional slopes per volt of each rail about 3.3 V and 1.8 V."""
    pairs = np.array(trim.SUPPLY_PAIRS)
    return trim.TARGET * (1 + vdd18_slope * (pairs[:, 1] - 1.8) + vdd_slope * (pairs[:, 0] - 3.3))


def test_rail_shares_of_a_plane():
    # 0.1 /V over 0.36 V of vdd18 is 3.6 %, -0.02 /V over 0.6 V of vdd is 1.2 %
    vdd18_pct, vdd_pct = trim.rail_shares(planar_grid(0.1, -0.02))
    assert vdd18_pct == pytest.approx(3.6)
    assert vdd_pct == pytest.approx(1.2)
    assert trim.rail_shares(planar_grid(0.0, 0.05)) == pytest.approx((0.0, 3.0))


def test_rail_shares_take_the_worst_row_both_orders():
    iq = np.full(len(trim.SUPPLY_PAIRS), trim.TARGET)
    low, high = trim.SUPPLY_PAIRS.index((3.0, 1.98)), trim.SUPPLY_PAIRS.index((3.6, 1.62))
    iq[low] = 1.02 * trim.TARGET
    iq[high] = 0.95 * trim.TARGET
    assert trim.rail_shares(iq) == pytest.approx((5.0, 5.0))
    iq[low], iq[high] = 0.95 * trim.TARGET, 1.02 * trim.TARGET
    assert trim.rail_shares(iq) == pytest.approx((5.0, 5.0))
    iq[low] = 1.01 * trim.TARGET
    assert trim.rail_shares(iq) == pytest.approx((2.0, 2.0))


def test_rail_shares_keep_the_rails_apart():
    pairs = np.array(trim.SUPPLY_PAIRS)
    iq = np.where(pairs[:, 0] == 3.6, 1.02, 1.0) * trim.TARGET
    assert trim.rail_shares(iq) == pytest.approx((0.0, 2.0))
    iq = np.where(pairs[:, 1] == 1.98, 0.97, 1.0) * trim.TARGET
    assert trim.rail_shares(iq) == pytest.approx((3.0, 0.0))


def test_rail_shares_scale_with_the_current():
    assert trim.rail_shares(2 * planar_grid(0.1, -0.02)) == pytest.approx((3.6, 1.2))


@pytest.mark.parametrize("iq", [
    np.full(8, 7e-3),
    np.full(10, 7e-3),
    np.array([7e-3] * 4 + [np.nan] + [7e-3] * 4),
    np.array([7e-3] * 4 + [0.0] + [7e-3] * 4),
    np.array([7e-3] * 4 + [-7e-3] + [7e-3] * 4),
])
def test_rail_shares_refuse_a_bad_grid(iq):
    with pytest.raises(TrimError):
        trim.rail_shares(iq)


# simulator output

def test_search_table_gives_known_currents(search_ramp):
    iq = trim.read_search(search_ramp)
    np.testing.assert_allclose(iq, ramp(2.53, 0.1), rtol=1e-9)
    assert trim.choose_code(iq) == 15
    assert trim.error_pct(iq[trim.UNTRIMMED_CODE]) == pytest.approx(3.25)


def test_grid_table_gives_known_currents(grid_pairs):
    iq = trim.read_grid(grid_pairs)
    errors = [1.0, -2.0, 3.0, -7.0, 0.5, 2.0, -1.0, 4.0, 6.5]
    np.testing.assert_allclose(trim.error_pct(iq), errors, atol=1e-6)
    assert trim.grid_error(iq) == pytest.approx((7.0, 3))


def test_grid_table_gives_known_rail_shares(tmp_path):
    run = write_grid_run(tmp_path / "trim_grid.txt", planar_grid(0.05, 0.02))
    assert trim.rail_shares(trim.read_grid(run)) == pytest.approx((1.8, 1.2), abs=1e-6)


def test_garbled_grid_fails():
    with pytest.raises(TrimError, match="not a number"):
        trim.read_grid(CASES / "trim_grid_garbled.txt")


def test_missing_output_fails(tmp_path):
    with pytest.raises(TrimError, match="no such wrdata file"):
        trim.read_search(tmp_path / "trim_search.txt")


def test_garbled_output_fails():
    with pytest.raises(TrimError, match="short or long row"):
        trim.read_search(CASES / "trim_search_garbled.txt")


def test_truncated_output_fails(search_ramp, tmp_path):
    lines = search_ramp.read_text().splitlines()
    short = tmp_path / "short.txt"
    short.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(TrimError, match="outside the run"):
        trim.read_search(short)


def test_unsettled_code_fails(search_ramp, tmp_path):
    start = trim.SEARCH_LEAD + 20 * trim.CODE_STEP
    stop = start + trim.CODE_STEP

    def drift(time, value):
        return value - 0.1 * MA * (time - start) / trim.CODE_STEP if start < time <= stop else value

    table = edit_column(search_ramp, tmp_path / "drift.txt", 1, drift)
    with pytest.raises(TrimError, match="not settled at code 20"):
        trim.read_search(table)


def test_wrong_temperature_fails(search_ramp, tmp_path):
    table = edit_column(search_ramp, tmp_path / "hot.txt", 4, lambda time, value: 85.0)
    with pytest.raises(TrimError, match="not 27 C"):
        trim.read_search(table)


def test_wrong_supply_fails(grid_pairs, tmp_path):
    table = edit_column(grid_pairs, tmp_path / "low.txt", 2, lambda time, value: value - 0.1)
    with pytest.raises(TrimError, match="v\\(vdd\\)"):
        trim.read_grid(table)


def test_runs_must_agree():
    search = ramp(2.53, 0.1)
    grid = np.full(len(trim.SUPPLY_PAIRS), search[15])
    trim.check_agreement(search, grid, 15)
    grid[4] *= 1.01
    with pytest.raises(TrimError, match="search gave"):
        trim.check_agreement(search, grid, 15)


@pytest.mark.parametrize("temperature", [85.0, -40.0])
def test_search_table_at_another_temperature(tmp_path, temperature):
    path = write_search_run(tmp_path / "trim_search.txt", ramp(2.53, 0.1), temp=temperature)
    np.testing.assert_allclose(trim.read_search(path, temperature), ramp(2.53, 0.1), rtol=1e-9)


def test_search_table_read_at_the_wrong_temperature_raises(tmp_path):
    path = write_search_run(tmp_path / "trim_search.txt", ramp(2.53, 0.1), temp=85.0)
    with pytest.raises(TrimError, match="not 27 C"):
        trim.read_search(path)


# decks

def test_search_deck_sets_its_temperature(tmp_path):
    text = trim.search_deck(tmp_path / "header.spice", tmp_path / "cells.spice", -40.0)
    assert "option temp=-40" in text
    assert "option temp=27" not in text


def test_search_deck_text(tmp_path):
    text = trim.search_deck(tmp_path / "header.spice", tmp_path / "cells.spice")
    includes = re.findall(r"^\.include (\S+)", text, re.MULTILINE)
    assert includes == [
        str(tmp_path / "header.spice"),
        str(tmp_path / "cells.spice"),
        str(ROOT / "cells" / "jtp_core.spice"),
        str(ROOT / "benches" / "board.spice"),
        str(ROOT / "benches" / "trim_drive.spice"),
    ]
    assert "{{" not in text
    assert "set num_threads=1" in text
    assert "option temp=27" in text
    assert "sweep=1" in text


def pwl_levels(text, source, times):
    points = re.search(rf"^{source} \S+ \S+ pwl\(([^)]*)\)", text, re.MULTILINE).group(1)
    values = np.array([float(value) for value in points.split()])
    return np.interp(times, values[0::2], values[1::2])


def test_grid_deck_steps_nine_pairs(tmp_path):
    text = trim.grid_deck(tmp_path / "header.spice", tmp_path / "cells.spice", 23)
    assert "{{" not in text
    assert "code=23" in text
    assert "sweep=0" in text
    assert "set num_threads=1" in text
    middles = np.array(trim.pair_ends()) - trim.PAIR_EARLY / 2
    pairs = list(zip(pwl_levels(text, "vvdd", middles), pwl_levels(text, "vvdd18", middles)))
    np.testing.assert_allclose(pairs, trim.SUPPLY_PAIRS)
    assert len(set(trim.SUPPLY_PAIRS)) == 9


def test_grid_deck_refuses_a_bad_code(tmp_path):
    with pytest.raises(TrimError, match="outside"):
        trim.grid_deck(tmp_path / "header.spice", tmp_path / "cells.spice", 32)


def test_template_tokens_must_match(tmp_path):
    template = tmp_path / "deck.spice"
    template.write_text("* deck\nr1 a 0 {{value}}\n")
    assert trim.render(template, {"value": "1k"}) == "* deck\nr1 a 0 1k\n"
    with pytest.raises(TrimError, match="no value"):
        trim.render(template, {})
    with pytest.raises(TrimError, match="no token"):
        trim.render(template, {"value": "1k", "other": 2})


# command

def run_bench(environment, *arguments):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env.update(environment)
    return subprocess.run(
        [sys.executable, str(ROOT / "benches" / "trim.py"), *arguments],
        cwd=ROOT, env=env, capture_output=True, text=True, timeout=60,
    )


def test_bench_outside_signoff_fails():
    result = run_bench({})
    assert result.returncode != 0
    assert "SIGNOFF_HEADER" in result.stderr
    assert " = " not in result.stdout


def test_bench_with_missing_header_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    result = run_bench({
        "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
        "SIGNOFF_NETLIST": str(netlist),
        "SIGNOFF_DIR": str(tmp_path),
    })
    assert result.returncode != 0
    assert "header.spice: no such file" in result.stderr


def test_bench_with_a_broken_kit_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* nokit\n.include /opt/nokit/models.spice\n.temp 27\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    result = run_bench({
        "SIGNOFF_HEADER": str(header),
        "SIGNOFF_NETLIST": str(netlist),
        "SIGNOFF_DIR": str(tmp_path / "run"),
    })
    assert result.returncode != 0
    assert "trim bench:" in result.stderr
    assert " = " not in result.stdout


def test_bench_refuses_a_garbled_grid_temperature(tmp_path):
    result = run_bench({"SIGNOFF_TEMP": "warm"}, "--grid-temp", "corner")
    assert result.returncode != 0
    assert "'warm' is not a number" in result.stderr


# target line

def test_target_is_read_with_its_unit(tmp_path):
    deck = tmp_path / "target.spice"
    deck.write_text("* target\n.param iq_target=7m\nviq iq 0 {iq_target}\n")
    assert trim.read_target(deck) == pytest.approx(7e-3)
    deck.write_text(".param iq_target=6500u\n")
    assert trim.read_target(deck) == pytest.approx(6.5e-3)


def test_target_deck_gives_the_module_target():
    assert trim.TARGET == pytest.approx(trim.read_target(trim.TARGET_DECK))


@pytest.mark.parametrize("text", [
    "* no target here\n",
    ".param iq_target=7m\n.param iq_target=6m\n",
    ".param iq_target=seven\n",
    ".param iq_target=-7m\n",
])
def test_missing_or_garbled_target_fails(tmp_path, text):
    deck = tmp_path / "target.spice"
    deck.write_text(text)
    with pytest.raises(TrimError):
        trim.read_target(deck)


# low setting

def low_plane(vdd18_slope, vdd_slope):
    pairs = np.array(trim.LOW_PAIRS)
    return trim.LOW_TARGET * (1 + vdd18_slope * (pairs[:, 1] - 1.8) + vdd_slope * (pairs[:, 0] - 3.3))


def test_low_pairs_hold_the_trim_supplies_and_the_corners():
    assert trim.LOW_PAIRS[0] == trim.TRIM_SUPPLIES
    assert set(trim.LOW_PAIRS[1:]) == {(3.0, 1.62), (3.0, 1.98), (3.6, 1.62), (3.6, 1.98)}


def test_low_rail_shares_of_a_plane():
    vdd18_pct, vdd_pct = trim.rail_shares(low_plane(0.1, -0.02), trim.LOW_PAIRS)
    assert vdd18_pct == pytest.approx(3.6)
    assert vdd_pct == pytest.approx(1.2)


def test_low_grid_error_both_orders():
    iq = np.full(len(trim.LOW_PAIRS), trim.LOW_TARGET)
    iq[1], iq[4] = 1.03 * trim.LOW_TARGET, 0.95 * trim.LOW_TARGET
    assert trim.grid_error(iq, trim.LOW_TARGET, trim.LOW_PAIRS) == pytest.approx((5.0, 4))
    iq[1], iq[4] = 0.95 * trim.LOW_TARGET, 1.03 * trim.LOW_TARGET
    assert trim.grid_error(iq, trim.LOW_TARGET, trim.LOW_PAIRS) == pytest.approx((5.0, 1))


def test_low_grid_against_the_high_target_is_far_off():
    iq = np.full(len(trim.LOW_PAIRS), trim.LOW_TARGET)
    assert trim.grid_error(iq, trim.TARGET, trim.LOW_PAIRS)[0] > 50


def test_rail_shares_need_a_shared_level():
    pairs = [(3.3, 1.8), (3.0, 1.62), (3.6, 1.98)]
    with pytest.raises(TrimError, match="no two pairs share a level"):
        trim.rail_shares(np.full(3, 1e-3), pairs)


def test_low_grid_deck_steps_five_pairs_in_the_low_setting(tmp_path):
    text = trim.grid_deck(tmp_path / "header.spice", tmp_path / "cells.spice", 12, setting=1)
    middles = np.array(trim.pair_ends(trim.LOW_PAIRS)) - trim.PAIR_EARLY / 2
    pairs = list(zip(pwl_levels(text, "vvdd", middles), pwl_levels(text, "vvdd18", middles)))
    np.testing.assert_allclose(pairs, trim.LOW_PAIRS)
    # the low pin follows the 1.8 V rail
    np.testing.assert_allclose(pwl_levels(text, "vlow", middles), [pair[1] for pair in trim.LOW_PAIRS])


def test_high_grid_deck_holds_the_low_pin_at_zero(tmp_path):
    text = trim.grid_deck(tmp_path / "header.spice", tmp_path / "cells.spice", 12)
    middles = np.array(trim.pair_ends()) - trim.PAIR_EARLY / 2
    np.testing.assert_allclose(pwl_levels(text, "vlow", middles), 0.0)


def test_grid_deck_refuses_an_unknown_setting(tmp_path):
    with pytest.raises(TrimError, match="neither 0"):
        trim.grid_deck(tmp_path / "header.spice", tmp_path / "cells.spice", 12, setting=2)


@pytest.mark.parametrize("pairs", [trim.SUPPLY_PAIRS, trim.LOW_PAIRS])
def test_last_pair_ends_at_the_printed_stop(pairs):
    # the grid deck stops at the printed last end; a window ending past it fails
    last = trim.pair_ends(pairs)[-1]
    assert float(trim._seconds(last)) == last
