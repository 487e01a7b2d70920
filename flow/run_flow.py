#!/usr/bin/env python3
# Loop logic through the stock flow

import argparse
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from caytapdll import flowfig  # noqa: E402

CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
STAGES = ("synth", "floorplan", "place", "cts", "route", "finish")
TOOLS = ("make", "yosys", "openroad", "klayout")

# A stage normally takes seconds to two minutes. This guard only stops a hung tool.
HANG_GUARD = 3600

UNREAD_LOADS_TCL = """\
# Load flip-flops of taps 0 to 2, which the search does not read
proc unread_tap_loads {} {
  set loads {}
  foreach tap {0 1 2} {
    set cells [get_cells -of_objects [get_fanout -from [get_ports "tap\\[$tap\\]"] -endpoints_only -flat]]
    if {[llength $cells] != 1} {
      error "tap\\[$tap\\] reaches [llength $cells] registers, 1 expected"
    }
    set loads [concat $loads $cells]
  }
  return $loads
}
"""

KEEP_LOAD_TCL = UNREAD_LOADS_TCL + """
# Protect them from dead-logic removal
set_dont_touch [unread_tap_loads]
"""

# OpenROAD can't rewire the clock pin of a dont-touch register, so the
# protection ends with the floorplan, the only step that removes dead logic.
RELEASE_LOAD_TCL = UNREAD_LOADS_TCL + """
# Release them
unset_dont_touch [unread_tap_loads]
"""

SAMPLER_CLOCK_TCL = """\
# Sampler clock
# The samplers hang on the clock gate itself, and the other registers of the
# gated clock on one buffer after it. The stock tree puts two buffers before
# and two after the gate, which more than triples the samplers' clock delay
# at the slow corner against its 0.5 ns budget.
set samplers {}
set sampler_names {}
foreach port [get_ports {tap[*]}] {
  foreach data [get_fanout -from $port -endpoints_only -flat] {
    set sampler [get_cells -of_objects $data]
    lappend samplers $sampler
    lappend sampler_names [get_full_name $sampler]
  }
}
if {[llength $samplers] != 16} {
  error "the taps reach [llength $samplers] registers, 16 expected"
}

# Find the gate behind them
set first [get_pins -of_objects [lindex $samplers 0] -filter "is_register_clock==1"]
set gated [get_nets -of_objects $first]
set gate_pin [get_pins -of_objects $gated -filter "direction==output"]
set gate [get_cells -of_objects $gate_pin]
if {![string match "sky130_fd_sc_hd__dlclkp_*" [get_property $gate ref_name]]} {
  error "the samplers' clock comes from [get_full_name $gate], not a clock gate"
}

# Move the gate among the samplers
set sum_x 0
set sum_y 0
foreach sampler $samplers {
  set origin [[sta::sta_to_db_inst $sampler] getOrigin]
  incr sum_x [lindex $origin 0]
  incr sum_y [lindex $origin 1]
}
set center_x [expr {$sum_x / 16}]
set center_y [expr {$sum_y / 16}]
[sta::sta_to_db_inst $gate] setLocation $center_x $center_y

# Strongest gate, and one buffer for the rest
replace_cell $gate sky130_fd_sc_hd__dlclkp_4
set others {}
foreach load [get_pins -of_objects $gated -filter "direction==input"] {
  if {[lsearch -exact $sampler_names [get_full_name [get_cells -of_objects $load]]] < 0} {
    lappend others $load
  }
}
insert_buffer -buffer_cell sky130_fd_sc_hd__clkbuf_4 -net $gated -load_pins $others \\
  -buffer_name gated_clock_buffer -net_name gated_clock_rest \\
  -location [list [expr {$center_x / 1000.0}] [expr {$center_y / 1000.0}]]

# Leave the clock as built here
# Skipping the root net makes the tree builder leave every net below it too.
set clock_net [[[ord::get_db_block] findBTerm clk] getNet]
set_cts_config -skip_nets [$clock_net getName]
"""

TIMING_TCL = """\
# Final timing at one corner
read_liberty $::env(FLOWFIG_LIBERTY)
read_db $::env(FLOWFIG_ODB)
read_sdc $::env(FLOWFIG_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOWFIG_SPEF)

puts "corner $::env(FLOWFIG_CORNER)"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# Clock port
puts "clock_port clk"
report_arrival -digits 4 [get_ports clk]

# Register behind each tap
foreach port [get_ports {tap[*]}] {
  foreach data [get_fanout -from $port -endpoints_only -flat] {
    set clock [get_pins -of_objects [get_cells -of_objects $data] -filter "is_register_clock==1"]
    puts "sampler [get_full_name $port] [get_full_name $clock]"
    report_arrival -digits 4 $clock
  }
}
puts "end"
"""

DRC_TCL = """\
# Router's checker on the final database
read_db $::env(FLOWFIG_ODB)
drt::check_drc -output_file $::env(FLOWFIG_DRC)
puts "check_drc finished"
"""


class FlowError(Exception):
    pass


def say(message):
    print(message, flush=True)


def check_setup():
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise FlowError(f"missing tools: {' '.join(missing)}")
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"environment variable {name} is not set")
    makefile = Path(os.environ["FLOW_HOME"]) / "Makefile"
    if not makefile.is_file():
        raise FlowError(f"no flow Makefile at {makefile}")
    return makefile


def make_command(makefile, work, hooks, *targets):
    return ["make", "-f", str(makefile), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
            f"PRE_FLOORPLAN_TCL={hooks / 'keep_load.tcl'}",
            f"POST_FLOORPLAN_TCL={hooks / 'release_load.tcl'}",
            f"PRE_CTS_TCL={hooks / 'sampler_clock.tcl'}", *targets]


def flow_variables(makefile, work, hooks, names):
    command = make_command(makefile, work, hooks, *[f"print-{name}" for name in names])
    result = subprocess.run(command, cwd=work, capture_output=True, text=True)
    if result.returncode != 0:
        raise FlowError(f"make could not read {CONFIG}:\n{result.stderr.strip()}")
    found = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            found[name] = value.strip()
    for name in names:
        if not found.get(name):
            raise FlowError(f"{CONFIG} gives no {name}")
    return found


def write_hooks(hooks):
    hooks.mkdir(parents=True, exist_ok=True)
    (hooks / "keep_load.tcl").write_text(KEEP_LOAD_TCL)
    (hooks / "release_load.tcl").write_text(RELEASE_LOAD_TCL)
    (hooks / "sampler_clock.tcl").write_text(SAMPLER_CLOCK_TCL)
    (hooks / "timing.tcl").write_text(TIMING_TCL)
    (hooks / "drc.tcl").write_text(DRC_TCL)


def run_stage(makefile, work, hooks, stage, log):
    start = time.monotonic()
    with open(log, "w") as output:
        try:
            result = subprocess.run(make_command(makefile, work, hooks, stage), cwd=work,
                                    stdout=output, stderr=subprocess.STDOUT, timeout=HANG_GUARD)
        except subprocess.TimeoutExpired:
            raise FlowError(f"stage {stage} hung for {HANG_GUARD} s, see {log}") from None
    if result.returncode != 0:
        tail = "\n".join(log.read_text(errors="replace").splitlines()[-15:])
        raise FlowError(f"stage {stage} failed (make exit {result.returncode}), see {log}:\n{tail}")
    return time.monotonic() - start


def run_openroad(script, log, environment):
    with open(log, "w") as output:
        try:
            result = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "2",
                                     "-exit", str(script)],
                                    stdout=output, stderr=subprocess.STDOUT,
                                    env={**os.environ, **environment}, timeout=HANG_GUARD)
        except subprocess.TimeoutExpired:
            raise FlowError(f"openroad hung on {script.name}, see {log}") from None
    if result.returncode != 0:
        tail = "\n".join(log.read_text(errors="replace").splitlines()[-10:])
        raise FlowError(f"openroad failed on {script.name}, see {log}:\n{tail}")
    return log.read_text(errors="replace")


def measure(work, hooks, variables):
    results = Path(variables["RESULTS_DIR"])
    odb = results / "6_final.odb"
    spef = results / "6_final.spef"
    for path in (odb, spef):
        if not path.is_file():
            raise FlowError(f"the flow left no {path}")

    corners = variables["CORNERS"].split()
    if sorted(corners) != ["fast", "slow"]:
        raise FlowError(f"CORNERS is '{variables['CORNERS']}', 'slow fast' expected")

    reports = []
    for corner in corners:
        liberty = variables[f"{corner.upper()}_LIB_FILES"].split()
        if len(liberty) != 1 or not Path(liberty[0]).is_file():
            raise FlowError(f"{corner} corner needs one Liberty file, got '{' '.join(liberty)}'")
        say(f"timing the {corner} corner")
        reports.append(run_openroad(hooks / "timing.tcl", work / f"timing_{corner}.log", {
            "FLOWFIG_CORNER": corner, "FLOWFIG_LIBERTY": liberty[0], "FLOWFIG_ODB": str(odb),
            "FLOWFIG_SDC": str(SDC), "FLOWFIG_SPEF": str(spef)}))

    say("checking the routed layout")
    drc = work / "final_drc.rpt"
    drc.unlink(missing_ok=True)
    log = run_openroad(hooks / "drc.tcl", work / "drc.log",
                       {"FLOWFIG_ODB": str(odb), "FLOWFIG_DRC": str(drc)})
    if "check_drc finished" not in log:
        raise FlowError(f"the router's checker did not finish, see {work / 'drc.log'}")
    return flowfig.figures(reports, flowfig.read_report(drc))


def main():
    parser = argparse.ArgumentParser(description="Run the loop logic through the stock flow.")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "flow",
                        help="run folder (default build/flow)")
    parser.add_argument("--measure-only", action="store_true",
                        help="measure the last run without running the flow")
    args = parser.parse_args()

    work = args.work.resolve()
    hooks = work / "hooks"
    started = time.monotonic()
    try:
        makefile = check_setup()
        if not args.measure_only and work.exists():
            say(f"clearing {work}")
            shutil.rmtree(work)
        work.mkdir(parents=True, exist_ok=True)
        write_hooks(hooks)
        variables = flow_variables(makefile, work, hooks, [
            "RESULTS_DIR", "CORNERS", "SLOW_LIB_FILES", "FAST_LIB_FILES", "NUM_CORES"])
        if int(variables["NUM_CORES"]) > 2:
            raise FlowError(f"NUM_CORES is {variables['NUM_CORES']}, at most 2 allowed")

        if not args.measure_only:
            for stage in STAGES:
                say(f"stage {stage}")
                seconds = run_stage(makefile, work, hooks, stage, work / f"stage_{stage}.log")
                say(f"stage {stage} done in {seconds:.0f} s")

        figures = measure(work, hooks, variables)
    except (FlowError, flowfig.FlowFigureError) as error:
        print(f"flow failed: {error}", file=sys.stderr, flush=True)
        return 1

    say(f"finished in {time.monotonic() - started:.0f} s")
    for name, value in figures.items():
        say(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
