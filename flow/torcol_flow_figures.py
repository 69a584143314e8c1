#!/usr/bin/env python3
# =============================================================================
# torcol_flow_figures.py    Worst slack and routing violations from reports
# =============================================================================

import re
import sys

CORNERS    = ("slow", "fast")
PATH_TYPES = {"max": "setup", "min": "hold"}

ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."
ROUTE_LINE = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?$")
SLACK_LINE = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$")


class FiguresError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise FiguresError(f"cannot read the number '{text}' in {where}")
    if value != value or value in (float("inf"), float("-inf")):
        raise FiguresError(f"{where} holds the value {text}")
    return value


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FiguresError(f"cannot read {path}: {error.strerror}")


# -----------------------------------------------------------------------------
# Detailed routing
# -----------------------------------------------------------------------------

def route_violations(path):
    """Return the violation count of the last detailed routing iteration.

    The router prints a count after every iteration, and its completion
    must follow the last one."""
    counts = []
    complete = False
    for line in read_text(path).splitlines():
        if ROUTE_DONE in line:
            complete = True
        if "DRT-0199" not in line:
            continue
        match = ROUTE_LINE.search(line.strip())
        if not match:
            raise FiguresError(f"cannot read the line '{line.strip()}' in {path}")
        count = number(match.group(1), path)
        if count < 0 or count != int(count):
            raise FiguresError(f"{path} gives {match.group(1)} violations")
        counts.append(int(count))
        complete = False
    if not counts:
        raise FiguresError(f"{path} holds no count of routing violations")
    if not complete:
        raise FiguresError(f"detailed routing did not complete after its last count in {path}")
    return counts[-1]


# -----------------------------------------------------------------------------
# Timing paths
# -----------------------------------------------------------------------------

def timing_paths(path):
    """Return (corner, check, slack) for each path of a report_checks file."""
    paths = []
    block = None
    for line in read_text(path).splitlines():
        stripped = line.strip()
        if stripped.startswith("Startpoint:"):
            if block is not None:
                raise FiguresError(f"a path in {path} ends without its slack")
            block = {}
        elif block is None:
            if SLACK_LINE.match(line) or stripped.startswith(("Path Type:", "Corner:")):
                raise FiguresError(f"'{stripped}' in {path} stands outside a path")
        elif stripped.startswith("Path Type:"):
            kind = stripped.split(":", 1)[1].strip()
            if kind not in PATH_TYPES:
                raise FiguresError(f"unknown path type '{kind}' in {path}")
            block["check"] = PATH_TYPES[kind]
        elif stripped.startswith("Corner:"):
            block["corner"] = stripped.split(":", 1)[1].strip()
        elif "slack" in stripped and "(" in stripped:
            match = SLACK_LINE.match(line)
            if not match:
                raise FiguresError(f"cannot read the line '{stripped}' in {path}")
            slack = number(match.group(1), path) + 0.0
            # A violation smaller than the printed digits reads -0.000, which
            # cannot stand as a negative figure.
            if (slack < 0) != (match.group(2) == "VIOLATED"):
                raise FiguresError(f"slack {match.group(1)} is marked {match.group(2)} in {path}")
            if "check" not in block or "corner" not in block:
                raise FiguresError(f"a path in {path} lacks its path type or corner")
            paths.append((block["corner"], block["check"], slack))
            block = None
    if block is not None:
        raise FiguresError(f"the last path in {path} has no slack")
    if not paths:
        raise FiguresError(f"{path} holds no timing path")
    return paths


def worst_slacks(reports):
    """Return the worst setup and hold slack over the corners' reports."""
    found = {}
    for path in reports:
        paths = timing_paths(path)
        corners = {corner for corner, _, _ in paths}
        if len(corners) != 1:
            raise FiguresError(f"{path} mixes the corners {', '.join(sorted(corners))}")
        corner = corners.pop()
        if corner not in CORNERS:
            raise FiguresError(f"{path} is timed at the unexpected corner {corner}")
        if corner in found:
            raise FiguresError(f"the {corner} corner comes in two reports")
        checks = {check for _, check, _ in paths}
        if checks != set(PATH_TYPES.values()):
            raise FiguresError(f"{path} lacks setup or hold paths")
        found[corner] = paths
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise FiguresError(f"no report for the {', '.join(missing)} corner")
    every = [entry for paths in found.values() for entry in paths]
    setup = min(slack for _, check, slack in every if check == "setup")
    hold = min(slack for _, check, slack in every if check == "hold")
    return setup, hold


def main():
    if len(sys.argv) < 3:
        sys.exit("usage: torcol_flow_figures.py ROUTE_LOG TIMING_REPORT...")
    try:
        violations = route_violations(sys.argv[1])
        setup, hold = worst_slacks(sys.argv[2:])
    except FiguresError as error:
        sys.exit(f"torcol_flow_figures.py: {error}")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    main()
