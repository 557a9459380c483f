"""Whole-circuit bench: trim at 27 C, then load the code through the register and drive."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from jiatrimpa import trim, whole  # noqa: E402


def main():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        print(f"whole bench: {', '.join(missing)} not set, so this must run under signoff",
              file=sys.stderr)
        return 1
    header, netlist, workdir = (Path(os.environ[name]) for name in names)

    try:
        code, _ = trim.search_code(header, netlist, workdir)
        result = whole.run_whole(header, netlist, code, workdir)
    except (trim.TrimError, whole.WholeError) as error:
        print(f"whole bench: {error}", file=sys.stderr)
        return 1

    print(f"trimmed code {code}, complement {31 - code} loaded first")
    print(f"pins read {result.preload_code} with en low, then {result.loaded_code} "
          f"with en {'high' if result.en_high else 'LOW'}")
    print(f"low pin reads {result.settings} in the high, low and high settings")
    print(f"setting changes at {result.to_low.edge * 1e6:.4f} us (to low) and "
          f"{result.to_high.edge * 1e6:.4f} us (to high)")
    print(f"en falls at {result.en_fall * 1e6:.3f} us under drive")
    delivered = (result.preload_code == 31 - code and result.loaded_code == code
                 and result.en_high and result.settings == (0, 1, 0))
    if not delivered:
        print("whole bench: the register did not deliver the loaded words", file=sys.stderr)
        return 1

    print(f"pout_dbm = {result.pout_dbm:.6g}")
    print(f"trim_code = {code}")
    print(f"settle_db = {result.settle_db:.6g}")
    print(f"idd_driven_ma = {result.idd_driven_ma:.6g}")
    print(f"idd_disable_peak_ma = {result.idd_disable_peak_ma:.6g}")
    print(f"idd_off_ma = {result.idd_off_ma:.6g}")
    print(f"iref_drive_pct = {result.iref_drive_pct:.6g}")

    for name, change in (("low", result.to_low), ("high", result.to_high)):
        print(f"switch_{name}_us = {change.settle_us:.6g}")
        print(f"switch_{name}_pout_dbm = {change.pout_dbm:.6g}")
        print(f"switch_{name}_vd_peak_v = {change.vd_peak_v:.6g}")
        print(f"switch_{name}_id_peak_ma = {change.id_peak_ma:.6g}")
        print(f"switch_{name}_id_cycle_peak_ma = {change.id_cycle_peak_ma:.6g}")
    print(f"switch_us = {max(result.to_low.settle_us, result.to_high.settle_us):.6g}")
    print(f"switch_vd_peak_v = {max(result.to_low.vd_peak_v, result.to_high.vd_peak_v):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
