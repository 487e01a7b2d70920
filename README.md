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
     sense buffer 0 -pd_clk-> dll_pd (strongARM + SR latch) <-pd_dat- sense buffer 16
     clock buffer 0 -clk_s-+            | late
     tap ports 0..15 --> samplers ------+
                                        v
                   dll_ctrl (clocked by clk_s): search, lock detector, test
                        | therm[62:0], bin[3:0] --> dll_idac
                        + locked, code[9:0]
```

## Results

RESULTS_TABLE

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
