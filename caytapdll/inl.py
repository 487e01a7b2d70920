# Tap INL bench

import os
import re
import resource
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from caytapdll import edges, rawfile

TAPS = 17
CODE_MAX = 1023
LINE = "dll_line"
IDAC = "dll_idac"
IDAC_CELL = "dll_idac_cell"

# Start code and codes per neper of delay error for each process at 32 MHz, on the extracted
# line. Each comes from a nominal run of this command, with the code then held as an ideal
# 25.2 nA a code, that searched in two runs (tt 464 and 293, ss 470 and 262, ff 575 and 388):
# the gain is the secant of the two runs, and the code is moved from the second run to the
# period. Fed from the bias and IDAC, the nominal line still lands within the tolerance at
# each start code.
START = {"tt": (287, 880), "ss": (251, 950), "ff": (384, 1005)}
MAX_RUNS = 5
MEASURED_EDGES = 1

# The line delay creeps up over the first periods after the operating point while the bias
# settles from the line's own switching, so every edge is taken after SETTLE_PERIODS. On the
# 90 samples of a sign-off run, one edge after three periods gave the INL of two edges after
# four within 0.0026 tap, and one edge after two periods moved single samples by 0.011 tap.
# A run is long enough for a first guess up to 1.8 periods long, but stops where the edge
# reaches tap 16, 0.75 periods sooner for a line of one period.
SETTLE_PERIODS = 3
RUN_PERIODS = SETTLE_PERIODS + MEASURED_EDGES + 1

# A delay within 3 % of the period is one period for the INL: the figure is taken against
# the line through the end taps, so a small stretch of the whole line does not enter it.
PERIOD_TOLERANCE = 0.03

# ngspice's own step control lets tap times err by hundredths of a tap, so the step is capped.
# 100 ps erred by 0.003 tap at most against 25 ps, and takes 40 % less time than 50 ps.
MAX_STEP = 100e-12
DECK_NAME = "inl.sp"
LOG_NAME = "inl.log"
RAW_NAME = "inl.raw"
SEARCH_CHAIN = (0, 4, 8, 12, 16)


class InlError(Exception):
    pass


def inl_taps(times):
    times = np.asarray(times, dtype=float)
    if times.shape != (TAPS,):
        raise InlError(f"INL needs {TAPS} crossing times, got {times.size}")
    if not np.all(np.isfinite(times)):
        raise InlError("crossing times hold a value that is not finite")
    step = (times[-1] - times[0]) / (TAPS - 1)
    if not step > 0:
        raise InlError("the last tap does not cross after the first")
    return float(np.max(np.abs((times - times[0]) / step - np.arange(TAPS))))


def measure_lines(label, period):
    # Follow the first settled edge from tap 0 to tap 16 through every fourth tap, so a delay
    # of up to four periods is still read on one edge. Each result starts at -1 because a
    # failed meas leaves its old value in place.
    end = RUN_PERIODS * period
    lines = []
    start = f"{SETTLE_PERIODS * period:.6e}"
    for tap in SEARCH_CHAIN:
        if tap != SEARCH_CHAIN[0]:
            lines += edge_stop_lines(tap, end)
        lines.append(f"let t{tap} = -1")
        lines.append(f"meas tran t{tap} when v(tap_p{tap})=v(tap_n{tap}) rise=1 td={start}")
        start = f"$&t{tap}"
    checks = " or ".join(f"t{tap} lt 0" for tap in SEARCH_CHAIN)
    lines += [f"if {checks}",
              f'  echo "search failed: the edge did not reach tap 16 at code $code_{label}"',
              "  quit 1",
              "end",
              f"let delay = t{SEARCH_CHAIN[-1]} - t0",
              f'set delay_{label} = "$&delay"',
              f'echo "search code = $code_{label} delay = $delay_{label}"']
    return lines


def edge_stop_lines(tap, end):
    # The run pauses just after the edge passes each tap of the chain. Until a line is two
    # periods long, the next tap of the chain is low at that moment, so its next rise is the
    # same edge. A run that has already reached its end is not resumed.
    return ["delete all",
            f"stop when v(tap_p{tap}) > v(tap_n{tap})",
            "let last = time[length(time) - 1]",
            f"if last lt {end * (1 - 1e-6):.9e}",
            "  resume",
            "end"]


def transient_lines(period):
    # No pause adds a time point: the first is dated on the reference's own edge, and the
    # later ones hang on a tap voltage alone, which sets no breakpoint.
    settled = f"{SETTLE_PERIODS * period:.9e}"
    return ["delete all",
            f"stop when time > {settled} when v(tap_p0) > v(tap_n0)",
            transient_line(RUN_PERIODS, period)]


def transient_line(periods, period):
    return f"tran {MAX_STEP:g} {periods * period:.6e} 0 {MAX_STEP:g}"


def run_lines(label, period, first=False):
    # the deck starts at the first code, so the first run needs no reset
    lines = [] if first else [f"alterparam code = $code_{label}", "reset"]
    lines += transient_lines(period)
    lines += ["let next_run = $runs + 1",
              'set runs = "$&next_run"']
    return lines + measure_lines(label, period)


# Netlist of the blocks

class IdacBase(NamedTuple):
    fingers: int
    cascode_fingers: int
    cascode_length: float


def statements(text):
    # join continuation lines, drop comments
    joined = []
    for line in text.splitlines():
        line = re.split(r"\s\$", line)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise InlError("the netlist starts with a continuation line")
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return [line.lower().split() for line in joined]


def subcircuit(words_list, name):
    found = [index for index, words in enumerate(words_list)
             if words[0] == ".subckt" and len(words) > 1 and words[1] == name]
    if len(found) != 1:
        raise InlError(f"the netlist holds {len(found)} definitions of {name}, one needed")
    header = words_list[found[0]]
    body = []
    for words in words_list[found[0] + 1:]:
        if words[0] == ".ends":
            break
        body.append(words)
    else:
        raise InlError(f"the subcircuit {name} has no .ends")
    ports = [word for word in header[2:] if "=" not in word]
    defaults = dict(word.split("=", 1) for word in header[2:] if "=" in word)
    return ports, defaults, body


def number(word, what):
    try:
        return float(word)
    except ValueError:
        raise InlError(f"{what} is not a number: {word}") from None


def line_ports(text):
    return subcircuit(statements(text), LINE)[0]


def idac_base(text):
    # The base cell is the IDAC's cell whose input is tied to its own supply port, always on.
    words_list = statements(text)
    cell_ports, cell_defaults, _ = subcircuit(words_list, IDAC_CELL)
    idac_ports, _, body = subcircuit(words_list, IDAC)
    if "in" not in cell_ports:
        raise InlError(f"{IDAC_CELL} has no port in")
    nodes = len(cell_ports)
    input_node = 1 + cell_ports.index("in")
    cells = [words for words in body if words[0].startswith("x") and len(words) > nodes + 1
             and words[nodes + 1] == IDAC_CELL]
    bases = [words for words in cells if words[input_node] == idac_ports[0]]
    if len(bases) != 1:
        raise InlError(f"{IDAC} holds {len(bases)} cells tied on, one base cell needed")
    values = dict(cell_defaults, **dict(word.split("=", 1) for word in bases[0][nodes + 2:]))
    for key in ("fingers", "cascode_fingers", "cascode_length"):
        if key not in values:
            raise InlError(f"the base cell of {IDAC} has no value for {key}")
    fingers = number(values["fingers"], "the base cell's fingers")
    cascode_fingers = number(values["cascode_fingers"], "the base cell's cascode fingers")
    if not (fingers.is_integer() and cascode_fingers.is_integer() and fingers > 0
            and cascode_fingers > 0):
        raise InlError(f"the base cell's fingers are not whole and positive: "
                       f"{values['fingers']} and {values['cascode_fingers']}")
    return IdacBase(int(fingers), int(cascode_fingers),
                    number(values["cascode_length"], "the base cell's cascode length"))


def line_nets(ports):
    # The code is held, so the pbias leg's search boost is off.
    nets = {"vdd": "vdd", "vss": "0", "ref": "ref", "ictl": "ictl",
            "s0": "s0", "s16": "s16", "clk_s": "clk_s", "boost": "0"}
    for tap in range(TAPS):
        nets[f"tap_p{tap}"] = f"tap_p{tap}"
        nets[f"tap_n{tap}"] = f"tap_n{tap}"
    unknown = [port for port in ports if port not in nets]
    if unknown:
        raise InlError(f"{LINE} has ports that the bench does not know: {', '.join(unknown)}")
    missing = [port for port in nets if port != "boost" and port not in ports]
    if missing:
        raise InlError(f"{LINE} lacks the ports {', '.join(missing)}")
    return [nets[port] for port in ports]


def merged_cell_lines(base):
    # The cells that are on merge into one cell at the base cell's density: a source finger an
    # LSB, and whole cascode fingers whose length is stretched to hold the base cell's current
    # per square, as the 2 and 1 LSB cells do.
    density = base.fingers / base.cascode_fingers
    return [f".param idac_fingers={{code+{base.fingers}}}",
            f".param idac_cascode_fingers={{max(1, floor(idac_fingers/{density:g}+0.5))}}",
            f".param idac_cascode_length={{{base.cascode_length:g}*{density:g}"
            f"*idac_cascode_fingers/idac_fingers}}"]


def continued(first, words, width=100):
    lines = [first]
    for word in words:
        if len(lines[-1]) + len(word) + 1 > width:
            lines.append("+")
        lines[-1] += " " + word
    return lines


def build_deck(header, netlist, fref, raw_path, ports, base, start=START["tt"]):
    period = 1 / fref
    saved = " ".join(f"v(tap_p{tap}) v(tap_n{tap})" for tap in range(TAPS))
    kit_power = "0 0 vdd vdd"

    lines = ["caytapdll tap INL at the searched code",
             f".include {header}",
             f".include {netlist}",
             "",
             f".param code={start[0]}",
             f".param tref={period:.9e}",
             *merged_cell_lines(base),
             ".options klu",
             "",
             "* supply and reference",
             "vsup vsup 0 {vdd}",
             "rsup vsup vdd 2",
             "vref ref_source 0 pulse(0 {vdd} 0 1n 1n {tref/2-1n} {tref})",
             "rref ref_source ref 50",
             "",
             "* bench reference current with its source impedance",
             "iiref vsup iref 10u",
             "riref iref 0 20meg",
             "ciref iref 0 1p",
             "",
             "* line and detector"]

    # ngspice draws each device's mismatch in the order of the netlist, so the line comes first
    # and the bias and IDAC last: a seed then gives the line, detector and loads the same draws
    # as a deck without the bias and IDAC.
    lines += continued("xline", line_nets(ports) + [LINE])
    lines.append("xpd vdd 0 s0 s16 late dll_pd")

    # a kit buffer's input stands for the sampler, as in the lock bench, at a sixth of the devices
    lines += ["", "* tap loads: next stage estimate and sampler input"]
    for tap in range(TAPS):
        lines.append(f"cload_p{tap} tap_p{tap} 0 10f")
        lines.append(f"cload_n{tap} tap_n{tap} 0 10f")
        lines.append(f"xsampler{tap} tap_p{tap} {kit_power} sample{tap} sky130_fd_sc_hd__buf_1")
    lines += [f"xload_late late {kit_power} late_load sky130_fd_sc_hd__buf_1",
              f"xload_clock clk_s {kit_power} clock_load sky130_fd_sc_hd__clkbuf_4"]

    # the cells that are off are left out; the merged cell's mismatch moves the delay, not the INL
    lines += ["", "* bias and IDAC at the held code",
              "xbias vdd 0 iref vbp vbpc dll_bias",
              f"xidac vdd 0 vbp vbpc vdd ictl {IDAC_CELL} fingers={{idac_fingers}}",
              "+ cascode_fingers={idac_cascode_fingers} cascode_length={idac_cascode_length}",
              "",
              "* estimated wiring of the IDAC row and of the routes between the blocks",
              "cwire_ictl ictl 0 80f",
              "cwire_vbp vbp 0 70f",
              "cwire_vbpc vbpc 0 70f"]

    # every run measures one settled edge; the search stops on the first run within the tolerance,
    # the first step uses the corner's gain and later ones the secant of the last two runs
    lines += ["", ".control",
              "set num_threads=1",
              f"save {saved}",
              f"set code_b = {start[0]}",
              "set runs = 0"]
    error = f"let error_b = ln($delay_b/{period:.9e})"
    lines += run_lines("b", period, first=True)
    lines += [error,
              f"let next = floor($code_b + {start[1]}*error_b + 0.5)",
              "set searching = 1",
              f"if abs(error_b) le {PERIOD_TOLERANCE}",
              "  set searching = 0",
              "end",
              "while $searching eq 1",
              "  if next lt 0",
              "    let next = 0",
              "  end",
              f"  if next gt {CODE_MAX}",
              f"    let next = {CODE_MAX}",
              "  end",
              "  if next eq $code_b",
              "    break",
              "  end",
              f"  if $runs ge {MAX_RUNS}",
              f'    echo "search failed: no convergence in {MAX_RUNS} runs"',
              "    quit 1",
              "  end",
              "  set code_a = $code_b",
              # a vector belongs to the plot of its run, so the last error is kept as a variable
              '  set error_a = "$&error_b"',
              '  set code_b = "$&next"']
    lines += ["  " + line for line in run_lines("b", period)]
    lines += ["  " + error,
              f"  if abs(error_b) le {PERIOD_TOLERANCE}",
              "    set searching = 0",
              "  else",
              "    if error_b eq $error_a",
              '      echo "search failed: codes $code_a and $code_b give the same delay"',
              "      quit 1",
              "    end",
              "    let next = floor($code_b - error_b*($code_b - $code_a)/(error_b - $error_a) + 0.5)",
              "  end",
              "end",
              'echo "search frozen code = $code_b runs = $runs"']
    lines += [f"write {raw_path} {saved}",
              "quit 0",
              ".endc",
              ".end",
              ""]
    return "\n".join(lines)



FAILURE = re.compile(r"^\s*(error|fatal)\b|failed|timestep too small|aborted", re.I)


def code_value(word):
    value = float(word)
    if not value.is_integer() or not 0 <= value <= CODE_MAX:
        raise ValueError(word)
    return int(value)


def parse_search_log(text):
    runs = []
    frozen = None
    failures = []
    for line in text.splitlines():
        line = line.strip()
        if FAILURE.search(line):
            failures.append(line)
            continue
        match = re.fullmatch(r"search code = (\S+) delay = (\S+)", line)
        if match:
            try:
                runs.append((code_value(match[1]), float(match[2])))
            except ValueError:
                raise InlError(f"unreadable search line: {line}") from None
            continue
        match = re.fullmatch(r"search frozen code = (\S+) runs = (\S+)", line)
        if match:
            try:
                frozen = code_value(match[1])
            except ValueError:
                raise InlError(f"unreadable result line: {line}") from None
    if failures:
        own = [line for line in failures if line.startswith("search failed")]
        raise InlError(f"ngspice reports a failure: {(own or failures)[0]}")
    if not runs:
        raise InlError("the log holds no search run")
    if frozen is None:
        raise InlError("the search did not report a frozen code")
    return runs, frozen


def tap_times(waves, period):
    crossings = []
    for tap in range(TAPS):
        waves.require(f"tap_p{tap}", f"tap_n{tap}")
        crossings.append(edges.differential_crossings(
            waves.time, waves[f"tap_p{tap}"], waves[f"tap_n{tap}"], "rise"))

    # take the first edges after settling, in consecutive periods
    starts = crossings[0][crossings[0] > SETTLE_PERIODS * period][:MEASURED_EDGES]
    if len(starts) < MEASURED_EDGES:
        raise InlError(f"tap 0 has {len(starts)} rising crossings after settling, "
                       f"{MEASURED_EDGES} needed")
    spacing = np.diff(starts) / period
    if np.any(np.abs(spacing - 1) > 0.1):
        raise InlError(f"tap 0 edges are not one period apart (spacing {spacing} periods)")

    labels = [f"tap {tap}" for tap in range(1, TAPS)]
    return np.array([edges.follow_edge(start, crossings[1:], labels) for start in starts])


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise InlError(f"environment variable {name} is not set")
    return value


def run():
    header = Path(environment("SIGNOFF_HEADER"))
    netlist = Path(environment("SIGNOFF_NETLIST"))
    work = Path(environment("SIGNOFF_DIR"))
    try:
        fref = float(environment("SIGNOFF_FREF"))
    except ValueError:
        raise InlError(f"SIGNOFF_FREF is not a number: {os.environ['SIGNOFF_FREF']}") from None
    for path in (header, netlist, work):
        if not path.exists():
            raise InlError(f"{path} does not exist")
    period = 1 / fref
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    seed = os.environ.get("SIGNOFF_SEED", "none")
    print(f"inl: corner {corner}, seed {seed}, reference {fref / 1e6:g} MHz", flush=True)

    # write and run the deck
    deck = work / DECK_NAME
    raw_path = work / RAW_NAME
    raw_path.unlink(missing_ok=True)
    process_name = os.environ.get("SIGNOFF_PROCESS", "tt")
    if process_name not in START:
        raise InlError(f"no start code for process {process_name}")
    cells = netlist.read_text()
    deck.write_text(build_deck(header.resolve(), netlist.resolve(), fref, raw_path.resolve(),
                               line_ports(cells), idac_base(cells), START[process_name]))
    print(f"inl: running ngspice on {deck}", flush=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    lines = []
    try:
        with open(work / LOG_NAME, "w") as log, \
                subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", deck.name], cwd=work,
                                 stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                 text=True) as process:
            for line in process.stdout:
                log.write(line)
                lines.append(line)
                if line.startswith("search "):
                    print("inl: " + line.strip().replace(" = ", " "), flush=True)
    except FileNotFoundError:
        raise InlError("stdbuf or ngspice is not installed") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    print(f"inl: ngspice took {cpu:.1f} s of CPU time", flush=True)

    # check the search
    runs, frozen = parse_search_log("".join(lines))
    if process.returncode != 0:
        raise InlError(f"ngspice exited with code {process.returncode}, see {work / LOG_NAME}")

    # measure the frozen run
    waves = rawfile.read(raw_path)
    table = tap_times(waves, period)
    delays = table[:, -1] - table[:, 0]
    print("inl: delays of the measured edges " + ", ".join(f"{value * 1e9:.4f}" for value in delays)
          + " ns", flush=True)
    times = table.mean(axis=0)
    delay = times[-1] - times[0]
    if abs(delay / period - 1) > PERIOD_TOLERANCE:
        raise InlError(f"the search ended at code {frozen} with a delay of "
                       f"{delay / period:.4f} periods, not one period")
    print(f"lock_code = {frozen}")
    print(f"delay_ns = {delay * 1e9:.4f}")
    print(f"search_runs = {len(runs)}")
    print(f"inl_tap = {inl_taps(times):.5f}")


def main():
    try:
        run()
    except (InlError, rawfile.RawFileError, edges.EdgeError) as error:
        print(f"inl: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
