"""Records from the model runs: AM-AM and AM-PM, noise floor and trim transfer, with plots."""

import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

from jiatrimpa import trim

TEMPERATURES = (-40.0, 27.0, 85.0)


class RecordError(Exception):
    """A model run is missing or incomplete."""


def read_runs(folder, corners):
    runs = {}
    for corner in corners:
        path = Path(folder) / "spec" / "model" / corner / "model.json"
        if not path.is_file():
            raise RecordError(f"{path}: no model record, so the model bench did not finish there")
        record = json.loads(path.read_text())
        for key in ("figures", "drive", "check", "search_iq_a", "code"):
            if key not in record:
                raise RecordError(f"{path}: no '{key}' in the record")
        runs[corner] = record
    return runs


def trim_transfer(run_folder, temperature):
    """Iq at every code from the trim search at one temperature, on that run's netlist."""
    run_folder = Path(run_folder)
    work = run_folder / f"transfer_{temperature:+.0f}"
    work.mkdir(exist_ok=True)
    (work / ".spiceinit").write_text((run_folder / ".spiceinit").read_text())
    _, iq = trim.search_code(run_folder / "header.spice", run_folder / "cells.spice", work,
                             temp=temperature)
    return iq


def write_records(runs, transfer, out):
    lines = [
        "# Model records",
        "",
        "Written by `make records` (jiatrimpa/records.py) from the model bench at tt, ss_hot and",
        "ff_cold (`signoff sim signoff/jiatrimpa.toml model`, extracted jtp_out, other blocks",
        "as schematics) and from the trim search deck at three temperatures on the tt netlist.",
        "The noise floor is an estimate from .noise at the operating point, because ngspice has",
        "no periodic noise analysis.",
        "",
        "| Corner | Model P1dB dBm | Transistor P1dB dBm | Error dB | Model Psat dBm | Model efficiency % | Small-signal gain dB | Noise floor dBm/Hz |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for corner, run in runs.items():
        figures = run["figures"]
        lines.append(
            f"| {corner} | {figures['model_p1db_dbm']:.2f} | {figures['p1db_dbm']:.2f} | "
            f"{figures['p1db_err_db']:.2f} | {figures['model_psat_dbm']:.2f} | "
            f"{figures['model_eff_sat_pct']:.1f} | {figures['model_gain_db']:.2f} | "
            f"{figures['model_noise_dbm_hz']:.1f} |"
        )
    lines += ["", "## AM-PM", "",
              "Phase of the output at 3 dB compression against small signal (model).", "",
              "| Corner | AM-PM at Psat, degrees |", "|---|---|"]
    for corner, run in runs.items():
        drive = run["drive"]
        gains = np.array([point["gain_db"] for point in drive])
        phases = np.unwrap(np.radians([point["phase_deg"] for point in drive]))
        lost = gains[0] - gains
        index = int(np.argmax(lost >= 3.0)) if np.any(lost >= 3.0) else len(drive) - 1
        lines.append(f"| {corner} | {math.degrees(phases[index] - phases[0]):+.1f} |")
    lines += ["", "## Trim transfer", "",
              "Iq at each code, trim search deck at tt, code 16 and the codes at the ends.", "",
              "| Temperature C | Code 0 mA | Code 16 mA | Code 31 mA | I_u uA per code |", "|---|---|---|---|---|"]
    for temperature, iq in transfer.items():
        unit = np.polyfit(24 + np.arange(len(iq)), iq, 1)[0]
        lines.append(f"| {temperature:g} | {iq[0] * 1e3:.3f} | {iq[16] * 1e3:.3f} | "
                     f"{iq[31] * 1e3:.3f} | {unit * 1e6:.1f} |")
    Path(out).write_text("\n".join(lines) + "\n")


def plot(runs, transfer, am_png, trim_png):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2))
    for corner, run in runs.items():
        drive = run["drive"]
        levels = [point["available_dbm"] for point in drive]
        line, = left.plot(levels, [point["pout_dbm"] for point in drive], label=f"{corner} model")
        left.plot([level["available_dbm"] for level in run["check"]],
                  [level["pout_dbm"] for level in run["check"]], "o", color=line.get_color(),
                  markersize=3)
        phases = np.degrees(np.unwrap(np.radians([point["phase_deg"] for point in drive])))
        right.plot(levels, phases - phases[0], color=line.get_color(), label=corner)
    left.set_xlabel("available input power (dBm)")
    left.set_ylabel("output power (dBm)")
    left.set_title("AM-AM (dots: transistors)", fontsize=9)
    left.legend(fontsize=7)
    right.set_xlabel("available input power (dBm)")
    right.set_ylabel("phase change (degrees)")
    right.set_title("AM-PM, model", fontsize=9)
    for axis in (left, right):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(am_png, dpi=90)
    plt.close(figure)

    figure, axis = plt.subplots(figsize=(4.5, 3.2))
    for temperature, iq in transfer.items():
        axis.plot(np.arange(len(iq)), iq * 1e3, ".-", label=f"{temperature:g} C")
    axis.axhline(trim.TARGET * 1e3, color="gray", linewidth=0.8)
    axis.set_xlabel("trim code")
    axis.set_ylabel("Iq (mA)")
    axis.set_title("trim transfer at tt", fontsize=9)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(trim_png, dpi=90)
    plt.close(figure)


def power_curves(folder, corners, png):
    """Pout, gain and drain efficiency against available power from power bench runs."""
    import matplotlib

    from jiatrimpa import powersweep

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 3, figsize=(10, 3.0))
    for corner in corners:
        run = Path(folder) / "spec" / "power" / corner
        try:
            result = powersweep.analyse_files(run / "power_schedule.txt", run / "power_sweep.txt")
        except powersweep.PowerSweepError as error:
            raise RecordError(f"{run}: {error}") from None
        levels = [level.available_dbm for level in result.levels]
        axes[0].plot(levels, [level.pout_dbm for level in result.levels], label=corner)
        axes[1].plot(levels, [level.gain_db for level in result.levels], label=corner)
        efficiency = [100 * 10 ** (level.pout_dbm / 10) / level.pdc_vdd_mw for level in result.levels]
        axes[2].plot(levels, efficiency, label=corner)
    for axis, label in zip(axes, ("output power (dBm)", "gain (dB)", "drain efficiency (%)")):
        axis.set_xlabel("available input power (dBm)")
        axis.set_ylabel(label)
        axis.grid(alpha=0.3)
    axes[0].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(png, dpi=90)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="output folder of signoff sim ... model")
    parser.add_argument("--power", help="output folder of signoff sim ... power, for the power curves")
    parser.add_argument("--power-png")
    parser.add_argument("--corners", default="tt,ss_hot,ff_cold")
    parser.add_argument("--out", required=True)
    parser.add_argument("--am-png", required=True)
    parser.add_argument("--trim-png", required=True)
    args = parser.parse_args(argv)
    try:
        runs = read_runs(args.folder, args.corners.split(","))
        tt_folder = Path(args.folder) / "spec" / "model" / "tt"
        transfer = {temperature: trim_transfer(tt_folder, temperature) for temperature in TEMPERATURES}
    except (RecordError, trim.TrimError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    write_records(runs, transfer, args.out)
    plot(runs, transfer, args.am_png, args.trim_png)
    if args.power:
        try:
            power_curves(args.power, args.corners.split(","), args.power_png)
        except RecordError as error:
            print(f"records: {error}", file=sys.stderr)
            return 1
    print(f"written: {args.out}, {args.am_png}, {args.trim_png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
