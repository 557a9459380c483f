"""Trim bench: search the code at 27 C, then check it over the supply grid."""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from jiatrimpa import trim  # noqa: E402

# A rejected part has no trimmed current, so it counts as a total miss.
REJECTED_PCT = 100.0


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise trim.TrimError(f"{', '.join(missing)} not set, so this must run under signoff")
    header, netlist, workdir = (Path(os.environ[name]) for name in names)
    for path in (header, netlist):
        if not path.is_file():
            raise trim.TrimError(f"{path}: no such file")
    return header, netlist, workdir


def grid_temperature(choice):
    """The grid's temperature: 27 C for the row, or the corner's for a headroom check."""
    if choice is None:
        return trim.TRIM_TEMP
    text = os.environ.get("SIGNOFF_TEMP", "") if choice == "corner" else choice
    try:
        return float(text)
    except ValueError:
        raise trim.TrimError(f"grid temperature '{text}' is not a number") from None


def figure(name, value):
    print(f"{name} = {value:.6g}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument(
        "--grid-temp",
        help="run the supply grid at this temperature in C, or 'corner' for SIGNOFF_TEMP "
        "(a diagnostic; the search stays at 27 C)",
    )
    options = parser.parse_args()

    try:
        temp = grid_temperature(options.grid_temp)
        header, netlist, workdir = environment()
        code, iq = trim.search_code(header, netlist, workdir)
    except trim.TrimError as error:
        print(f"trim bench: {error}", file=sys.stderr)
        return 1

    # per-code table
    print("code   Iq mA    error %")
    for index, value in enumerate(iq):
        mark = "  chosen" if index == code else ""
        print(f"{index:4d}  {value * 1e3:7.4f}  {trim.error_pct(value):+7.2f}{mark}")

    failure = trim.trim_failure(iq, code)
    untrimmed = trim.error_pct(iq[trim.UNTRIMMED_CODE])
    if trim.dead_reference(iq):
        print(f"trim failed: {failure}")
        figure("iq_err_pct", REJECTED_PCT)
        figure("low_iq_err_pct", REJECTED_PCT)
        figure("iq_untrimmed_pct", untrimmed)
        figure("code", code)
        figure("iq_trimmed_ma", iq[code] * 1e3)
        return 0

    try:
        grid = trim.grid_iq(header, netlist, code, workdir, temp)
        if temp == trim.TRIM_TEMP:
            trim.check_agreement(iq, grid, code)
        worst_pct, worst = trim.grid_error(grid)
        vdd18_pct, vdd_pct = trim.rail_shares(grid)
        low_grid = trim.grid_iq(header, netlist, code, workdir, temp, setting=1)
        low_worst_pct, low_worst = trim.grid_error(low_grid, trim.LOW_TARGET, trim.LOW_PAIRS)
        low_vdd18_pct, low_vdd_pct = trim.rail_shares(low_grid, trim.LOW_PAIRS)
    except trim.TrimError as error:
        print(f"trim bench: {error}", file=sys.stderr)
        return 1

    # supply grid, both settings
    for name, values, target, worst_index, pairs in (
            ("high", grid, trim.TARGET, worst, trim.SUPPLY_PAIRS),
            ("low", low_grid, trim.LOW_TARGET, low_worst, trim.LOW_PAIRS)):
        print(f"supply grid at code {code}, {temp:g} C, {name} setting "
              f"(target {target * 1e3:g} mA)")
        print(" vdd V  vdd18 V   Iq mA    error %")
        for index, ((vdd, vdd18), value) in enumerate(zip(pairs, values)):
            mark = "  worst" if index == worst_index else ""
            print(f"{vdd:6.2f}  {vdd18:7.2f}  {value * 1e3:7.4f}  "
                  f"{trim.error_pct(value, target):+7.2f}{mark}")

    nominal = trim.SUPPLY_PAIRS.index(trim.TRIM_SUPPLIES)
    if failure:
        print(f"trim failed: {failure}")
        worst_pct = REJECTED_PCT
        low_worst_pct = REJECTED_PCT
    figure("iq_err_pct", worst_pct)
    figure("iq_untrimmed_pct", untrimmed)
    figure("code", code)
    figure("iq_trimmed_ma", grid[nominal] * 1e3)
    figure("iq_min_ma", grid.min() * 1e3)
    figure("iq_max_ma", grid.max() * 1e3)
    figure("iq_vdd18_pct", vdd18_pct)
    figure("iq_vdd_pct", vdd_pct)
    figure("low_iq_err_pct", low_worst_pct)
    figure("low_iq_trimmed_ma", low_grid[trim.LOW_PAIRS.index(trim.TRIM_SUPPLIES)] * 1e3)
    figure("low_iq_vdd18_pct", low_vdd18_pct)
    figure("low_iq_vdd_pct", low_vdd_pct)
    return 0


if __name__ == "__main__":
    sys.exit(main())
