#!/usr/bin/env python3
"""Figures of the bias bench."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from jiatrimpa.bias import BiasError, analyse_folder, report  # noqa: E402


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("bias_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    try:
        readings = analyse_folder(folder)
    except BiasError as error:
        print(f"bias_post: {error}", file=sys.stderr)
        return 1
    print("\n".join(report(readings)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
