"""Stock OpenROAD flow on jtp_trim_reg, then final timing at the slow and fast corners."""

import argparse
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from jiatrimpa import flow  # noqa: E402

DESIGN = "jtp_trim_reg"
PLATFORM = "sky130hd"
CONFIG = ROOT / "flow" / "config.mk"
TOOLS = ["make", "yosys", "openroad", "sta", "klayout"]

# CI shares the machine with ngspice runs
THREADS = 2

STA_SCRIPT = """\
read_liberty {liberty}
read_verilog {results}/6_final.v
link_design {design}
read_sdc {results}/6_final.sdc
read_spef {results}/6_final.spef
set_propagated_clock [all_clocks]
write_sdc -no_timestamp {folder}/final_{corner}.sdc

report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4

sta::redirect_file_begin {folder}/final_{corner}.rpt
puts "== liberty"
puts {liberty}
puts "== setup"
report_worst_slack -max -digits 4
puts "== hold"
report_worst_slack -min -digits 4
puts "== check_setup"
check_setup
puts "== parasitics"
report_parasitic_annotation -report_unannotated
sta::redirect_file_end
"""


def environment():
    missing = [name for name in ("FLOW_HOME", "PDK_ROOT") if not os.environ.get(name)]
    if missing:
        raise flow.FlowError(f"{', '.join(missing)} not set")
    absent = [tool for tool in TOOLS if shutil.which(tool) is None]
    if absent:
        raise flow.FlowError(f"not on PATH: {', '.join(absent)}")
    return Path(os.environ["FLOW_HOME"])


def run(command, log, cwd=None):
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=cwd, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = log.read_text().splitlines()[-20:]
        raise flow.FlowError(f"{command[0]} exited with {result.returncode}, see {log}:\n"
                             + "\n".join(tail))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="build folder (default: $SIGNOFF_DIR)")
    options = parser.parse_args()
    if not options.folder:
        print("flow: give a build folder or set SIGNOFF_DIR", file=sys.stderr)
        return 1

    folder = Path(options.folder).resolve()
    work = folder / "orfs"
    results = work / "results" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    try:
        flow_home = environment()

        # stock flow, from an empty work folder
        shutil.rmtree(work, ignore_errors=True)
        work.mkdir(parents=True)
        start = time.monotonic()
        run(["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}",
             f"FLOW_HOME={flow_home}", f"WORK_HOME={work}", f"NUM_CORES={THREADS}", "finish"],
            folder / "orfs.log")
        print(f"flow: ORFS took {time.monotonic() - start:.0f} s", file=sys.stderr)

        # final timing, one corner's Liberty at a time
        liberty = flow.flow_liberty(logs / "6_report.log")
        slack = {}
        derate = []
        for corner in flow.CORNERS:
            script = folder / f"final_{corner}.tcl"
            script.write_text(STA_SCRIPT.format(liberty=liberty[corner], results=results,
                                                design=DESIGN, folder=folder, corner=corner))
            run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                folder / f"final_{corner}.log")
            timing = flow.corner_timing(folder / f"final_{corner}.rpt")
            if timing.liberty != liberty[corner]:
                raise flow.FlowError(f"final_{corner}.rpt names {timing.liberty}, "
                                     f"not the flow's {liberty[corner]}")
            slack[corner] = timing.worst_ns
            derate.append(flow.derate_pct(folder / f"final_{corner}.sdc"))

        route = flow.route_violations(logs / "5_2_route.json", logs / "5_2_route.log")
    except flow.FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for line in flow.figure_lines(route, slack["slow"], slack["fast"], min(derate)):
        print(line)
    print(f"flow: done in {time.monotonic() - start:.0f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
