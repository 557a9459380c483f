"""Figures of the OpenROAD flow on the trim register, read from the flow's own reports."""

import json
import math
import re
from dataclasses import dataclass
from pathlib import Path

CORNERS = ("slow", "fast")

SECTION = re.compile(r"== (\w+)")
WORST_SLACK = re.compile(r"worst slack (max|min) (\S+)")
SLACK_MODES = {"setup": "max", "hold": "min"}
UNANNOTATED = re.compile(r"Found (\d+) (unannotated|partially unannotated) drivers\.")
ROUTE_PASS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+)")
LIBERTY = re.compile(r"read_liberty -corner (\w+) (\S+)")
DERATE_OPTIONS = {"-early", "-late", "-rise", "-fall", "-clock", "-data",
                  "-cell_delay", "-cell_check", "-net_delay"}


class FlowError(Exception):
    """A report of the flow is missing, garbled or incomplete."""


@dataclass(frozen=True)
class CornerTiming:
    liberty: str
    setup_ns: float
    hold_ns: float

    @property
    def worst_ns(self):
        return min(self.setup_ns, self.hold_ns)


def read_report(path):
    path = Path(path)
    try:
        return path.read_text()
    except FileNotFoundError:
        raise FlowError(f"{path}: no such report") from None
    except (OSError, UnicodeDecodeError) as error:
        raise FlowError(f"{path}: unreadable: {error}") from None


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{where}: not a number: '{text}'") from None
    if not math.isfinite(value):
        raise FlowError(f"{where}: non-finite value '{text}'")
    return value


def count(value, where):
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowError(f"{where}: not a count: {value!r}")
    return value


# route

def route_violations(metrics_path, log_path):
    """Violations left by the last detailed route, agreed by its metric and its log."""
    metrics_text = read_report(metrics_path)
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise FlowError(f"{metrics_path}: not JSON: {error}") from None
    key = "detailedroute__route__drc_errors"
    if not isinstance(metrics, dict) or key not in metrics:
        raise FlowError(f"{metrics_path}: no '{key}'")
    from_metrics = count(metrics[key], f"{metrics_path} {key}")

    found = []
    for index, line in enumerate(read_report(log_path).splitlines(), 1):
        match = ROUTE_PASS.search(line)
        if match:
            text = match.group(1).rstrip(".")
            if not text.isdigit():
                raise FlowError(f"{log_path} line {index}: not a count: '{text}'")
            found.append(int(text))
    if not found:
        raise FlowError(f"{log_path}: no 'Number of violations' line from the detailed router")
    if found[-1] != from_metrics:
        raise FlowError(f"{metrics_path} gives {from_metrics} violations, "
                        f"but the last pass in {log_path} left {found[-1]}")
    return from_metrics


# Liberty that the flow loaded

def flow_liberty(log_path):
    """The Liberty file of each corner, from the read_liberty lines of a flow log."""
    files = {}
    for index, line in enumerate(read_report(log_path).splitlines(), 1):
        if not line.startswith("read_liberty"):
            continue
        match = LIBERTY.fullmatch(line.strip())
        if not match:
            raise FlowError(f"{log_path} line {index}: unparsed: '{line.strip()}'")
        corner, path = match.groups()
        if corner in files:
            raise FlowError(f"{log_path} line {index}: a second Liberty file for corner {corner}")
        files[corner] = path
    if sorted(files) != sorted(CORNERS):
        raise FlowError(f"{log_path}: corners {sorted(files)} loaded, not {list(CORNERS)}")
    return files


# final timing

def sections(text, where):
    found = {}
    current = None
    for index, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped:
            continue
        match = SECTION.fullmatch(stripped)
        if match:
            current = match.group(1)
            if current in found:
                raise FlowError(f"{where} line {index}: section '{current}' twice")
            found[current] = []
        elif current is None:
            raise FlowError(f"{where} line {index}: outside any section: '{stripped}'")
        else:
            found[current].append((index, stripped))
    return found


def only_line(parts, name, where):
    if name not in parts:
        raise FlowError(f"{where}: no '{name}' section")
    lines = parts[name]
    if len(lines) != 1:
        raise FlowError(f"{where}: section '{name}' holds {len(lines)} lines, not one")
    return lines[0]


def worst_slack(parts, name, where):
    index, line = only_line(parts, name, where)
    match = WORST_SLACK.fullmatch(line)
    if not match:
        raise FlowError(f"{where} line {index}: unparsed: '{line}'")
    mode, text = match.groups()
    if mode != SLACK_MODES[name]:
        raise FlowError(f"{where} line {index}: a {mode} slack under '{name}'")
    if text.upper() == "INF":
        raise FlowError(f"{where} line {index}: {name} slack INF, so no path is constrained")
    return number(text, f"{where} line {index}")


def corner_timing(path):
    """Worst setup and hold slack of one corner's final timing summary."""
    parts = sections(read_report(path), path)
    _, liberty = only_line(parts, "liberty", path)
    setup = worst_slack(parts, "setup", path)
    hold = worst_slack(parts, "hold", path)
    if "check_setup" not in parts:
        raise FlowError(f"{path}: no 'check_setup' section")
    if parts["check_setup"]:
        problems = "; ".join(line for _, line in parts["check_setup"])
        raise FlowError(f"{path}: check_setup found: {problems}")
    parasitics(parts, path)
    return CornerTiming(liberty, setup, hold)


def parasitics(parts, where):
    """Every driver has its wires from the SPEF, bar the tree's dummy loads."""
    if "parasitics" not in parts:
        raise FlowError(f"{where}: no 'parasitics' section")
    groups = {}
    kind = None
    for index, line in parts["parasitics"]:
        match = UNANNOTATED.fullmatch(line)
        if match:
            kind = match.group(2)
            groups[kind] = (int(match.group(1)), [])
        elif kind is None:
            raise FlowError(f"{where} line {index}: unparsed: '{line}'")
        else:
            groups[kind][1].append((index, line))
    for kind in ("unannotated", "partially unannotated"):
        if kind not in groups:
            raise FlowError(f"{where}: no count of {kind} drivers")
        total, pins = groups[kind]
        if total != len(pins):
            raise FlowError(f"{where}: {total} {kind} drivers counted, {len(pins)} listed")

    # The clock tree's dummy loads (clkload) drive no net, so they have no
    # parasitics to find.
    for kind, (_, pins) in groups.items():
        for index, pin in pins:
            if kind != "unannotated" or not pin.startswith("clkload"):
                raise FlowError(f"{where} line {index}: {kind} driver {pin}")


# derate

def derate_pct(path):
    """Smallest on-chip-variation derate, in %, among the set_timing_derate lines of an SDC."""
    early = []
    late = []
    for index, line in enumerate(read_report(path).splitlines(), 1):
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        where = f"{path} line {index}"
        options = words[1:-1]
        unknown = [word for word in options if word not in DERATE_OPTIONS]
        if unknown or not words[1:]:
            raise FlowError(f"{where}: unparsed: '{line.strip()}'")
        factor = number(words[-1], where)
        if "-early" in options or "-late" not in options:
            early.append(factor)
        if "-late" in options or "-early" not in options:
            late.append(factor)
    if not early or not late:
        raise FlowError(f"{path}: no early and late set_timing_derate")
    shares = [(1 - factor) * 100 for factor in early] + [(factor - 1) * 100 for factor in late]
    return round(min(shares), 6)


def figure_lines(route, slow, fast, derate):
    return [
        f"route_violations = {route:d}",
        f"slack_slow_ns = {slow:.4f}",
        f"slack_fast_ns = {fast:.4f}",
        f"derate_pct = {derate:g}",
    ]
