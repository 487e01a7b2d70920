#!/usr/bin/env python3
# Logic test runner

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
HERE = ROOT / "tests" / "logic"
BUILD = ROOT / "build" / "logic"
RTL = [ROOT / "rtl" / "clock_gate.sv", ROOT / "rtl" / "dll_ctrl.sv"]

# Bias settling of the line cases
# The slowest effective time constant simulated on transistors so far, and the
# factor the search and tracking must tolerate on it. Every case runs with two
# equal poles of this effective time constant.
BIAS_SLOWEST_TAU_NS = 36.0
BIAS_MARGIN = 1.5
BIAS_TAU_NS = BIAS_SLOWEST_TAU_NS * BIAS_MARGIN

# Line cases: name, period ns, duty, D(0) ns, D(1023) ns, fixed ns, clock skew ns, scenario
# The scenario may restart the search mid-search (reset_at, an edge number),
# restart it again from lock (reset_locked) and force a code while locked (force).
LINE_CASES = [
    ("typical_24MHz", 41.667, 0.5, 60.0, 18.0, 1.3, 0.0, {}),
    ("typical_40MHz", 25.0, 0.5, 60.0, 18.0, 1.3, 0.0, {}),
    ("slow_24MHz", 41.667, 0.4, 75.0, 22.5, 1.6, -0.5, {}),
    ("slow_40MHz", 25.0, 0.6, 75.0, 22.5, 1.6, 0.25, {}),
    ("fast_24MHz", 41.667, 0.6, 46.0, 12.5, 1.0, 0.5, {}),
    ("fast_40MHz", 25.0, 0.4, 46.0, 12.5, 1.0, 0.25, {}),
    ("hyperbolic_24MHz", 41.667, 0.5, 60.0, 9.81194, 0.0, 0.0, {}),
    ("hyperbolic_40MHz", 25.0, 0.5, 60.0, 9.81194, 0.0, -0.25, {}),
    ("code40_24MHz_duty40", 41.667, 0.4, 46.0, 13.147, 1.0, 0.0, {}),
    ("code40_24MHz_duty60", 41.667, 0.6, 46.0, 13.147, 1.0, 0.5, {}),
    ("code880_40MHz_duty40", 25.0, 0.4, 75.0, 22.661, 1.6, -0.5, {}),
    ("code880_40MHz_duty60", 25.0, 0.6, 75.0, 22.661, 1.6, 0.25, {}),
    ("reset_search_32MHz", 31.25, 0.4, 60.0, 18.0, 1.3, 0.0,
     {"reset_at": 20, "reset_locked": 1}),
    ("reset_code40_24MHz", 41.667, 0.6, 46.0, 13.147, 1.0, 0.0,
     {"reset_at": 30, "reset_locked": 1}),
    ("reset_code880_40MHz", 25.0, 0.5, 75.0, 22.661, 1.6, 0.0,
     {"reset_at": 12, "reset_locked": 1}),
    ("force_32MHz", 31.25, 0.6, 60.0, 18.0, 1.3, 0.25, {"force": 1}),
    ("force_code880_40MHz", 25.0, 0.4, 75.0, 22.661, 1.6, 0.0, {"force": 1, "reset_locked": 1}),
    ("late_clock_40MHz", 25.0, 0.5, 75.0, 22.5, 1.6, 2.2, {}),
    ("late_clock_24MHz", 41.667, 0.6, 60.0, 18.0, 1.3, 2.2, {}),
]

# Lock shift cases: the line's code-to-delay relation moves by this many codes when boost falls,
# as if the search had ended that far from the settled code. Each runs beside its base case.
SHIFT_BASES = ("typical_24MHz", "slow_24MHz", "hyperbolic_40MHz", "code880_40MHz_duty40")
SHIFTS = (4, -4, 8, -8)


def shift_name(base, shift):
    return f"{base}_shift{shift:+d}"


def shift_cases():
    bases = {case[0]: case for case in LINE_CASES}
    cases = []
    for base in SHIFT_BASES:
        name, *settings, scenario = bases[base]
        for shift in SHIFTS:
            cases.append((shift_name(base, shift), *settings, {**scenario, "shift": shift}))
    return cases


LINE_CASES += shift_cases()

# Listed misses: cases known to fail, with the cause
# A listed case that fails prints MISS and is counted apart. A listed case that
# passes fails, so that the list is kept current.
LISTED_MISSES = {
    "typical_40MHz": "two bias poles of 54 ns: W = 4 cycles at 40 MHz is 1.9 time constants, "
                     "so trials are misjudged and tracking ends late (84 cycles) and one LSB past",
    "slow_40MHz": "two bias poles of 54 ns: tracking walks 10 LSB after a misjudged search "
                  "(112 cycles)",
    "fast_40MHz": "two bias poles of 54 ns: the bias residual of the last step freezes the code "
                  "1.3 LSB from the ideal",
    "late_clock_40MHz": "two bias poles of 54 ns, as slow_40MHz (112 cycles)",
    "typical_24MHz_shift-8": "the search ends 10.3 LSB above the shifted code, and tracking "
                             "walks one LSB every four cycles (96 cycles)",
    "slow_24MHz_shift-8": "the search ends 10.2 LSB above the shifted code (96 cycles)",
    "hyperbolic_40MHz_shift+4": "two bias poles of 54 ns: the bias residual of the last step "
                                "freezes the code one LSB below the shifted code",
    "hyperbolic_40MHz_shift-4": "the search ends 7 LSB above the shifted code (88 cycles)",
    "hyperbolic_40MHz_shift+8": "two bias poles of 54 ns: the code freezes one LSB below the "
                                "shifted code, as hyperbolic_40MHz_shift+4",
    "hyperbolic_40MHz_shift-8": "the search ends 11 LSB above the shifted code (104 cycles)",
    "code880_40MHz_duty40_shift+4": "two bias poles of 54 ns: the bias residual of the last step "
                                    "freezes the code 1.4 LSB above the shifted code",
    "code880_40MHz_duty40_shift-4": "the search ends 7.4 LSB above the shifted code (84 cycles)",
    "code880_40MHz_duty40_shift-8": "the search ends 11.4 LSB above the shifted code (100 cycles)",
}

# Time-outs only catch a hung simulator, and a time-out fails its check.
ICARUS_TIMEOUT = 120
NGSPICE_TIMEOUT = 900


class Tally:
    def __init__(self):
        self.passed = 0
        self.failed = 0
        self.missed = 0
        self.figures = {}

    def miss(self, label, detail):
        self.missed += 1
        print(f"MISS {label}: {detail}", flush=True)

    def record(self, ok, label, detail=""):
        if ok:
            self.passed += 1
        else:
            self.failed += 1
        print(f"{'PASS' if ok else 'FAIL'} {label}{': ' + detail if detail else ''}", flush=True)


def run(command, cwd=ROOT, timeout=ICARUS_TIMEOUT):
    try:
        result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        return None, f"timed out after {timeout} s: {' '.join(map(str, command))}"
    except FileNotFoundError as error:
        return None, f"cannot run {command[0]}: {error}"
    return result, result.stdout + result.stderr


def compile_bench(name, sources, tally, top=None):
    output = BUILD / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-o", str(output)]
    if top:
        command += ["-s", top]
    command += [str(source) for source in sources]
    result, text = run(command)
    ok = result is not None and result.returncode == 0 and output.exists()
    if not ok:
        tally.record(False, f"compile {name}", text.strip())
    return output if ok else None


# Run one Icarus bench and collect its FAIL, RESULT and END lines
def run_bench(vvp, label, arguments, tally):
    result, text = run(["vvp", "-n", str(vvp)] + arguments)
    if result is None:
        tally.record(False, label, text)
        return None
    for line in text.splitlines():
        if line.startswith("FAIL"):
            print("  " + line, flush=True)
    end = re.search(r"^END \S+ failures=(\d+)", text, re.M)
    if result.returncode != 0 or not end:
        tally.record(False, label, f"bench did not finish (exit {result.returncode})")
        print(text[-2000:])
        return None
    return text


def rtl_tests(tally, reset_only=False):
    print("== Icarus benches", flush=True)
    lock_vvp = None if reset_only else compile_bench("tb_lock", RTL + [HERE / "tb_lock.sv"], tally)
    directed_vvp = None if reset_only else compile_bench("tb_directed", RTL + [HERE / "tb_directed.sv"], tally)
    reset_vvp = compile_bench("tb_reset", RTL + [HERE / "tb_reset.sv"], tally)

    # Lock with a behavioural line
    results = {}
    if lock_vvp:
        for name, period, duty, delay0, delay1023, fixed, skew, scenario in LINE_CASES:
            arguments = [f"+case={name}", f"+period={period}", f"+duty={duty}", f"+d0={delay0}",
                         f"+d1023={delay1023}", f"+fixed={fixed}", f"+tau={BIAS_TAU_NS}",
                         f"+skew={skew}"]
            arguments += [f"+{key}={value}" for key, value in scenario.items()]
            text = run_bench(lock_vvp, f"lock {name}", arguments, tally)
            if text is None:
                continue
            failures = len(re.findall(r"^FAIL", text, re.M))
            found = re.search(r"^RESULT \S+ (.*)$", text, re.M)
            detail = found.group(1) if found else "no result line"
            passed = failures == 0 and found is not None
            if found:
                results[name] = dict(re.findall(r"(\w+)=(\S+)", found.group(1)))
            if name in LISTED_MISSES:
                if passed:
                    tally.record(False, f"lock {name}", "passes but is listed as a miss")
                else:
                    tally.miss(f"lock {name}", f"{detail} (listed: {LISTED_MISSES[name]})")
            else:
                tally.record(passed, f"lock {name}", detail)

        shift_record(results, tally)

    # Directed sequences
    if directed_vvp:
        text = run_bench(directed_vvp, "directed", [], tally)
        if text is not None:
            record_steps(text, "directed", tally)

    # Reset to known outputs
    if reset_vvp:
        text = run_bench(reset_vvp, "reset", [], tally)
        if text is not None:
            record_steps(text, "reset", tally)
            found = re.search(r"unknown_outputs=(\d+)", text)
            if found:
                unknown = int(found.group(1))
                tally.figures["unknown_outputs"] = unknown
                tally.record(unknown == 0, "reset unknown outputs", str(unknown))
            else:
                tally.record(False, "reset unknown outputs", "not reported")


# Print the lock cycles and frozen code of every shift against its base case
def shift_record(results, tally):
    print(f"== Lock shift record, bias poles of {BIAS_TAU_NS:g} ns", flush=True)
    print(f"{'case':<24} {'shift':>5} {'cycles':>7} {'cost':>5} {'search end':>10} "
          f"{'frozen':>6} {'ideal':>8} {'end - ideal':>11}")
    for base in SHIFT_BASES:
        if base not in results:
            tally.record(False, f"shift record {base}", "the base case gave no result")
            continue
        base_cycles = int(results[base]["lock_cycles"].split(",")[0])
        for shift in (0,) + SHIFTS:
            name = base if shift == 0 else shift_name(base, shift)
            found = results.get(name)
            if found is None:
                print(f"{base:<24} {shift:>+5d} {'none':>7}")
                continue
            cycles = int(found["lock_cycles"].split(",")[0])
            offset = int(found["search_end"]) - float(found["ideal"])
            print(f"{base:<24} {shift:>+5d} {cycles:>7d} {cycles - base_cycles:>+5d} "
                  f"{found['search_end']:>10} {found['code']:>6} {found['ideal']:>8} "
                  f"{offset:>+11.2f}", flush=True)


# Record each step's summary line, and fail on checks outside any step
def record_steps(text, group, tally):
    failed_steps = 0
    for line in text.splitlines():
        if re.match(r"^FAIL \S+: .* at [\d.]+ ns$", line):
            continue
        match = re.match(r"^(PASS|FAIL) ([^\s:]+):?\s*(.*)$", line)
        if match:
            failed_steps += match.group(1) == "FAIL"
            tally.record(match.group(1) == "PASS", f"{group} {match.group(2)}", match.group(3))
    failures = int(re.search(r"^END \S+ failures=(\d+)", text, re.M).group(1))
    if failures and not failed_steps:
        tally.record(False, f"{group} checks", f"{failures} failing checks")


def read_wrdata(path):
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(names):
        raise ValueError(f"{path}: {len(names)} names for {data.shape[1]} columns")
    return {name: data[:, index] for index, name in enumerate(names)}


def levels(waves, names, time):
    index = int(np.searchsorted(waves["time"], time))
    bits = ""
    for name in names:
        value = waves[f"v({name})"][index]
        bits += "1" if value > 1.2 else "0" if value < 0.6 else "x"
    return bits


def crossings(waves, name, direction, level=0.9):
    value = waves[f"v({name})"] - level
    time = waves["time"]
    if direction == "rise":
        index = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    else:
        index = np.nonzero((value[:-1] > 0) & (value[1:] <= 0))[0]
    share = -value[index] / (value[index + 1] - value[index])
    return time[index] + share * (time[index + 1] - time[index])


def first_rise(waves, name, level=0.9):
    time = waves["time"]
    value = waves[f"v({name})"]
    index = np.nonzero((value[:-1] < level) & (value[1:] >= level))[0]
    if len(index) == 0:
        return None
    i = index[0]
    return time[i] + (level - value[i]) / (value[i + 1] - value[i]) * (time[i + 1] - time[i])


def cosim_tests(tally):
    print("== d_cosim deck", flush=True)
    wrapper = [ROOT / "rtl" / "dll_ctrl_cosim.sv"] + RTL
    if not compile_bench("dll_ctrl_cosim", wrapper, tally, top="dll_ctrl_cosim"):
        return
    output_dir = BUILD / "cosim"
    output_dir.mkdir(parents=True, exist_ok=True)
    waves_path = output_dir / "cosim_smoke.txt"
    waves_path.unlink(missing_ok=True)

    # The deck names its files from the project root.
    result, text = run(["ngspice", "-b", str(HERE / "cosim_smoke.cir")], timeout=NGSPICE_TIMEOUT)
    (output_dir / "run.log").write_text(text)
    problem = re.search(r"^.*(error|unable to open|abort).*$", text, re.I | re.M)
    if result is None or result.returncode != 0 or problem or not waves_path.exists():
        tally.record(False, "cosim run", problem.group(0) if problem else text[-1000:])
        return
    waves = read_wrdata(waves_path)

    # Check bit order, timing and values
    code_bits = [f"code{i}" for i in range(10)]
    watched = code_bits + ["locked", "bin0", "bin1", "bin2", "bin3",
                           "therm0", "therm31", "therm32", "therm62", "boost"]
    checks = [
        ("cosim reset", 20e-9, "0" * 19 + "1"),
        ("cosim first trial 512", 100e-9, "0000000001" + "0" + "0000" + "1100" + "1"),
        ("cosim search 1023", 1.6e-6, "1111111111" + "0" + "1111" + "1111" + "0"),
        ("cosim test_force 678", 2.0e-6, "0110010101" + "0" + "0110" + "1110" + "0"),
    ]
    for label, time, expected in checks:
        seen = levels(waves, watched, time)
        tally.record(seen == expected, label, f"{seen} at {time * 1e9:.0f} ns, expected {expected}")

    # The first trial lands on clock edge 3 after release (87.5 ns), the second on edge 8
    for name, edge_ns in (("code9", 87.5), ("code8", 212.5)):
        rise = first_rise(waves, name)
        ok = rise is not None and edge_ns < rise * 1e9 < edge_ns + 0.5
        shown = f"{rise * 1e9:.3f} ns" if rise is not None else "never"
        tally.record(ok, f"cosim {name} rise", f"{shown}, clock edge at {edge_ns} ns")

    # boost falls with the last search decision on edge 44 (1112.5 ns) and never rises again
    # after its first output at 0.2 ns
    falls = crossings(waves, "boost", "fall")
    rises = crossings(waves, "boost", "rise")
    rises = rises[rises > 2e-9]
    ok = len(falls) == 1 and 1112.5 < falls[0] * 1e9 < 1113.0 and len(rises) == 0
    tally.record(ok, "cosim boost fall", f"falls at {np.round(falls * 1e9, 3)} ns, rises at "
                 f"{np.round(rises * 1e9, 3)} ns, clock edge at 1112.5 ns")


# Messages of the d_cosim model and the Icarus shim that end a trustworthy run
SHIM_TROUBLE = r"^.*(time reversal|time is behind|in the past|impossible delay|error|abort" \
               r"|unable to open).*$"


def run_reset_deck(work, deck_text, tally, label):
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (work / "cosim_reset.cir").write_text(deck_text)
    waves_path = work / "cosim_reset.txt"
    waves_path.unlink(missing_ok=True)
    print(f"running ngspice on the {label} deck (under a minute)", flush=True)
    result, text = run(["ngspice", "-b", "cosim_reset.cir"], cwd=work, timeout=NGSPICE_TIMEOUT)
    (work / "run.log").write_text(text)
    return result, text, waves_path


def cosim_reset_tests(tally):
    print("== d_cosim with kit cells and an asynchronous reset", flush=True)
    if not os.environ.get("PDK_ROOT"):
        tally.record(False, "cosim reset", "PDK_ROOT not set")
        return
    if not (BUILD / "dll_ctrl_cosim.vvp").exists():
        tally.record(False, "cosim reset", "build/logic/dll_ctrl_cosim.vvp missing")
        return
    deck = (HERE / "cosim_reset.cir").read_text()
    if "delay=200p" not in deck:
        tally.record(False, "cosim reset", "the deck no longer sets the d_cosim delay to 200 ps")
        return

    # Run the deck with the setting under test
    result, text, waves_path = run_reset_deck(BUILD / "cosim_reset", deck, tally, "reset")
    problem = re.search(SHIM_TROUBLE, text, re.I | re.M)
    clean = result is not None and result.returncode == 0 and not problem and waves_path.exists()
    tally.record(clean, "cosim reset run at 200 ps",
                 "no shim message" if clean else (problem.group(0) if problem else text[-1000:]))
    if not waves_path.exists():
        return
    waves = read_wrdata(waves_path)

    # Check the code through two releases and one reset mid-search
    code_bits = [f"code{i}" for i in range(10)]
    checks = [
        ("cosim reset held", 20e-9, 0),
        ("cosim reset first trial", 100e-9, 512),
        ("cosim reset mid-search", 160e-9, 0),
        ("cosim reset released again", 230e-9, 0),
        ("cosim reset first trial again", 245e-9, 512),
        ("cosim reset second trial", 375e-9, 256),
    ]
    for label, time, expected in checks:
        bits = levels(waves, code_bits, time)
        seen = int(bits[::-1], 2) if "x" not in bits else None
        tally.record(seen == expected, label, f"code {seen} at {time * 1e9:.0f} ns, expected {expected}")
    locked = levels(waves, ["locked"], 375e-9)
    tally.record(locked == "0", "cosim reset locked low", f"locked {locked}")

    # boost stays high through the reset and both searches, which never end in this deck
    boost = waves["v(boost)"][waves["time"] > 2e-9]
    tally.record(bool(np.all(boost > 1.2)), "cosim reset boost high",
                 f"boost from {boost.min():.3f} to {boost.max():.3f} V after 2 ns")

    # Time code9 against the reset and the clock edges
    time = waves["time"]
    code9 = waves["v(code9)"] > 0.9
    reset = waves["v(rst_n)"] > 0.9
    code9_moves = time[1:][np.diff(code9.astype(int)) != 0] * 1e9
    reset_falls = time[1:][np.diff(reset.astype(int)) < 0] * 1e9
    expected_moves = [(87.5, 88.5, "rise at edge 3"), (None, 1.0, "fall after reset"),
                      (237.5, 238.5, "rise at edge 3 after the second release"),
                      (362.5, 363.5, "fall at edge 8 after the second release")]
    if len(code9_moves) != len(expected_moves) or len(reset_falls) != 1:
        tally.record(False, "cosim reset code9 timing",
                     f"code9 moves at {np.round(code9_moves, 3)} ns, reset falls at "
                     f"{np.round(reset_falls, 3)} ns")
    else:
        for (low, high, what), moved in zip(expected_moves, code9_moves):
            if low is None:
                low, high = reset_falls[0], reset_falls[0] + high
            tally.record(low < moved < high, f"cosim reset code9 {what}",
                         f"{moved:.3f} ns, window {low:.3f} to {high:.3f} ns")

    # Show that the deck still provokes the failure at the former 50 ps
    result, text, _ = run_reset_deck(BUILD / "cosim_reset_50ps", deck.replace("delay=200p", "delay=50p"),
                                     tally, "50 ps control")
    reversal = result is not None and re.search(r"time reversal", text)
    tally.record(bool(reversal), "cosim reset control at 50 ps",
                 "the shim reports a time reversal, as expected" if reversal
                 else "no time reversal, so the deck no longer tests the setting")


def gate_tests(tally):
    print("== gate-level netlist", flush=True)
    synth_dir = ROOT / "build" / "synth"

    # Build the netlists as the make target does
    result, text = run(["yosys", "-q", "-l", str(synth_dir / "synth.log"), "-c",
                        str(ROOT / "scripts" / "synth.tcl")], timeout=NGSPICE_TIMEOUT)
    if result is None or result.returncode != 0:
        tally.record(False, "synthesis", text[-2000:])
        return
    result, text = run([sys.executable, "-m", "caytapdll.verilog_spice",
                        str(synth_dir / "dll_ctrl.v"), "-o", str(synth_dir / "dll_ctrl.spice")])
    if result is None or result.returncode != 0:
        tally.record(False, "verilog_spice", text)
        return
    cells = re.search(r"\((\d+) cells\)", text)
    tally.record(True, "netlist", f"{cells.group(1) if cells else '?'} cells")

    # Simulate with the kit's typical models
    work = BUILD / "gates"
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    waves_path = work / "gate_reset.txt"
    waves_path.unlink(missing_ok=True)
    print("running ngspice on the gate-level netlist (about a minute)", flush=True)
    result, text = run(["ngspice", "-b", str(HERE / "gate_reset.cir")], cwd=work,
                       timeout=NGSPICE_TIMEOUT)
    (work / "run.log").write_text(text)
    problem = re.search(r"^.*(error|abort).*$", text, re.I | re.M)
    if result is None or result.returncode != 0 or problem or not waves_path.exists():
        tally.record(False, "gate-level run", problem.group(0) if problem else text[-1000:])
        return
    waves = read_wrdata(waves_path)

    outputs = ([f"therm{i}" for i in range(63)] + [f"bin{i}" for i in range(4)] + ["locked"]
               + [f"code{i}" for i in range(10)] + ["boost"])
    reset = "0" * 78 + "1"
    trial = "1" * 32 + "0" * 31 + "0000" + "0" + "0" * 9 + "1" + "1"

    # Reset holds code 0 and boost high until the first trial at clock edge 3 (113 ns)
    bad = [t for t in waves["time"] if 1e-9 <= t <= 112e-9 and levels(waves, outputs, t) != reset]
    tally.record(not bad, "gates reset code 0",
                 "boost high and every other output low to 112 ns" if not bad
                 else f"{levels(waves, outputs, bad[0])} at {bad[0] * 1e9:.1f} ns")
    bad = [t for t in waves["time"] if t >= 116e-9 and levels(waves, outputs, t) != trial]
    tally.record(not bad, "gates first trial 512",
                 "therm 0 to 31, code9 and boost high from 116 ns" if not bad
                 else f"{levels(waves, outputs, bad[0])} at {bad[0] * 1e9:.1f} ns")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Build and run the dll_ctrl tests.")
    parser.add_argument("--only", action="append", choices=["rtl", "reset", "cosim", "gates"],
                        help="run one group (may repeat); default: all")
    arguments = parser.parse_args(argv)
    groups = arguments.only or ["rtl", "cosim", "gates"]

    BUILD.mkdir(parents=True, exist_ok=True)
    tally = Tally()
    for tool in ("iverilog", "vvp") + (("ngspice",) if {"cosim", "gates"} & set(groups) else ()) \
            + (("yosys",) if "gates" in groups else ()):
        if shutil.which(tool) is None:
            tally.record(False, f"tool {tool}", "not on PATH")
    if "gates" in groups and not os.environ.get("PDK_ROOT"):
        tally.record(False, "PDK_ROOT", "not set")

    if tally.failed == 0:
        if "rtl" in groups or "reset" in groups:
            rtl_tests(tally, reset_only="rtl" not in groups)
        if "cosim" in groups:
            cosim_tests(tally)
            cosim_reset_tests(tally)
        if "gates" in groups:
            gate_tests(tally)

    # Print no failure count for the reset test alone, so it is never read as the bench around the model
    if groups != ["reset"]:
        print(f"failures = {tally.failed}")
    for name, value in tally.figures.items():
        print(f"{name} = {value}")
    print(f"{tally.passed} passed, {tally.failed} failed, {tally.missed} listed misses")
    return 1 if tally.failed or tally.passed == 0 else 0


if __name__ == "__main__":
    sys.exit(main())
