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

Figures are from `signoff run signoff/dll.toml` on the design of commit
709b626, run in the project tree on this machine's 8 cores (the sign-off run
that CI makes), unless a row says otherwise. The drawn line (`dll_line`) is
simulated as extracted from its layout in every loop bench, and the IDAC,
its bias and the detector as schematics. The corners are tt at 1.8 V and
27 C, ss_cold at 1.62 V and -20 C and ff_hot at 1.98 V and 85 C. A row that
is not met is listed, with its reason, in `signoff/pending`.

| Row of the specification | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| Lock from reset, 32 MHz, typical (`lock_tt`) | at most 80 cycles | 64 cycles | tt | met |
| Lock from reset (`lock`) | at most 80 cycles | 68 cycles (56 to 68) | tt, 40 MHz | met |
| Line delay at lock (`harmonic`) | 0.75 to 1.5 periods | 0.990 to 0.997 periods | ff_hot, 40 MHz | met |
| Static phase error (`phase_error`) | at most 150 ps | 240.3 ps (106.6 to 143.4 ps at the other points; 165.1 ps at tt, 32 MHz) | ff_hot, 40 MHz | not met |
| Delay shift for a 20 mV supply step (`supply_step`) | at most 0.25 tap | 0.129 tap | ff_hot, 40 MHz | met |
| Tap INL at 32 MHz, mean + 3 sigma of 30 samples, extracted line (`inl`) | at most 0.15 tap | 0.097 tap (0.073 at tt, 0.082 at ff_hot) | ss_cold | met |
| Tap INL, stretch (`inl_stretch`) | at most 0.08 tap | 0.097 tap | ss_cold | printed only |
| Supply current, locked, 40 MHz (`supply_current`) | at most 250 uA | 257.0 uA (loop 253.6, logic 3.4) | tt | not met |
| Model against transistors (`model_agreement`) | at most 0.03 tap | no model yet | | not built |
| Logic bench around the model (`logic_bench`) | 0 failures | no model yet | | not built |
| Outputs unknown after reset (`logic_reset`) | 0 | 0 | Icarus | met |
| Routed logic: setup slack, hold slack, router violations | at least 0, at least 0, 0 | 1.2535 ns, 0.2334 ns, 0 | slow and fast Liberty, 5 % derate | met |
| Routed sampler clock (`sampler_clock`, the project's own) | at most 0.5 ns | 0.5365 ns | slow Liberty | not met |
| Line delay at 16 uA, extracted (`line_delay`, the project's own, `signoff/dll_line.toml`) | 17 to 33 ns | 23.06 to 26.76 ns | ss_cold to ff_hot | met |

The lock bench's figures at each point (search run, then hold run at the
frozen code):

| Corner | fref | Lock cycles | Code | Delay (periods) | Phase error (ps) | Supply step (tap) | CPU of both runs |
|---|---|---|---|---|---|---|---|
| tt | 24 MHz | 60 | 96 | 0.99735 | 110.5 | 0.094 | 1810 s |
| tt | 32 MHz | 64 | 295 | 0.99472 | 165.1 | 0.109 | 1549 s |
| tt | 40 MHz | 68 | 498 | 0.99426 | 143.4 | 0.104 | 1437 s |
| ss_cold | 24 MHz | 64 | 71 | 0.99744 | 106.6 | 0.010 | 1847 s |
| ss_cold | 40 MHz | 56 | 473 | 0.99445 | 138.7 | 0.116 | 1227 s |
| ff_hot | 24 MHz | 60 | 160 | 0.99674 | 135.9 | 0.099 | 1885 s |
| ff_hot | 40 MHz | 60 | 632 | 0.99039 | 240.3 | 0.129 | 1385 s |

The line ends short of one period at every point, by 106 to 240 ps. Most of
this is the line's buffer bias pair, which follows the main bias through a
200 kohm feed with about 1.3 us: during the search its feed current holds the
line current low, so the search freezes a code two to four LSB high, and the
hold run, which starts from the operating point, sees the opposite. A 25
kohm feed without decoupling met the row at two points but lost lock at tt
and 40 MHz (`doc/design_notes.rst`, Search misled by the buffer pair's
settling).

The INL bench holds the code as a current into `ictl` in place of the
IDAC's transistors, which halved its CPU time. With the IDAC's devices gone
from the netlist each seed draws the line's mismatch anew, and the earlier
draw of 30 samples gave 0.094, 0.120 and 0.096 tap at tt, ss_cold and
ff_hot (`doc/lock.rst`, Run time and accuracy).

CPU time of one run of each bench in this sign-off run: `lock` 1227 to
1885 s (search and hold), `inl` 48 to 113 s a sample on the extracted line
(61 s on average), `supply` 1312 s, `logic` about 3 minutes, and `flow`
about 6 minutes of wall time on two cores. The design benches (`stage`,
`idac`, `pd`, `mismatch`) are not run by the sign-off, because no row reads
them, and take 1 to 5 CPU minutes a corner with `signoff sim`. The sign-off
run's simulations took 58 minutes of wall time on 8 cores, against the
45-minute aim: the seven lock runs took about 31 minutes, and the supply run
started only after the 90 INL samples. `.ci/run` on a clean clone of commit
d9582c3 took 63.6 minutes and gave the same figures.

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
the static phase error and the supply-step shift, and judges each against
its row. In the sign-off run this point took 1549 s of CPU (64-cycle search,
then the hold run), so expect about half an hour on one core. The command exits
with 1 while a row that it judges is missed, and at present the static phase
error at this point (165 ps against 150 ps) is, so `make lock` ends with
exit 1 after printing every figure.

Run the tests, which build everything from source, run the unit and logic
tests and `signoff run` on every configuration in `signoff/`, and print the
open items:

    make test

`.ci/run` checks the tools, installs the Python test runner and the layout module, and calls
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
| `layout/` | The klayout.db script of the line core and its picture script |
| `signoff/` | The sign-off configurations of the loop and of the drawn line, the locked limits and the open items |
| `mk/` | Logic builds, the crossed-corner and whole-supply configurations |
| `tests/` | Unit tests, logic tests in Icarus, planted faults, and their inputs in `tests/cases/` |
| `doc/` | Block pages, design review and design notes |
