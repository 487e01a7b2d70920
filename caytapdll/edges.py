# Threshold crossings and edge following

import numpy as np


class EdgeError(Exception):
    pass


DIRECTIONS = ("rise", "fall", "both")


def crossings(time, signal, level=0.0, direction="rise"):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if direction not in DIRECTIONS:
        raise EdgeError(f"direction must be one of {', '.join(DIRECTIONS)}, not '{direction}'")
    if time.shape != signal.shape or time.ndim != 1:
        raise EdgeError(f"time and signal differ in shape ({time.shape} and {signal.shape})")
    if len(time) < 2:
        return np.empty(0)

    # a sample exactly at the level counts on the side it is heading to
    offset = signal - level
    before, after = offset[:-1], offset[1:]
    rising = (before < 0) & (after >= 0)
    falling = (before > 0) & (after <= 0)
    selected = {"rise": rising, "fall": falling, "both": rising | falling}[direction]
    index = np.nonzero(selected)[0]

    # interpolate linearly between the two samples
    share = -before[index] / (after[index] - before[index])
    return time[index] + share * (time[index + 1] - time[index])


def differential_crossings(time, positive, negative, direction="rise"):
    positive = np.asarray(positive, dtype=float)
    negative = np.asarray(negative, dtype=float)
    if positive.shape != negative.shape:
        raise EdgeError(f"pair halves differ in shape ({positive.shape} and {negative.shape})")
    return crossings(time, positive - negative, 0.0, direction)


def first_after(times, start, label="signal"):
    times = np.asarray(times, dtype=float)
    later = times[times > start]
    if len(later) == 0:
        raise EdgeError(f"{label} has no crossing after {start:.6e} s")
    return float(later[0])


def follow_edge(start, chain, labels=None):
    """Return the times of one edge along a chain of taps, starting at a crossing of the first.

    Each later tap's edge is its first crossing after the previous tap's, which holds while
    the delay between neighbours in the chain is shorter than one period.
    """
    labels = labels or [f"tap {index + 1} of the chain" for index in range(len(chain))]
    times = [float(start)]
    for crossing_times, label in zip(chain, labels):
        times.append(first_after(crossing_times, times[-1], label))
    return times
