# caytapdll

caytapdll is a 16-phase register-controlled delay-locked loop on SKY130 with
1.8 V devices. It is the phase generator of a digital period synthesizer: a
24 to 40 MHz reference runs through a 16-stage pseudo-differential
current-starved line whose 10-bit IDAC code is searched after reset until the
line delays exactly one period. A lock detector then freezes the code and the
line runs open loop, so its 16 taps are the phases that the synthesizer's
phase accumulator selects. Tap INL is the main figure.

```
 ref --> dll_line: input buffer, two dummies, stage 0 ... stage 16, load dummy --> tap_p/tap_n[16:0]
 iref -> dll_bias -vbp,vbpc-> dll_idac --ictl--> line bias mirror + supply-tracking resistor
     sense ramp s0 (stage 0) --> dll_pd (strongARM clocked by s0 OR s16, NOR latch) <-- s16 (stage 16)
     clock buffer 0 -clk_s-+            | late
     tap ports 0..15 --> samplers ------+
                                        v
                   dll_ctrl (clocked by clk_s): redundant search, tracking, lock detector, test
                        | therm[62:0], bin[3:0] --> dll_idac
                        + locked, code[9:0]
```

## Results

Figures are from the schematic, simulated in ngspice with the kit's models by
`signoff run signoff/dll.toml` in a clean clone, the run that CI makes, on the
circuits of this revision. The schematic carries the wiring that the
drawn line extracts (about 7 fF on each stage output, 177 to 302 fF on the
bias lines, 24 fF on each sense wire). The corners are tt at 1.8 V and 27 C,
ss_cold at 1.62 V and -20 C and ff_hot at 1.98 V and 85 C. The drawn line is
DRC clean and matches a copy of the schematic without its wiring capacitors,
but no row runs on its extraction yet. A row that is not met is listed, with
its reason, in `signoff/pending`.

| Row of the specification | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| Lock from reset, 32 MHz, typical (`lock_tt`) | at most 80 cycles | 72 cycles | tt | met |
| Lock from reset (`lock`) | at most 80 cycles | no lock within 86 cycles | ss_cold, 40 MHz (76 cycles at ss_cold, 24 MHz) | not met |
| Line delay at lock (`harmonic`) | 0.75 to 1.5 periods | 1.0005 to 1.0093 periods where locked | tt 32 MHz, tt 40 MHz | not measured at ss_cold, 40 MHz |
| Static phase error (`phase_error`) | at most 150 ps | 233 ps | tt, 40 MHz (216 ps at ss_cold, 24 MHz) | not met |
| Delay shift for a 20 mV supply step (`supply_step`) | at most 0.25 tap | 0.397 tap | ss_cold, 24 MHz | not met |
| Tap INL at 32 MHz, mean + 3 sigma of 30 samples (`inl`) | at most 0.15 tap | 0.227 tap (0.093 at tt, 0.069 at ff_hot) | ss_cold | not met |
| Tap INL, stretch (`inl_stretch`) | at most 0.08 tap | 0.227 tap | ss_cold | printed only |
| Supply current, locked, 40 MHz (`supply_current`) | at most 250 uA | 315.8 uA (loop 312.4, logic 3.4) | tt | not met |
| Model against transistors (`model_agreement`) | at most 0.03 tap | no model yet | | not built |
| Logic bench around the model (`logic_bench`) | 0 failures | no model yet | | not built |
| Outputs unknown after reset (`logic_reset`) | 0 | 0 | Icarus | met |
| Routed logic: setup slack, hold slack, router violations | at least 0, at least 0, 0 | 1.2771 ns, 0.2355 ns, 0 | slow and fast Liberty, 5 % derate | met |
| Routed sampler clock (`sampler_clock`, the project's own) | at most 0.5 ns | 0.5384 ns | slow Liberty | not met |

The lock bench's figures at each point (search run, then hold run at the
frozen code):

| Corner | fref | Lock cycles | Code | Delay (periods) | Phase error (ps) | Supply step (tap) | CPU of both runs |
|---|---|---|---|---|---|---|---|
| tt | 24 MHz | 60 | 326 | 1.00131 | 54.7 | 0.030 | 1548 s |
| tt | 32 MHz | 72 | 607 | 1.00047 | 14.6 | 0.145 | 1545 s |
| tt | 40 MHz | 56 | 994 | 1.00932 | 233.0 | 0.237 | 1087 s |
| ss_cold | 24 MHz | 76 | 414 | 1.00520 | 216.5 | 0.397 | 1761 s |
| ss_cold | 40 MHz | no lock in 86 cycles | | | | | 970 s (search only) |
| ff_hot | 24 MHz | 64 | 361 | 1.00146 | 60.8 | 0.069 | 1646 s |
| ff_hot | 40 MHz | 68 | 932 | 1.00264 | 66.0 | 0.073 | 1345 s |

The line misses its range with the drawn wiring: code 1023 gives 29.9 ns at
ss_cold, where 40 MHz needs 25 ns, and the tracking share no longer holds the
supply step there. The next step is to size the line and its share against
the extracted netlist (`doc/design_notes.rst`, Stage output wiring four times
the estimate).

CPU time of one run of each bench, from the CI run with eight runs sharing
the machine: `lock` 1087 to 1761 s (search and hold), `inl` 92 to 140 s a
sample at tt, 180 to 240 s at ss_cold and 98 to 198 s at ff_hot, `supply` 853 s,
`logic` about 3 minutes and `flow` about 6 minutes of wall time on two
cores. The design benches (`stage`, `idac`, `pd`, `mismatch`) take 1 to 4 CPU
minutes a corner with `signoff sim`. The whole CI run took 65 minutes (3908 s) on
8 cores.

## Commands

You need the tools of this machine's image on your PATH: ngspice 45 with
XSPICE and its Icarus bridge, Icarus Verilog, Yosys with `read_slang`,
OpenSTA (`sta`) and OpenROAD with its flow scripts, KLayout's Python module,
the SKY130 PDK under `$PDK_ROOT`, Python 3 with NumPy and pytest, and
`signoff`, the project's sign-off command (`signoff help`). Only a last line
of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that
every failing item is listed in `signoff/pending`.

Run the main job, the whole loop locking from reset at typical and 32 MHz,
then held at the frozen code through two supply steps:

    make lock

It prints the lock cycle count, the frozen code, the line delay in periods,
the static phase error and the supply-step shift. In the CI run this point took 1545 s of CPU (72-cycle search, then the hold run), so expect about half an hour on one core.

Run the tests, which build everything from source, run the unit and logic
tests and `signoff run` on every configuration in `signoff/`, and print the
open items:

    make test

`.ci/run` checks the tools, installs the Python test runner and calls
`make test`. Other targets: `make layout` draws the line core into
`build/layout/dll_line.gds`, and `make supply-compare` runs the split supply
bench against the whole run with the logic as kit cells (over an hour).

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | One hand-written subcircuit a block, and `dll.spice`, the analog top |
| `rtl/` | The loop logic in SystemVerilog and its co-simulation wrapper |
| `benches/` | ngspice decks of the benches |
| `caytapdll/` | The lock, supply and INL command benches, their measurements, and the netlist writers |
| `layout/` | The klayout.db script of the line core, its configuration and its picture script |
| `signoff/` | The sign-off configuration, the locked limits and the open items |
| `mk/` | Logic builds, the crossed-corner and whole-supply configurations |
| `tests/` | Unit tests, logic tests in Icarus, planted faults, and their inputs in `tests/cases/` |
| `doc/` | Block pages, design review and design notes |
