# Tap INL bench tests

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from caytapdll import inl, rawfile

ROOT = Path(__file__).resolve().parent.parent
FREF = 32e6
PERIOD = 1 / FREF


# formula

def test_perfect_line_has_no_inl():
    assert inl.inl_taps(np.arange(17) * 1.9e-9 + 3e-9) == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("tap, shift", [(5, 0.1), (5, -0.1), (1, 0.1), (15, -0.1)])
def test_one_tap_moved(tap, shift):
    times = np.arange(17) * 2e-9
    times[tap] += shift * 2e-9
    assert inl.inl_taps(times) == pytest.approx(0.1, abs=1e-9)


@pytest.mark.parametrize("height", [0.07, -0.07])
def test_bow(height):
    # the bow is zero at both ends, so the end-point line keeps its step
    taps = np.arange(17)
    times = (taps + height * taps * (16 - taps) / 64) * 2e-9
    assert inl.inl_taps(times) == pytest.approx(0.07, abs=1e-9)


def test_end_points_set_the_step():
    # a line 10 % long everywhere is still linear
    assert inl.inl_taps(np.arange(17) * 2.2e-9) == pytest.approx(0, abs=1e-12)
    times = np.arange(17) * 2e-9
    times[16] += 0.16 * 2e-9
    assert inl.inl_taps(times) == pytest.approx(15 * 0.01 / 1.01, abs=1e-9)


@pytest.mark.parametrize("count", [16, 18, 0])
def test_wrong_count_fails(count):
    with pytest.raises(inl.InlError, match="17 crossing times"):
        inl.inl_taps(np.arange(count) * 1e-9)


def test_reversed_line_fails():
    with pytest.raises(inl.InlError, match="last tap"):
        inl.inl_taps(-np.arange(17) * 1e-9)
    times = np.arange(17) * 1e-9
    times[3] = math.nan
    with pytest.raises(inl.InlError, match="finite"):
        inl.inl_taps(times)


# netlist of the blocks

SMALL = (ROOT / "tests/cases/inl_blocks_small.spice").read_text()
LINE_PORTS = (["vdd", "vss", "ref", "ictl"] + [f"tap_p{tap}" for tap in range(17)]
              + [f"tap_n{tap}" for tap in range(17)] + ["s0", "s16", "clk_s"])
BASE = inl.IdacBase(100, 25, 1.5)


def test_line_ports_are_read_across_continuations():
    assert inl.line_ports(SMALL) == LINE_PORTS + ["boost"]


def test_idac_base_is_read():
    # the cascode length comes from the cell's default, the rest from the base cell's line
    assert inl.idac_base(SMALL) == inl.IdacBase(64, 16, 2.0)
    assert inl.idac_base(SMALL.replace("cascode_fingers=16 $", "cascode_fingers=16 "
                                       "cascode_length=3 $")) == inl.IdacBase(64, 16, 3.0)


@pytest.mark.parametrize("change, message", [
    (("fingers=64", "fingers=6x4"), "not a number"),
    (("fingers=64", "fingers=64.5"), "not whole"),
    (("therm1 ictl", "vdd ictl"), "2 cells tied on"),
    (("vdd ictl dll_idac_cell fingers=64", "therm0 ictl dll_idac_cell fingers=64"),
     "0 cells tied on"),
    ((".subckt dll_idac_cell", ".subckt dll_idac_unit"), "0 definitions of dll_idac_cell"),
    ((".ends dll_idac\n", ""), "no .ends"),
    ((".subckt dll_line", ".subckt dll_line_core"), "0 definitions of dll_line"),
])
def test_garbled_blocks_fail(change, message):
    text = SMALL.replace(*change)
    assert text != SMALL
    with pytest.raises(inl.InlError, match=message):
        inl.idac_base(text)
        inl.line_ports(text)


def test_line_nets_follow_the_port_order():
    assert inl.line_nets(LINE_PORTS)[:5] == ["vdd", "0", "ref", "ictl", "tap_p0"]
    reordered = ["ictl", "vss", "vdd", "ref"] + LINE_PORTS[4:]
    assert inl.line_nets(reordered)[:4] == ["ictl", "0", "vdd", "ref"]
    assert inl.line_nets(LINE_PORTS + ["boost"])[-1] == "0"
    assert inl.line_nets(["boost"] + LINE_PORTS)[0] == "0"


def test_unknown_or_missing_line_port_fails():
    with pytest.raises(inl.InlError, match="does not know: trim"):
        inl.line_nets(LINE_PORTS + ["trim"])
    with pytest.raises(inl.InlError, match="lacks the ports tap_n9"):
        inl.line_nets([port for port in LINE_PORTS if port != "tap_n9"])


def merged_cell(base, codes, tmp_path):
    # evaluate the deck's own parameter lines in ngspice, code by code as the search sets them
    lines = ["merged cell rule", ".param code=0", *inl.merged_cell_lines(base),
             ".subckt cell a fingers=1 cascode_fingers=1 cascode_length=1",
             "rf a 0 {fingers}", "rc a 0 {cascode_fingers}", "rl a 0 {cascode_length}", ".ends",
             "x1 a cell fingers={idac_fingers} cascode_fingers={idac_cascode_fingers}",
             "+ cascode_length={idac_cascode_length}", "va a 0 1", ".control"]
    for code in codes:
        lines += [f"alterparam code = {code}", "reset",
                  'echo "cell $&@r.x1.rf[resistance] $&@r.x1.rc[resistance] '
                  '$&@r.x1.rl[resistance]"']
    lines += [".endc", ".end"]
    (tmp_path / "rule.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "rule.sp"], cwd=tmp_path, capture_output=True,
                            text=True)
    cells = [tuple(float(word) for word in line.split()[1:])
             for line in result.stdout.splitlines() if line.startswith("cell ")]
    assert len(cells) == len(codes), result.stdout + result.stderr
    return cells


def test_merged_cell_keeps_the_cascode_density(tmp_path):
    # ngspice prints five digits
    cells = merged_cell(BASE, [0, 295, 1, 923], tmp_path)
    assert cells[0] == pytest.approx((100, 25, 1.5), rel=1e-4)
    assert cells[1] == pytest.approx((395, 99, 1.5 * 4 * 99 / 395), rel=1e-4)
    assert cells[2] == pytest.approx((101, 25, 1.5 * 4 * 25 / 101), rel=1e-4)
    assert cells[3] == pytest.approx((1023, 256, 1.5 * 4 * 256 / 1023), rel=1e-4)


def test_merged_cell_rule_gives_each_cell_of_the_idac(tmp_path):
    # codes below zero take the base away, leaving the drawn cells of 16, 8, 4, 2 and 1 LSB
    cells = merged_cell(BASE, [-84, -92, -96, -98, -99], tmp_path)
    expected = [(16, 4, 1.5), (8, 2, 1.5), (4, 1, 1.5), (2, 1, 3), (1, 1, 6)]
    for cell, drawn in zip(cells, expected):
        assert cell == pytest.approx(drawn)


# deck text

def deck_lines(tmp_path, ports=LINE_PORTS):
    deck = inl.build_deck(Path("/h/header.spice"), Path("/n/cells.spice"), FREF,
                          tmp_path / "x.raw", ports, BASE)
    joined = deck.replace("\n+", "")
    return deck.splitlines(), joined.splitlines()


def test_deck_connects_the_blocks(tmp_path):
    lines, statements = deck_lines(tmp_path)
    assert lines[1:3] == [".include /h/header.spice", ".include /n/cells.spice"]
    instance = {line.split()[0]: line.split()[1:] for line in statements if line.startswith("x")}
    assert instance["xline"][:4] == ["vdd", "0", "ref", "ictl"] and len(instance["xline"]) == 42
    assert instance["xline"][4] == "tap_p0" and instance["xline"][21] == "tap_n0"
    assert instance["xpd"] == ["vdd", "0", "s0", "s16", "late", "dll_pd"]
    assert instance["xbias"] == ["vdd", "0", "iref", "vbp", "vbpc", "dll_bias"]
    assert instance["xidac"] == ["vdd", "0", "vbp", "vbpc", "vdd", "ictl", "dll_idac_cell",
                                 "fingers={idac_fingers}",
                                 "cascode_fingers={idac_cascode_fingers}",
                                 "cascode_length={idac_cascode_length}"]
    assert instance["xsampler16"] == ["tap_p16", "0", "0", "vdd", "vdd", "sample16",
                                      "sky130_fd_sc_hd__buf_1"]
    assert ".param idac_fingers={code+100}" in lines
    assert "iiref vsup iref 10u" in lines and "riref iref 0 20meg" in lines
    assert "ciref iref 0 1p" in lines
    assert "rref ref_source ref 50" in lines and "rsup vsup vdd 2" in lines
    assert f".param tref={PERIOD:.9e}" in lines
    assert sum(line.startswith("cload_") for line in lines) == 34


def test_deck_has_no_ideal_source_on_the_bias(tmp_path):
    _, statements = deck_lines(tmp_path)
    sources = [line.split() for line in statements if line[:1] in ("i", "v", "e", "g", "b")]
    assert all(not {"ictl", "vbp", "vbpc"} & set(words[1:3]) for words in sources)


def test_line_is_placed_before_the_bias_and_idac(tmp_path):
    # mismatch is drawn in netlist order, so nothing with devices may precede the line
    _, statements = deck_lines(tmp_path)
    instances = [line.split()[0] for line in statements if line.startswith("x")]
    assert instances[0] == "xline"
    assert instances[-2:] == ["xbias", "xidac"]


def test_boost_is_tied_low(tmp_path):
    _, statements = deck_lines(tmp_path, LINE_PORTS + ["boost"])
    xline = next(line.split() for line in statements if line.startswith("xline "))
    assert xline[-3:] == ["clk_s", "0", "dll_line"]
    assert len(xline) == 44


# search log

GOOD_LOG = """Circuit: caytapdll tap inl at the searched code
t0                  =  4.1e-09 targ=  4.1e-09
search code = 300 delay = 4.51E-08
search code = 700 delay = 2.61E-08
search code = 512 delay = 3.1255E-08
search code = 513 delay = 3.1230E-08
search frozen code = 512 runs = 4
"""


def test_search_log_is_read():
    runs, frozen = inl.parse_search_log(GOOD_LOG)
    assert runs == [(300, 4.51e-8), (700, 2.61e-8), (512, 3.1255e-8), (513, 3.123e-8)]
    assert frozen == 512


@pytest.mark.parametrize("line", [
    " meas tran t8 when v(tap_p8)=vexprint5 rise=1 td=2.5e-08 failed!",
    "Error: measure  t8  when(WHEN) : out of interval",
    "search failed: no convergence in 6 runs",
    "doAnalyses: TRAN:  Timestep too small; time = 2.1e-08, timestep = 1.25e-22: trouble with node",
])
def test_failure_in_log_fails(line):
    log = GOOD_LOG.replace("search code = 513", line + "\nsearch code = 513")
    with pytest.raises(inl.InlError, match="failure"):
        inl.parse_search_log(log)


def test_missing_frozen_code_fails():
    with pytest.raises(inl.InlError, match="frozen code"):
        inl.parse_search_log(GOOD_LOG.replace("search frozen code = 512 runs = 4\n", ""))


def test_garbled_lines_fail():
    with pytest.raises(inl.InlError, match="unreadable"):
        inl.parse_search_log(GOOD_LOG.replace("delay = 2.61E-08", "delay = 2.61E-0x"))
    with pytest.raises(inl.InlError, match="unreadable"):
        inl.parse_search_log(GOOD_LOG.replace("search code = 300", "search code = 30.5"))
    with pytest.raises(inl.InlError, match="no search run"):
        inl.parse_search_log("search frozen code = 512 runs = 4\n")


# tap times from a frozen run

def frozen_waves(path, tap_times_of_edge, swapped=()):
    events = {tap: [] for tap in range(17)}
    cycles = inl.SETTLE_PERIODS + inl.MEASURED_EDGES + 3
    for cycle in range(cycles):
        for tap, offset in enumerate(tap_times_of_edge):
            rise = cycle * PERIOD + offset
            events[tap] += [rise, rise + PERIOD / 2]
    points = sorted({0.0, cycles * PERIOD} | {time + delta for times in events.values()
                                         for time in times for delta in (-0.1e-9, 0.1e-9)})
    grid = np.array(points)
    vectors = {}
    for tap, times in events.items():
        knots = [0.0]
        levels = [0.0]
        for index, time in enumerate(times):
            rising = index % 2 == 0
            knots += [time - 0.1e-9, time + 0.1e-9]
            levels += [0.0, 1.8] if rising else [1.8, 0.0]
        true_half = np.interp(grid, knots, levels)
        pair = (1.8 - true_half, true_half) if tap in swapped else (true_half, 1.8 - true_half)
        vectors[f"tap_p{tap}"], vectors[f"tap_n{tap}"] = pair
    rawfile.write(path, grid, vectors)
    return rawfile.read(path)


def test_tap_times_follow_each_edge(tmp_path):
    step = PERIOD / 16
    offsets = 3e-9 + np.arange(17) * step
    offsets[6] += 0.1 * step
    table = inl.tap_times(frozen_waves(tmp_path / "frozen.raw", offsets), PERIOD)
    assert table.shape == (inl.MEASURED_EDGES, 17)
    assert table[0, 0] == pytest.approx(inl.SETTLE_PERIODS * PERIOD + 3e-9)
    assert np.allclose(table[:, -1] - table[:, 0], PERIOD, rtol=1e-9)
    assert inl.inl_taps(table.mean(axis=0)) == pytest.approx(0.1, abs=1e-6)


def test_tap_times_of_a_line_two_periods_long(tmp_path):
    offsets = 3e-9 + np.arange(17) * 2 * PERIOD / 16
    table = inl.tap_times(frozen_waves(tmp_path / "frozen.raw", offsets), PERIOD)
    assert np.allclose(table[:, -1] - table[:, 0], 2 * PERIOD, rtol=1e-9)


def test_swapped_pair_shows_in_inl(tmp_path):
    offsets = 3e-9 + np.arange(17) * PERIOD / 16
    table = inl.tap_times(frozen_waves(tmp_path / "frozen.raw", offsets, swapped=(7,)), PERIOD)
    assert inl.inl_taps(table.mean(axis=0)) > 1


def test_missing_tap_fails(tmp_path):
    offsets = 3e-9 + np.arange(17) * PERIOD / 16
    waves = frozen_waves(tmp_path / "frozen.raw", offsets)
    del waves.vectors["tap_n9"]
    with pytest.raises(rawfile.RawFileError, match="tap_n9"):
        inl.tap_times(waves, PERIOD)


# whole command on a behavioural stand-in of the blocks

# The stand-in's bias turns the 10 uA reference into vbp at 0.1 V a uA, and each IDAC finger
# sources 25 nA a volt of vbp, so a wrong reference or a wrong finger count moves the code.
# The supply-tracking share is given in codes, as in the line.
TRACK_CODES = 290
BASE_CODES = 100
LSB = 25e-9 * 10e-6 * 1e5 * 20e6 / (1e5 + 20e6)


def standin_netlist(boost=False):
    # every stage delays by RC ln 2 with a conductance of standin_gain * v(ictl)^standin_power,
    # and ictl is linear in the code, so the code for one period is known
    taps_p = " ".join(f"tap_p{tap}" for tap in range(17))
    taps_n = " ".join(f"tap_n{tap}" for tap in range(17))
    lines = ["* behavioural stand-in of the blocks and kit cells for the command tests",
             ".subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X", "r1 A X 100", ".ends",
             ".subckt sky130_fd_sc_hd__dfxtp_1 CLK D VGND VNB VPB VPWR Q",
             "r1 D VGND 10meg", "r2 CLK VGND 10meg", "r3 Q VGND 1meg", ".ends",
             ".subckt sky130_fd_sc_hd__clkbuf_4 A VGND VNB VPB VPWR X",
             "r1 A VGND 10meg", "r2 X VGND 1meg", ".ends"]
    lines += [".subckt dll_bias vdd vss iref vbp vbpc", "rref iref vss 100k",
              "bvbp vbp vss v=v(iref)", "rvbpc vbpc vss 1meg", ".ends"]
    lines += [".subckt dll_idac_cell vdd vss vbp vbpc in ictl fingers=16 cascode_fingers=4",
              "+ cascode_length=1.5",
              "bsource vdd ictl i={fingers*25n}*v(vbp)*v(in)/v(vdd)", ".ends",
              ".subckt dll_idac vdd vss vbp vbpc therm0 bin0 ictl",
              f"xbase vdd vss vbp vbpc vdd ictl dll_idac_cell fingers={BASE_CODES}",
              "+ cascode_fingers=25",
              "xunary0 vdd vss vbp vbpc therm0 ictl dll_idac_cell",
              "xbinary0 vdd vss vbp vbpc bin0 ictl dll_idac_cell fingers=1 cascode_fingers=1",
              "+ cascode_length=6", ".ends"]

    # a boost that is not tied low draws the line's current away
    lines += [f".subckt dll_line vdd vss ref ictl {taps_p}",
              f"+ {taps_n} s0 s16 clk_s" + (" boost" if boost else ""), "rload ictl vss 100",
              f"rtrack vdd ictl {1.8 / (TRACK_CODES * LSB):.6g}"]
    if boost:
        lines.append("bboost ictl vss i=v(boost)*10u")
    previous = "ref"
    for tap in range(17):
        lines += [f"bcharge{tap} {previous} rc{tap} "
                  f"i=(v({previous})-v(rc{tap}))*{{standin_gain}}*pow(v(ictl),{{standin_power}})",
                  f"c{tap} rc{tap} vss 1p",
                  f"rleak{tap} {previous} rc{tap} 1e9",
                  f"bstage{tap} stage{tap} vss v=v(vdd)/2*(1+tanh(40*(v(rc{tap})-v(vdd)/2)))",
                  f"btap_p{tap} tap_p{tap} vss v=v(stage{tap})",
                  f"btap_n{tap} tap_n{tap} vss v=v(vdd)-v(stage{tap})"]
        previous = f"stage{tap}"
    lines += ["rsense0 stage0 s0 1k", "rsense16 stage16 s16 1k",
              "rsampler stage0 clk_s 1k", ".ends",
              ".subckt dll_pd vdd vss s0 s16 late", "r1 s0 vss 10meg", "r2 s16 vss 10meg",
              "r4 late vss 1meg", ".ends"]
    return "\n".join(lines) + "\n"


def ictl(code):
    return (code + BASE_CODES + TRACK_CODES) * LSB * 100


def run_command(tmp_path, gain_scale=1.0, power=1, netlist=None):
    # choose the gain that puts one period at code 512
    conductance = math.log(2) * 1e-12 / (PERIOD / 16)
    gain = gain_scale * conductance / ictl(512) ** power
    (tmp_path / "header.spice").write_text(
        f"* test header\n.param vdd=1.8\n.param standin_gain={gain:.9e} standin_power={power}\n")
    (tmp_path / "cells.spice").write_text(netlist if netlist is not None else standin_netlist())
    work = tmp_path / "work"
    work.mkdir()
    environment = dict(os.environ, SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), SIGNOFF_DIR=str(work),
                       SIGNOFF_FREF=str(FREF), SIGNOFF_VDD="1.8", SIGNOFF_SEED="1",
                       SIGNOFF_CORNER="tt", PYTHONPATH=str(ROOT))
    result = subprocess.run([sys.executable, "-m", "caytapdll.inl"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    return result, figures


@pytest.mark.parametrize("power", [1, 2])
def test_command_finds_one_period(tmp_path, power):
    result, figures = run_command(tmp_path, power=power)
    assert result.returncode == 0, result.stdout + result.stderr
    # the buffer threshold makes a stage slightly slower than RC ln 2, so the code lands near 512,
    # as near as the search's tolerance on the delay allows
    assert abs(int(figures["lock_code"]) - 512) <= 20
    assert float(figures["delay_ns"]) == pytest.approx(PERIOD * 1e9, rel=inl.PERIOD_TOLERANCE)
    assert float(figures["inl_tap"]) < 0.005
    assert int(figures["search_runs"]) <= inl.MAX_RUNS
    assert (tmp_path / "work" / inl.DECK_NAME).is_file()


def test_command_ties_the_boost_low(tmp_path):
    result, figures = run_command(tmp_path, netlist=standin_netlist(boost=True))
    assert result.returncode == 0, result.stdout + result.stderr
    assert abs(int(figures["lock_code"]) - 512) <= 20


def test_command_fails_without_the_idac_cell(tmp_path):
    netlist = standin_netlist().replace(".subckt dll_idac_cell", ".subckt dll_idac_unit")
    result, figures = run_command(tmp_path, netlist=netlist)
    assert result.returncode != 0
    assert "dll_idac_cell" in result.stderr
    assert not (tmp_path / "work" / inl.DECK_NAME).exists()


def test_command_stops_each_run_at_the_edge(tmp_path):
    result, figures = run_command(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    log = (tmp_path / "work" / inl.LOG_NAME).read_text()
    runs = int(figures["search_runs"])
    assert log.count("condition met: stop  when v(tap_p16) > v(tap_n16)") == runs

    # the frozen run ends on the point after the edge reaches tap 16, a period before its full length
    waves = rawfile.read(tmp_path / "work" / inl.RAW_NAME)
    times = inl.tap_times(waves, PERIOD)[0]
    assert times[-1] < waves.time[-1] < times[-1] + inl.MAX_STEP * 1.01
    assert waves.time[-1] < (inl.RUN_PERIODS - 0.5) * PERIOD


def test_command_follows_a_long_line_from_stop_to_stop(tmp_path):
    # at 0.78 of the gain the start code leaves the line 1.7 periods long, so the edge is
    # between taps of the chain at every stop and must still be the one that left tap 0
    result, figures = run_command(tmp_path, gain_scale=0.78)
    log = (tmp_path / "work" / inl.LOG_NAME).read_text()
    first = re.search(r"search code = 287 delay = (\S+)", log)
    assert first, log
    assert 1.6 < float(first[1]) / PERIOD < 1.8
    assert "condition met: stop  when v(tap_p16) > v(tap_n16)" in log


def test_command_fails_when_the_line_is_too_fast(tmp_path):
    result, figures = run_command(tmp_path, gain_scale=4)
    assert result.returncode != 0
    assert "not one period" in result.stderr
    assert "inl_tap" not in figures


def test_command_fails_when_the_line_is_too_slow(tmp_path):
    # Half the gain leaves the line two periods long at the start code, beyond the 1.8 periods that
    # one run can read, so the first run fails; a line that reached code 1023 would fail later.
    result, figures = run_command(tmp_path, gain_scale=0.5)
    assert result.returncode != 0
    assert (("code 1023" in result.stderr and "not one period" in result.stderr)
            or "did not reach tap 16" in result.stderr)
    assert "inl_tap" not in figures


def test_command_fails_when_the_edge_stays_in_the_line(tmp_path):
    result, figures = run_command(tmp_path, gain_scale=0.3)
    assert result.returncode != 0
    assert "did not reach tap 16" in result.stderr or "has no crossing" in result.stderr
    assert "inl_tap" not in figures


def test_command_fails_on_a_broken_netlist(tmp_path):
    netlist = standin_netlist().replace(".subckt dll_pd", ".subckt dll_pdx")
    result, figures = run_command(tmp_path, netlist=netlist)
    assert result.returncode != 0
    assert "inl_tap" not in figures


def test_command_fails_without_its_environment(tmp_path):
    environment = {name: value for name, value in os.environ.items()
                   if not name.startswith("SIGNOFF_")}
    environment["PYTHONPATH"] = str(ROOT)
    result = subprocess.run([sys.executable, "-m", "caytapdll.inl"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_HEADER" in result.stderr
