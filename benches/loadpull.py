"""Load-pull bench: trim, then the mismatch grid at two drives on transistors, and the model's block runs."""

import json
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from jiatrimpa import loadpull, mismatch, model, trim  # noqa: E402
from jiatrimpa.loadpull import LoadPullError, Schedule  # noqa: E402

DRIVE_FILE_VARIABLE = "LOADPULL_DRIVES"
DEFAULT_DRIVE_FILE = "build/loadpull/drives.txt"

# Windows a bias time constant apart as in the power bench, 30 cycles in the
# high setting and 40 in the low one. Levels are longer than its sweep's,
# because the first starts from no drive and the second is a 3 dB step. One
# load at tt (abs(Gamma) 1/2, 150-cycle levels) moved 0.023 dB between the
# windows of a 60-cycle level after the lead in the high setting, and 0.054 dB
# in an 80-cycle level in the low one (limit 0.05 dB).
LEAD_CYCLES = 20
LEVEL_CYCLES = {0: 70, 1: 100}
TAU_CYCLES = {0: 30, 1: 40}


def children_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def figures(run):
    """A few worst cases over the loads, as printed figures."""
    lines = []
    points = run["points"]
    for drive, name in enumerate(("sat", "sat3")):
        peak = loadpull.worst(points, lambda point: point["transistors"][drive]["vd_peak_v"], True)
        power = loadpull.worst(points, lambda point: point["transistors"][drive]["pout_dbm"], False)
        lines.append(f"vd_peak_{name}_v = {peak['transistors'][drive]['vd_peak_v']:.6g}")
        lines.append(f"pout_min_{name}_dbm = {power['transistors'][drive]['pout_dbm']:.6g}")
    lines.append(f"cpu_s = {run['cpu_s']:.6g}")
    return lines


def main():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD",
             "SIGNOFF_VDD18"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        print(f"loadpull bench: {', '.join(missing)} not set, so this must run under signoff",
              file=sys.stderr)
        return 1
    header, netlist, workdir = (Path(os.environ[name]) for name in names[:3])
    corner = os.environ["SIGNOFF_CORNER"]

    # setting, drives and loads
    try:
        low_text = os.environ.get("SIGNOFF_LOW", "0")
        try:
            low = float(low_text)
        except ValueError:
            raise LoadPullError(f"SIGNOFF_LOW='{low_text}' is not a number") from None
        if low not in (0, 1):
            raise LoadPullError(f"SIGNOFF_LOW='{low_text}' is neither 0 nor 1")
        low = int(low)
        drives = loadpull.read_drives(os.environ.get(DRIVE_FILE_VARIABLE, DEFAULT_DRIVE_FILE))
        schedule = Schedule(loadpull.F0, loadpull.drive_levels(drives, corner, low),
                            float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDD18"]),
                            LEAD_CYCLES, LEVEL_CYCLES[low], TAU_CYCLES[low])
        count = loadpull.workers()
        loads = loadpull.selected_loads()
    except LoadPullError as error:
        print(f"loadpull bench: {error}", file=sys.stderr)
        return 1

    # trim, then the loads and the model's block runs on the same workers
    model_folder = workdir / loadpull.MODEL_FOLDER
    try:
        code, _ = trim.search_code(header, netlist, workdir)
        with ThreadPoolExecutor(max_workers=count) as pool:
            blocks = pool.submit(model.measure_blocks, header, netlist, code, model_folder, low=low)
            points = loadpull.run_points(pool, header, netlist, code, low, schedule, loads, workdir)
    except (LoadPullError, trim.TrimError) as error:
        print(f"loadpull bench: {error}", file=sys.stderr)
        return 1

    run = loadpull.record(corner, low, code, schedule, loads, points, children_cpu_seconds())
    (workdir / loadpull.RECORD_NAME).write_text(json.dumps(run, indent=1))

    try:
        table = loadpull.model_table(model, blocks.result(), loads, schedule.drives_dbm)
    except (LoadPullError, model.ModelError) as error:
        table = None
        print(f"loadpull bench: the model failed: {error}", file=sys.stderr)

    print(f"trim code {code}, {loadpull.SETTINGS[low]} setting, drives "
          f"{schedule.drives_dbm[0]:.2f} and {schedule.drives_dbm[1]:.2f} dBm available")
    print("load        drive  Pout dBm  eff %   PAE %   drain V  H2 dBc  settle dB  CPU s  model Pout")
    for index, (load, point) in enumerate(zip(loads, points)):
        for drive, level in enumerate(point.levels):
            entry = None if table is None else table[index][drive]
            model_text = "-" if entry is None else f"{entry['pout_dbm']:.2f}"
            print(f"{load.label:10s}  {drive:5d}  {level.pout_dbm:8.2f}  {level.drain_efficiency_pct:5.1f}  "
                  f"{level.pae_pct:6.1f}  {level.vd_peak_v:7.3f}  {level.h2_dbc:6.1f}  "
                  f"{level.settle_db:+9.3f}  {point.cpu_s:5.0f}  {model_text}")
    print("\n".join(figures(run)))
    if len(loads) != len(mismatch.grid()):
        print(f"loadpull bench: {len(loads)} of the {len(mismatch.grid())} loads ({loadpull.LOADS_VARIABLE})",
              file=sys.stderr)
        return 1
    if table is not None and any(entry is None for row in table for entry in row):
        print("loadpull bench: the model finds no solution at some loads (model Pout '-')", file=sys.stderr)
        return 1
    return 0 if table is not None else 1


if __name__ == "__main__":
    sys.exit(main())
