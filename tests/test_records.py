import json

import numpy as np
import pytest

from jiatrimpa import records
from jiatrimpa.records import RecordError


def run(phase_at_sat):
    levels = np.arange(-30.0, 0.0, 1.0)
    lost = np.clip(levels + 12.0, 0, None) * 0.5
    phases = -120.0 + phase_at_sat * np.clip(levels + 12.0, 0, None) / 6.0
    drive = [{"available_dbm": level, "pout_dbm": level + 20 - loss, "gain_db": 20 - loss,
              "phase_deg": phase} for level, loss, phase in zip(levels, lost, phases)]
    figures = {"model_p1db_dbm": 8.0, "p1db_dbm": 7.5, "p1db_err_db": 0.5, "model_psat_dbm": 11.0,
               "model_eff_sat_pct": 40.0, "model_gain_db": 20.0, "model_noise_dbm_hz": -146.0}
    return {"figures": figures, "drive": drive, "check": [], "search_iq_a": [], "code": 16}


def test_am_pm_is_read_at_three_db_of_compression(tmp_path):
    # 3 dB is lost 6 dB past -12 dBm, where the phase has moved by phase_at_sat
    out = tmp_path / "records.md"
    transfer = {27.0: 0.2e-3 * (24 + np.arange(32))}
    records.write_records({"tt": run(+4.0), "ff_cold": run(-7.0)}, transfer, out)
    text = out.read_text()
    assert "| tt | +4.0 |" in text
    assert "| ff_cold | -7.0 |" in text
    assert "| 27 | 4.800 | 8.000 | 11.000 | 200.0 |" in text


def test_missing_model_record_raises(tmp_path):
    with pytest.raises(RecordError, match="no model record"):
        records.read_runs(tmp_path, ["tt"])


def test_record_without_its_drive_sweep_raises(tmp_path):
    folder = tmp_path / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    record = run(1.0)
    del record["drive"]
    (folder / "model.json").write_text(json.dumps(record))
    with pytest.raises(RecordError, match="no 'drive'"):
        records.read_runs(tmp_path, ["tt"])
