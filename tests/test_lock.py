# Lock and supply bench deck tests

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from caytapdll import lock, loopdeck, supply

ROOT = Path(__file__).resolve().parent.parent
HEADER = Path("/h/header.spice")
NETLIST = Path("/n/cells.spice")


def instances(deck):
    return {line.split()[0]: line.split()[1:] for line in deck.splitlines()
            if line and line[0] in "xvrai"}


@pytest.mark.parametrize("code, therm_on, bins", [(0, 0, "0000"), (419, 26, "0011"),
                                                  (1023, 63, "1111"), (16, 1, "0000")])
def test_code_levels(code, therm_on, bins):
    therm, binary = loopdeck.code_levels(code)
    assert sum(therm) == therm_on and all(therm[:therm_on]) and len(therm) == 63
    assert "".join("1" if bit else "0" for bit in reversed(binary)) == bins


@pytest.mark.parametrize("code", [-1, 1024, 3.5, "12"])
def test_code_out_of_range_fails(code):
    with pytest.raises(loopdeck.DeckError):
        loopdeck.code_levels(code)


def test_hold_deck_holds_the_code(tmp_path):
    deck = lock.hold_deck(HEADER, NETLIST, 24e6, 419, tmp_path / "hold.raw")
    found = instances(deck)
    assert found["vtherm25"][-1] == "{vdd}" and found["vtherm26"][-1] == "{0}"
    assert found["vbin0"][-1] == "{vdd}" and found["vbin2"][-1] == "{0}"
    assert found["xdt62"] == ["therma62", "0", "0", "vdd", "vdd", "therm62", loopdeck.BUFFER]
    assert "alogic" not in deck and "d_cosim" not in deck
    assert ".param fref=24000000" in deck


def test_hold_deck_steps_the_supply(tmp_path):
    deck = lock.hold_deck(HEADER, NETLIST, 25e6, 512, tmp_path / "hold.raw")
    supply_line = next(line for line in deck.splitlines() if line.startswith("vsup "))
    values = supply_line.split("pwl(")[1].rstrip(")").split()
    times = [float(value) for value in values[0::2]]
    assert times == pytest.approx([0, 320e-9, 321e-9, 600e-9, 601e-9])
    assert values[1::2] == ["{vdd}", "{vdd}", "{vdd+0.02}", "{vdd+0.02}", "{vdd-0.02}"]
    assert "tran 1e-10 8.800000e-07 0 1e-10" in deck


def test_search_deck_stops_at_lock(tmp_path):
    deck = lock.search_deck(HEADER, NETLIST, 40e6, tmp_path / "search.raw")
    lines = deck.splitlines()
    assert "stop when v(locked) > 0.9" in lines
    tran = next(line for line in lines if line.startswith("tran "))
    assert float(tran.split()[2]) == pytest.approx(86 / 40e6)
    assert lines.index("stop when v(locked) > 0.9") < lines.index(tran)
    assert "dll_ctrl_cosim.vvp" in deck and "xtrtol=7" in deck and "delay=200p" in deck


def test_search_deck_bridges_the_code_readback(tmp_path):
    deck = lock.search_deck(HEADER, NETLIST, 40e6, tmp_path / "search.raw")
    flat = " ".join(line.lstrip("+") for line in deck.splitlines())
    outputs = flat.split("alogic [")[1].split("] dll_logic")[0].split("] [")[1].split()
    assert outputs[:11] == [f"d_code{bit}" for bit in range(9, -1, -1)] + ["d_locked"]
    assert outputs[-1] == "d_therm0" and len(outputs) == 78
    analog = flat.split("aout [")[1].split("] to_analog")[0].split("] [")[1].split()
    assert analog[-10:] == [f"code{bit}" for bit in range(10)]


def test_loop_deck_keeps_the_reference_current_apart(tmp_path):
    deck = supply.loop_deck(HEADER, NETLIST, 40e6, tmp_path / "loop.raw")
    found = instances(deck)
    assert found["iiref"][:2] == ["vbench", "iref"]
    assert found["vbench"] == ["vbench", "0", "{vdd}"]
    assert "resume" in deck


def test_replay_keeps_edges_and_drops_flat_stretches():
    time = np.linspace(0, 10e-9, 1001)
    values = np.clip((time - 5e-9) / 0.2e-9, 0, 1) * 1.8
    kept_time, kept = supply.replay_points(time, values)
    assert len(kept_time) < 40
    assert np.max(np.abs(np.interp(time, kept_time, kept) - values)) < 0.01
    assert kept_time[0] == 0 and kept_time[-1] == pytest.approx(10e-9)


def test_replay_of_garbled_record_fails():
    with pytest.raises(supply.SupplyError):
        supply.replay_points([0.0, 1.0], [0.0])


@pytest.mark.parametrize("start, end, expected", [(0.0, 2.0, 1.0), (1.0, 2.0, 1.5), (0.0, 1.0, 0.5)])
def test_mean_current(start, end, expected):
    time = np.array([0.0, 1.0, 2.0])
    assert supply.mean_current(time, time.copy(), start, end) == pytest.approx(expected)


def test_mean_current_outside_record_fails():
    with pytest.raises(supply.SupplyError, match="outside"):
        supply.mean_current(np.array([0.0, 1.0]), np.array([1.0, 1.0]), 0.5, 2.0)


def test_kit_cells_are_found_and_missing_ones_fail():
    library = ".subckt sky130_fd_sc_hd__inv_1 A Y\nm1 Y A 0 0 n\n.ends\n"
    netlist = "x1 a y sky130_fd_sc_hd__inv_1\n"
    assert ".subckt sky130_fd_sc_hd__inv_1" in supply.kit_cells(netlist, library)
    with pytest.raises(supply.SupplyError, match="nand2_1"):
        supply.kit_cells(netlist + "x2 a b y sky130_fd_sc_hd__nand2_1\n", library)


@pytest.mark.parametrize("module", ["caytapdll.lock", "caytapdll.supply"])
def test_command_without_environment_fails(tmp_path, module):
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    environment["PYTHONPATH"] = str(ROOT)
    result = subprocess.run([sys.executable, "-m", module], cwd=tmp_path, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_HEADER" in result.stderr
    assert " = " not in result.stdout
