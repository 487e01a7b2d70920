# Flow figures from timing and router reports

import math
import re
from pathlib import Path

CORNERS = ("slow", "fast")
TAPS = 16

SLACK = re.compile(r"^worst slack (max|min) (\S+)$")
ARRIVAL = re.compile(r"^\((\S+) \^\) r (\S+):(\S+) f ")
SAMPLER = re.compile(r"^sampler (tap\[(\d+)\]) (\S+)$")

# OpenSTA prints a slack of 1e30 or more as INF when no path is constrained.
LARGEST_SLACK = 1e6


class FlowFigureError(Exception):
    pass


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise FlowFigureError(f"report {path} is missing")
    return path.read_text(errors="replace")


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowFigureError(f"{what} is not a number: '{text}'") from None
    if not math.isfinite(value):
        raise FlowFigureError(f"{what} is not finite: '{text}'")
    return value


def slack(text, what):
    if text.lstrip("+-").upper() == "INF" or abs(number(text, what)) >= LARGEST_SLACK:
        raise FlowFigureError(f"{what} is {text}: no constrained path")
    return number(text, what)


def rise_arrival(line, what):
    match = ARRIVAL.match(line)
    if not match:
        raise FlowFigureError(f"no rising arrival for {what}: '{line}'")
    return (number(match.group(2), f"early arrival at {what}"),
            number(match.group(3), f"late arrival at {what}"))


def parse_timing(text):
    """One corner's report: its name, setup and hold slack, and rising clock arrivals."""
    corner = None
    slacks = {}
    port = None
    samplers = {}
    ended = False
    lines = [line.strip() for line in text.splitlines()]

    for index, line in enumerate(lines):
        following = lines[index + 1] if index + 1 < len(lines) else ""
        if line.startswith("corner "):
            if corner is not None:
                raise FlowFigureError("timing report names two corners")
            corner = line.split(maxsplit=1)[1]
        elif line.startswith("worst slack"):
            match = SLACK.match(line)
            if not match:
                raise FlowFigureError(f"garbled slack line: '{line}'")
            check = "setup" if match.group(1) == "max" else "hold"
            slacks[check] = slack(match.group(2), f"{check} slack")
        elif line.startswith("clock_port"):
            port = rise_arrival(following, "the clock port")
        elif line.startswith("sampler"):
            match = SAMPLER.match(line)
            if not match:
                raise FlowFigureError(f"garbled sampler line: '{line}'")
            tap = match.group(1)
            if tap in samplers:
                raise FlowFigureError(f"{tap} reaches more than one register")
            samplers[tap] = rise_arrival(following, match.group(3))
        elif line == "end":
            ended = True

    if corner is None:
        raise FlowFigureError("timing report names no corner")
    if not ended:
        raise FlowFigureError(f"{corner} timing report is cut short")
    for check in ("setup", "hold"):
        if check not in slacks:
            raise FlowFigureError(f"{corner} timing report has no {check} slack")
    if port is None:
        raise FlowFigureError(f"{corner} timing report has no clock port arrival")
    missing = [f"tap[{tap}]" for tap in range(TAPS) if f"tap[{tap}]" not in samplers]
    if missing:
        raise FlowFigureError(f"{corner}: no register behind {' '.join(missing)}")

    return {"corner": corner, "setup": slacks["setup"], "hold": slacks["hold"],
            "port": port, "samplers": samplers}


def sampler_skew(corner):
    early, late = corner["port"]
    return max(max(abs(sampler_early - early), abs(sampler_late - late))
               for sampler_early, sampler_late in corner["samplers"].values())


def count_violations(text):
    count = 0
    for line in text.splitlines():
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            count += 1
        elif not line[0].isspace() or count == 0:
            raise FlowFigureError(f"garbled router report line: '{line.strip()}'")
    return count


def figures(timing_reports, drc_report):
    corners = {}
    for text in timing_reports:
        corner = parse_timing(text)
        if corner["corner"] in corners:
            raise FlowFigureError(f"corner {corner['corner']} is reported twice")
        corners[corner["corner"]] = corner
    if sorted(corners) != sorted(CORNERS):
        raise FlowFigureError(f"corners {' '.join(sorted(corners)) or 'none'} reported, "
                              f"{' '.join(CORNERS)} expected")

    return {
        "setup_slack_ns": round(min(corner["setup"] for corner in corners.values()), 4),
        "hold_slack_ns": round(min(corner["hold"] for corner in corners.values()), 4),
        "route_violations": count_violations(drc_report),
        "sampler_clock_skew_ns": round(max(sampler_skew(corner)
                                           for corner in corners.values()), 4),
    }
