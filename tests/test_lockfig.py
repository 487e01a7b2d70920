# Lock bench figure tests

import numpy as np
import pytest

from caytapdll import lockfig, rawfile

VDD = 1.8
FREF = 32e6
PERIOD = 1 / FREF
TAP = PERIOD / 16
INPUT_DELAY = 2e-9
CHAIN = (0, 4, 8, 12, 16)


def ramps(events, ramp, low, high, start):
    """Breakpoints of a logic waveform from its mid crossings, given as (time, rising)."""
    points = [(0.0, start)]
    for time, rising in events:
        before, after = (low, high) if rising else (high, low)
        points += [(time - ramp / 2, before), (time + ramp / 2, after)]
    return points


def lock_waves(lock_at=40.6 * PERIOD, delays=(PERIOD + 40e-12, None, None), swapped=(),
               steps=(8 * PERIOD, 13 * PERIOD), end=18.25 * PERIOD, drop=(), code=419):
    held, up, down = delays
    up = held if up is None else up
    down = held if down is None else down
    cycles = int(end / PERIOD) + 1
    signals = {}

    # reference, reset release and lock flag
    reference = []
    for cycle in range(cycles):
        start = cycle * PERIOD + 0.5e-9
        reference += [(start, True), (start + PERIOD / 2, False)]
    signals["ref"] = ramps(reference, 1e-9, 0, VDD, 0)
    signals["rst_n"] = ramps([(2.3 * PERIOD, True)], 1e-9, 0, VDD, 0)
    signals["locked"] = ramps([(lock_at, True)] if lock_at else [], 0.2e-9, 0, VDD, 0)
    for bit in range(10):
        level = VDD if code >> bit & 1 else 0.0
        signals[f"code{bit}"] = [(0.0, VDD - level), (1e-9, level)]

    # supply: up 20 mV, then down to 20 mV below nominal
    supply = [(0.0, VDD)]
    if steps:
        supply += [(steps[0], VDD), (steps[0] + 1e-9, VDD + 0.02),
                   (steps[1], VDD + 0.02), (steps[1] + 1e-9, VDD - 0.02)]
    signals["vsup"] = supply

    # taps: each edge keeps the delay of the supply level at its reference edge
    for tap in CHAIN:
        events = []
        for cycle in range(cycles):
            start = cycle * PERIOD + 0.5e-9
            delay = held if not steps or start < steps[0] else up if start < steps[1] else down
            rise = start + INPUT_DELAY + delay * tap / 16
            events += [(rise, True), (rise + PERIOD / 2, False)]
        events = [event for event in events if event[0] < end - 0.2e-9]
        true_half = ramps(events, 0.3e-9, 0, VDD, 0)
        complement = [(time, VDD - value) for time, value in true_half]
        positive, negative = (complement, true_half) if tap in swapped else (true_half, complement)
        signals[f"tap_p{tap}"] = positive
        signals[f"tap_n{tap}"] = negative

    # sample every waveform on the union of all breakpoints
    grid = np.unique(np.concatenate([[time for time, _ in points] for points in signals.values()]
                                    + [[0.0, end]]))
    grid = grid[(grid >= 0) & (grid <= end)]
    return grid, {name: np.interp(grid, *zip(*points)) for name, points in signals.items()
                  if name not in drop}


def record(tmp_path, **options):
    time, vectors = lock_waves(**options)
    rawfile.write(tmp_path / "lock.raw", time, vectors)
    return rawfile.read(tmp_path / "lock.raw")


def measure(tmp_path, settle=2 * PERIOD, **options):
    return lockfig.hold_figures(record(tmp_path, **options), VDD, FREF, settle)


def test_held_line(tmp_path):
    found = measure(tmp_path)
    assert found["delay_periods"] == pytest.approx(1 + 40e-12 / PERIOD, abs=1e-6)
    assert found["phase_error_ps"] == pytest.approx(40, abs=0.05)
    assert found["supply_shift_tap"] == pytest.approx(0, abs=1e-4)


@pytest.mark.parametrize("lock_at, cycles", [(40 * PERIOD + 0.5e-9, 38), (40 * PERIOD + 0.3e-9, 37),
                                             (10.9 * PERIOD, 8)])
def test_lock_cycles(tmp_path, lock_at, cycles):
    found, when = lockfig.lock_cycles(record(tmp_path, lock_at=lock_at, end=45 * PERIOD), VDD, FREF)
    assert found == cycles
    assert when == pytest.approx(lock_at, abs=0.2e-9)


def test_no_lock_gives_no_cycles(tmp_path):
    assert lockfig.lock_cycles(record(tmp_path, lock_at=None), VDD, FREF) == (None, None)


@pytest.mark.parametrize("code", [0, 419, 604, 1023])
def test_code_readback(tmp_path, code):
    assert lockfig.code_at(record(tmp_path, code=code), VDD, 5 * PERIOD, 10) == code


@pytest.mark.parametrize("first, second", [(419, 604), (604, 419)])
def test_code_readback_takes_the_moment_asked(tmp_path, first, second):
    waves = record(tmp_path, code=first)
    later = waves.time >= 10 * PERIOD
    for bit in range(10):
        waves.vectors[f"code{bit}"][later] = VDD if second >> bit & 1 else 0.0
    assert lockfig.code_at(waves, VDD, 5 * PERIOD, 10) == first
    assert lockfig.code_at(waves, VDD, 12 * PERIOD, 10) == second


def test_code_between_rails_fails(tmp_path):
    waves = record(tmp_path)
    waves.vectors["code3"] = np.full_like(waves.time, VDD / 2)
    with pytest.raises(lockfig.LockFigureError, match="code3"):
        lockfig.code_at(waves, VDD, 5 * PERIOD, 10)


@pytest.mark.parametrize("periods", [2.0, 0.5])
def test_harmonic_lock(tmp_path, periods):
    found = measure(tmp_path, delays=(periods * PERIOD, None, None))
    assert found["delay_periods"] == pytest.approx(periods, abs=1e-6)
    assert found["phase_error_ps"] == pytest.approx(abs(periods - 1) * PERIOD * 1e12, abs=0.05)


@pytest.mark.parametrize("up, down, worst", [(0.1, -0.2, 0.2), (0.3, -0.05, 0.3),
                                             (-0.12, 0.07, 0.12), (0.04, 0.09, 0.09)])
def test_supply_shift_takes_the_worse_step(tmp_path, up, down, worst):
    held = PERIOD + 20e-12
    found = measure(tmp_path, delays=(held, held + up * TAP, held + down * TAP))
    assert found["supply_shift_tap"] == pytest.approx(worst, abs=1e-4)
    assert found["delay_periods"] == pytest.approx(held / PERIOD, abs=1e-6)


@pytest.mark.parametrize("tap", [0, 8, 16])
def test_swapped_pair_fails(tmp_path, tap):
    with pytest.raises(lockfig.LockFigureError, match="tap_p.*tap_n"):
        measure(tmp_path, swapped=(tap,))


def test_every_pair_swapped_fails(tmp_path):
    with pytest.raises(lockfig.LockFigureError, match="tap_p0 and tap_n0"):
        measure(tmp_path, swapped=CHAIN)


def test_missing_step_fails(tmp_path):
    with pytest.raises(lockfig.LockFigureError, match="no upward supply step"):
        measure(tmp_path, steps=())


def test_window_before_settling_fails(tmp_path):
    with pytest.raises(lockfig.LockFigureError, match="before"):
        measure(tmp_path, settle=6 * PERIOD)


def test_short_record_fails(tmp_path):
    with pytest.raises(lockfig.LockFigureError, match="downward step"):
        measure(tmp_path, end=15.5 * PERIOD)


def test_missing_vector_fails(tmp_path):
    with pytest.raises(rawfile.RawFileError, match="vsup"):
        measure(tmp_path, drop=("vsup",))


def test_wrong_reference_frequency_fails(tmp_path):
    with pytest.raises(lockfig.LockFigureError, match="period"):
        lockfig.hold_figures(record(tmp_path), VDD, 40e6, 2 * PERIOD)


def search_waves(tmp_path, fall=47.0 * PERIOD, trial=604, end_code=419, rise=None,
                 boost_start=VDD, drop=(), end=60 * PERIOD):
    # the code moves from the last trial to the search end code on the edge where boost falls
    events = [] if fall is None else [(fall, False)]
    if rise is not None:
        events.append((rise, True))
    signals = {"rst_n": ramps([(2.3 * PERIOD, True)], 1e-9, 0, VDD, 0)}
    boost = [(0.0, boost_start)]
    for time, rising in events:
        before, after = (0, VDD) if rising else (VDD, 0)
        boost += [(time - 0.1e-9, before), (time + 0.1e-9, after)]
    signals["boost"] = boost
    for bit in range(10):
        old = VDD if trial >> bit & 1 else 0.0
        new = VDD if end_code >> bit & 1 else 0.0
        change = fall if fall is not None else end
        signals[f"code{bit}"] = [(0.0, old), (change - 0.1e-9, old), (change + 0.05e-9, new)]
    grid = np.unique(np.concatenate([[time for time, _ in points] for points in signals.values()]
                                    + [np.linspace(0, end, 2001)]))
    grid = grid[(grid >= 0) & (grid <= end)]
    vectors = {name: np.interp(grid, *zip(*points)) for name, points in signals.items()
               if name not in drop}
    rawfile.write(tmp_path / "search.raw", grid, vectors)
    return rawfile.read(tmp_path / "search.raw")


@pytest.mark.parametrize("trial, end_code", [(604, 419), (419, 604), (0, 1023)])
def test_search_end_reads_the_code_after_boost_falls(tmp_path, trial, end_code):
    code, when = lockfig.search_end(search_waves(tmp_path, trial=trial, end_code=end_code),
                                    VDD, FREF, 10)
    assert code == end_code
    assert when == pytest.approx(47 * PERIOD, abs=0.05e-9)


def test_search_end_without_a_fall_gives_nothing(tmp_path):
    assert lockfig.search_end(search_waves(tmp_path, fall=None), VDD, FREF, 10) == (None, None)


def test_boost_low_at_release_fails(tmp_path):
    with pytest.raises(lockfig.LockFigureError, match="not high"):
        lockfig.search_end(search_waves(tmp_path, boost_start=0.0, fall=None), VDD, FREF, 10)


def test_boost_rising_again_fails(tmp_path):
    with pytest.raises(lockfig.LockFigureError, match="rises again"):
        lockfig.search_end(search_waves(tmp_path, rise=50 * PERIOD), VDD, FREF, 10)


def test_record_ending_at_the_fall_fails(tmp_path):
    with pytest.raises(lockfig.LockFigureError, match="record ends"):
        lockfig.search_end(search_waves(tmp_path, end=47.1 * PERIOD), VDD, FREF, 10)


@pytest.mark.parametrize("missing", ["boost", "rst_n", "code4"])
def test_search_end_without_a_vector_fails(tmp_path, missing):
    with pytest.raises(rawfile.RawFileError, match=missing):
        lockfig.search_end(search_waves(tmp_path, drop=(missing,)), VDD, FREF, 10)
