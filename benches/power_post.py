#!/usr/bin/env python3
"""Figures of the power bench's drive sweep."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from jiatrimpa.powersweep import (  # noqa: E402
    PowerSweepError, analyse_files, at_output, read_driver, read_schedule, report, report_output,
)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("power_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    folder = Path(folder)

    try:
        result = analyse_files(folder / "power_schedule.txt", folder / "power_sweep.txt")
        point = at_output(read_schedule(folder / "power_schedule.txt"), result,
                          read_driver(folder / "power_driver.txt"))
    except PowerSweepError as error:
        print(f"power_post: {error}", file=sys.stderr)
        return 1
    print("\n".join(report(result) + report_output(point)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
