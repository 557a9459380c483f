"""Logic bench: the trim register's model comparison and reset test in Icarus."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from jiatrimpa import logic  # noqa: E402


def main():
    workdir = os.environ.get("SIGNOFF_DIR")
    if not workdir:
        print("logic bench: SIGNOFF_DIR not set, so this must run under signoff", file=sys.stderr)
        return 1

    try:
        result = logic.run(Path(workdir))
    except logic.LogicError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    print(f"model comparison: {result['checks']} checks")
    print(f"reset test: {result['reset_checks']} checks")
    print(f"failures = {result['failures']}")
    print(f"unknown_outputs = {result['unknown_outputs']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
