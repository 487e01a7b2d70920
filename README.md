# caytapdll

caytapdll is a 16-phase register-controlled delay-locked loop on SKY130 with
1.8 V devices. It is the phase generator of a digital period synthesizer: a
24 to 40 MHz reference runs through a 16-stage pseudo-differential
current-starved line whose 10-bit IDAC code is searched after reset until the
line delays exactly one period. A lock detector then freezes the code and the
line runs open loop, so its 16 taps are the phases that the synthesizer's
phase accumulator selects. Tap INL is the main figure. Hold `rst_n` low for
at least 20 us after `vdd` and `iref` are up, because the IDAC's bias takes
that long to settle. A search released earlier ends at full scale and does not
lock within 80 cycles.

```
 ref --> dll_line: input buffer, two dummies, stage 0 ... stage 16, load dummy --> tap_p/tap_n[16:0]
 iref -> dll_bias -vbp,vbpc-> dll_idac --ictl--> line bias: main pair, boost leg, pbuf copy, nbuf servo
     sense ramp s0 (stage 0) --> dll_pd (strongARM clocked by s0 OR s16, NOR latch) <-- s16 (stage 16)
     clock buffer 0 -clk_s-+            | late
     tap ports 0..15 --> samplers ------+
                                        v
                   dll_ctrl (clocked by clk_s): redundant search, tracking, lock detector, test
                        | therm[62:0], bin[3:0] --> dll_idac
                        + locked, code[9:0], boost (high during the search) --> line bias
```

## Results

The figures below come from `signoff run signoff/dll.toml` in `.ci/run` on
a clean clone of commit 21cacec on this machine's 8 cores (the sign-off run
that CI makes); `signoff sim` runs of the same benches before it gave the
same lock and supply figures. The INL rows come from that run alone. The drawn line (`dll_line`) is simulated as extracted from
its layout in every loop bench, and the IDAC, its bias and the detector as
schematics. The corners are tt at 1.8 V and 27 C, ss_cold at 1.62 V and
-20 C and ff_hot at 1.98 V and 85 C. A row that is not met is listed, with
its reason, in `signoff/pending`.

| Row of the specification | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| Lock from reset, 32 MHz, typical (`lock_tt`) | at most 80 cycles | 56 cycles | tt | met |
| Lock from reset (`lock`) | at most 80 cycles | 68 cycles (56 to 68) | tt and ss_cold, 40 MHz | met |
| Line delay at lock (`harmonic`) | 0.75 to 1.5 periods | 0.99536 to 0.99967 periods | ff_hot, 40 MHz | met |
| Static phase error (`phase_error`) | at most 150 ps | 138.0 ps (8.3 to 124.0 ps at the other points) | ff_hot, 24 MHz | met |
| Delay shift for a 20 mV supply step (`supply_step`) | at most 0.25 tap | 0.129 tap | ff_hot, 40 MHz | met |
| Tap INL at 32 MHz, mean + 3 sigma of 30 samples, extracted line (`inl`) | at most 0.15 tap | 0.117 tap (0.102 at tt, 0.110 at ff_hot; nominal 0.033 to 0.039) | ss_cold | met |
| Tap INL, stretch (`inl_stretch`) | at most 0.08 tap | 0.117 tap | ss_cold | printed only |
| Supply current, locked, 40 MHz (`supply_current`) | at most 250 uA | 243.2 uA (loop 239.8, logic 3.5) | tt | met |
| Model against transistors (`model_agreement`) | at most 0.03 tap | no model yet | | not built |
| Logic bench around the model (`logic_bench`) | 0 failures | no model yet | | not built |
| Outputs unknown after reset (`logic_reset`) | 0 | 0 | Icarus | met |
| Routed logic: setup slack, hold slack, router violations | at least 0, at least 0, 0 | 1.2713 ns, 0.2268 ns, 0 | slow and fast Liberty, 5 % derate | met |
| Routed sampler clock (`sampler_clock`, the project's own) | at most 0.5 ns | 0.5432 ns | slow Liberty | not met |
| Line delay at 16 uA, extracted (`line_delay`, the project's own, `signoff/dll_line.toml`) | 17 to 33 ns | 23.07 to 26.72 ns | ss_cold to ff_hot | met |

The lock bench's figures at each point (search run, then hold run at the
frozen code):

| Corner | fref | Lock cycles | Search end code | Frozen code | Delay (periods) | Phase error (ps) | Supply step (tap) | CPU of both runs |
|---|---|---|---|---|---|---|---|---|
| tt | 24 MHz | 60 | 97 | 96 | 0.99869 | 54.5 | 0.112 | 1899 s |
| tt | 32 MHz | 56 | 295 | 295 | 0.99603 | 124.0 | 0.119 | 1532 s |
| tt | 40 MHz | 68 | 497 | 498 | 0.99543 | 114.3 | 0.114 | 1534 s |
| ss_cold | 24 MHz | 56 | 71 | 71 | 0.99843 | 65.6 | 0.032 | 1805 s |
| ss_cold | 40 MHz | 68 | 471 | 470 | 0.99967 | 8.3 | 0.064 | 1396 s |
| ff_hot | 24 MHz | 56 | 161 | 161 | 0.99669 | 138.0 | 0.111 | 1890 s |
| ff_hot | 40 MHz | 60 | 629 | 628 | 0.99536 | 116.1 | 0.129 | 1489 s |

The line's buffer bias pair now has a drive of its own (an always-on copy of
the pbias leg for `pbuf`, a diode with a servo-trimmed feed for `nbuf`),
which takes no charge from the main pair, and the pbias leg runs at twice
the diode current only while the search runs. The hold run now takes its
window from cycle 18, because the line read up to several hundred ps short
while it warmed up from the operating point (`doc/design_notes.rst`, Buffer
pair with its own drive, and Hold run read during the line's warm-up). The
line still locks 8 to 138 ps short of one period, and the cause of that rest
is not found. The band runs outside CI are in `doc/lock.rst`, Band runs.

Without the buffer pair's decoupling, which went with its feeds, the
nominal INL of the extracted line doubled to 0.033 to 0.039 tap, in the
eight-tap wave of a bias ripple. Putting the decoupling back took a nominal
schematic run from 0.0445 to 0.0266 tap; it is not drawn yet (design notes,
Nominal INL doubled without the buffer pair's decoupling).

CPU time of one run of each bench in that run: `lock` 1396 to 1899 s (search
and hold), `supply` 1263 s for its loop run, `inl` about 60 s a sample, `logic` about
3 minutes, and `flow` about 8 minutes of wall time on two cores. The design
benches (`stage`, `idac`, `pd`, `mismatch`, `bufpair`, `bufstep`) are not run
by the sign-off, because no row reads them, and take 1 to 10 CPU minutes a
corner with `signoff sim`. With the hold run at 32 cycles each lock point
takes 23 to 32 CPU minutes. `.ci/run` on a clean clone of commit 21cacec took
65.0 minutes of wall time and 316 CPU minutes, against the 45-minute aim: the
sign-off run of `dll.toml` took 61 minutes, because the seven lock runs take
about 32 minutes and the supply run (21 CPU minutes) starts after the 90 INL
samples.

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

It prints the lock cycle count, the search end code, the frozen code, the
line delay in periods, the static phase error and the supply-step shift, and
judges each against its row. This point took 1558 s of CPU (56-cycle search,
then the 32-cycle hold run), so expect about half an hour on one core, after
the build. The command exits with 1 if a row that it judges is missed; on
this design every one is met and it ends with exit 0.

Run the tests, which build everything from source, run the unit and logic
tests and `signoff run` on every configuration in `signoff/`, and print the
open items:

    make test

`.ci/run` checks the tools, installs the Python test runner and the layout module, and calls
`make test`. Other targets: `make layout` draws the line core into
`build/layout/dll_line.gds`, `make lock-band` runs the lock bench at 28 and
36 MHz at every corner and at 40 MHz with 40 and 60 % duty (eight points,
about five CPU hours, eight at a time), and `make supply-compare` runs the
split supply bench against the whole run with the logic as kit cells (over
an hour).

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
