# Lock bench figures

import os
import sys
from pathlib import Path

import numpy as np

from caytapdll import edges, rawfile

RAW_NAME = "lock.raw"
CHAIN = (0, 4, 8, 12, 16)
TAPS_PER_PERIOD = 16
WINDOW_EDGES = 4
SUPPLY_STEP = 0.02
LEVEL_TOLERANCE = 0.002
PERIOD_TOLERANCE = 0.01
SPACING_TOLERANCE = 0.1
STEP_TOLERANCE = 0.25


class LockFigureError(Exception):
    pass


def environment_number(name):
    value = os.environ.get(name)
    if not value:
        raise LockFigureError(f"environment variable {name} is not set")
    try:
        return float(value)
    except ValueError:
        raise LockFigureError(f"{name} is not a number: {value}") from None


def step_start(time, vsup, crossing, level_before):
    # Walk back from the mid crossing to the last sample still on the old level, so a
    # sloped step is dated from where it leaves that level.
    settled = np.nonzero((time < crossing) & (np.abs(vsup - level_before) <= 0.05 * SUPPLY_STEP))[0]
    if len(settled) == 0:
        raise LockFigureError(f"vsup is never at {level_before:.4f} V before its step "
                              f"at {crossing * 1e9:.2f} ns")
    return float(time[settled[-1]])


def supply_steps(time, vsup, vdd):
    rising = edges.crossings(time, vsup, vdd + SUPPLY_STEP / 2, "rise")
    if len(rising) == 0:
        raise LockFigureError(f"no upward supply step found: vsup never rises through "
                              f"{vdd + SUPPLY_STEP / 2:.3f} V")
    falling = edges.crossings(time, vsup, vdd - SUPPLY_STEP / 2, "fall")
    falling = falling[falling > rising[0]]
    if len(falling) == 0:
        raise LockFigureError(f"no downward supply step found: vsup never falls through "
                              f"{vdd - SUPPLY_STEP / 2:.3f} V after its upward step")

    plateau = (time > rising[0]) & (time < falling[0])
    upper = float(np.median(vsup[plateau])) if plateau.any() else vdd + SUPPLY_STEP
    return step_start(time, vsup, rising[0], vdd), step_start(time, vsup, falling[0], upper)


def line_edges(waves):
    crossings = [edges.differential_crossings(waves.time, waves[f"tap_p{tap}"],
                                              waves[f"tap_n{tap}"], "rise") for tap in CHAIN]
    labels = [f"tap {tap}" for tap in CHAIN[1:]]
    found = []
    for start in crossings[0]:
        try:
            times = edges.follow_edge(start, crossings[1:], labels)
        except edges.EdgeError:
            break
        found.append(times)
    return np.array(found).reshape(-1, len(CHAIN))


def window(found, boundary, period, name):
    complete = found[found[:, -1] <= boundary]
    if len(complete) < WINDOW_EDGES:
        raise LockFigureError(f"{name}: {len(complete)} complete edges before "
                              f"{boundary * 1e9:.2f} ns, {WINDOW_EDGES} needed")
    chosen = complete[-WINDOW_EDGES:]
    if boundary - chosen[-1, -1] > (1 + SPACING_TOLERANCE) * period:
        gap = boundary - chosen[-1, -1]
        raise LockFigureError(f"{name}: the line stops switching {gap * 1e9:.2f} ns "
                              f"before {boundary * 1e9:.2f} ns")
    spacing = np.diff(chosen[:, 0]) / period
    if np.any(np.abs(spacing - 1) > SPACING_TOLERANCE):
        raise LockFigureError(f"{name}: tap 0 edges are not one period apart "
                              f"(spacing {np.round(spacing, 3)} periods)")

    # a swapped tap_p/tap_n pair shifts its tap by half a period, which shows as uneven steps
    steps = np.diff(chosen, axis=1)
    uneven = np.ptp(steps, axis=1) > STEP_TOLERANCE * steps.mean(axis=1)
    if np.any(uneven):
        shown = ", ".join(f"{step * 1e9:.2f}" for step in steps[np.argmax(uneven)])
        raise LockFigureError(f"{name}: taps {', '.join(map(str, CHAIN))} step unevenly "
                              f"({shown} ns); check the order of each tap_p and tap_n pair")

    delays = chosen[:, -1] - chosen[:, 0]
    if np.ptp(delays) > SPACING_TOLERANCE * period:
        raise LockFigureError(f"{name}: line delays of one window differ by "
                              f"{np.ptp(delays) * 1e9:.2f} ns")
    return chosen


def level(time, vsup, start, end):
    inside = (time >= start) & (time <= end)
    return float(np.median(vsup[inside]))


def figures(waves, vdd, fref):
    waves.require("ref", "rst_n", "locked", "vsup",
                  *[f"tap_{half}{tap}" for tap in CHAIN for half in "pn"])
    time = waves.time
    period = 1 / fref
    results = {}

    # check the reference against SIGNOFF_FREF
    reference = edges.crossings(time, waves["ref"], vdd / 2, "rise")
    if len(reference) < 2:
        raise LockFigureError("ref has fewer than two rising edges")
    overall = float(np.mean(np.diff(reference)))
    if abs(overall / period - 1) > PERIOD_TOLERANCE:
        raise LockFigureError(f"reference period is {overall * 1e9:.4f} ns, "
                              f"expected {period * 1e9:.4f} ns from SIGNOFF_FREF")

    # count reference cycles from reset release to lock
    releases = edges.crossings(time, waves["rst_n"], vdd / 2, "rise")
    if len(releases) == 0:
        raise LockFigureError("rst_n never rises")
    release = releases[0]
    locks = edges.crossings(time, waves["locked"], vdd / 2, "rise")
    locks = locks[locks > release]
    if len(locks) == 0:
        return results
    lock = locks[0]
    results["lock_cycles"] = int(np.count_nonzero((reference > release) & (reference <= lock)))

    # find the supply steps
    vsup = waves["vsup"]
    first_step, second_step = supply_steps(time, vsup, vdd)
    print(f"lockfig: release at {release * 1e9:.2f} ns, lock at {lock * 1e9:.2f} ns, "
          f"supply steps at {first_step * 1e9:.2f} and {second_step * 1e9:.2f} ns", flush=True)

    # a lock too late for the hold window gives its lock figure alone, so the delay rows fail
    # as unmeasured rather than on figures of an unlocked line
    if lock > first_step - (WINDOW_EDGES + 1) * period:
        print(f"lockfig: locked at {lock * 1e9:.2f} ns, too late for the hold window before "
              f"{first_step * 1e9:.2f} ns; delay figures not measured", flush=True)
        return results

    # take the delay windows
    found = line_edges(waves)
    windows = {}
    for name, boundary, low in (("before the steps", first_step, lock),
                                ("after the upward step", second_step, first_step),
                                ("after the downward step", time[-1], second_step)):
        chosen = window(found, boundary, period, f"window {name}")
        if chosen[0, 0] < low:
            raise LockFigureError(f"window {name} starts at {chosen[0, 0] * 1e9:.2f} ns, "
                                  f"before {low * 1e9:.2f} ns")
        windows[name] = chosen

    # check the supply levels in each window
    expected = {"before the steps": vdd, "after the upward step": vdd + SUPPLY_STEP,
                "after the downward step": vdd - SUPPLY_STEP}
    for name, chosen in windows.items():
        found_level = level(time, vsup, chosen[0, 0], chosen[-1, -1])
        if abs(found_level - expected[name]) > LEVEL_TOLERANCE:
            raise LockFigureError(f"vsup is {found_level:.4f} V in the window {name}, "
                                  f"expected {expected[name]:.4f} V")

    # measure the reference period before the steps
    held = windows["before the steps"]
    rises = reference[(reference >= held[0, 0]) & (reference <= held[-1, -1])]
    if len(rises) < 2:
        raise LockFigureError("fewer than two reference edges in the window before the steps")
    measured_period = (rises[-1] - rises[0]) / (len(rises) - 1)
    if abs(measured_period / period - 1) > PERIOD_TOLERANCE:
        raise LockFigureError(f"reference period is {measured_period * 1e9:.4f} ns, "
                              f"expected {period * 1e9:.4f} ns from SIGNOFF_FREF")

    # check that tap 0 follows a rising reference edge, not a falling one
    before = reference[reference < held[0, 0]]
    if len(before) == 0 or held[0, 0] - before[-1] > measured_period / 2:
        raise LockFigureError("tap 0 does not rise within half a period of a rising reference "
                              "edge; check the order of tap_p0 and tap_n0")

    delay = {name: float(np.mean(chosen[:, -1] - chosen[:, 0])) for name, chosen in windows.items()}
    held_delay = delay["before the steps"]
    tap = measured_period / TAPS_PER_PERIOD
    results["delay_periods"] = held_delay / measured_period
    results["phase_error_ps"] = abs(held_delay - measured_period) * 1e12
    results["supply_shift_tap"] = max(abs(delay["after the upward step"] - held_delay),
                                      abs(delay["after the downward step"] - held_delay)) / tap
    return results


def main():
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise LockFigureError("environment variable SIGNOFF_DIR is not set")
        vdd = environment_number("SIGNOFF_VDD")
        fref = environment_number("SIGNOFF_FREF")
        waves = rawfile.read(Path(folder) / RAW_NAME)
        results = figures(waves, vdd, fref)
    except (LockFigureError, rawfile.RawFileError, edges.EdgeError) as error:
        print(f"lockfig: {error}", file=sys.stderr)
        return 1

    if "lock_cycles" not in results:
        print("lockfig: locked never rises after reset, so no lock figures")
        return 0
    print(f"lock_cycles = {results['lock_cycles']}")
    if "delay_periods" in results:
        print(f"delay_periods = {results['delay_periods']:.5f}")
        print(f"phase_error_ps = {results['phase_error_ps']:.2f}")
        print(f"supply_shift_tap = {results['supply_shift_tap']:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
