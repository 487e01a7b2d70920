#!/usr/bin/env python3
# Lock band table

import argparse
import re
import sys
from pathlib import Path

FIGURES = ("lock_cycles", "search_end_code", "lock_code", "delay_periods", "phase_error_ps",
           "supply_shift_tap")
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$", re.M)
SETTINGS_LINE = re.compile(r"^lock: corner (\S+), reference (\S+) MHz, duty cycle (\S+)$", re.M)
CPU_LINE = re.compile(r"^lock: \w+: ngspice took (\S+) s of CPU time$", re.M)
ERROR_LINE = re.compile(r"^lock: error: .*$", re.M)
DUTY = 0.5

# Limits of the specification and of the search end budget, for the misses column
LOCK_LIMIT = 80
PHASE_ERROR_LIMIT = 150
DELAY_RANGE = (0.75, 1.5)
SUPPLY_SHIFT_LIMIT = 0.25
SEARCH_END_LIMIT = 3

COLUMNS = ("Corner", "fref (MHz)", "Duty", "Lock cycles", "Search end code", "Frozen code",
           "End - frozen (LSB)", "Delay (periods)", "Phase error (ps)", "Supply step (tap)",
           "CPU (s)", "Misses")


class BandError(Exception):
    pass


def point_settings(name):
    fields = name.split("-")
    if len(fields) not in (2, 3):
        raise BandError(f"point {name} is not corner-fref or corner-fref-duty")
    try:
        fref = float(fields[1])
        duty = float(fields[2]) if len(fields) == 3 else DUTY
    except ValueError:
        raise BandError(f"point {name} has no number for its fref or duty cycle") from None
    return fields[0], fref, duty


def command_log(folder):
    logs = sorted(Path(folder).glob("run/spec/lock/*/command.log"))
    if len(logs) != 1:
        raise BandError(f"{folder}: {len(logs)} command logs of the lock bench, 1 expected "
                        f"(see {Path(folder) / 'signoff.log'})")
    return logs[0]


def number(figures, name, kind=float):
    try:
        return kind(figures[name])
    except ValueError:
        raise BandError(f"{name} = {figures[name]} is not a number") from None


def read_point(name, text):
    corner, fref, duty = point_settings(name)
    error = ERROR_LINE.search(text)
    if error:
        raise BandError(f"{name}: {error.group(0)}")

    # check that the bench ran the point asked for
    settings = SETTINGS_LINE.search(text)
    if not settings:
        raise BandError(f"{name}: the log does not name its corner, reference and duty cycle")
    try:
        ran = (settings[1], float(settings[2]) * 1e6, float(settings[3]))
    except ValueError:
        raise BandError(f"{name}: unreadable settings line: {settings.group(0)}") from None
    if ran[0] != corner or abs(ran[1] / fref - 1) > 1e-6 or abs(ran[2] - duty) > 1e-9:
        raise BandError(f"{name}: the bench ran {ran[0]}, {ran[1] / 1e6:g} MHz, duty {ran[2]:g}")

    # take the figures and the CPU time of every ngspice run
    figures = {}
    for key, value in FIGURE_LINE.findall(text):
        if key in figures and figures[key] != value:
            raise BandError(f"{name}: {key} is printed twice ({figures[key]} and {value})")
        figures[key] = value
    cpu = [float(value) for value in CPU_LINE.findall(text)]
    if not cpu:
        raise BandError(f"{name}: no ngspice run reports its CPU time")

    point = {"corner": corner, "fref": fref, "duty": duty, "cpu": sum(cpu)}
    if "search_end_code" in figures:
        point["search_end_code"] = number(figures, "search_end_code", int)
    if "lock_cycles" not in figures:
        point["locked"] = False
        return point
    missing = [key for key in FIGURES if key not in figures]
    if missing:
        raise BandError(f"{name}: locked, but the log has no {', '.join(missing)}")
    point["locked"] = True
    for key in FIGURES:
        point[key] = number(figures, key, int if key.endswith(("cycles", "code")) else float)
    return point


def misses(point):
    if not point["locked"]:
        return ["no lock"]
    found = []
    if point["lock_cycles"] > LOCK_LIMIT:
        found.append("lock")
    if not DELAY_RANGE[0] <= point["delay_periods"] <= DELAY_RANGE[1]:
        found.append("harmonic")
    if point["phase_error_ps"] > PHASE_ERROR_LIMIT:
        found.append("phase error")
    if point["supply_shift_tap"] > SUPPLY_SHIFT_LIMIT:
        found.append("supply step")
    if abs(point["search_end_code"] - point["lock_code"]) > SEARCH_END_LIMIT:
        found.append("search end")
    return found


def row(point):
    def shown(key, form):
        return format(point[key], form) if key in point else ""

    if point["locked"]:
        offset = f"{point['search_end_code'] - point['lock_code']:+d}"
    else:
        offset = ""
    return [point["corner"], f"{point['fref'] / 1e6:g}", f"{point['duty']:g}",
            shown("lock_cycles", "d") if point["locked"] else "no lock",
            shown("search_end_code", "d"), shown("lock_code", "d"), offset,
            shown("delay_periods", ".5f"), shown("phase_error_ps", ".1f"),
            shown("supply_shift_tap", ".3f"), f"{point['cpu']:.0f}",
            ", ".join(misses(point)) or "none"]


def text_table(rows):
    widths = [max(len(str(cells[index])) for cells in [COLUMNS] + rows)
              for index in range(len(COLUMNS))]
    lines = ["  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()
             for cells in [COLUMNS] + rows]
    return "\n".join(lines) + "\n"


def rst_table(rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [COLUMNS] + rows:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Collect the lock band points into one table.")
    parser.add_argument("folder", type=Path, help="folder of the points (build/lock-band)")
    parser.add_argument("points", nargs="+", help="point names, corner-fref or corner-fref-duty")
    arguments = parser.parse_args(argv)

    rows = []
    problems = []
    for name in arguments.points:
        print(f"lock_band: reading {name}", flush=True)
        try:
            point = read_point(name, command_log(arguments.folder / name).read_text())
        except (BandError, OSError) as error:
            problems.append(str(error))
            continue
        rows.append(row(point))

    if rows:
        print(text_table(rows), end="")
        output = arguments.folder / "table.rst"
        output.write_text(rst_table(rows))
        print(f"lock_band: wrote {output}")
    for problem in problems:
        print(f"lock_band: error: {problem}", file=sys.stderr)
    missed = sum(row[-1] != "none" for row in rows)
    print(f"lock_band: {len(rows)} of {len(arguments.points)} points read, {missed} miss a limit")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
