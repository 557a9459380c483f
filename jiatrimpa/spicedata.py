"""Readers for ngspice wrdata tables and Touchstone files, and a batch ngspice runner."""

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np


class SpiceDataError(Exception):
    """A simulator output file is missing, incomplete or unreadable."""


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _vector_columns(names, start, stop, path):
    # One vector takes one column if real and two under the same name
    # (real, then imaginary) if complex.
    groups = []
    index = start
    while index < stop:
        run = 1
        while index + run < stop and names[index + run] == names[index]:
            run += 1
        if run % 2:
            if run > 1:
                raise SpiceDataError(
                    f"{path}: vector '{names[index]}' has {run} columns in a row, "
                    "so real and imaginary parts cannot be told apart"
                )
            groups.append((names[index], [index]))
        else:
            for pair in range(index, index + run, 2):
                groups.append((names[index], [pair, pair + 1]))
        index += run
    return groups


def _column_groups(names, path):
    """Split a wrdata header into (name, columns) groups, scale first.

    With wr_singlescale the scale is written once as a real column, even in an
    .ac plot. Without it every vector is preceded by its own copy of the
    scale, and the copies are returned as extra groups named after the scale
    so that the caller can check that they agree.
    """
    scale = names[0]
    starts = [index for index, name in enumerate(names) if name == scale]
    if len(starts) == 1:
        return [(scale, [0])] + _vector_columns(names, 1, len(names), path)

    groups = []
    for start, stop in zip(starts, starts[1:] + [len(names)]):
        vectors = _vector_columns(names, start + 1, stop, path)
        if len(vectors) != 1:
            raise SpiceDataError(
                f"{path}: expected one vector after each '{scale}' column, "
                f"found {len(vectors)} after column {start + 1}"
            )
        groups.append((scale, [start]))
        groups.extend(vectors)
    return groups


def read_wrdata(path, names=None):
    """Read an ngspice wrdata file written with wr_vecnames.

    Returns a dict of numpy arrays keyed by vector name, with the scale (time
    or frequency) under its own name. Files with and without wr_singlescale
    are read, and every repeated scale column must equal the first. Complex
    vectors come back as complex arrays. With wr_singlescale a real vector
    listed twice in a row is indistinguishable from a complex one and is read
    as complex. If `names` is given, every name must be present.
    """
    path = Path(path)
    if not path.is_file():
        raise SpiceDataError(f"{path}: no such wrdata file")

    with open(path, encoding="utf-8", errors="replace") as handle:
        lines = handle.read().splitlines()

    while lines and not lines[-1].strip():
        lines.pop()
    if not lines or not lines[0].strip():
        raise SpiceDataError(f"{path}: empty file, expected a header line of vector names")

    header = lines[0].split()
    if _is_number(header[0]):
        raise SpiceDataError(
            f"{path}: the first line is numeric, so the file was written without wr_vecnames"
        )
    groups = _column_groups(header, path)

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            raise SpiceDataError(f"{path} line {number}: blank line inside the table")
        if len(fields) != len(header):
            raise SpiceDataError(
                f"{path} line {number}: short or long row, expected {len(header)} numbers "
                f"and found {len(fields)}"
            )
        row = []
        for field in fields:
            try:
                value = float(field)
            except ValueError:
                raise SpiceDataError(f"{path} line {number}: not a number: '{field}'") from None
            if not math.isfinite(value):
                raise SpiceDataError(f"{path} line {number}: non-finite value '{field}'")
            row.append(value)
        rows.append(row)
    if not rows:
        raise SpiceDataError(f"{path}: header only, no data rows")

    table = np.array(rows)
    scale = groups[0][0]
    vectors = {}
    for name, columns in groups:
        if name == scale and name in vectors:
            if not np.array_equal(table[:, columns[0]], vectors[scale]):
                raise SpiceDataError(
                    f"{path}: the '{scale}' column {columns[0] + 1} differs from column 1"
                )
            continue
        if name in vectors:
            continue
        if len(columns) == 1:
            vectors[name] = table[:, columns[0]].copy()
        else:
            vectors[name] = table[:, columns[0]] + 1j * table[:, columns[1]]

    for name in names or ():
        if name not in vectors:
            raise SpiceDataError(
                f"{path}: vector '{name}' not found (the file has {', '.join(vectors)})"
            )
    return vectors


def window_mean(time, values, start, stop, min_points=0):
    """Time-weighted mean over [start, stop], trapezoidal, with the edges interpolated.

    ngspice takes long steps while a circuit is quiet, so a caller that reads
    such stretches passes min_points=0.
    """
    if start < time[0] or stop > time[-1]:
        raise SpiceDataError(
            f"window {start:.4g} s to {stop:.4g} s lies outside the run "
            f"({time[0]:.4g} s to {time[-1]:.4g} s)"
        )
    inside = (time > start) & (time < stop)
    if np.count_nonzero(inside) < min_points:
        raise SpiceDataError(
            f"fewer than {min_points} time points in the window {start:.4g} s to {stop:.4g} s"
        )
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, values)
    return float(np.sum(np.diff(grid) * (samples[1:] + samples[:-1]) / 2) / (stop - start))


def read_touchstone(path):
    """Read a two-port Touchstone file into a scikit-rf Network."""
    import skrf

    path = Path(path)
    if not path.is_file():
        raise SpiceDataError(f"{path}: no such Touchstone file")

    # Y and Z files are refused, because tools disagree on how their values
    # are normalised to the reference resistance.
    with open(path, encoding="utf-8", errors="replace") as handle:
        for line in handle:
            if line.lstrip().startswith("#"):
                kinds = {"y", "z", "h", "g"} & set(line.lower().split()[1:])
                if kinds:
                    raise SpiceDataError(
                        f"{path}: {'/'.join(sorted(kinds)).upper()}-parameter Touchstone file, "
                        "only S-parameters are read"
                    )
                break

    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise SpiceDataError(f"{path}: not a readable Touchstone file ({error})") from None

    if network.nports != 2:
        raise SpiceDataError(f"{path}: expected a two-port, found {network.nports} ports")
    if len(network.f) == 0:
        raise SpiceDataError(f"{path}: no frequency points")
    if not np.all(np.isfinite(network.s)):
        raise SpiceDataError(f"{path}: non-finite S-parameters")
    return network


# Runs have no wall-clock limit of their own, because a limit in seconds voids
# runs on a loaded machine. signoff's bench time-out still ends a hung run.
def run_ngspice(deck, workdir, timeout=None):
    """Run one deck in batch mode with `workdir` as the current directory.

    Returns the log text. Relative .include paths in the deck resolve from the
    deck's own folder, and wrdata writes into `workdir`.
    """
    executable = shutil.which("ngspice")
    if executable is None:
        raise SpiceDataError("ngspice is not on PATH")
    deck = Path(deck).resolve()
    if not deck.is_file():
        raise SpiceDataError(f"{deck}: no such deck")

    # The kit's devices need ngspice's HSPICE compatibility (nf scaling of the
    # junctions and instance parameters), as the sign-off runs have it.
    spiceinit = Path(workdir) / ".spiceinit"
    if not spiceinit.exists():
        spiceinit.write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")

    try:
        result = subprocess.run(
            [executable, "-b", str(deck)],
            cwd=workdir,
            capture_output=True,
            text=True,
            timeout=timeout,
        )
    except subprocess.TimeoutExpired:
        raise SpiceDataError(f"{deck}: ngspice did not finish within {timeout} s") from None

    log = result.stdout + result.stderr
    if result.returncode != 0:
        raise SpiceDataError(f"{deck}: ngspice exited with {result.returncode}\n{log[-2000:]}")

    # ngspice -b exits 0 after most deck errors, so the log is checked too.
    errors = [line for line in log.splitlines() if line.lstrip().lower().startswith("error")]
    if errors:
        raise SpiceDataError(f"{deck}: ngspice reported errors\n" + "\n".join(errors[:10]))
    return log


def run_deck(text, name, workdir, timeout=None):
    """Write NAME.cir into `workdir`, run it, keep its log as NAME.log and return the log.

    A run without HSPICE compatibility is void, because the kit's nf scaling
    is then wrong.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    deck = workdir / f"{name}.cir"
    deck.write_text(text)
    log = run_ngspice(deck, workdir, timeout=timeout)
    (workdir / f"{name}.log").write_text(log)
    if "Compatibility modes selected: hs a" not in log:
        raise SpiceDataError(f"{deck}: ngspice did not run with ngbehavior=hsa (see {name}.log)")
    return log
