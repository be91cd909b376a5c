"""Figures of the logic's flow from its timing report and routing log."""

import re
from collections import namedtuple

CORNERS = ("ss_100C_1v60", "ss_n40C_1v60", "ff_n40C_1v95")
CHECKS = ("max", "min")

Path = namedtuple("Path", "slack startpoint endpoint group corner")

SECTION = re.compile(r"^== corner (\S+) (max|min)\s*$", re.MULTILINE)
SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
VIOLATIONS = re.compile(r"Number of violations = (\d+)")


def parse_paths(text):
    """Every path of one report_checks section, in order."""
    paths = []
    current = None
    lines = text.splitlines()
    for number, line in enumerate(lines):
        if line.startswith("Startpoint:"):
            if current is not None:
                raise ValueError(f"path from {current['startpoint']} has no slack line")
            current = {"startpoint": _name(line, "Startpoint:")}
        elif line.startswith("Endpoint:"):
            _need(current, line)["endpoint"] = _name(line, "Endpoint:")
        elif line.startswith("Path Group:"):
            _need(current, line)["group"] = line.split(":", 1)[1].strip()
        elif line.startswith("Corner:"):
            _need(current, line)["corner"] = line.split(":", 1)[1].strip()
        elif "slack (" in line:
            match = SLACK.match(line)
            if not match:
                raise ValueError(f"unreadable slack line {number + 1}: {line.strip()!r}")
            path = _need(current, line)
            missing = {"endpoint", "group", "corner"} - set(path)
            if missing:
                raise ValueError(f"path from {path['startpoint']} has no {', '.join(sorted(missing))}")
            paths.append(Path(float(match.group(1)), path["startpoint"], path["endpoint"],
                              path["group"], path["corner"]))
            current = None
    if current is not None:
        raise ValueError(f"path from {current['startpoint']} has no slack line")
    return paths


def parse_timing(text):
    """The worst path of each corner and check, {(corner, check): Path}."""
    marks = list(SECTION.finditer(text))
    found = {}
    for index, mark in enumerate(marks):
        key = (mark.group(1), mark.group(2))
        if key in found:
            raise ValueError(f"corner {key[0]} {key[1]} reported twice")
        end = marks[index + 1].start() if index + 1 < len(marks) else len(text)
        paths = parse_paths(text[mark.end():end])
        if not paths:
            raise ValueError(f"no timed path at corner {key[0]} {key[1]}")
        for path in paths:
            if path.corner != key[0]:
                raise ValueError(f"path at corner {path.corner} in the section of {key[0]}")
        found[key] = min(paths, key=lambda path: path.slack)
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in found]
    if missing:
        raise ValueError(f"no timing section for {', '.join(missing)}")
    return found


def worst(timing, check):
    """The path of least slack over the corners for one check."""
    return min((timing[(corner, check)] for corner in CORNERS), key=lambda path: path.slack)


def route_violations(log):
    """Violations left by the detailed router, from its last iteration."""
    counts = VIOLATIONS.findall(log)
    if not counts:
        raise ValueError("no violation count in the routing log")
    if "Complete detail routing" not in log:
        raise ValueError("detailed routing did not complete")
    return int(counts[-1])


def _name(line, label):
    words = line[len(label):].split()
    if not words:
        raise ValueError(f"no name after {label!r}")
    return words[0]


def _need(current, line):
    if current is None:
        raise ValueError(f"{line.strip()!r} outside a path")
    return current
