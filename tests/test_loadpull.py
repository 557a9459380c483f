import json
import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from jiatrimpa import loadpull, mismatch
from jiatrimpa.loadpull import LevelResult, LoadPullError, ModelMissing, PointRun, Schedule

CASES = Path(__file__).parent / "cases"
F0 = 850e6

SCHEDULE = Schedule(f0=F0, drives_dbm=(-6.0, -3.0), vdd=3.3, vdd18=1.8, lead_cycles=5,
                    level_cycles=40, tau_cycles=16)

# load at f0 and 2 f0, and the amplifier's input
LOAD = 150 * np.exp(0.7j)
INPUT_OHM = 80.0
VDD_A = 12e-3
VDD18_A = 9e-3


def dbm(watts):
    return 10 * math.log10(watts / 1e-3)


def synthetic(schedule=SCHEDULE, amplitudes=(2.0, 2.5), harmonic=0.02, samples_per_cycle=64,
              drift=0.0):
    """Load voltage of known amplitude into LOAD, with the deck's vector names and signs.

    drift grows the first level's amplitude by that fraction a cycle.
    """
    f0 = schedule.f0
    count = int(round(schedule.stop() * f0 * samples_per_cycle)) + 1
    time = np.arange(count) / (f0 * samples_per_cycle)
    second = time >= schedule.level_start(1)
    amplitude = np.where(second, amplitudes[1], amplitudes[0] * (1 + drift * time * f0))
    omega = 2 * math.pi * f0 * time
    phase = np.angle(LOAD)
    open_circuit = [loadpull.open_circuit_amplitude(value) for value in schedule.drives_dbm]
    source = np.where(second, open_circuit[1], open_circuit[0]) * INPUT_OHM / (INPUT_OHM + 50)
    return {
        "time": time,
        "v(load)": amplitude * np.sin(omega) + harmonic * amplitude * np.sin(2 * omega),
        "i(vprobe)": amplitude / abs(LOAD) * np.sin(omega - phase)
        + harmonic * amplitude / abs(LOAD) * np.sin(2 * omega - phase),
        "v(drain)": 3.3 + 1.5 * amplitude * np.sin(omega),
        "i(vvdd)": -VDD_A * np.ones(count) - 4e-3 * np.sin(2 * omega),
        "i(vvdd18)": -VDD18_A * np.ones(count) + 1e-3 * np.sin(omega),
        "v(rfin)": source * np.sin(omega),
        "i(vrf)": -source / INPUT_OHM * np.sin(omega),
    }


# measurement

def test_load_power_known_answer():
    wave = synthetic()
    end = SCHEDULE.level_end(0)
    power = loadpull.load_power(wave["time"], wave["v(load)"], wave["i(vprobe)"], end - 10 / F0, end, F0)
    assert power == pytest.approx(2.0 ** 2 * math.cos(0.7) / (2 * 150), rel=1e-3)

    # a swapped current gives the negative, and |V|^2 / 2|Z| would miss cos(0.7)
    swapped = loadpull.load_power(wave["time"], wave["v(load)"], -wave["i(vprobe)"], end - 10 / F0, end, F0)
    assert swapped == pytest.approx(-power, rel=1e-6)


def test_levels_known_answer():
    levels = loadpull.analyse(SCHEDULE, synthetic())
    for level, amplitude, available in zip(levels, (2.0, 2.5), SCHEDULE.drives_dbm):
        pout = amplitude ** 2 * math.cos(0.7) / (2 * 150)
        source = loadpull.open_circuit_amplitude(available) * INPUT_OHM / (INPUT_OHM + 50)
        pin = source ** 2 / (2 * INPUT_OHM)
        assert level.pout_dbm == pytest.approx(dbm(pout), abs=0.005)
        assert level.pin_dbm == pytest.approx(dbm(pin), abs=0.005)
        assert level.pdc_vdd_mw == pytest.approx(3.3 * VDD_A * 1e3, rel=1e-3)
        assert level.pdc_vdd18_mw == pytest.approx(1.8 * VDD18_A * 1e3, rel=1e-3)
        assert level.drain_efficiency_pct == pytest.approx(100 * pout / (3.3 * VDD_A), rel=2e-3)
        assert level.pae_pct == pytest.approx(100 * (pout - pin) / (3.3 * VDD_A + 1.8 * VDD18_A), rel=2e-3)
        assert level.h2_dbc == pytest.approx(20 * math.log10(0.02), abs=0.01)
        assert level.vd_peak_v == pytest.approx(3.3 + 1.5 * amplitude, abs=2e-3)
        assert abs(level.settle_db) < 1e-3


def test_wrong_probe_sign_fails():
    wave = synthetic()
    wave["i(vprobe)"] = -wave["i(vprobe)"]
    with pytest.raises(LoadPullError, match="wrong sign"):
        loadpull.analyse(SCHEDULE, wave)


def test_unsettled_level_fails():
    with pytest.raises(LoadPullError, match="level 0 .* has not settled"):
        loadpull.analyse(SCHEDULE, synthetic(drift=1e-3), "load 0.500@90")


def test_short_run_fails():
    wave = synthetic()
    keep = wave["time"] < SCHEDULE.stop() - 5 / F0
    with pytest.raises(LoadPullError, match="before the last level ends"):
        loadpull.analyse(SCHEDULE, {name: values[keep] for name, values in wave.items()})


def test_schedule_needs_room_for_both_windows():
    with pytest.raises(LoadPullError, match="two 10-cycle windows"):
        Schedule(F0, (-6.0, -3.0), 3.3, 1.8, lead_cycles=5, level_cycles=25, tau_cycles=16)


def test_drive_steps_on_a_whole_cycle():
    text = SCHEDULE.amplitude_expression()
    first, rest = text.split(" ", 1)
    assert float(first) == pytest.approx(math.sqrt(8 * 50 * 1e-3 * 10 ** -0.6), rel=1e-5)
    assert f"{SCHEDULE.level_start(1):.9g}" in rest
    assert SCHEDULE.level_start(1) * F0 == pytest.approx(45)
    assert SCHEDULE.stop() * F0 == pytest.approx(85)


def test_deck_renders(tmp_path):
    text = loadpull.point_deck(tmp_path / "header.spice", tmp_path / "cells.spice", 16, 1,
                               mismatch.Mismatch(0.5, 90), SCHEDULE)
    assert "rmismatch mismatch mismatch_mid 30" in text
    assert "lmismatch mismatch_mid 0 7.48964438e-09" in text
    assert "v(vdd18) * 1" in text
    assert "{{" not in text


# worst of a set

@pytest.mark.parametrize("values", [(3.0, 7.0, 5.0), (7.0, 3.0, 5.0), (5.0, 3.0, 7.0)])
def test_worst_picks_both_ways(values):
    items = [SimpleNamespace(value=value, name=index) for index, value in enumerate(values)]
    assert loadpull.worst(items, lambda item: item.value, highest=True).value == 7.0
    assert loadpull.worst(items, lambda item: item.value, highest=False).value == 3.0


def test_worst_refuses_nan():
    with pytest.raises(LoadPullError, match="not finite"):
        loadpull.worst([1.0, math.nan], lambda item: item, highest=True)


# drive file

def test_drive_file():
    drives = loadpull.read_drives(CASES / "loadpull_drives.txt")
    assert drives[("ff_cold", 1)] == pytest.approx(-2.05)
    assert loadpull.drive_levels(drives, "tt", 0) == pytest.approx((-6.812, -3.812))


@pytest.mark.parametrize("name, message", [
    ("loadpull_drives_garbled.txt", "expected 'corner setting dBm'"),
    ("loadpull_drives_twice.txt", "given twice"),
    ("loadpull_drives_setting.txt", "unknown setting"),
    ("loadpull_no_such_file.txt", "no such drive file"),
])
def test_drive_file_bad(name, message):
    with pytest.raises(LoadPullError, match=message):
        loadpull.read_drives(CASES / name)


def test_drive_file_lacks_corner():
    drives = loadpull.read_drives(CASES / "loadpull_drives.txt")
    with pytest.raises(LoadPullError, match="no line for ss_hot"):
        loadpull.drive_levels(drives, "ss_hot", 0)


def test_power_run_missing(tmp_path):
    with pytest.raises(LoadPullError, match="expected one power run at tt with low=1"):
        loadpull.power_run(tmp_path, "tt", 1)


@pytest.mark.parametrize("text, count", [("", 2), ("3", 3), (" 1 ", 1)])
def test_workers(text, count):
    assert loadpull.workers({loadpull.WORKERS_VARIABLE: text}) == count


@pytest.mark.parametrize("text", ["two", "0", "1.5"])
def test_workers_bad(text):
    with pytest.raises(LoadPullError):
        loadpull.workers({loadpull.WORKERS_VARIABLE: text})


# ngspice's CPU time and the loads of a working run

def test_analysis_seconds():
    log = (CASES / "loadpull_ngspice.log").read_text()
    assert loadpull.analysis_seconds(log) == pytest.approx(41.8734)


@pytest.mark.parametrize("log", ["No. of Data Rows : 10008\n",
                                 "Total analysis time (seconds) = 1.5\nTotal analysis time (seconds) = 2\n"])
def test_analysis_seconds_missing_or_twice(log):
    with pytest.raises(LoadPullError, match="analysis time"):
        loadpull.analysis_seconds(log)


def test_selected_loads():
    assert len(loadpull.selected_loads({})) == 25
    loads = loadpull.selected_loads({loadpull.LOADS_VARIABLE: "0, 24,9"})
    assert loads == [mismatch.Mismatch(0, 0), mismatch.Mismatch(0.5, 315), mismatch.Mismatch(1 / 3, 0)]


@pytest.mark.parametrize("text", ["1,x", "0,0", "25", "-1"])
def test_selected_loads_bad(text):
    with pytest.raises(LoadPullError, match=loadpull.LOADS_VARIABLE):
        loadpull.selected_loads({loadpull.LOADS_VARIABLE: text})


def test_more_out_than_in_fails():
    wave = synthetic()
    wave["i(vvdd)"] = wave["i(vvdd)"] / 20
    wave["i(vvdd18)"] = wave["i(vvdd18)"] / 20
    with pytest.raises(LoadPullError, match="more than the .* mW that the rails and the input give"):
        loadpull.analyse(SCHEDULE, wave)


# model beside the transistors

class StandIn:
    """Model stand-in: Pout falls by 0.5 dB for every 0.1 of |Gamma|."""

    class ModelError(Exception):
        pass

    def __init__(self, offset=0.0, fail=False, unsolved=()):
        self.offset = offset
        self.fail = fail
        self.unsolved = set(unsolved)
        self.folders = []

    def read_folder(self, folder):
        self.folders.append(Path(folder))
        if self.fail:
            raise self.ModelError("no model_driver.txt")
        return "blocks"

    def load_point(self, blocks, load, available_dbm):
        assert blocks == "blocks"
        if (load.label, available_dbm) in self.unsolved:
            raise self.ModelError("the harmonic solution did not settle")
        return SimpleNamespace(pout_dbm=available_dbm + 17 - 5 * load.magnitude + self.offset,
                               drain_efficiency_pct=40.0, pae_pct=30.0, vd_peak_v=6.0, h2_dbc=-40.0)


def test_model_table_stand_in():
    table = loadpull.model_table(StandIn(), "blocks", mismatch.grid(), (-6.0, -3.0))
    assert len(table) == 25 and len(table[0]) == 2
    assert table[-1][1]["pout_dbm"] == pytest.approx(-3 + 17 - 2.5)
    assert table[0][0]["pout_dbm"] == pytest.approx(-6 + 17)


def test_model_table_refuses_nan():
    model = StandIn(offset=math.nan)
    with pytest.raises(LoadPullError, match="non-finite"):
        loadpull.model_table(model, "blocks", mismatch.grid(), (-6.0, -3.0))


def test_model_missing():
    with pytest.raises(ModelMissing, match="load_point"):
        loadpull.model_table(SimpleNamespace(), "blocks", mismatch.grid(), (-6.0, -3.0))


# records and report

def fake_levels(load, drives):
    """Pout falls with |Gamma| and is lowest at 90 degrees; the drain peaks at 270 degrees."""
    levels = []
    for drive in drives:
        dip = load.magnitude * (1 + math.sin(math.radians(load.phase_deg)))
        peak = 6 + load.magnitude * (1 - math.sin(math.radians(load.phase_deg)))
        levels.append(LevelResult(drive, drive + 17 - dip, drive - 0.2, 40.0, 20.0, 30.0, 25.0,
                                  peak, -42.0, 0.001))
    return PointRun(levels, 30.0 + 10 * load.magnitude)


def write_run(folder, corner, low):
    loads = mismatch.grid()
    drives = (-6.0 + low, -3.0 + low)
    schedule = Schedule(F0, drives, 3.3, 1.8, 20, 60, 30)
    points = [fake_levels(load, drives) for load in loads]
    run = loadpull.record(corner, low, 16, schedule, loads, points, 1000.0)
    path = folder / "spec" / "loadpull" / f"{corner}_low_{low}.0" / loadpull.RECORD_NAME
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(run))
    return path


@pytest.fixture
def runs(tmp_path):
    for corner in loadpull.CORNERS:
        for low in (0, 1):
            write_run(tmp_path, corner, low)
    return tmp_path


def models_for(found, offsets):
    return {key: loadpull.model_from_folder(StandIn(offsets[key[0]]), run) for key, run in found.items()}


def test_record_round_trip(runs):
    found = loadpull.find_records(runs)
    run = found[("tt", 1)]
    assert run.drives == [-5.0, -2.0]
    assert run.points[0].load == mismatch.Mismatch(0.0, 0.0)
    assert run.points[5].transistors[1].vd_peak_v == pytest.approx(
        fake_levels(run.points[5].load, (-5, -2)).levels[1].vd_peak_v)
    assert run.points[24].cpu_s == pytest.approx(35.0)
    assert run.cpu_s == pytest.approx(1000.0)
    assert run.folder == runs / "spec" / "loadpull" / "tt_low_1.0"


def test_model_from_folder(runs):
    found = loadpull.find_records(runs)
    model = StandIn()
    result = loadpull.model_from_folder(model, found[("ff_cold", 0)])
    assert model.folders == [runs / "spec" / "loadpull" / "ff_cold_low_0.0" / "model"]
    assert len(result.table) == 25 and result.note == ""

    failed = loadpull.model_from_folder(StandIn(fail=True), found[("ff_cold", 0)])
    assert failed.table is None and "no model_driver.txt" in failed.note
    missing = loadpull.model_from_folder(SimpleNamespace(load_point=None), found[("ff_cold", 0)])
    assert missing.table is None and "no read_folder" in missing.note


def test_model_misses_and_worst(runs):
    found = loadpull.find_records(runs)
    run = found[("tt", 0)]
    # the stand-in falls 5 dB per unit of |Gamma|, the fake levels by |Gamma| (1 + sin phase),
    # so it is 1 dB off where sin phase < 1 at 1/3
    table = loadpull.model_from_folder(StandIn(), run).table
    misses = loadpull.model_misses(run, table, 0)
    assert [point.load.label for point, _ in misses] == [
        f"0.333@{phase:g}" for phase in (0, 45, 135, 180, 225, 270, 315)]
    point, difference = loadpull.worst_model_difference(run, table, 0)
    assert point.load.label == "0.333@270"
    assert difference == pytest.approx(-5 / 3)

    # unequal values in the other order: the model now errs most upwards
    shifted = [[{**entry, "pout_dbm": -entry["pout_dbm"] + 2 * level.pout_dbm}
                for entry, level in zip(row, point.transistors)] for row, point in zip(table, run.points)]
    point, difference = loadpull.worst_model_difference(run, shifted, 0)
    assert point.load.label == "0.333@270"
    assert difference == pytest.approx(5 / 3)


def test_mismatch_table_worst_phases(runs):
    table = loadpull.mismatch_table(loadpull.find_records(runs))
    row = table[2].split("|")
    assert float(row[4]) == pytest.approx(7.0)
    assert float(row[5]) == 270
    assert float(row[6]) == pytest.approx(-6 + 17 - 1.0)
    assert float(row[7]) == 90


def sweep(start, pout, pdc):
    """Power sweep levels 1 dB apart."""
    return [SimpleNamespace(available_dbm=start + index, pout_dbm=value, pdc_vdd_mw=power)
            for index, (value, power) in enumerate(zip(pout, pdc))]


def test_sweep_at_known_answer():
    levels = sweep(-8.0, (9.0, 9.6, 10.0), (40.0, 44.0, 46.0))
    pout, efficiency = loadpull.sweep_at(levels, -6.75)
    assert pout == pytest.approx(9.7)
    assert efficiency == pytest.approx(100 * 10 ** 0.97 / 44.5)
    assert loadpull.sweep_at(levels, -5.9) is None
    assert loadpull.sweep_at(levels, -8.1) is None


def test_centre_rows(runs):
    found = loadpull.find_records(runs)
    sweeps = {}
    for (corner, low), run in found.items():
        centre = [level.pout_dbm for level in run.points[0].transistors]
        # the first drive's Pout 0.05 dB below the centre's, and 0.15 dB above at ff_cold, high setting
        shift = 0.15 if (corner, low) == ("ff_cold", 0) else -0.05
        sweeps[(corner, low)] = sweep(run.drives[0] - 1, (centre[0] - 1, centre[0] + shift, centre[0] + 0.5),
                                      (40.0, 40.0, 40.0))
    rows = loadpull.centre_rows(found, sweeps)
    assert len(rows) == 8
    first = rows[0]
    assert first.power_dbm == pytest.approx(first.loadpull_dbm - 0.05)
    assert rows[1].power_dbm is None
    misses = loadpull.centre_misses(rows)
    assert [(row.run.corner, row.run.low, row.drive) for row in misses] == [("ff_cold", 0, 0)]
    text = "\n".join(loadpull.centre_table(rows))
    assert "| tt | high | -6.00 | 11.00 | 10.95 | +0.050 |" in text
    assert "past the sweep" in text


def markdown(found, models, out):
    loadpull.write_markdown(found, models, [], out, "Made by `make loadpull`.")
    return out.read_text()


def test_report(runs, tmp_path):
    found = loadpull.find_records(runs)
    models = models_for(found, {"tt": 0.0, "ff_cold": 3.0})
    text = markdown(found, models, tmp_path / "loadpull.md")
    assert "the model misses 1 dB of the transistors' Pout or finds no solution at 7 of the 17 loads" in text
    assert "the model misses 1 dB of the transistors' Pout or finds no solution at 17 of the 17 loads" in text
    assert text.count("| 0.500 | 315 |") == 8
    assert "| 0.000 | - | 50.0 + j0.0 | 11.00 |" in text


@pytest.mark.parametrize("name, message", [
    ("loadpull_run.txt", None),
    ("loadpull_run_garbled.txt", "unexpected line"),
    ("loadpull_run_no_date.txt", "needs one 'commit' and one 'date' line"),
    ("loadpull_no_such_run.txt", "no such run file"),
])
def test_run_file(name, message):
    if message is None:
        assert loadpull.read_run_file(CASES / name) == ("1a2b3c4", "2026-12-24")
    else:
        with pytest.raises(LoadPullError, match=message):
            loadpull.read_run_file(CASES / name)


def test_record_missing(tmp_path):
    with pytest.raises(LoadPullError, match="expected one load-pull run at tt with low=0"):
        loadpull.find_records(tmp_path)
    with pytest.raises(LoadPullError, match="no such load-pull record"):
        loadpull.read_record(tmp_path / "loadpull.json")


def test_record_garbled(tmp_path):
    with pytest.raises(LoadPullError, match="not a load-pull record"):
        loadpull.read_record(CASES / "loadpull_record_garbled.json")

    path = write_run(tmp_path, "tt", 0)
    data = json.loads(path.read_text())
    del data["points"][3]["transistors"][1]["h2_dbc"]
    path.write_text(json.dumps(data))
    with pytest.raises(LoadPullError, match="not a load-pull record"):
        loadpull.read_record(path)

    data = json.loads(write_run(tmp_path, "tt", 0).read_text())
    data["points"].pop()
    path.write_text(json.dumps(data))
    with pytest.raises(LoadPullError, match="not the 25 loads"):
        loadpull.read_record(path)


def test_report_fails_without_model(runs, tmp_path, monkeypatch):
    def flat_sweep(folder, corner, low):
        return sweep(-10.0, (10.0,) * 12, (40.0,) * 12)

    monkeypatch.setattr(loadpull, "power_sweep", flat_sweep)
    out = tmp_path / "doc.md"
    code = loadpull.main(["report", str(runs), "--power", str(tmp_path), "--run-file",
                          str(CASES / "loadpull_run.txt"), "--commit", "1a2b3c4",
                          "--out", str(out), "--png", str(tmp_path / "c.png")])
    assert code == 1
    text = out.read_text()
    assert "The model was not run at tt, high setting (the model failed:" in text
    assert "on commit 1a2b3c4, 2026-12-24" in text
    assert "computed again" not in text
    assert (tmp_path / "c.png").stat().st_size < 150_000


def test_made_by_names_both_commits():
    same = loadpull.made_by_text(CASES / "loadpull_run.txt", "build/loadpull/runs", "1a2b3c4")
    assert "on commit 1a2b3c4, 2026-12-24 (transistor runs in build/loadpull/runs)" in same
    assert "generated on commit" not in same
    later = loadpull.made_by_text(CASES / "loadpull_run.txt", "build/loadpull/runs", "9f8e7d6")
    assert later.endswith("was generated on commit 9f8e7d6.")


def test_made_by_names_block_runs_made_again(tmp_path):
    blocks = tmp_path / "blocks.txt"
    blocks.write_text("commit 5d6e7f8\ndate 2026-12-25\n")
    text = loadpull.made_by_text(CASES / "loadpull_run.txt", "build/loadpull/runs", "9f8e7d6", blocks)
    assert "made again on commit 5d6e7f8, 2026-12-25" in text
    assert text.endswith("generated on commit 9f8e7d6.")
    # no file: the run's own block runs
    assert "made again" not in loadpull.made_by_text(
        CASES / "loadpull_run.txt", "build/loadpull/runs", "9f8e7d6", tmp_path / "absent.txt")
    blocks.write_text("commit 5d6e7f8\n")
    with pytest.raises(loadpull.LoadPullError):
        loadpull.made_by_text(CASES / "loadpull_run.txt", "build/loadpull/runs", "9f8e7d6", blocks)


def test_blocks_again_need_the_run_netlists(runs):
    from jiatrimpa import model
    with pytest.raises(loadpull.LoadPullError, match="missing"):
        loadpull.remeasure_blocks(loadpull.find_records(runs), model)


def test_unsolved_points(runs, tmp_path):
    found = loadpull.find_records(runs)
    run = found[("tt", 1)]
    model = StandIn(unsolved={("0.333@90", -2.0), ("0.500@0", -5.0)})
    result = loadpull.model_from_folder(model, run)
    assert result.table[11][1] is None and result.table[11][0] is not None
    assert [(point.load.label, drive) for point, drive in loadpull.unsolved_points(run, result.table)] == [
        ("0.333@90", 1), ("0.500@0", 0)]

    # 0.333@90 is the one load at 1/3 that the stand-in meets, so it is a miss only unsolved
    assert ("0.333@90", None) not in [(point.load.label, value) for point, value in
                                      loadpull.model_misses(run, result.table, 0)]
    assert ("0.333@90", None) in [(point.load.label, value) for point, value in
                                  loadpull.model_misses(run, result.table, 1)]

    models = {key: loadpull.model_from_folder(StandIn(), other) for key, other in found.items()}
    models[("tt", 1)] = result
    text = markdown(found, models, tmp_path / "unsolved.md")
    assert "0.333@90 (no solution)" in text
    assert "At tt, low setting the model also finds no solution at abs(Gamma) = 1/2 at 0.500@0 (-5.00 dBm)." in text
    assert text.count("| no solution | - |") == 2
