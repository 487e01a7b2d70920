# Lock band table tests

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("lock_band", ROOT / "scripts" / "lock_band.py")
lock_band = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(lock_band)

LOG = """lock: corner tt, reference 28 MHz, duty cycle 0.5
lock: search: running ngspice on /w/search.sp
lock: search: ngspice took 1204.5 s of CPU time
lock: the search ended at 1652.10 ns with code 377
search_end_code = 377
lock: locked after 64 cycles at code 375
lock_cycles = 64
lock_code = 375
lock: hold: running ngspice on /w/hold.sp
lock: hold: ngspice took 401.5 s of CPU time
lockfig: supply steps at 285.71 and 464.29 ns
delay_periods = 0.99512
phase_error_ps = 174.25
supply_shift_tap = 0.10412
lock: both runs took 1606.0 s of CPU time
"""

NO_LOCK = """lock: corner ff_hot, reference 36 MHz, duty cycle 0.5
lock: search: ngspice took 1500.0 s of CPU time
lock: the search ended at 1210.00 ns with code 690
search_end_code = 690
lock: locked never rises within 86 cycles, so no lock figures
lock: the search run took 1500.0 s of CPU time
"""


def write_point(folder, name, text):
    run = folder / name / "run" / "spec" / "lock" / "tt_fref_28000000.0"
    run.mkdir(parents=True)
    (run / "command.log").write_text(text)


def test_point_known_answer():
    print("reading a locked point")
    point = lock_band.read_point("tt-28e6", LOG)
    assert point["lock_cycles"] == 64 and point["search_end_code"] == 377
    assert point["lock_code"] == 375 and point["cpu"] == pytest.approx(1606.0)
    assert point["phase_error_ps"] == pytest.approx(174.25)
    cells = lock_band.row(point)
    assert cells[:7] == ["tt", "28", "0.5", "64", "377", "375", "+2"]
    assert cells[-2:] == ["1606", "phase error"]


@pytest.mark.parametrize("end, frozen, offset, missed", [
    (371, 375, "-4", "search end"), (378, 375, "+3", "none"), (372, 375, "-3", "none"),
    (379, 375, "+4", "search end")])
def test_search_end_offset_keeps_its_sign(end, frozen, offset, missed):
    text = (LOG.replace("search_end_code = 377", f"search_end_code = {end}")
            .replace("lock_code = 375", f"lock_code = {frozen}")
            .replace("phase_error_ps = 174.25", "phase_error_ps = 120.00"))
    cells = lock_band.row(lock_band.read_point("tt-28e6", text))
    assert cells[6] == offset and cells[-1] == missed


def test_duty_point_and_limits():
    text = (LOG.replace("duty cycle 0.5", "duty cycle 0.4").replace("reference 28", "reference 40")
            .replace("lock_cycles = 64", "lock_cycles = 84")
            .replace("delay_periods = 0.99512", "delay_periods = 1.99512")
            .replace("supply_shift_tap = 0.10412", "supply_shift_tap = 0.26"))
    cells = lock_band.row(lock_band.read_point("tt-40e6-0.4", text))
    assert cells[:4] == ["tt", "40", "0.4", "84"]
    assert cells[-1] == "lock, harmonic, phase error, supply step"


def test_point_without_lock():
    point = lock_band.read_point("ff_hot-36e6", NO_LOCK)
    cells = lock_band.row(point)
    assert cells[3:7] == ["no lock", "690", "", ""] and cells[-1] == "no lock"
    assert cells[-2] == "1500"


@pytest.mark.parametrize("name, text, message", [
    ("tt-28e6", LOG.replace("lock_cycles = 64", "lock_cycles = sixty"), "not a number"),
    ("tt-28e6", LOG.replace("phase_error_ps = 174.25\n", ""), "phase_error_ps"),
    ("tt-28e6", LOG.replace("search_end_code = 377\n", ""), "search_end_code"),
    ("tt-28e6", LOG + "lock: error: lockfig failed\n", "lock: error"),
    ("tt-28e6", LOG.replace("corner tt", "corner ff_hot"), "the bench ran ff_hot"),
    ("tt-28e6", LOG.replace("reference 28", "reference 24"), "the bench ran tt, 24 MHz"),
    ("tt-28e6-0.4", LOG, "duty 0.5"),
    ("tt-28e6", LOG.replace("corner tt, ", ""), "does not name"),
    ("tt-28e6", LOG.replace("ngspice took", "ngspice used"), "CPU time"),
    ("tt-28e6", LOG + "lock_code = 376\n", "printed twice"),
    ("tt", LOG, "corner-fref"),
    ("tt-fast", LOG, "no number"),
    ("tt-28e6", "", "does not name"),
])
def test_garbled_point_fails(name, text, message):
    with pytest.raises(lock_band.BandError, match=message):
        lock_band.read_point(name, text)


def test_collector_writes_the_table_and_fails_on_a_missing_point(tmp_path, capsys):
    write_point(tmp_path, "tt-28e6", LOG)
    write_point(tmp_path, "ff_hot-36e6", NO_LOCK)
    status = lock_band.main([str(tmp_path), "tt-28e6", "ff_hot-36e6", "ss_cold-28e6"])
    output = capsys.readouterr()
    assert status == 1
    assert "ss_cold-28e6: 0 command logs" in output.err
    assert "2 of 3 points read, 2 miss a limit" in output.out
    table = (tmp_path / "table.rst").read_text()
    assert table.startswith(".. list-table::")
    assert "   * - tt\n     - 28\n     - 0.5\n     - 64\n     - 377\n     - 375\n     - +2" in table
    assert "     - no lock" in table


def test_collector_passes_when_every_point_reads(tmp_path, capsys):
    write_point(tmp_path, "tt-28e6", LOG)
    assert lock_band.main([str(tmp_path), "tt-28e6"]) == 0
    assert "1 of 1 points read" in capsys.readouterr().out
