# Supply current bench

import os
import re
import sys
from pathlib import Path

import numpy as np

from caytapdll import edges, lock, lockfig, loopdeck, rawfile

ROOT = lock.ROOT
LOGIC_NETLIST = ROOT / "build" / "synth" / "dll_ctrl.spice"
KIT_LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / \
    "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"

# The current is averaged over cycles 4 to 8 after lock, once the bias has settled to the frozen code.
WINDOW = (4, 8)
LOGIC_INPUTS = ["clk", "rst_n", "lateb"] + [f"tap{tap}" for tap in range(16)]
# A replayed edge keeps its shape to 2 mV.
REPLAY_TOLERANCE = 0.002
LOCK_AGREEMENT = 0.5

LOOP_DECK = "loop.sp"
LOGIC_DECK = "logic.sp"


class SupplyError(Exception):
    pass


def loop_deck(header, netlist, fref, raw_path):
    lines = ["caytapdll supply current of the loop, logic in Icarus"]
    lines += loopdeck.top_lines(header, netlist, ROOT / "spice" / "dll.spice", fref, "{vdd}",
                                bench_supply="vbench")
    lines += ["", "* bench reference current fed apart, so it is not counted as supply current",
              "vbench vbench 0 {vdd}"]
    lines += loopdeck.logic_lines(ROOT)
    saved = "v(ref) v(rst_n) v(locked) i(vsup) " + " ".join(f"v({name})" for name in LOGIC_INPUTS)
    lines += ["", loopdeck.SEARCH_OPTIONS,
              ".control",
              f"save {saved}",
              "stop when v(locked) > 0.9",
              f"tran {lock.SEARCH_MAX_STEP:g} {lock.SEARCH_CYCLES / fref:.6e} 0 "
              f"{lock.SEARCH_MAX_STEP:g}",
              # carry on to the end of the window, or stop at the cycle limit when never locked
              "let window_end = time[length(time) - 1] + " + f"{(WINDOW[1] + 0.5) / fref:.6e}",
              "stop when time > $&window_end",
              "resume",
              f"write {raw_path} {saved}",
              ".endc",
              ".end",
              ""]
    return "\n".join(lines)


def replay_points(time, values, tolerance=REPLAY_TOLERANCE):
    # keep every sample next to a change, so flat stretches shrink to their two ends
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.size < 2:
        raise SupplyError("a replayed wave needs matching time and value records of two points")
    moving = np.abs(np.diff(values)) > tolerance
    kept = np.zeros(time.size, dtype=bool)
    kept[[0, -1]] = True
    kept[:-1] |= moving
    kept[1:] |= moving
    return time[kept], values[kept]


def current(waves, source):
    for name in (f"i({source})", f"{source}#branch"):
        if name in waves:
            return waves[name]
    raise SupplyError(f"{waves.path} holds no current of {source}")


def kit_cells(netlist_text, library_text):
    used = sorted(set(re.findall(r"\b(sky130_fd_sc_hd__\w+)\s*$", netlist_text, re.M)))
    if not used:
        raise SupplyError("the logic netlist names no kit cell")
    found = []
    for name in used:
        match = re.search(rf"^\.subckt {name}\b.*?^\.ends", library_text, re.S | re.M | re.I)
        if not match:
            raise SupplyError(f"kit cell {name} is not in the kit's library")
        found.append(match.group(0))
    return "\n".join(found) + "\n"


def logic_deck(header, cells_path, waves, end):
    ports = (["clk", "rst_n", "late"] + [f"tap{tap}" for tap in range(16)] + ["tielo"] * 11
             + [f"therm{index}" for index in range(loopdeck.THERM_CELLS)]
             + [f"bin{bit}" for bit in range(loopdeck.BINARY_BITS)]
             + ["locked"] + [f"code{bit}" for bit in range(loopdeck.CODE_BITS)] + ["vdd", "0"])
    lines = ["caytapdll supply current of the logic on kit cells, inputs replayed",
             f".include {header}",
             f".include {cells_path}",
             f".include {LOGIC_NETLIST}",
             "",
             "* logic supply, measured apart",
             "vlogic vlogic 0 {vdd}",
             "rlogic vlogic vdd 2",
             f"xtie 0 0 vdd vdd tiehi tielo sky130_fd_sc_hd__conb_1",
             "",
             "* inputs replayed from the loop run through the sampler outputs' impedance"]
    for name in LOGIC_INPUTS:
        time, values = replay_points(waves.time, waves[name])
        pairs = " ".join(f"{t:.6e} {v:.5f}" for t, v in zip(time, values))
        port = "late" if name == "lateb" else name
        lines.append(f"vreplay_{name} replay_{name} 0 pwl({pairs})")
        lines.append(f"rreplay_{name} replay_{name} {port} 1k")

    lines += ["", "* logic, its outputs loaded like the IDAC inputs",
              "xlogic"] + loopdeck.continued(ports + ["dll_ctrl"])
    for index in range(loopdeck.THERM_CELLS):
        lines.append(f"xlt{index} therm{index} 0 0 vdd vdd lt{index} sky130_fd_sc_hd__buf_1")
    for bit in range(loopdeck.BINARY_BITS):
        lines.append(f"xlb{bit} bin{bit} 0 0 vdd vdd lb{bit} sky130_fd_sc_hd__buf_1")
    lines += ["", ".options klu",
              ".control",
              "save i(vlogic) v(locked)",
              f"tran {lock.SEARCH_MAX_STEP:g} {end:.6e} 0 {lock.SEARCH_MAX_STEP:g}",
              "write logic.raw i(vlogic) v(locked)",
              ".endc",
              ".end",
              ""]
    return "\n".join(lines)


def mean_current(time, current, start, end):
    # a window may end on the last sample, which ngspice places within a rounding error
    if not time[0] <= start < end <= time[-1] + 1e-12:
        raise SupplyError(f"the window {start * 1e9:.2f} to {end * 1e9:.2f} ns is outside the "
                          f"record of {time[0] * 1e9:.2f} to {time[-1] * 1e9:.2f} ns")
    inside = (time > start) & (time < end)
    grid = np.concatenate([[start], time[inside], [end]])
    grid = np.minimum(grid, time[-1])
    values = np.interp(grid, time, current)
    return float(np.sum(np.diff(grid) * (values[1:] + values[:-1]) / 2) / (end - start))


def run():
    header = Path(lock.environment("SIGNOFF_HEADER")).resolve()
    netlist = Path(lock.environment("SIGNOFF_NETLIST")).resolve()
    work = Path(lock.environment("SIGNOFF_DIR")).resolve()
    vdd = lock.environment_number("SIGNOFF_VDD")
    fref = lock.environment_number("SIGNOFF_FREF")
    for path in (header, netlist, work, LOGIC_NETLIST, KIT_LIBRARY,
                 ROOT / "build" / "logic" / "dll_ctrl_cosim.vvp"):
        if not path.exists():
            raise SupplyError(f"{path} does not exist")
    print(f"supply: reference {fref / 1e6:g} MHz", flush=True)

    # run the loop with the logic in Icarus until past lock
    loop_raw = work / "loop.raw"
    loop_raw.unlink(missing_ok=True)
    cpu = lock.run_ngspice(work, LOOP_DECK, loop_deck(header, netlist, fref, loop_raw), "loop")
    waves = rawfile.read(loop_raw)
    waves.require(*LOGIC_INPUTS)
    cycles, locked_at = lockfig.lock_cycles(waves, vdd, fref)
    if cycles is None:
        print(f"supply: locked never rises within {lock.SEARCH_CYCLES} cycles, so no figure")
        return
    start, end = (locked_at + cycle / fref for cycle in WINDOW)
    analog = -mean_current(waves.time, current(waves, "vsup"), start, end)
    print(f"supply: locked after {cycles} cycles; loop {analog * 1e6:.2f} uA over cycles "
          f"{WINDOW[0]} to {WINDOW[1]} after lock", flush=True)

    # replay the logic's inputs into its kit-cell netlist
    cells_path = work / "kit_cells.spice"
    cells_path.write_text(kit_cells(LOGIC_NETLIST.read_text(), KIT_LIBRARY.read_text()))
    cpu += lock.run_ngspice(work, LOGIC_DECK, logic_deck(header, cells_path, waves, end), "logic")
    logic_waves = rawfile.read(work / "logic.raw")
    logic_waves.require("locked")
    replayed = edges.crossings(logic_waves.time, logic_waves["locked"], vdd / 2, "rise")
    if len(replayed) == 0 or abs(replayed[0] - locked_at) * fref > LOCK_AGREEMENT:
        raise SupplyError("the kit-cell logic does not lock with the co-simulated logic")
    logic = -mean_current(logic_waves.time, current(logic_waves, "vlogic"), start, end)
    print(f"supply: logic {logic * 1e6:.3f} uA", flush=True)

    print(f"loop_ua = {analog * 1e6:.2f}")
    print(f"logic_ua = {logic * 1e6:.3f}")
    print(f"idd_ua = {(analog + logic) * 1e6:.2f}")
    print(f"supply: both runs took {cpu:.1f} s of CPU time", flush=True)


def main():
    try:
        run()
    except (SupplyError, lock.LockError, lockfig.LockFigureError, rawfile.RawFileError,
            edges.EdgeError) as error:
        print(f"supply: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
