# Lock bench figure tests

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from caytapdll import lockfig, rawfile

ROOT = Path(__file__).resolve().parent.parent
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
               steps=(88 * PERIOD, 100 * PERIOD), end=112.25 * PERIOD, drop=()):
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


def measure(tmp_path, **options):
    time, vectors = lock_waves(**options)
    rawfile.write(tmp_path / "lock.raw", time, vectors)
    return lockfig.figures(rawfile.read(tmp_path / "lock.raw"), VDD, FREF)


def run_script(folder, fref=FREF):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD),
                       SIGNOFF_FREF=str(fref), PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "caytapdll.lockfig"], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def test_locked_line(tmp_path):
    found = measure(tmp_path)
    assert found["lock_cycles"] == 38
    assert found["delay_periods"] == pytest.approx(1 + 40e-12 / PERIOD, abs=1e-6)
    assert found["phase_error_ps"] == pytest.approx(40, abs=0.05)
    assert found["supply_shift_tap"] == pytest.approx(0, abs=1e-4)


@pytest.mark.parametrize("lock_at, cycles", [(40 * PERIOD + 0.5e-9, 38), (40 * PERIOD + 0.3e-9, 37),
                                             (10.9 * PERIOD, 8)])
def test_lock_cycles(tmp_path, lock_at, cycles):
    assert measure(tmp_path, lock_at=lock_at)["lock_cycles"] == cycles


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


def test_late_lock_gives_lock_cycles_alone(tmp_path):
    results = measure(tmp_path, lock_at=86 * PERIOD)
    assert results["lock_cycles"] == 83
    assert "delay_periods" not in results and "phase_error_ps" not in results


def test_short_record_fails(tmp_path):
    with pytest.raises(lockfig.LockFigureError, match="downward step"):
        measure(tmp_path, end=102.5 * PERIOD)


def test_script_prints_figures(tmp_path):
    time, vectors = lock_waves()
    rawfile.write(tmp_path / "lock.raw", time, vectors)
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert lines["lock_cycles"] == "38"
    assert float(lines["delay_periods"]) == pytest.approx(1.00128, abs=1e-5)
    assert float(lines["phase_error_ps"]) == pytest.approx(40, abs=0.01)
    assert "supply_shift_tap" in lines


def test_script_without_lock_prints_no_figure(tmp_path):
    time, vectors = lock_waves(lock_at=None)
    rawfile.write(tmp_path / "lock.raw", time, vectors)
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "=" not in result.stdout
    assert "never rises" in result.stdout


def test_script_missing_vector_fails(tmp_path):
    time, vectors = lock_waves(drop=("vsup",))
    rawfile.write(tmp_path / "lock.raw", time, vectors)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "vsup" in result.stderr
    assert "=" not in result.stdout


def test_script_missing_file_fails(tmp_path):
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "lock.raw" in result.stderr and "not found" in result.stderr


def test_script_cut_off_file_fails(tmp_path):
    time, vectors = lock_waves()
    rawfile.write(tmp_path / "lock.raw", time, vectors)
    data = (tmp_path / "lock.raw").read_bytes()
    (tmp_path / "lock.raw").write_bytes(data[:-1000])
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "cut off" in result.stderr


def test_script_wrong_reference_frequency_fails(tmp_path):
    time, vectors = lock_waves()
    rawfile.write(tmp_path / "lock.raw", time, vectors)
    result = run_script(tmp_path, fref=40e6)
    assert result.returncode != 0
    assert "period" in result.stderr
