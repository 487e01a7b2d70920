# Supply split tests

import re

import numpy as np
import pytest

from caytapdll import loopdeck, rawfile, split, supply

FREF = 40e6
EXTRACTED = split.ROOT / "tests" / "cases" / "split_line_extracted.spice"
SMALL = """
* two inverters
.subckt inner a b vdd vss
xp b a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xn b a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
cload b vss 1f
.ends inner
.subckt outer in out vdd vss
x1 in mid vdd vss inner
x2 mid out
+ vdd vss inner
.ends outer
.subckt sized vdd vss fingers=2
xs vss vss vdd vdd sky130_fd_pr__pfet_01v8 w={fingers} l=1
.ends sized
"""


def waves_of(vectors, periods=4, points=400):
    time = np.linspace(0, periods / FREF, periods * points + 1)
    values = {rawfile.vector_key(name): function(time) for name, function in vectors.items()}
    return rawfile.Waveforms("synthetic.raw", "Transient Analysis", time, values)


def square(high, duty):
    return lambda time: np.where((time * FREF) % 1 < duty, high, 0.0)


def test_logical_lines_join_continuations_and_drop_comments():
    lines = split.logical_lines("* title\nx1 a b\n+ c model\n\n  * note\nr1 a 0 1k\n")
    assert lines == ["x1 a b c model", "r1 a 0 1k"]
    with pytest.raises(split.SplitError, match="continuation"):
        split.logical_lines("+ a b")


def test_flatten_names_every_node_by_its_path():
    library = split.read_library([SMALL])
    leaves = split.flatten([["xtop", "n1", "n2", "vdd", "0", "outer"]], library)
    lines = [leaf.line() for leaf in leaves]
    assert lines[0] == "x.xtop.x1.xp xtop.mid n1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15"
    assert lines[2] == "c.xtop.x1.cload xtop.mid 0 1f"
    assert lines[3] == "x.xtop.x2.xp n2 xtop.mid vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15"
    assert len(leaves) == 6


def test_flatten_keeps_a_listed_cell_and_refuses_parameters():
    library = split.read_library([SMALL])
    kept = split.flatten([["xs", "vdd", "0", "sized", "fingers=4"]], library, keep=("sized",))
    assert kept[0].line() == "xs vdd 0 sized fingers=4"
    with pytest.raises(split.SplitError, match="parameters"):
        split.flatten([["xs", "vdd", "0", "sized", "fingers=4"]], library)


@pytest.mark.parametrize("body, message", [
    ([["xtop", "n1", "vdd", "0", "outer"]], "3 nodes for the 4 ports"),
    ([["q1", "c", "b", "e", "npn"]], "type 'q'"),
    ([[".param", "a=1"]], "control line"),
])
def test_flatten_refuses_what_it_can_not_place(body, message):
    with pytest.raises(split.SplitError, match=message):
        split.flatten(body, split.read_library([SMALL]))


def test_library_without_ends_fails():
    with pytest.raises(split.SplitError, match="no .ends"):
        split.read_library([".subckt a x y\nr1 x y 1k\n"])


def test_idac_cells_split_by_their_held_input():
    on = split.Leaf("xdut.xidac.xunary3", "x", ["vdd", "0", "b", "c", "vdd", "i"], [])
    off = split.Leaf("xdut.xidac.xunary40", "x", ["vdd", "0", "b", "c", "0", "i"], [])
    assert split.branch_of(on) == "IDAC cells on"
    assert split.branch_of(off) == "IDAC cells off"
    assert split.branch_of(split.Leaf("xdut.xline.x12.xa.xps", "x", ["vdd"], [])) == "stage 12"


def test_element_on_the_supply_outside_every_branch_fails():
    with pytest.raises(split.SplitError, match="in no branch"):
        split.split_leaves([split.Leaf("xmystery", "x", ["a", "vdd"], [])],
                           split.VARIANTS["base"])


def deck(code=498, variant="base", split_it=True, line=None):
    header = split.ROOT / "header.spice"
    text, branches, _ = split.build_deck(header, split.ROOT / "spice", FREF, code, "s.raw",
                                         variant, split_it, line=line)
    return text, branches


def elements(text, ammeters=True):
    # skip the title and the kept cell's body
    found = []
    inside = False
    for line in text.splitlines()[1:]:
        inside = line.startswith(".subckt") or inside and not line.startswith(".ends")
        if inside or not line or line[0] not in "xcrvib":
            continue
        if ammeters or not line.startswith(("vvdd_", "vvss_", "vp_")):
            found.append(line)
    return found


def test_project_deck_puts_every_supply_element_in_a_branch():
    text, branches = deck()
    for line in elements(text):
        words = line.split()
        if words[0].startswith("vvdd_") or words[0] == "rsup":
            continue
        assert "vdd" not in words[1:], line
    assert [f"stage {k}" for k in range(17)] == [b for b in branches if b.startswith("stage ")]
    for name in ("pbias leg, always on", "pbias leg, boost", "pbuf copy leg", "nbuf servo",
                 "tracking resistor", "IDAC cells on", "IDAC cells off", "tap buffers",
                 "sense buffers", "clock buffer", "clock buffer dummy of stage 16", "detector",
                 "samplers", "wiring"):
        assert name in branches


def branch_lines(text, branch):
    return [line for line in elements(text, ammeters=False)
            if split.node_name(branch, "vdd") in line.split()[1:5]]


def test_project_deck_puts_the_bias_devices_in_their_groups():
    text, _ = deck()
    groups = {"pbias leg, always on": r"xbias\.x(pd1|san|sap) ",
              "pbias leg, boost": r"xbias\.xpd[234] ",
              "pbuf copy leg": r"xbias\.x(pr|srn|srp) ",
              "nbuf servo": r"xbias\.xservo\.x(pf|pt|la|ua|lb|ub) ",
              "clock buffer dummy of stage 16": r"xt16\.xca\."}
    for branch, pattern in groups.items():
        found = branch_lines(text, branch)
        assert found and all(re.search(pattern, line) for line in found), branch
    assert len(branch_lines(text, "pbias leg, boost")) == 3
    assert len(branch_lines(text, "nbuf servo")) == 6

    # the held code keeps the boost switches off
    switches = [line for line in elements(text) if re.search(r"xbias\.xsb[np] ", line)]
    assert len(switches) == 2 and all(line.split()[2] == "0" for line in switches)


def test_project_deck_probes_both_diodes():
    text, _ = deck()
    assert "vp_diode vss_diode 0 0" in text
    assert "vp_nbuf_diode vss_nbuf_diode 0 0" in text
    assert len(re.findall(r"^x\S+xbias\.xnd\d \S+ \S+ vss_diode vss_diode ", text, re.M)) == 4
    assert len(re.findall(r"^x\S+xservo\.xnd .* vss_nbuf_diode vss_nbuf_diode ", text,
                          re.M)) == 1


@pytest.mark.parametrize("code, on", [(498, 1 + 31 + 1), (0, 1), (1023, 1 + 63 + 4)])
def test_cells_that_are_on_follow_the_code(code, on):
    text, branches = deck(code)
    cells = [line for line in elements(text) if "dll_idac_cell" in line]
    assert len(cells) == 1 + loopdeck.THERM_CELLS + loopdeck.BINARY_BITS
    assert sum("vdd_IDAC_cells_on" in line.split()[1] for line in cells) == on
    if code == 1023:
        assert "IDAC cells off" not in branches


def test_variants_change_exactly_their_part():
    base = elements(deck()[0], ammeters=False)
    boost_text, boost_branches = deck(variant="boost_on")
    boost = elements(boost_text, ammeters=False)
    gone = set(base) - set(boost)
    assert len(gone) == 2 and all(re.search(r"xbias\.xsb[np] ", line) for line in gone)
    for line in set(boost) - set(base):
        assert line.split()[2] == split.node_name("pbias leg, boost", "vdd")
    assert "pbias leg, boost" in boost_branches

    taps = elements(deck(variant="dummy_taps_off")[0], ammeters=False)
    assert all(".xtsw1." in line for line in set(base) - set(taps))
    assert not set(taps) - set(base)

    off = deck(variant="idac_off_down")[0]
    assert "IDAC_cells_off" not in off
    with pytest.raises(split.SplitError, match="needs the split"):
        deck(variant="dummy_taps_off", split_it=False)


def test_boost_on_without_its_switches_fails(monkeypatch):
    monkeypatch.setitem(split.VARIANTS, "boost_on",
                        split.Variant("no such switch", gates_on=r"xdut\.xline\.xbias\.xsbq$"))
    with pytest.raises(split.SplitError, match="no switch"):
        deck(variant="boost_on")


EXTRACTED_BRANCHES = {
    "X0": "stage 11", "X2": "tap buffers", "X3": "sense buffers", "X4": "clock buffer",
    "X5": "clock buffer dummy of stage 16", "X6": "pbias leg, always on",
    "X7": "pbias leg, always on", "X8": "pbias leg, boost", "X10": "pbuf copy leg",
    "X11": "nbuf servo", "X12": "nbuf servo", "X13": "tracking resistor",
    "X17": "switching dummy 1", "X18": "switching dummy 2 tap buffers", "X19": "gate dummies",
    "X20": "gate dummies", "X21": "load-only dummy loads", "X22": "input buffer and splitter",
    "X23": "load-only dummy", "Cw3": "wiring",
}


def test_extracted_line_goes_by_its_node_names():
    text, branches = deck(line=EXTRACTED)
    found = {}
    for line in elements(text, ammeters=False):
        words = line.split()
        if not words[0].startswith(("x.xdut.xline.", "c.xdut.xline.")):
            continue
        name = words[0].rsplit(".", 1)[-1]
        rails = [node for node in words[1:5] if node.startswith("vdd")]
        if rails:
            assert rails[0] != "vdd", line
            found[name] = rails[0]
    assert found == {name: split.node_name(branch, "vdd")
                     for name, branch in EXTRACTED_BRANCHES.items()}
    assert "wiring" in branches and "stage 11" in branches
    assert not re.search(r"^cw(dsa|bias0) ", text, re.M)
    assert re.search(r"^cwbias0 xdut\.ictl 0 113f$", deck()[0], re.M)

    # the diodes of both orientations and the nbuf diode are cut for the probes
    assert len(re.findall(r"^x\.xdut\.xline\.X1[45] .*vss_diode", text, re.M)) == 2
    assert re.search(r"^x\.xdut\.xline\.X16 .*vss_nbuf_diode", text, re.M)


@pytest.mark.parametrize("device, message", [
    ("X99 vdd net_7 xq_sp vdd sky130_fd_pr__pfet_01v8 w=1 l=1", r"\(sky130_fd_pr__pfet_01v8 "
                                                               r"net_7 xq_sp\).*in no branch"),
    ("X99 vdd tap_p3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1", "in no branch"),
])
def test_extracted_element_outside_every_branch_fails(tmp_path, device, message):
    line = tmp_path / "dll_line.spice"
    line.write_text(EXTRACTED.read_text().replace(".ends dll_line", device + "\n.ends dll_line"))
    with pytest.raises(split.SplitError, match=message):
        deck(line=line)


def test_extracted_line_without_its_subcircuit_or_diode_fails(tmp_path):
    renamed = tmp_path / "renamed.spice"
    renamed.write_text(EXTRACTED.read_text().replace("dll_line", "dll_line_x"))
    with pytest.raises(split.SplitError, match="holds no dll_line"):
        deck(line=renamed)

    no_diode = tmp_path / "no_diode.spice"
    no_diode.write_text(EXTRACTED.read_text().replace("X16 nbuf nbuf", "X16 nbuf xbias_x"))
    with pytest.raises(split.SplitError, match="probe nbuf_diode finds no element"):
        deck(line=no_diode)

    with pytest.raises(split.SplitError, match="only as it stands"):
        deck(variant="boost_on", line=EXTRACTED)


def test_whole_deck_has_no_ammeters():
    text, branches = deck(split_it=False)
    assert branches == []
    assert not re.search(r"^v(vdd|vss|p)_", text, re.M)


def test_window_means_and_sum():
    # 2 uA steady and 8 uA for a quarter of each period, 4 uA in all
    waves = waves_of({"i(vsup)": lambda t: -(2e-6 + square(8e-6, 0.25)(t)),
                      "i(vvdd_a)": lambda t: np.full_like(t, 2e-6),
                      "i(vvdd_b)": square(8e-6, 0.25)})
    total, means = split.window_means(waves, ["a", "b"], FREF, 1, 3)
    assert total == pytest.approx(4e-6, rel=0.01)
    assert means["b"] == pytest.approx(2e-6, rel=0.01)
    assert split.check_sum(total, means) == pytest.approx(0, abs=0.01)


@pytest.mark.parametrize("total, message", [(8e-6, "sum to"), (2e-6, "sum to"),
                                            (-4e-6, "not a positive")])
def test_sum_that_is_off_fails(total, message):
    with pytest.raises(split.SplitError, match=message):
        split.check_sum(total, {"a": 2e-6, "b": 2e-6})


def test_largest_drift_in_both_orders():
    assert split.largest_drift({"a": 1.0, "b": 2.0}, {"a": 1.5, "b": 2.1}) == ("a", 0.5)
    assert split.largest_drift({"a": 1.0, "b": 2.0}, {"a": 1.1, "b": 1.5}) == ("b", -0.5)
    with pytest.raises(split.SplitError, match="different branches"):
        split.largest_drift({"a": 1.0}, {"b": 1.0})


def test_missing_branch_or_short_record_fails():
    waves = waves_of({"i(vsup)": lambda t: np.full_like(t, -1e-6)})
    with pytest.raises(split.SplitError, match="no current of vvdd_a"):
        split.window_means(waves, ["a"], FREF, 1, 3)
    with pytest.raises(supply.SupplyError, match="outside the record"):
        split.window_means(waves, [], FREF, 3, 6)


def tap_waves(delay_periods, periods=4):
    # tap k rises k/16 of the line delay after the reference, and tap_n is its inverse
    vectors = {}
    for tap in (0, 4, 8, 12, 16):
        shift = 2e-9 + tap / 16 * delay_periods / FREF
        high = square(1.8, 0.5)
        vectors[f"tap_p{tap}"] = lambda t, shift=shift, high=high: high(t - shift)
        vectors[f"tap_n{tap}"] = lambda t, shift=shift, high=high: 1.8 - high(t - shift)
    return waves_of(vectors, periods, points=2000)


@pytest.mark.parametrize("delay", [0.69, 1.155])
def test_line_delay_from_tap_0_to_tap_16(delay):
    assert split.line_delay(tap_waves(delay), FREF) == pytest.approx(delay, abs=0.002)


def test_line_delay_without_edges_fails():
    flat = waves_of({f"tap_{half}{tap}": (lambda t: np.zeros_like(t))
                     for tap in (0, 4, 8, 12, 16) for half in "pn"})
    with pytest.raises(split.SplitError, match="no edge"):
        split.line_delay(flat, FREF)


def test_typical_header_names_the_corner():
    header = split.typical_header()
    assert re.search(r"^\.lib \S+sky130\.lib\.spice tt$", header, re.M)
    assert ".temp 27" in header and ".param vdd=1.8" in header


def test_missing_netlists_or_unknown_variant_fail(tmp_path):
    with pytest.raises(split.SplitError, match="does not exist"):
        split.build_deck(tmp_path / "h.spice", tmp_path, FREF, 498, "s.raw")
    with pytest.raises(split.SplitError, match="unknown variant"):
        deck(variant="quarter_leg")
    with pytest.raises(loopdeck.DeckError, match="whole number"):
        deck(code=1024)
