# Lock bench figures

import numpy as np

from caytapdll import edges

CHAIN = (0, 4, 8, 12, 16)
TAPS_PER_PERIOD = 16
WINDOW_EDGES = 3
SUPPLY_STEP = 0.02
LEVEL_TOLERANCE = 0.002
PERIOD_TOLERANCE = 0.01
SPACING_TOLERANCE = 0.1
STEP_TOLERANCE = 0.25


class LockFigureError(Exception):
    pass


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


def reference_edges(waves, vdd, period):
    reference = edges.crossings(waves.time, waves["ref"], vdd / 2, "rise")
    if len(reference) < 2:
        raise LockFigureError("ref has fewer than two rising edges")
    overall = float(np.mean(np.diff(reference)))
    if abs(overall / period - 1) > PERIOD_TOLERANCE:
        raise LockFigureError(f"reference period is {overall * 1e9:.4f} ns, "
                              f"expected {period * 1e9:.4f} ns from SIGNOFF_FREF")
    return reference


def lock_cycles(waves, vdd, fref):
    waves.require("ref", "rst_n", "locked")
    time = waves.time
    reference = reference_edges(waves, vdd, 1 / fref)

    # count reference cycles from reset release to lock
    releases = edges.crossings(time, waves["rst_n"], vdd / 2, "rise")
    if len(releases) == 0:
        raise LockFigureError("rst_n never rises")
    release = releases[0]
    locks = edges.crossings(time, waves["locked"], vdd / 2, "rise")
    locks = locks[locks > release]
    if len(locks) == 0:
        return None, None
    lock = float(locks[0])
    return int(np.count_nonzero((reference > release) & (reference <= lock))), lock


def code_at(waves, vdd, moment, bits):
    # read the code readback at the first sample from moment on; every bit must sit at a rail
    waves.require(*[f"code{bit}" for bit in range(bits)])
    after = np.nonzero(waves.time >= moment)[0]
    if len(after) == 0:
        raise LockFigureError(f"the record ends before {moment * 1e9:.2f} ns")
    index = after[0]
    code = 0
    for bit in range(bits):
        level = float(waves[f"code{bit}"][index])
        if 0.1 * vdd < level < 0.9 * vdd:
            raise LockFigureError(f"code{bit} is at {level:.3f} V, between the rails")
        code |= int(level > vdd / 2) << bit
    return code


def search_end(waves, vdd, fref, bits):
    # boost falls on the edge of the last search decision, which also sets the code
    waves.require("rst_n", "boost")
    time = waves.time
    releases = edges.crossings(time, waves["rst_n"], vdd / 2, "rise")
    if len(releases) == 0:
        raise LockFigureError("rst_n never rises")
    release = float(releases[0])
    boost = waves["boost"]
    at_release = float(np.interp(release, time, boost))
    if at_release < 0.9 * vdd:
        raise LockFigureError(f"boost is at {at_release:.3f} V at reset release, not high")

    falls = edges.crossings(time, boost, vdd / 2, "fall")
    falls = falls[falls > release]
    if len(falls) == 0:
        return None, None
    fall = float(falls[0])
    rises = edges.crossings(time, boost, vdd / 2, "rise")
    rises = rises[rises > fall]
    if len(rises):
        raise LockFigureError(f"boost rises again at {rises[0] * 1e9:.2f} ns after it fell at "
                              f"{fall * 1e9:.2f} ns")

    # read the code a quarter period on, well before tracking can move it
    return code_at(waves, vdd, fall + 0.25 / fref, bits), fall


def hold_figures(waves, vdd, fref, settle):
    waves.require("ref", "vsup", *[f"tap_{half}{tap}" for tap in CHAIN for half in "pn"])
    time = waves.time
    period = 1 / fref
    reference = reference_edges(waves, vdd, period)

    # find the supply steps
    vsup = waves["vsup"]
    first_step, second_step = supply_steps(time, vsup, vdd)
    print(f"lockfig: supply steps at {first_step * 1e9:.2f} and {second_step * 1e9:.2f} ns",
          flush=True)

    # take the delay windows
    found = line_edges(waves)
    windows = {}
    for name, boundary, low in (("before the steps", first_step, settle),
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
    return {"delay_periods": held_delay / measured_period,
            "phase_error_ps": abs(held_delay - measured_period) * 1e12,
            "supply_shift_tap": max(abs(delay["after the upward step"] - held_delay),
                                    abs(delay["after the downward step"] - held_delay)) / tap}
