# Supply current bench

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from caytapdll import edges, gates_cosim, lock, lockfig, loopdeck, rawfile

ROOT = lock.ROOT
GATES_VVP = "dll_ctrl_gates_cosim.vvp"
LOGIC_NETLIST = ROOT / "build" / "synth" / "dll_ctrl.v"
LIBERTY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / \
    "sky130_fd_sc_hd" / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"

# The loop current is averaged over cycles 4 to 8 after lock, once the bias has settled to the
# frozen code; the logic's activity is recorded from cycle 4 to the end of the run.
WINDOW = (gates_cosim.WINDOW_START, 8)
RUN_PAST_LOCK = 8.5

LOOP_DECK = "loop.sp"
POWER_SCRIPT = "power.tcl"
ACTIVITY = "window.vcd"
TOTAL_POWER = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", re.M)
ANNOTATED = re.compile(r"^Annotated (\d+) pin activities", re.M)
# Without the recorded activity sta falls back on default rates, so most pins must be annotated.
LEAST_ANNOTATED = 1000


class SupplyError(Exception):
    pass


def loop_deck(header, netlist, fref, raw_path):
    lines = ["caytapdll supply current of the loop, kit-cell logic in Icarus"]
    lines += loopdeck.top_lines(header, netlist, ROOT / "spice" / "dll.spice", fref, "{vdd}",
                                bench_supply="vbench")
    lines += ["", "* bench reference current fed apart, so it is not counted as supply current",
              "vbench vbench 0 {vdd}"]
    lines += loopdeck.logic_lines(ROOT, GATES_VVP)
    saved = "v(ref) v(rst_n) v(locked) i(vsup)"
    lines += ["", loopdeck.SEARCH_OPTIONS,
              ".control",
              f"save {saved}",
              f"stop when v(locked) > {lock.LOCKED_STOP_V}",
              f"tran {lock.SEARCH_MAX_STEP:g} {lock.SEARCH_CYCLES / fref:.6e} 0 "
              f"{lock.SEARCH_MAX_STEP:g}",
              # carry on past lock to the end of the window; a loop that never locks ends here
              f"let window_end = time[length(time) - 1] + {RUN_PAST_LOCK / fref:.6e}",
              # the lock condition still holds, so it is deleted before the run resumes
              "delete all",
              "stop when time > $&window_end",
              "resume",
              f"write {raw_path} {saved}",
              ".endc",
              ".end",
              ""]
    return "\n".join(lines)


def current(waves, source):
    for name in (f"i({source})", f"{source}#branch"):
        if name in waves:
            return waves[name]
    raise SupplyError(f"{waves.path} holds no current of {source}")


def mean_current(time, values, start, end):
    # a window may end on the last sample, which ngspice places within a rounding error
    if not time[0] <= start < end <= time[-1] + 1e-12:
        raise SupplyError(f"the window {start * 1e9:.2f} to {end * 1e9:.2f} ns is outside the "
                          f"record of {time[0] * 1e9:.2f} to {time[-1] * 1e9:.2f} ns")
    inside = (time > start) & (time < end)
    grid = np.minimum(np.concatenate([[start], time[inside], [end]]), time[-1])
    sampled = np.interp(grid, time, values)
    return float(np.sum(np.diff(grid) * (sampled[1:] + sampled[:-1]) / 2) / (end - start))


def power_script(fref, activity):
    return "\n".join([
        f"read_liberty {LIBERTY}",
        f"read_verilog {LOGIC_NETLIST}",
        "link_design dll_ctrl",
        f"create_clock -name clk -period {1e9 / fref:.4f} [get_ports clk]",
        f"read_vcd -scope dll_ctrl_gates_cosim/core {activity}",
        "report_power",
        "exit",
        ""])


def total_power(report):
    annotated = ANNOTATED.search(report)
    if not annotated or int(annotated[1]) < LEAST_ANNOTATED:
        raise SupplyError("the recorded activity was not read onto the netlist's pins")

    # the Total row gives internal, switching, leakage and total power in watts
    match = TOTAL_POWER.search(report)
    if not match:
        raise SupplyError("the power report has no Total row")
    try:
        internal, switching, leakage, total = (float(value) for value in match.groups())
    except ValueError:
        raise SupplyError(f"unreadable Total row: {match.group(0)}") from None
    if total <= 0 or abs(internal + switching + leakage - total) > 0.02 * total:
        raise SupplyError(f"the Total row does not add up: {match.group(0)}")
    return total


def run():
    header = Path(lock.environment("SIGNOFF_HEADER")).resolve()
    netlist = Path(lock.environment("SIGNOFF_NETLIST")).resolve()
    work = Path(lock.environment("SIGNOFF_DIR")).resolve()
    vdd = lock.environment_number("SIGNOFF_VDD")
    fref = lock.environment_number("SIGNOFF_FREF")
    for path in (header, netlist, work, LOGIC_NETLIST, LIBERTY, ROOT / "build" / "logic" / GATES_VVP):
        if not path.exists():
            raise SupplyError(f"{path} does not exist")
    print(f"supply: reference {fref / 1e6:g} MHz", flush=True)

    # run the loop with the kit-cell logic in Icarus until past lock
    loop_raw = work / "loop.raw"
    (work / ACTIVITY).unlink(missing_ok=True)
    loop_raw.unlink(missing_ok=True)
    cpu = lock.run_ngspice(work, LOOP_DECK, loop_deck(header, netlist, fref, loop_raw), "loop")
    waves = rawfile.read(loop_raw)
    cycles, locked_at = lockfig.lock_cycles(waves, vdd, fref)
    if cycles is None:
        print(f"supply: locked never rises within {lock.SEARCH_CYCLES} cycles, so no figure")
        return
    start, end = (locked_at + cycle / fref for cycle in WINDOW)
    loop = -mean_current(waves.time, current(waves, "vsup"), start, end)
    print(f"supply: locked after {cycles} cycles; loop {loop * 1e6:.2f} uA over cycles "
          f"{WINDOW[0]} to {WINDOW[1]} after lock", flush=True)

    # take the logic's power from the kit's Liberty with the recorded activity
    if not (work / ACTIVITY).exists():
        raise SupplyError(f"the co-simulated logic wrote no {ACTIVITY}")
    (work / POWER_SCRIPT).write_text(power_script(fref, work / ACTIVITY))
    try:
        result = subprocess.run(["sta", "-no_splash", "-exit", POWER_SCRIPT], cwd=work,
                                capture_output=True, text=True, timeout=600)
    except FileNotFoundError:
        raise SupplyError("sta is not installed") from None
    (work / "power.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SupplyError(f"sta exited with code {result.returncode} (see power.log)")
    logic = total_power(result.stdout + result.stderr) / vdd
    print(f"supply: logic {logic * 1e6:.3f} uA from the kit's tt Liberty", flush=True)

    print(f"loop_ua = {loop * 1e6:.2f}")
    print(f"logic_ua = {logic * 1e6:.3f}")
    print(f"idd_ua = {(loop + logic) * 1e6:.2f}")
    print(f"supply: the loop run took {cpu:.1f} s of CPU time", flush=True)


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
