# Lock bench

import os
import resource
import subprocess
import sys
from pathlib import Path

from caytapdll import edges, inl, lockfig, loopdeck, rawfile

ROOT = Path(__file__).resolve().parent.parent
LOCK_LIMIT = 80

# The search run ends at lock, or two cycles past the limit after reset release.
SEARCH_CYCLES = loopdeck.RESET_CYCLES + LOCK_LIMIT + 2

# Hold run: nominal supply until cycle 22, 20 mV above it until 27, 20 mV below until 32.
# The run starts from the operating point of a line that does not switch, and the line's
# delay then creeps up while its nodes and the buffer pair's servo settle: at ff_hot and
# 40 MHz it read 1.7 ns short on the first edge, 260 ps on the sixth and 140 ps on the
# eighteenth, against 136 ps on the thirty-eighth. The window before the steps therefore
# takes the edges from cycle 18 on; each window after a step takes the last three edges
# before the next change.
HOLD_STEPS = (22, 27, 32)
HOLD_SETTLE = 18
SUPPLY_STEP = lockfig.SUPPLY_STEP

# Step caps chosen against a 20 ps reference run (doc/lock.rst): the hold run measures
# delays to a few ps, the search run only has to decide like the transistors would.
HOLD_MAX_STEP = 100e-12
SEARCH_MAX_STEP = 200e-12
# Search records stop once locked passes this level, well above half supply at every corner:
# at 1.98 V a stop at 0.9 V ended the record before locked reached the half-supply level that
# the figures read.
LOCKED_STOP_V = 1.4

SEARCH_DECK = "search.sp"
HOLD_DECK = "hold.sp"


class LockError(Exception):
    pass


def search_deck(header, netlist, fref, raw_path, duty=loopdeck.DUTY):
    lines = ["caytapdll lock search from reset, logic in Icarus"]
    lines += loopdeck.top_lines(header, netlist, ROOT / "spice" / "dll.spice", fref, "{vdd}",
                                duty=duty)
    lines += loopdeck.logic_lines(ROOT)
    saved = "v(ref) v(rst_n) v(locked) v(boost) " + " ".join(f"v(code{bit})"
                                                             for bit in range(loopdeck.CODE_BITS))
    stop = SEARCH_CYCLES / fref
    lines += ["", loopdeck.SEARCH_OPTIONS,
              ".control",
              f"save {saved}",
              # the code does not move at lock, so the readback is read where the run stops
              f"stop when v(locked) > {LOCKED_STOP_V}",
              f"tran {SEARCH_MAX_STEP:g} {stop:.6e} 0 {SEARCH_MAX_STEP:g}",
              f"write {raw_path} {saved}",
              ".endc",
              ".end",
              ""]
    return "\n".join(lines)


def hold_deck(header, netlist, fref, code, raw_path, duty=loopdeck.DUTY):
    first, second, end = (cycle / fref for cycle in HOLD_STEPS)
    supply = (f"pwl(0 {{vdd}} {first:.6e} {{vdd}} {first + 1e-9:.6e} {{vdd+{SUPPLY_STEP}}} "
              f"{second:.6e} {{vdd+{SUPPLY_STEP}}} {second + 1e-9:.6e} {{vdd-{SUPPLY_STEP}}})")
    lines = [f"caytapdll hold at code {code}, supply steps of {SUPPLY_STEP * 1e3:g} mV"]
    lines += loopdeck.top_lines(header, netlist, ROOT / "spice" / "dll.spice", fref, supply,
                                code=code, duty=duty)
    saved = "v(ref) v(vsup) " + " ".join(f"v(tap_p{tap}) v(tap_n{tap})" for tap in lockfig.CHAIN)
    lines += ["", loopdeck.HOLD_OPTIONS,
              ".control",
              f"save {saved}",
              f"tran {HOLD_MAX_STEP:g} {end:.6e} 0 {HOLD_MAX_STEP:g}",
              f"write {raw_path} {saved}",
              ".endc",
              ".end",
              ""]
    return "\n".join(lines)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise LockError(f"environment variable {name} is not set")
    return value


def environment_number(name):
    value = environment(name)
    try:
        return float(value)
    except ValueError:
        raise LockError(f"{name} is not a number: {value}") from None


def duty_cycle():
    # signoff passes --at duty=VALUE as SIGNOFF_DUTY; without it the reference is symmetric
    if not os.environ.get("SIGNOFF_DUTY"):
        return loopdeck.DUTY
    return environment_number("SIGNOFF_DUTY")


def run_ngspice(work, deck_name, text, label):
    deck = work / deck_name
    deck.write_text(text)
    log_path = deck.with_suffix(".log")
    print(f"lock: {label}: running ngspice on {deck}", flush=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        with open(log_path, "w") as log:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=work, stdout=log,
                                    stderr=subprocess.STDOUT)
    except FileNotFoundError:
        raise LockError("ngspice is not installed") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    print(f"lock: {label}: ngspice took {cpu:.1f} s of CPU time", flush=True)

    failures = [line.strip() for line in log_path.read_text(errors="replace").splitlines()
                if inl.FAILURE.search(line)]
    if failures:
        raise LockError(f"{label}: ngspice reports a failure: {failures[0]} (see {log_path})")
    if result.returncode != 0:
        raise LockError(f"{label}: ngspice exited with code {result.returncode} (see {log_path})")
    return cpu


def run():
    header = Path(environment("SIGNOFF_HEADER")).resolve()
    netlist = Path(environment("SIGNOFF_NETLIST")).resolve()
    work = Path(environment("SIGNOFF_DIR")).resolve()
    vdd = environment_number("SIGNOFF_VDD")
    fref = environment_number("SIGNOFF_FREF")
    duty = duty_cycle()
    for path in (header, netlist, work, ROOT / "build" / "logic" / "dll_ctrl_cosim.vvp"):
        if not path.exists():
            raise LockError(f"{path} does not exist")
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    print(f"lock: corner {corner}, reference {fref / 1e6:g} MHz, duty cycle {duty:g}", flush=True)

    # search from reset until lock
    search_raw = work / "search.raw"
    search_raw.unlink(missing_ok=True)
    cpu = run_ngspice(work, SEARCH_DECK, search_deck(header, netlist, fref, search_raw, duty),
                      "search")
    waves = rawfile.read(search_raw)

    # read the code of the last search decision
    end_code, end_time = lockfig.search_end(waves, vdd, fref, loopdeck.CODE_BITS)
    if end_code is None:
        print("lock: boost never falls, so the search did not end", flush=True)
    else:
        print(f"lock: the search ended at {end_time * 1e9:.2f} ns with code {end_code}", flush=True)
        print(f"search_end_code = {end_code}")

    cycles, lock = lockfig.lock_cycles(waves, vdd, fref)
    if cycles is None:
        print(f"lock: locked never rises within {SEARCH_CYCLES} cycles, so no lock figures")
        print(f"lock: the search run took {cpu:.1f} s of CPU time", flush=True)
        return
    if end_code is None:
        raise LockError("locked rises, but boost never fell to end the search")
    code = lockfig.code_at(waves, vdd, waves.time[-1], loopdeck.CODE_BITS)
    print(f"lock: locked after {cycles} cycles at code {code}", flush=True)
    print(f"lock_cycles = {cycles}")
    print(f"lock_code = {code}")

    # hold at the frozen code with supply steps
    hold_raw = work / "hold.raw"
    hold_raw.unlink(missing_ok=True)
    cpu += run_ngspice(work, HOLD_DECK, hold_deck(header, netlist, fref, code, hold_raw, duty),
                       "hold")
    results = lockfig.hold_figures(rawfile.read(hold_raw), vdd, fref, HOLD_SETTLE / fref)
    print(f"delay_periods = {results['delay_periods']:.5f}")
    print(f"phase_error_ps = {results['phase_error_ps']:.2f}")
    print(f"supply_shift_tap = {results['supply_shift_tap']:.5f}")
    print(f"lock: both runs took {cpu:.1f} s of CPU time", flush=True)


def main():
    try:
        run()
    except (LockError, lockfig.LockFigureError, loopdeck.DeckError, rawfile.RawFileError,
            edges.EdgeError) as error:
        print(f"lock: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
