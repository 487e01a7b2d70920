# Lock and supply bench deck tests

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from caytapdll import gates_cosim, lock, loopdeck, supply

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


def dut_line(deck):
    flat = " ".join(line.lstrip("+") for line in deck.split("xdut ", 1)[1].split("\n*")[0]
                    .splitlines())
    ports = flat.split()
    assert ports[-1] == "dll" and len(ports) == 4 + 63 + 4 + 34 + 3 + 1
    return ports


def dut_ports(deck):
    ports = dut_line(deck)
    return ports[4:4 + 63], ports[4 + 63:4 + 67]


def test_hold_deck_ties_the_code_to_the_rails(tmp_path):
    deck = lock.hold_deck(HEADER, NETLIST, 24e6, 419, tmp_path / "hold.raw")
    therm, binary = dut_ports(deck)
    assert therm == ["vdd"] * 26 + ["0"] * 37
    assert binary == ["vdd", "vdd", "0", "0"]
    found = instances(deck)
    assert not any(name.startswith(("xdt", "xdb", "vtherm", "vbin")) for name in found)
    assert found["xs16"] == ["tap_p16", "0", "0", "vdd", "vdd", "tap16", loopdeck.BUFFER]
    assert "alogic" not in deck and "d_cosim" not in deck
    assert ".param fref=24000000" in deck
    assert dut_line(deck)[-4:] == ["late", "clk_s", "0", "dll"]
    assert "xdboost" not in found


def test_search_deck_drives_the_code_from_kit_buffers(tmp_path):
    deck = lock.search_deck(HEADER, NETLIST, 40e6, tmp_path / "search.raw")
    found = instances(deck)
    assert found["xdt62"] == ["therma62", "0", "0", "vdd", "vdd", "therm62", loopdeck.BUFFER]
    assert found["xdb3"] == ["bina3", "0", "0", "vdd", "vdd", "bin3", loopdeck.BUFFER]
    assert dut_ports(deck) == ([f"therm{index}" for index in range(63)],
                               ["bin0", "bin1", "bin2", "bin3"])
    assert dut_line(deck)[-4:] == ["late", "clk_s", "boost", "dll"]
    assert found["xdboost"] == ["boosta", "0", "0", "vdd", "vdd", "boost", loopdeck.BUFFER]
    saved = next(line for line in deck.splitlines() if line.startswith("save "))
    assert "v(boost)" in saved.split()


def reference_pulse(deck):
    line = next(line for line in deck.splitlines() if line.startswith("vref "))
    return line.split("pulse(")[1].rstrip(")").split()


@pytest.mark.parametrize("duty", [0.4, 0.6])
def test_both_decks_take_the_duty_cycle(tmp_path, duty):
    for deck in (lock.search_deck(HEADER, NETLIST, 40e6, tmp_path / "s.raw", duty),
                 lock.hold_deck(HEADER, NETLIST, 40e6, 512, tmp_path / "h.raw", duty)):
        assert f".param duty={duty:g}" in deck.splitlines()
        assert reference_pulse(deck)[5:] == ["{duty/fref-1n}", "{1/fref}"]


def test_duty_cycle_defaults_to_half(tmp_path):
    deck = lock.search_deck(HEADER, NETLIST, 40e6, tmp_path / "s.raw")
    assert ".param duty=0.5" in deck.splitlines()


@pytest.mark.parametrize("duty", [0, 1, 1.5, -0.2, "0.4", 0.02, 0.98])
def test_bad_duty_cycle_fails(tmp_path, duty):
    with pytest.raises(loopdeck.DeckError, match="duty cycle"):
        lock.search_deck(HEADER, NETLIST, 40e6, tmp_path / "s.raw", duty)


def test_duty_cycle_from_the_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DUTY", raising=False)
    assert lock.duty_cycle() == 0.5
    monkeypatch.setenv("SIGNOFF_DUTY", "0.4")
    assert lock.duty_cycle() == 0.4
    monkeypatch.setenv("SIGNOFF_DUTY", "forty")
    with pytest.raises(lock.LockError, match="SIGNOFF_DUTY"):
        lock.duty_cycle()


def test_hold_deck_steps_the_supply(tmp_path):
    deck = lock.hold_deck(HEADER, NETLIST, 25e6, 512, tmp_path / "hold.raw")
    supply_line = next(line for line in deck.splitlines() if line.startswith("vsup "))
    values = supply_line.split("pwl(")[1].rstrip(")").split()
    times = [float(value) for value in values[0::2]]
    assert times == pytest.approx([0, 880e-9, 881e-9, 1080e-9, 1081e-9])
    assert values[1::2] == ["{vdd}", "{vdd}", "{vdd+0.02}", "{vdd+0.02}", "{vdd-0.02}"]
    assert "tran 1e-10 1.280000e-06 0 1e-10" in deck


def test_search_deck_stops_at_lock(tmp_path):
    deck = lock.search_deck(HEADER, NETLIST, 40e6, tmp_path / "search.raw")
    lines = deck.splitlines()
    stop = next(line for line in lines if line.startswith("stop when v(locked) > "))
    # the record must end above half supply at 1.98 V and still end at 1.62 V
    assert 0.99 < float(stop.split()[-1]) < 1.62
    tran = next(line for line in lines if line.startswith("tran "))
    assert float(tran.split()[2]) == pytest.approx(86 / 40e6)
    assert lines.index(stop) < lines.index(tran)
    assert "dll_ctrl_cosim.vvp" in deck and "xtrtol=7" in deck and "delay=200p" in deck


def test_search_deck_bridges_the_code_readback(tmp_path):
    deck = lock.search_deck(HEADER, NETLIST, 40e6, tmp_path / "search.raw")
    flat = " ".join(line.lstrip("+") for line in deck.splitlines())
    outputs = flat.split("alogic [")[1].split("] dll_logic")[0].split("] [")[1].split()
    assert outputs[:12] == ["d_boost"] + [f"d_code{bit}" for bit in range(9, -1, -1)] + ["d_locked"]
    assert outputs[-1] == "d_therm0" and len(outputs) == 79
    driven, analog = (part.split() for part in
                      flat.split("aout [")[1].split("] to_analog")[0].split("] ["))
    assert analog[-11:] == [f"code{bit}" for bit in range(10)] + ["boosta"]
    assert driven[-11:] == [f"d_code{bit}" for bit in range(10)] + ["d_boost"]


def test_loop_deck_keeps_the_reference_current_apart(tmp_path):
    deck = supply.loop_deck(HEADER, NETLIST, 40e6, tmp_path / "loop.raw")
    found = instances(deck)
    assert found["iiref"][:2] == ["vbench", "iref"]
    assert found["vbench"] == ["vbench", "0", "{vdd}"]
    assert "resume" in deck and "i(vsup)" in deck
    lines = deck.splitlines()
    assert lines.index("delete all") < lines.index("resume")


@pytest.mark.parametrize("start, end, expected", [(0.0, 2.0, 1.0), (1.0, 2.0, 1.5), (0.0, 1.0, 0.5)])
def test_mean_current(start, end, expected):
    time = np.array([0.0, 1.0, 2.0])
    assert supply.mean_current(time, time.copy(), start, end) == pytest.approx(expected)


def test_mean_current_outside_record_fails():
    with pytest.raises(supply.SupplyError, match="outside"):
        supply.mean_current(np.array([0.0, 1.0]), np.array([1.0, 1.0]), 0.5, 2.0)


REPORT = """Annotated 1646 pin activities.
Group                  Internal  Switching    Leakage      Total
Sequential             7.14e-05   3.04e-06   5.52e-10   7.44e-05  70.5%
Total                  8.14e-05   2.41e-05   1.30e-09   1.05e-04 100.0%
"""


def test_total_power_reads_the_total_row():
    assert supply.total_power(REPORT) == pytest.approx(1.05e-4)


@pytest.mark.parametrize("report, message", [
    (REPORT.replace("1646", "12"), "activity"),
    (REPORT.replace("Total                  8.14e-05", "Sum 8.14e-05"), "Total row"),
    (REPORT.replace("1.05e-04 100.0%", "2.10e-04 100.0%"), "add up"),
    (REPORT.replace("2.41e-05", "two"), "unreadable"),
    ("", "activity")])
def test_garbled_power_report_fails(report, message):
    with pytest.raises(supply.SupplyError, match=message):
        supply.total_power(report)


def test_power_script_reads_the_window_activity():
    script = supply.power_script(40e6, Path("/w/window.vcd")).splitlines()
    assert "create_clock -name clk -period 25.0000 [get_ports clk]" in script
    assert "read_vcd -scope dll_ctrl_gates_cosim/core /w/window.vcd" in script
    assert script.index("link_design dll_ctrl") < script.index("report_power")


def test_loop_deck_runs_the_kit_cell_logic(tmp_path):
    deck = supply.loop_deck(HEADER, NETLIST, 40e6, tmp_path / "loop.raw")
    assert "build/logic/dll_ctrl_gates_cosim.vvp" in deck


NETLIST_PORTS = ("module dll_ctrl(clk, rst_n, late, " + ", ".join(f"\\tap[{tap}] " for tap in range(16))
                 + ", test_force, " + ", ".join(f"\\test_code[{bit}] " for bit in range(10))
                 + ", " + ", ".join(f"\\therm[{index}] " for index in range(63))
                 + ", " + ", ".join(f"\\bin[{bit}] " for bit in range(4)) + ", locked, "
                 + ", ".join(f"\\code[{bit}] " for bit in range(10)) + ", boost);\n")


def test_gate_wrapper_maps_ports_to_vector_bits():
    ports = gates_cosim.module_ports(NETLIST_PORTS)
    assert len(ports) == 109
    assert [gates_cosim.connection(port) for port in ports[:4]] == ["din[0]", "din[1]", "din[2]",
                                                                     "din[3]"]
    assert gates_cosim.connection("\\tap[15]") == "din[18]"
    assert gates_cosim.connection("\\test_code[9]") == "din[29]"
    assert gates_cosim.connection("\\therm[62]") == "dout[62]"
    assert gates_cosim.connection("\\bin[0]") == "dout[63]"
    assert gates_cosim.connection("locked") == "dout[67]"
    assert gates_cosim.connection("\\code[9]") == "dout[77]"
    assert gates_cosim.connection("boost") == "dout[78]"
    text = gates_cosim.wrapper(ports)
    assert "@(posedge dout[67]);" in text and "repeat (4) @(posedge din[0]);" in text
    assert "output wire [78:64] dout_high," in text


def test_gate_wrapper_rejects_unknown_or_missing_ports():
    ports = gates_cosim.module_ports(NETLIST_PORTS)
    with pytest.raises(gates_cosim.WrapperError, match="spare"):
        gates_cosim.wrapper(ports + ["spare"])
    with pytest.raises(gates_cosim.WrapperError, match="78 of the 79"):
        gates_cosim.wrapper([port for port in ports if port != "locked"])
    with pytest.raises(gates_cosim.WrapperError, match="78 of the 79"):
        gates_cosim.wrapper([port for port in ports if port != "boost"])
    with pytest.raises(gates_cosim.WrapperError, match="no module"):
        gates_cosim.module_ports("module other(a);")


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
