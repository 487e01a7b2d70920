# Gate netlist to SPICE conversion

import os
from pathlib import Path

import pytest

from caytapdll import verilog_spice
from caytapdll.verilog_spice import NetlistError

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="module")
def kit():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT must point at the kit"
    cells = verilog_spice.read_cell_pins(Path(root) / verilog_spice.KIT_SPICE)
    outputs = verilog_spice.read_output_pins(Path(root) / verilog_spice.KIT_LIBERTY)
    return cells, outputs


def convert_case(name, kit):
    cells, outputs = kit
    module = verilog_spice.parse_verilog((CASES / name).read_text())
    return verilog_spice.convert(module, cells, outputs, name)


def test_small_netlist_matches_hand_written_answer(kit):
    print("converting the small hand-written netlist")
    expected = (CASES / "verilog_spice_small.spice").read_text()
    assert convert_case("verilog_spice_small.v", kit) == expected


def test_kit_pin_order_and_outputs(kit):
    cells, outputs = kit
    assert cells["sky130_fd_sc_hd__dfrtp_1"] == ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB",
                                                  "VPWR", "Q"]
    assert cells["sky130_fd_sc_hd__dlclkp_1"] == ["CLK", "GATE", "VGND", "VNB", "VPB", "VPWR",
                                                   "GCLK"]
    assert outputs["sky130_fd_sc_hd__dlclkp_1"] == {"GCLK"}
    assert outputs["sky130_fd_sc_hd__conb_1"] == {"HI", "LO"}


def test_continued_subckt_line_and_directions():
    cells = verilog_spice.read_cell_pins(CASES / "verilog_spice_cells.spice")
    outputs = verilog_spice.read_output_pins(CASES / "verilog_spice_cells.lib")
    assert cells == {"test_inv": ["A", "VGND", "VNB", "VPB", "VPWR", "Y"],
                     "test_iso": ["A", "SLEEP", "VGND", "VNB", "VPB", "VPWR", "X"]}
    assert outputs == {"test_inv": {"Y"}, "test_iso": {"X"}}


@pytest.mark.parametrize("name, message", [
    ("verilog_spice_unknown_cell.v", "unknown cell 'sky130_fd_sc_hd__nand7_1'"),
    ("verilog_spice_garbled.v", "line 10: expected ), found 'endmodule'"),
    ("verilog_spice_unconnected.v", "input B of u_nand (sky130_fd_sc_hd__nand2_1) is unconnected"),
    ("verilog_spice_missing_pin.v", "input B of u_nand (sky130_fd_sc_hd__nand2_1) is unconnected"),
    ("verilog_spice_assign.v", "'assign' is not supported"),
    ("verilog_spice_undriven.v", "output port 'z' is not driven"),
])
def test_bad_netlist_fails_clearly(name, message, kit):
    print(f"converting {name}, which must fail")
    with pytest.raises(NetlistError) as error:
        convert_case(name, kit)
    assert message in str(error.value)


def test_command_line_fails_without_output(tmp_path, capsys):
    output = tmp_path / "out.spice"
    status = verilog_spice.main([str(CASES / "verilog_spice_unknown_cell.v"), "-o", str(output)])
    assert status == 1
    assert "unknown cell" in capsys.readouterr().err
    assert not output.exists()


def test_command_line_missing_input(tmp_path, capsys):
    status = verilog_spice.main([str(tmp_path / "absent.v"), "-o", str(tmp_path / "out.spice")])
    assert status == 1
    assert "absent.v" in capsys.readouterr().err


def test_command_line_writes_answer(tmp_path):
    output = tmp_path / "small.spice"
    status = verilog_spice.main([str(CASES / "verilog_spice_small.v"), "-o", str(output)])
    assert status == 0
    assert output.read_text() == (CASES / "verilog_spice_small.spice").read_text()


def wide_netlist(outputs):
    ports = ", ".join(["a"] + [f"\\y[{index}] " for index in range(outputs)])
    lines = [f"module wide({ports});", "  input a;"]
    lines += [f"  output \\y[{index}] ;" for index in range(outputs)]
    lines += [f"  sky130_fd_sc_hd__buf_1 u{index} (.A(a), .X(\\y[{index}] ));"
              for index in range(outputs)]
    return "\n".join(lines + ["endmodule", ""])


def subckt_ports(spice):
    lines = spice.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(".subckt"))
    words = lines[start].split()[2:]
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        words += line[1:].split()
    return words


@pytest.mark.parametrize("outputs", [3, 120])
def test_supplies_are_the_first_ports(outputs, kit):
    print(f"converting a netlist of {outputs + 1} ports")
    cells, library_outputs = kit
    module = verilog_spice.parse_verilog(wide_netlist(outputs))
    ports = subckt_ports(verilog_spice.convert(module, cells, library_outputs, "wide.v"))
    assert ports[:3] == ["vdd", "vss", "a"]
    assert ports[3:] == [f"y{index}" for index in range(outputs)]
