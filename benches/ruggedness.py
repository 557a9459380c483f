"""Ruggedness bench: trim at 27 C, then bursts into a 3:1 mismatch at eight phases."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from jiatrimpa import ruggedness, trim  # noqa: E402


def main():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        print(f"ruggedness bench: {', '.join(missing)} not set, so this must run under signoff",
              file=sys.stderr)
        return 1
    header, netlist, workdir = (Path(os.environ[name]) for name in names)
    low = os.environ.get("SIGNOFF_LOW", "0")
    cycles = os.environ.get("RUGGEDNESS_RAMP_CYCLES", str(ruggedness.RAMP_CYCLES))

    try:
        setting = int(float(low))
        ramp_cycles = int(cycles)
    except ValueError:
        print(f"ruggedness bench: SIGNOFF_LOW '{low}' or RUGGEDNESS_RAMP_CYCLES '{cycles}' is not a whole number",
              file=sys.stderr)
        return 1

    # judged with the ramp, and the step with no ramp beside it
    try:
        schedule = ruggedness.schedule_for(setting, ramp_cycles / ruggedness.F0)
        step = ruggedness.step_schedule_for(setting)
        code, _ = trim.search_code(header, netlist, workdir)
        bursts = ruggedness.run(header, netlist, code, setting, workdir, schedule)
        step_peaks = ruggedness.run_step(header, netlist, code, setting, workdir, step)
        lines = ruggedness.report(schedule, bursts, (step, step_peaks))
    except (trim.TrimError, ruggedness.RuggednessError) as error:
        print(f"ruggedness bench: {error}", file=sys.stderr)
        return 1

    print(f"trimmed code {code}, {'low' if setting else 'high'} setting")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
