# caytapdll

caytapdll is a 16-phase register-controlled delay-locked loop on SKY130 with
1.8 V devices. It is the phase generator of a digital period synthesizer: a
24 to 40 MHz reference runs through a 16-stage pseudo-differential
current-starved line whose 10-bit IDAC code is searched after reset until the
line delays exactly one period. A lock detector then freezes the code and the
line runs open loop, so its 16 taps are the phases that the synthesizer's
phase accumulator selects. Tap INL is the main figure.

```
 ref --> dll_line: input buffer, dummy, stage 0 ... stage 16, load dummy --> tap_p/tap_n[16:0]
 iref -> dll_bias -vbp,vbpc-> dll_idac --ictl--> line bias mirror + supply-tracking resistor
     sense ramp s0 (stage 0) --> dll_pd (strongARM clocked by s0 OR s16, NOR latch) <-- s16 (stage 16)
     clock buffer 0 -clk_s-+            | late
     tap ports 0..15 --> samplers ------+
                                        v
                   dll_ctrl (clocked by clk_s): search, lock detector, test
                        | therm[62:0], bin[3:0] --> dll_idac
                        + locked, code[9:0]
```

## Results

Figures are from the schematic (no block is drawn yet), simulated in ngspice
with the kit's models by `signoff run signoff/dll.toml`, the run that CI makes;
the rows were run at the corners that they name (tt at 1.8 V and 27 C,
ss_cold at 1.62 V and -20 C, ff_hot at 1.98 V and 85 C). The INL figure is
from the tt samples of that run, made with an INL command that has since
changed (a 1.5 % search tolerance in place of 3 %, kit flip-flops in place of
kit buffers as sampler loads, kit buffers in place of 1 kohm on the code
inputs); its ss_cold and ff_hot samples had not finished when this table was
written. A row that is not
met is listed, with its reason, in `signoff/pending`.

| Row of the specification | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| Lock from reset, 32 MHz, typical (`lock_tt`) | at most 80 cycles | 80 cycles | tt | met |
| Lock from reset (`lock`) | at most 80 cycles | 77 cycles | ss_cold, 24 and 40 MHz | met |
| Line delay at lock (`harmonic`) | 0.75 to 1.5 periods | 0.9989 to 1.0138 periods | ff_hot 24 MHz, ss_cold 40 MHz | met |
| Static phase error (`phase_error`) | at most 150 ps | 346 ps | ss_cold, 40 MHz | not met |
| Delay shift for a 20 mV supply step (`supply_step`) | at most 0.25 tap | 0.176 tap | tt, 40 MHz | met |
| Tap INL at 32 MHz, mean + 3 sigma of 30 samples (`inl`) | at most 0.15 tap | about 0.29 tap | tt | not met |
| Supply current, locked, 40 MHz (`supply_current`) | at most 250 uA | no figure (see below) | tt | not met |
| Model against transistors (`model_agreement`) | at most 0.03 tap | no model yet | | not built |
| Logic bench around the model (`logic_bench`) | 0 failures | no model yet | | not built |
| Outputs unknown after reset (`logic_reset`) | 0 | 0 | Icarus | met |
| Routed logic: setup slack, hold slack, router violations | at least 0, at least 0, 0 | 1.238 ns, 0.234 ns, 0 | slow and fast Liberty, 5 % derate | met |

The supply bench, with the logic as kit cells, takes over an hour of CPU at
tt and is limited to 30 minutes so that CI fits in its two hours, so the row
has no figure. An earlier `signoff sim` run of that bench, with the IDAC's
LSB at 20 nA, had not locked by cycle 84; the mean current over cycles 84 to
88 was 168 uA there, with the loop still searching.

The project adds one row of its own: the routed sampler clock must arrive within
0.5 ns of the clock port. The flow gives 0.5095 ns at the slow corner, so it is
not met yet.

## Commands

You need the tools of this machine's image on your PATH: ngspice 45 with
XSPICE and its Icarus bridge, Icarus Verilog, Yosys with `read_slang`, the
SKY130 PDK under `$PDK_ROOT`, Python 3 with NumPy and pytest, and `signoff`,
the project's sign-off command (`signoff help`). Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that
every failing item is listed in `signoff/pending`.

Run the main job, the whole loop locking from reset at typical and 32 MHz:

    make lock

Run the tests, which build everything from source, run the unit and logic
tests and `signoff run` on every configuration in `signoff/`, and print the
open items:

    make test

`.ci/run` installs the Python test runner and calls `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | One hand-written subcircuit a block, and `dll.spice`, the analog top |
| `rtl/` | The loop logic in SystemVerilog and its co-simulation wrapper |
| `benches/` | ngspice decks of the benches |
| `caytapdll/` | Measurement code, the INL command bench and the netlist writer |
| `signoff/` | The sign-off configuration, the locked limits and the open items |
| `tests/` | Unit tests, logic tests in Icarus, and their inputs in `tests/cases/` |
| `doc/` | Design review, design notes and block pages |
