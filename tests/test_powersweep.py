import math
from pathlib import Path

import numpy as np
import pytest

from jiatrimpa.powersweep import (
    FIGURES,
    PowerSweepError,
    Schedule,
    SWEEP_VECTORS,
    analyse,
    analyse_files,
    at_output,
    crossing,
    fourier,
    main,
    measure_level,
    read_driver,
    read_schedule,
    read_sweep,
    report,
    report_output,
)
from jiatrimpa.spicedata import run_ngspice

CASES = Path(__file__).parent / "cases"

SCHEDULE = Schedule(
    f0=850e6, start_dbm=-20, step_db=1, levels=17, level_cycles=40, lead_cycles=20,
    tau_cycles=16, vdd=3.3, vdd18=1.8,
)

SCHEDULE_TEXT = """f0 8.5e8
start_dbm -20
step_db 1
levels 17
level_cycles 40
lead_cycles 20
tau_cycles 16
vdd 3.3
vdd18 1.8
"""

# soft limiter Pout = G P / (1 + G P / P_LIMIT), in W
GAIN = 100.0
P_LIMIT = 20e-3
INPUT_OHM = 100.0


def output_power(available_w, limit=P_LIMIT):
    return GAIN * available_w / (1 + GAIN * available_w / limit)


def vdd_current(level):
    return 10e-3 + 0.5e-3 * level


def synthetic(schedule=SCHEDULE, samples_per_cycle=32, jitter=0.0, seed=3, limit=P_LIMIT):
    """A sweep with known powers at every level, in the deck's vector names and signs."""
    f0 = schedule.f0
    count = int(round(schedule.level_end(schedule.levels - 1) * f0 * samples_per_cycle)) + 1
    time = np.arange(count) / (f0 * samples_per_cycle)
    if jitter:
        generator = np.random.default_rng(seed)
        time[1:-1] += generator.uniform(-jitter, jitter, count - 2) / (f0 * samples_per_cycle)
    # a point on a boundary belongs to the level before, as in a continuous trace
    level = np.clip(
        np.ceil((time * f0 - schedule.lead_cycles) / schedule.level_cycles) - 1, 0, schedule.levels - 1
    )
    omega = 2 * math.pi * f0 * time

    available_w = 1e-3 * 10 ** (schedule.available_dbm(level) / 10)
    source = np.sqrt(8 * 50 * available_w)
    pout = output_power(available_w, limit)
    p2 = pout * 10 ** (-(20 + level) / 10)

    return {
        "time": time,
        "v(load)": np.sqrt(2 * 50 * pout) * np.cos(omega + 0.3)
        + np.sqrt(2 * 50 * p2) * np.cos(2 * omega + 1.0),
        "v(drain)": schedule.vdd - (0.5 + 0.1 * level) * np.cos(omega),
        "i(vvdd)": -vdd_current(level) - 5e-3 * np.sin(2 * omega),
        "i(vvdd18)": -8e-3 + 2e-3 * np.cos(omega),
        "v(rfin)": source * INPUT_OHM / (INPUT_OHM + 50) * np.cos(omega),
        "i(vrf)": -source / (INPUT_OHM + 50) * np.cos(omega),
    }


def expected_at(compression, start_dbm=SCHEDULE.start_dbm):
    """Closed-form available power (W) and Pout (W) where the gain is `compression` dB below level 0."""
    first = 1e-3 * 10 ** (start_dbm / 10)
    offset = 10 * math.log10(1 + GAIN * first / P_LIMIT)
    ratio = 10 ** ((compression + offset) / 10) - 1
    return ratio * P_LIMIT / GAIN, P_LIMIT * ratio / (1 + ratio)


def dbm(watts):
    return 10 * math.log10(watts / 1e-3)


@pytest.fixture(scope="module")
def result():
    return analyse(SCHEDULE, synthetic())


# known answers

def test_level_powers(result):
    for index, level in enumerate(result.levels):
        available_w = 1e-3 * 10 ** (level.available_dbm / 10)
        assert level.pout_dbm == pytest.approx(dbm(output_power(available_w)), abs=0.005)
        assert level.h2_dbm - level.pout_dbm == pytest.approx(-20 - index, abs=0.005)
        assert level.pin_dbm == pytest.approx(
            dbm(available_w * 8 * 50 * INPUT_OHM / (INPUT_OHM + 50) ** 2 / 2), abs=0.01
        )
        assert level.pdc_vdd_mw == pytest.approx(3.3 * vdd_current(index) * 1e3, rel=1e-3)
        assert level.pdc_vdd18_mw == pytest.approx(1.8 * 8, rel=1e-3)
        assert level.vd_peak_v == pytest.approx(3.3 + 0.5 + 0.1 * index, abs=1e-3)
        assert abs(level.settle_db) < 1e-3


def test_compression_points(result):
    _, p1db = expected_at(1.0)
    _, psat = expected_at(3.0)
    assert result.p1db_dbm == pytest.approx(dbm(p1db), abs=0.03)
    assert result.psat_dbm == pytest.approx(dbm(psat), abs=0.03)
    first = 1e-3 * 10 ** (SCHEDULE.start_dbm / 10)
    assert result.gain_ss_db == pytest.approx(dbm(output_power(first)) - SCHEDULE.start_dbm, abs=0.01)


def test_figures_at_saturation(result):
    available, psat = expected_at(3.0)
    position = (dbm(available) - SCHEDULE.start_dbm) / SCHEDULE.step_db
    assert result.sat_level == pytest.approx(position, abs=0.05)

    pdc_vdd = 3.3 * vdd_current(position)
    pdc_total = pdc_vdd + 1.8 * 8e-3
    pin = available * 8 * 50 * INPUT_OHM / (INPUT_OHM + 50) ** 2 / 2
    assert result.eff_sat_pct == pytest.approx(100 * psat / pdc_vdd, rel=0.006)
    assert result.pdc_sat_mw == pytest.approx(1e3 * pdc_total, rel=0.002)
    assert result.pae_sat_pct == pytest.approx(100 * (psat - pin) / pdc_total, rel=0.006)
    assert result.h2_rejection_db == pytest.approx(20 + position, abs=0.03)
    assert result.vd_peak_v == pytest.approx(3.3 + 0.5 + 0.1 * (SCHEDULE.levels - 1), abs=1e-3)
    last = SCHEDULE.available_dbm(SCHEDULE.levels - 1)
    assert result.past_sat_db == pytest.approx(last - dbm(available), abs=0.05)


def test_uneven_time_grid(result):
    uneven = analyse(SCHEDULE, synthetic(samples_per_cycle=48, jitter=0.4))
    for name in FIGURES:
        assert getattr(uneven, name) == pytest.approx(getattr(result, name), rel=2e-3, abs=2e-3)


def test_fourier_phasors():
    f0 = 1e6
    time = np.linspace(0, 12e-6, 12 * 40 + 1)
    values = 0.25 + 1.5 * np.cos(2 * math.pi * f0 * time - 0.4) + 0.1 * np.sin(4 * math.pi * f0 * time)
    mean, first, second = fourier(time, values, 1e-6, 11e-6, f0, (0, 1, 2))
    assert mean == pytest.approx(0.25, abs=1e-4)
    assert first == pytest.approx(1.5 * np.exp(-0.4j), abs=2e-3)
    assert second == pytest.approx(-0.1j, abs=2e-3)


# worst and first picks

def test_drain_peak_early_or_late():
    sweep = synthetic()
    inside = (sweep["time"] > SCHEDULE.level_start(2)) & (sweep["time"] < SCHEDULE.level_end(2))
    spike = np.nonzero(inside)[0][17]
    sweep["v(drain)"][spike] = 7.25
    assert analyse(SCHEDULE, sweep).vd_peak_v == pytest.approx(7.25)

    sweep = synthetic()
    last = sweep["time"] > SCHEDULE.level_start(SCHEDULE.levels - 1)
    sweep["v(drain)"][np.nonzero(last)[0][5]] = 6.5
    assert analyse(SCHEDULE, sweep).vd_peak_v == pytest.approx(6.5)


@pytest.mark.parametrize(
    "compression, target, position",
    [
        ([0, 0.5, 1.5, 0.8, 3.2], 1.0, 1.5),
        ([0, -0.5, -0.2, 0.5, 1.5, 2.0], 1.0, 3.5),
        ([0, 2.0, 0.5, 1.5], 1.0, 0.5),
        ([0, 0.2, 0.4, 0.6], 1.0, None),
    ],
)
def test_first_crossing(compression, target, position):
    found = crossing(np.array(compression), target)
    if position is None:
        assert found is None
    else:
        assert found == pytest.approx(position)


# failures

def test_swapped_supply_current():
    sweep = synthetic()
    sweep["i(vvdd)"] = -sweep["i(vvdd)"]
    with pytest.raises(PowerSweepError, match="supply current has the wrong sign"):
        analyse(SCHEDULE, sweep)


def test_swapped_driver_supply_current():
    sweep = synthetic()
    sweep["i(vvdd18)"] = -sweep["i(vvdd18)"]
    with pytest.raises(PowerSweepError, match="supply current has the wrong sign"):
        analyse(SCHEDULE, sweep)


def test_swapped_source_current():
    sweep = synthetic()
    sweep["i(vrf)"] = -sweep["i(vrf)"]
    with pytest.raises(PowerSweepError, match="i\\(vrf\\) has the wrong sign"):
        analyse(SCHEDULE, sweep)


def test_drive_above_available_power():
    sweep = synthetic()
    sweep["v(rfin)"] = 2 * sweep["v(rfin)"]
    with pytest.raises(PowerSweepError, match="more than the -20 dBm the source has available"):
        analyse(SCHEDULE, sweep)


def test_unsettled_level():
    sweep = synthetic()
    start = SCHEDULE.level_start(5)
    inside = (sweep["time"] >= start) & (sweep["time"] < SCHEDULE.level_end(5))
    drift = 1 - 0.2 * np.exp(-(sweep["time"][inside] - start) * SCHEDULE.f0 / 12)
    sweep["v(load)"][inside] *= drift
    with pytest.raises(PowerSweepError, match=r"level 5 \(-15 dBm\) has not settled"):
        analyse(SCHEDULE, sweep)


def test_no_saturation():
    with pytest.raises(PowerSweepError, match="never falls by 1 dB"):
        analyse(SCHEDULE, synthetic(limit=1.0))


def test_no_3db_compression():
    short = Schedule(**{**SCHEDULE.__dict__, "levels": 12})
    with pytest.raises(PowerSweepError, match="never falls by 3 dB"):
        analyse(short, synthetic(short))


def test_sweep_too_short():
    sweep = synthetic()
    keep = sweep["time"] < SCHEDULE.level_end(SCHEDULE.levels - 1) - 3 / SCHEDULE.f0
    with pytest.raises(PowerSweepError, match="before the last level ends"):
        analyse(SCHEDULE, {name: values[keep] for name, values in sweep.items()})


# schedule file

def write(path, text):
    path.write_text(text)
    return path


def test_schedule_good(tmp_path):
    assert read_schedule(write(tmp_path / "schedule.txt", SCHEDULE_TEXT)) == SCHEDULE


def test_schedule_missing(tmp_path):
    with pytest.raises(PowerSweepError, match="no such schedule file"):
        read_schedule(tmp_path / "absent.txt")


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("vdd18 1.8\n", "", "missing keys vdd18"),
        ("vdd18 1.8\n", "vdd18 1.8\nvdd33 3.3\n", "line 10: unknown key 'vdd33'"),
        ("levels 17\n", "levels 17\nlevels 18\n", "line 5: key 'levels' given twice"),
        ("step_db 1\n", "step_db 1dB\n", "line 3: not a number: '1dB'"),
        ("step_db 1\n", "step_db = 1\n", "line 3: expected 'key value'"),
        ("levels 17\n", "levels 17.5\n", "'levels' must be a whole number"),
        ("tau_cycles 16\n", "tau_cycles 32\n", "must hold two 10-cycle windows"),
        ("vdd 3.3\n", "vdd nan\n", "non-finite value 'nan'"),
    ],
)
def test_schedule_garbled(tmp_path, old, new, message):
    text = SCHEDULE_TEXT.replace(old, new)
    with pytest.raises(PowerSweepError, match=message):
        read_schedule(write(tmp_path / "schedule.txt", text))


# sweep file

def write_sweep(path, sweep):
    # the layout ngspice's wrdata gives without wr_singlescale
    header = "".join(f" {'time':<15} {name:<15}" for name in SWEEP_VECTORS[1:])
    columns = []
    for name in SWEEP_VECTORS[1:]:
        columns += [sweep["time"], sweep[name]]
    np.savetxt(path, np.column_stack(columns), fmt="%.8e", header=header, comments="")
    return path


@pytest.fixture(scope="module")
def sweep_files(tmp_path_factory):
    folder = tmp_path_factory.mktemp("powersweep")
    write(folder / "power_schedule.txt", SCHEDULE_TEXT)
    write_sweep(folder / "power_sweep.txt", synthetic())
    return folder


def test_files_match_arrays(sweep_files, result):
    from_files = analyse_files(sweep_files / "power_schedule.txt", sweep_files / "power_sweep.txt")
    for name in FIGURES:
        assert getattr(from_files, name) == pytest.approx(getattr(result, name), rel=1e-5)


def test_sweep_missing(tmp_path):
    with pytest.raises(PowerSweepError, match="no such wrdata file"):
        read_sweep(tmp_path / "absent.txt")


def test_sweep_missing_vector(sweep_files, tmp_path):
    text = (sweep_files / "power_sweep.txt").read_text().replace("i(vrf)", "i(vin)", 1)
    with pytest.raises(PowerSweepError, match=r"vector 'i\(vrf\)' not found"):
        read_sweep(write(tmp_path / "sweep.txt", text))


def test_sweep_garbled(sweep_files, tmp_path):
    lines = (sweep_files / "power_sweep.txt").read_text().splitlines()
    fields = lines[40].split()
    fields[3] = fields[3].replace("e", "x")
    lines[40] = " ".join(fields)
    with pytest.raises(PowerSweepError, match="line 41: not a number"):
        read_sweep(write(tmp_path / "sweep.txt", "\n".join(lines) + "\n"))


def test_sweep_time_columns_disagree(sweep_files, tmp_path):
    lines = (sweep_files / "power_sweep.txt").read_text().splitlines()
    fields = lines[9].split()
    fields[4] = "9.99999999e-01"
    lines[9] = " ".join(fields)
    with pytest.raises(PowerSweepError, match="the 'time' column 5 differs from column 1"):
        read_sweep(write(tmp_path / "sweep.txt", "\n".join(lines) + "\n"))


# command line

def test_command_line(sweep_files, tmp_path, capsys):
    png = tmp_path / "sweep.png"
    code = main([str(sweep_files / "power_schedule.txt"), str(sweep_files / "power_sweep.txt"),
                 "--png", str(png)])
    assert code == 0
    lines = capsys.readouterr().out.splitlines()
    figures = [line.split(" = ")[0] for line in lines if "=" in line]
    assert figures == FIGURES
    assert len(lines) > SCHEDULE.levels
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_report_lines(result):
    lines = report(result)
    assert [line for line in lines if "=" in line] == [
        f"{name} = {getattr(result, name):.6g}" for name in FIGURES
    ]


def test_command_line_failure(tmp_path, capsys):
    code = main([str(tmp_path / "absent.txt"), str(tmp_path / "absent.dat")])
    assert code == 1
    assert "no such schedule file" in capsys.readouterr().err


# ngspice sign conventions

CONVENTION = Schedule(
    f0=850e6, start_dbm=-10, step_db=1, levels=2, level_cycles=30, lead_cycles=10,
    tau_cycles=16, vdd=3.3, vdd18=1.8,
)


def test_ngspice_conventions(tmp_path):
    run_ngspice(CASES / "powersweep_convention.cir", tmp_path)
    sweep = read_sweep(tmp_path / "power_sweep.txt")
    level = measure_level(CONVENTION, sweep, 1)

    # 0.2 V open-circuit into a matched input is 0.1 mW available, all delivered
    assert level.pin_dbm == pytest.approx(-10, abs=0.02)
    assert level.pout_dbm == pytest.approx(dbm(0.4**2 / 100), abs=0.02)
    assert level.pdc_vdd_mw == pytest.approx(33, rel=1e-3)
    assert level.pdc_vdd18_mw == pytest.approx(18, rel=1e-3)
    assert level.vd_peak_v == pytest.approx(1.65 + 0.25, abs=0.01)


# figures at a given output power

def driver_mean(level):
    return 4e-3 + 0.1e-3 * level


def driver_fundamental(level):
    return 1e-3 * (1 + 0.5 * level)


def synthetic_driver(schedule=SCHEDULE, samples_per_cycle=32):
    f0 = schedule.f0
    count = int(round(schedule.level_end(schedule.levels - 1) * f0 * samples_per_cycle)) + 1
    time = np.arange(count) / (f0 * samples_per_cycle)
    level = np.clip(
        np.ceil((time * f0 - schedule.lead_cycles) / schedule.level_cycles) - 1, 0, schedule.levels - 1
    )
    omega = 2 * math.pi * f0 * time
    return {"time": time,
            "idrv": driver_mean(level) + driver_fundamental(level) * np.cos(omega - 0.7)}


def position_at_output(output_dbm):
    """Fractional level at which the soft limiter gives output_dbm."""
    pout = 1e-3 * 10 ** (output_dbm / 10)
    available = pout / (GAIN * (1 - pout / P_LIMIT))
    return (dbm(available) - SCHEDULE.start_dbm) / SCHEDULE.step_db


@pytest.mark.parametrize("output_dbm", [0.0, 10.0])
def test_output_point_known_answer(result, output_dbm):
    position = position_at_output(output_dbm)
    point = at_output(SCHEDULE, result, synthetic_driver(), output_dbm)
    # Pout is interpolated in dBm between whole levels, so the crossing moves a little.
    assert point.pdc_mw == pytest.approx(1e3 * (3.3 * vdd_current(position) + 1.8 * 8e-3), rel=2e-3)
    assert point.driver_ma == pytest.approx(1e3 * driver_mean(position), rel=2e-3)
    assert point.driver_share_pct == pytest.approx(
        100 * driver_fundamental(position) / driver_mean(position), rel=3e-3)


def test_output_point_default_is_zero_dbm(result):
    point = at_output(SCHEDULE, result, synthetic_driver())
    assert point.output_dbm == 0.0
    assert point.driver_ma == pytest.approx(1e3 * driver_mean(position_at_output(0.0)), rel=2e-3)


def test_output_point_report(result):
    lines = report_output(at_output(SCHEDULE, result, synthetic_driver()))
    names = [line.split(" = ")[0] for line in lines if " = " in line]
    assert names == ["pdc_0dbm_mw", "drv_0dbm_ma", "drv_share_0dbm_pct"]


def test_output_never_reached(result):
    with pytest.raises(PowerSweepError, match="never reaches 20 dBm"):
        at_output(SCHEDULE, result, synthetic_driver(), 20.0)


def test_output_above_target_at_the_first_level(result):
    with pytest.raises(PowerSweepError, match="already .* at the first level"):
        at_output(SCHEDULE, result, synthetic_driver(), -10.0)


@pytest.mark.parametrize("scale", [0.0, -1.0])
def test_driver_off_or_reversed(result, scale):
    driver = synthetic_driver()
    driver["idrv"] = scale * driver["idrv"]
    with pytest.raises(PowerSweepError, match="driver's mean current"):
        at_output(SCHEDULE, result, driver)


def test_driver_file(tmp_path, result):
    driver = synthetic_driver()
    path = tmp_path / "power_driver.txt"
    np.savetxt(path, np.column_stack([driver["time"], driver["idrv"]]), fmt="%.10e",
               header=" time            idrv", comments="")
    point = at_output(SCHEDULE, result, read_driver(path))
    assert point.driver_ma == pytest.approx(1e3 * driver_mean(position_at_output(0.0)), rel=2e-3)


def test_driver_file_missing(tmp_path):
    with pytest.raises(PowerSweepError, match="no such wrdata file"):
        read_driver(tmp_path / "absent.txt")


def test_driver_file_garbled(tmp_path):
    path = write(tmp_path / "power_driver.txt", " time idrv\n0 1e-3\n1e-9 x2\n")
    with pytest.raises(PowerSweepError, match="not a number"):
        read_driver(path)


# coarse steps ahead of the fine ones

COARSE = Schedule(**{**SCHEDULE.__dict__, "start_dbm": -28, "levels": 19, "coarse_levels": 2,
                     "coarse_step_db": 4})


def test_coarse_levels_known_answer():
    assert [COARSE.available_dbm(level) for level in range(5)] == [-28, -24, -20, -19, -18]
    assert COARSE.available_dbm(18) == -4


def test_coarse_sweep_gives_the_same_figures(result):
    coarse = analyse(COARSE, synthetic(COARSE))
    assert coarse.levels[2].available_dbm == result.levels[0].available_dbm
    # Level 0 sits 8 dB lower, where the limiter is less compressed.
    first = 1e-3 * 10 ** (COARSE.start_dbm / 10)
    assert coarse.gain_ss_db == pytest.approx(dbm(output_power(first)) - COARSE.start_dbm, abs=0.01)
    assert coarse.p1db_dbm == pytest.approx(dbm(expected_at(1.0, COARSE.start_dbm)[1]), abs=0.03)
    assert coarse.psat_dbm == pytest.approx(dbm(expected_at(3.0, COARSE.start_dbm)[1]), abs=0.03)


def test_compression_inside_the_coarse_steps():
    # 9 dB of coarse steps from -20 dBm puts the 1 dB point among them
    early = Schedule(**{**SCHEDULE.__dict__, "coarse_levels": 3, "coarse_step_db": 3})
    with pytest.raises(PowerSweepError, match="among the first 3 coarse levels"):
        analyse(early, synthetic(early))


def test_schedule_with_coarse_keys(tmp_path):
    text = SCHEDULE_TEXT.replace("start_dbm -20\n", "start_dbm -28\n").replace(
        "levels 17\n", "levels 19\ncoarse_levels 2\ncoarse_step_db 4\n")
    assert read_schedule(write(tmp_path / "schedule.txt", text)) == COARSE


@pytest.mark.parametrize("keys, message", [
    ("coarse_levels 17\ncoarse_step_db 4\n", "must lie from 0 to levels - 1"),
    ("coarse_levels -1\ncoarse_step_db 4\n", "must lie from 0 to levels - 1"),
    ("coarse_levels 2\ncoarse_step_db 0\n", "coarse_step_db must be positive"),
    ("coarse_levels 1.5\ncoarse_step_db 4\n", "'coarse_levels' must be a whole number"),
])
def test_schedule_with_bad_coarse_keys(tmp_path, keys, message):
    text = SCHEDULE_TEXT + keys
    with pytest.raises(PowerSweepError, match=message):
        read_schedule(write(tmp_path / "schedule.txt", text))


# plots

def test_settings_plot_is_written(tmp_path, result):
    from jiatrimpa.powersweep import plot_settings

    low = analyse(SCHEDULE, synthetic(limit=P_LIMIT / 4))
    png = tmp_path / "settings.png"
    plot_settings({"high": result, "low": low}, png)
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_settings_plot_needs_the_low_run(sweep_files, tmp_path):
    with pytest.raises(SystemExit):
        main([str(sweep_files / "power_schedule.txt"), str(sweep_files / "power_sweep.txt"),
              "--settings-png", str(tmp_path / "settings.png")])
