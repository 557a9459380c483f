import shutil
from pathlib import Path

import pytest

from jiatrimpa import crossings
from jiatrimpa.crossings import CrossingsError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
LIMITS = ROOT / "signoff" / "jiatrimpa.limits.toml"

CONFIG = """
[[corner]]
name = "sf_typ"
process = "sf"
vdd = 3.3
temp = 27
params = {vdd18 = 1.8}
"""


def runs_with(tmp_path, table):
    folder = tmp_path / "runs" / "sf_typ" / "spec"
    folder.mkdir(parents=True)
    shutil.copy(CASES / table, folder / "table.md")
    config = tmp_path / "crossings.toml"
    config.write_text(CONFIG)
    return config, tmp_path / "runs"


def test_rows_keep_their_status_under_their_names(tmp_path):
    config, runs = runs_with(tmp_path, "crossings_table.md")
    notes = tmp_path / "notes.txt"
    notes.write_text("sf_typ stability mu falls under 1 at 3 GHz\n")
    text = crossings.report(config, LIMITS, runs, notes)
    assert "| gain | at least 15 | 22.153 | dB |" in text
    assert "| stability | at least 1 | 0.982 |" in text
    assert "missed on the schematic" in text
    assert "stability: mu falls under 1 at 3 GHz" in text
    assert "sf, 3.3 V and 1.8 V, 27 C" in text


def test_missing_run_fails(tmp_path):
    config, runs = runs_with(tmp_path, "crossings_table.md")
    shutil.rmtree(runs / "sf_typ")
    with pytest.raises(CrossingsError, match="did not run"):
        crossings.report(config, LIMITS, runs)


def test_garbled_table_fails(tmp_path):
    config, runs = runs_with(tmp_path, "crossings_garbled.md")
    with pytest.raises(CrossingsError, match="cells"):
        crossings.report(config, LIMITS, runs)


def test_note_for_an_unknown_crossing_fails(tmp_path):
    config, runs = runs_with(tmp_path, "crossings_table.md")
    notes = tmp_path / "notes.txt"
    notes.write_text("unknown_typ gain text\n")
    with pytest.raises(CrossingsError, match="unknown crossing"):
        crossings.report(config, LIMITS, runs, notes)


def test_rows_of_the_project_join_the_locked_ones(tmp_path):
    own = tmp_path / "own.toml"
    own.write_text('[[spec]]\nname = "low_gain"\nfigure = "sparam.gain_db"\nmin = 10\n'
                   'about = "small-signal gain in the low setting"\n')
    names = crossings.read_rows(LIMITS, own)
    assert names["small-signal gain in the low setting"] == "low_gain"
    assert "p1db" in names.values()


def test_two_rows_with_one_text_raise(tmp_path):
    own = tmp_path / "own.toml"
    about = crossings.read_rows(LIMITS)
    text, name = next(iter(about.items()))
    own.write_text(f'[[spec]]\nname = "other_{name}"\nfigure = "power.p1db_dbm"\nmin = 0\n'
                   f'about = "{text}"\n')
    with pytest.raises(CrossingsError, match="share their text"):
        crossings.read_rows(LIMITS, own)
