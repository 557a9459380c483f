"""Collect the crossing runs of `make crossings` into doc/crossings.md."""

import argparse
import sys
import tomllib
from pathlib import Path

HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
COLUMNS = 8


class CrossingsError(Exception):
    """A crossing run is missing or its table can't be read."""


def read_corners(config):
    data = tomllib.loads(Path(config).read_text())
    corners = data.get("corner", [])
    if not corners:
        raise CrossingsError(f"{config}: no [[corner]] entries")
    return corners


def read_rows(*configurations):
    """Row names by their 'about' text, from the locked limits and the project's own rows."""
    names = {}
    for path in configurations:
        data = tomllib.loads(Path(path).read_text())
        for row in data.get("spec", []):
            if row["about"] in names and names[row["about"]] != row["name"]:
                raise CrossingsError(f"{path}: rows {names[row['about']]} and {row['name']} "
                                     "share their text, so a table can't tell them apart")
            names[row["about"]] = row["name"]
    return names


def split_row(line):
    # signoff escapes a literal bar as \| inside a cell
    cells = line.strip().strip("|").replace("\\|", "\x00").split("|")
    return [cell.strip().replace("\x00", "|") for cell in cells]


def read_table(path, names):
    """Rows of one run's spec/table.md, with the row name in place of its text."""
    path = Path(path)
    if not path.is_file():
        raise CrossingsError(f"{path}: no such table, so that crossing did not run")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3 or lines[0].strip() != HEADER:
        raise CrossingsError(f"{path}: not a signoff table (header is {lines[:1]})")
    rows = []
    for line in lines[2:]:
        cells = split_row(line)
        if len(cells) != COLUMNS:
            raise CrossingsError(f"{path}: a line has {len(cells)} cells, not {COLUMNS}: {line}")
        if cells[0] not in names:
            raise CrossingsError(f"{path}: row '{cells[0]}' is not a row of the limits")
        rows.append([names[cells[0]]] + cells[1:])
    if not rows:
        raise CrossingsError(f"{path}: the table holds no row")
    return rows


def read_notes(path):
    """Notes keyed by (corner, row), one 'corner row text' line each."""
    notes = {}
    if path is None:
        return notes
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        parts = line.split(None, 2)
        if len(parts) != 3:
            raise CrossingsError(f"{path}:{number}: expected 'corner row text'")
        notes[(parts[0], parts[1])] = parts[2]
    return notes


def describe(corner):
    rc = corner.get("res", "typical")
    vdd18 = corner.get("params", {}).get("vdd18")
    return (f"{corner['process']}, {corner['vdd']:g} V and {vdd18:g} V, {corner['temp']:g} C, "
            f"resistors and capacitors {rc}")


def report(config, limits, runs, notes_path=None, command="make crossings", rows=()):
    corners = read_corners(config)
    names = read_rows(limits, *rows)
    notes = read_notes(notes_path)
    known = {corner["name"] for corner in corners}
    for corner, row in notes:
        if corner not in known:
            raise CrossingsError(f"{notes_path}: note for unknown crossing {corner}")

    lines = [
        "# Crossings",
        "",
        f"This file is written by `{command}` (jiatrimpa/crossings.py) from the",
        "tables that `signoff sim` left for each crossing. Do not edit it by hand;",
        "notes on misses come from benches/crossings_notes.txt.",
        "",
    ]
    for corner in corners:
        name = corner["name"]
        rows = read_table(Path(runs) / name / "spec" / "table.md", names)
        lines += [f"## {name}", "", describe(corner) + ".", "",
                  f"Run: `signoff sim {config} power trim startup sparam --corner {name}`, "
                  f"in build/crossings/{name}.", "", HEADER,
                  "|---|---|---|---|---|---|---|---|"]
        lines += ["| " + " | ".join(row) + " |" for row in rows]
        for row in rows:
            if (name, row[0]) in notes:
                lines += ["", f"{row[0]}: {notes[(name, row[0])]}"]
        lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config")
    parser.add_argument("runs")
    parser.add_argument("--limits", default="signoff/jiatrimpa.limits.toml")
    parser.add_argument("--rows", nargs="*", default=["signoff/jiatrimpa.toml"],
                        help="configurations whose own rows the tables may hold")
    parser.add_argument("--notes")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        text = report(args.config, args.limits, args.runs, args.notes, rows=args.rows)
    except (CrossingsError, OSError, tomllib.TOMLDecodeError, KeyError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
