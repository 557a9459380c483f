"""Model bench: block runs at the corner, the model's compression, and a transistor check."""

import json
import math
import os
import sys
from dataclasses import asdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from jiatrimpa import model, trim  # noqa: E402


def main():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        print(f"model bench: {', '.join(missing)} not set, so this must run under signoff",
              file=sys.stderr)
        return 1
    header, netlist, workdir = (Path(os.environ[name]) for name in names)
    # signoff passes the setting as a number, such as 1.0
    setting = os.environ.get("SIGNOFF_LOW", "0")
    try:
        low = float(setting)
    except ValueError:
        low = math.nan
    if low not in (0.0, 1.0):
        print(f"model bench: SIGNOFF_LOW = '{setting}', expected 0 or 1", file=sys.stderr)
        return 1
    low = int(low)

    # The low setting runs at the code of the high setting's trim, as the part does.
    trimmed = None
    try:
        code, search = trim.search_code(header, netlist, workdir)
        if not low:
            grid = trim.grid_iq(header, netlist, code, workdir)
            vdd18_share, vdd_share = trim.rail_shares(grid)
            trimmed = model.trim_model(search, trim.TARGET, vdd18_share, vdd_share)
        blocks = model.measure_blocks(header, netlist, code, workdir, low)
        result = model.compression(blocks)
        p1db_transistors, levels = model.check_on_transistors(
            header, netlist, code, blocks, result.p1db_input_dbm, workdir, low)
    except (trim.TrimError, model.ModelError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    print(f"{'low' if low else 'high'} setting, trim code {code}")
    if trimmed:
        print(f"I_u {trimmed.unit_a * 1e6:.3f} uA, offset {trimmed.offset_a * 1e6:+.2f} uA")
    for device in blocks.embedding.devices:
        print(f"{device.name}: V_GS {device.gate_bias:.4f} V, V_DS {device.drain_bias:.4f} V, "
              f"I_D {device.bias_current * 1e3:.3f} mA, g_m {device.gm * 1e3:.2f} mS")
    print(f"model: small-signal gain {result.gain_db:.3f} dB, 1 dB point at "
          f"{result.p1db_input_dbm:.2f} dBm available")
    print("check level  available dBm  Pout dBm  gain dB")
    for index, level in enumerate(levels):
        print(f"{index:11d}  {level.available_dbm:12.1f}  {level.pout_dbm:8.3f}  {level.gain_db:7.3f}")

    figures = {
        "p1db_err_db": abs(result.p1db_dbm - p1db_transistors),
        "model_p1db_dbm": result.p1db_dbm,
        "p1db_dbm": p1db_transistors,
        "model_psat_dbm": result.psat_dbm,
        "model_eff_sat_pct": result.eff_sat_pct,
        "model_gain_db": result.gain_db,
        "model_noise_dbm_hz": model.noise_floor_dbm_hz(blocks.noise_v2_hz),
    }
    if trimmed:
        figures["model_iq_err_pct"] = trimmed.error_pct
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    record = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "low": low,
        "code": code,
        "figures": figures,
        "bias": {device.name: {"vgs": device.gate_bias, "vds": device.drain_bias,
                               "id": device.bias_current} for device in blocks.embedding.devices},
        "trim": asdict(trimmed) if trimmed else None,
        "search_iq_a": [float(value) for value in search],
        "drive": [asdict(point) for point in result.points],
        "check": [level._asdict() for level in levels],
    }
    (workdir / "model.json").write_text(json.dumps(record, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
