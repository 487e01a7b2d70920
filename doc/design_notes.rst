Design notes
============

Each failure met while the design was built is kept here with its cause and
its fix. Figures are from the schematic.

Stage out of headroom at the slow cold corner
---------------------------------------------

The first stage had its current sources at W = 1.6 um, L = 2 um (pfet) and
W = 0.6 um, L = 3.5 um (nfet), with regular-threshold switches. At ss, 1.62 V
and -20 C the line got shorter by 0.3 tap for a 20 mV supply step at 20 uA of
control current, and by 0.5 tap at 40 uA. Widening the switches made it worse.
The cause was headroom: with the pfet threshold near 0.9 V at that corner, the
source and switch in series left the source in its linear region, so the
current followed the supply. The sources were doubled in width (overdrive
about 0.3 V at 10 uA) and the pfet switch became a low-threshold device. The
line then delays by C (vdd - VT) / I as planned, the slow cold corner is the
shortest per unit current and the fast hot one the longest.

Edge followed to the wrong period
---------------------------------

An early characterisation took tap 16's first crossing after tap 0's as the
line delay, and read 21 ns where the line held 53 ns, one period less. The
delay is now taken by following one edge through taps 4, 8 and 12, each the
first crossing after the one before, in the benches and in the lock figures.

Transient step limited by the print step
----------------------------------------

A print step of 50 ps also capped ngspice's internal step, and 400 ns of the
line took 100 s. With a 0.2 ns print step and KLU the same run takes 20 s and
the line delay moves by 0.2 %.

Phase detector bench stopped on the vernier breakpoints
-------------------------------------------------------

With a 20 ps step the phase detector bench stopped with 'timestep too small'
where the data pulse, 5 ps longer in period than the clock, ended an edge. A
5 ps step runs through.

Lock point 200 ps late from the phase detector's inputs
-------------------------------------------------------

The first whole-loop run at tt and 32 MHz locked in 74 cycles, but 203 ps
long. The detector compared tap 16's two halves, each through a sense buffer
whose first inverter is starved. A buffer whose input falls fires about
200 ps before one whose input rises, so at the clock edge the complement had
already fallen and the detector read "early" until the line was 200 ps too
long. Two inverters now square up each sense output, and the strongARM
compares tap 16's true half, which rises like the clock's, against a
mid-rail reference from kit poly. The complement sense output is a load
only. The same run then gave 96 ps. The detector bench still reads a 125 ps
aperture offset with kit-cell drivers, against a budget of 20 ps.

Run time of the lock bench under XSPICE
---------------------------------------

ngspice cuts trtol to 1 when XSPICE devices are present, and the lock bench
took 50 CPU minutes at tt and 32 MHz. With `xtrtol=7` the Icarus bridge
stopped on a time reversal after 197 ns, because a rejected step had already
advanced the logic. `xtrtol=3` ran the whole record and took 16 minutes.
A later deck with kit-cell drivers (``tests/logic/cosim_reset.cir``) showed
that ``xtrtol=3`` does not prevent the reversal: with the logic's outputs
50 ps behind its inputs, the shim reported a reversal at both first trials
(ngspice at 87.662 ns against 87.700 ns in the logic), because after an output
change ngspice cuts its step back and can land before an input event that the
logic has already taken. With the outputs 200 ps behind, the deck ran clean at
``xtrtol=3`` and 7, and the lock bench now uses 200 ps and ``xtrtol=7``.

A lock later than the hold window
---------------------------------

One run locked at cycle 80, after the start of the window in which the hold
delay is taken, and the figure script stopped with an error. It now prints
`lock_cycles` alone in that case, so the lock row fails on its figure and the
delay rows fail as unmeasured.

INL search too long for thirty samples
--------------------------------------

The first INL command searched from codes 300 and 700 and ran up to seven
transients, 38 periods and 12 to 19 CPU minutes a sample. Each run now
measures four edges after settling, and the search stops on the first run
whose delay is within 1.5 % of a period, starting from a code for the process
corner. One sample then takes 100 to 180 s at tt.

Search misjudged by a slow bias
-------------------------------

With the LSB at 25 nA the loop at tt and 32 MHz ended its search 44 LSB long
and locked only at cycle 80, the limit. The line delay went on settling for
about 20 cycles after each code change. The bias lines carry about 3 pF of
source gates on `nbias` and 4 pF on `pbias`, against about 140 uS of diode
transconductance each, so the two poles add up to about 45 ns where the plan
allows 8 ns, and the W = 4 trials are judged before the bias has moved. This
is not fixed yet. The fix is less gate area on the bias lines (shorter
sources, with the mismatch that costs) or more diode current.

Static phase error at the slow cold corner
------------------------------------------

At ss, 1.62 V and -20 C the loop locks 316 ps (24 MHz) and 346 ps (40 MHz)
long. The strongARM's reference side is weak there, so tap 16 still wins the
race when it arrives that much after the clock. This is not fixed yet.

Sign-off run longer than CI allows
----------------------------------

The first whole sign-off run in a clean clone took 41 to 51 minutes for each
lock run, with other simulations sharing the machine, and 170 to 420 s for
each INL sample, and it would not have finished within the two hours that CI
allows. The supply run starts only after the ninety INL samples are handed
out, so the INL samples set most of the length. The INL command now accepts a
delay within 3 % of a period, loads its taps with kit buffer inputs as the
lock bench does, and drives the forced code through 1 kohm in place of 67 kit
buffers. A nominal sample at tt went from 158 s to 100 s with the same INL
(0.036 tap). A coarser step of 150 ps was tried and dropped, because it read
0.008 tap on a perfect stand-in line.

The supply bench, with the logic as 331 kit cells, ran for over 60 minutes at
tt without finishing. It is limited to 30 minutes so that CI ends within its
two hours, and its row stays open until the bench is made shorter.

Lock run of 35 CPU minutes that did not lock
--------------------------------------------

The first search run of the split lock bench (symmetric detector not yet
sized, first-cut line, bias and logic) ran the 86 cycles of its limit at tt
and 40 MHz in 2113 s of CPU, with the machine shared, and did not lock. The
binary search ended at code 572 and tracking then stepped down by one LSB
every three cycles to 562, because each trial had been judged on a bias that
had not settled. The fixes are the redundant search with saturating trial
codes, tracking steps judged after the bias has settled, and a faster bias.
The run also showed 24.6 s of CPU a cycle with ``xtrtol=3``, against about
15 s without co-simulation, so the logic now runs 200 ps behind its inputs,
which keeps the Icarus shim from stopping on a time reversal at ``xtrtol=7``.

Netlist reading that grows with the square of the devices
---------------------------------------------------------

A deck of the whole loop spent about 70 s of CPU before its first time step,
and the time grows with the square of the kit devices (200, 400 and 800 nfet
instances took 1.4, 2.9 and 11.1 s). Each kit transistor is a subcircuit that
carries its own copies of the model bins, and ngspice finds them by name in
one list. The IDAC and its 67 kit-cell drivers are more than half of the
loop's devices: the line, bias and detector alone with a fixed control current
ran five cycles at 24 MHz in 74 s of CPU, against 169 s with the IDAC and its
drivers. Every transistor bench pays this once a run, so the lock bench makes
two runs and no more, and each INL sample one.

A later profile with ngspice's ``rusage all`` read the nominal whole-loop deck
in 9.4 s and the INL deck in about 13 s of CPU, so the 70 s above were not
reproduced, and three quarters of a run's CPU goes into device evaluation
(Lock bench, Run time and accuracy). The square law of the instance counts
was not measured again.

Device bypass moved the line delay
----------------------------------

``.options bypass=1`` cut the hold run's CPU time by about a fifth, but moved
the delay from tap 0 to tap 16 by 0.41 to 0.44 ns against a 20 ps reference
run, and together with ``chgtol=1e-13`` by 0.19 ns. It is not used.

Frozen code just over one LSB from the ideal
--------------------------------------------

In the Icarus lock test with a hyperbolic line whose ideal code falls on a
whole code, and the bias at 1.5 times 25 ns, the code frozen at the second
reversal lands 1.002 and 1.0001 LSB from the ideal (89 and 279). The bias
still lags by about 0.2 LSB when each tracking step is judged. With a bias of
25 ns or 1 ns the same cases freeze 88 and 281 and pass. Freezing the code of
the decision before the reversal would mend it but changes the lock rule, so
both cases stay in the test as listed misses.

Detector offset set by the line's end loads
-------------------------------------------

The symmetric detector's first cut read -13 to -175 ps of offset on two copies
of the end stages (worst at ss_cold and 24 MHz), against a 20 ps target. With
the stage 16 copy given the next-stage loads that stage 0 sees in stage 1, the
offset fell to within 1 ps at all six corner and frequency points. The cause is
the load-only dummy stage after stage 16, which carries gate dummies only,
while stage 1 carries tap buffers and drives stage 2. The fix belongs to the
line: the dummy stage after stage 16 carries the loads of stage 1.

Sense path mismatch over its budget
-----------------------------------

Moving one device at a time by its threshold sigma gave 23 ps a sigma for the
sense buffer's pfet switch (2/0.5), 6 ps for its nfet switch and 5 ps for the
input pair, about 34 ps in all against a 15 ps budget. The pfet switch's
threshold is divided by the stage's edge rate of about 0.3 V/ns at 24 MHz, so
10 ps would need about ten times its gate area, with the gate-only dummies on
every stage made to match. That conflicts with the 20 fF node budget, and the
budget is open.

Detector latch disturbing the race
----------------------------------

A NAND latch straight on the strongARM outputs, with unequal loads on its two
nodes, moved the offset by about 18 ps, and the held state leaked into the
next decision. The outputs now go through low-threshold inverters into a NOR
latch, and the latch node opposite ``late`` carries an identical buffer.

Detector bench over its CPU budget
----------------------------------

A 5 ps print step capped ngspice's step, and 200 ns took 6 minutes, so one
vernier sweep of plus and minus 300 ps in one transient was far over the
2-minute budget. The bench now bisects the skew on a 2 ps grid with short
single-decision runs and a 50 ps step cap, checked against a 10 ps step with
``reltol=1e-4`` (2 ps apart). It still takes about 115 s a run and 230 s a
corner for both frequencies, most of it in the IDAC's devices.

Stage output wiring four times the estimate
-------------------------------------------

The first drawn line (``layout/dll_line.py``, drawn from the schematic before
the line was resized for matching) extracts 6.6 to 6.8 fF of wiring on each
stage output, against the 1.5 fF that the schematic carries. Each output
reaches five gate loads across a 27.84 um slot. At 16 uA of control current
the line from tap 0 to tap 16 took 46.9 ns extracted against 25.2 ns on the
schematic at tt (44.2 against 21.6 ns at ss_cold, 52.5 against 30.6 ns at
ff_hot), about 4 ns of line delay for each femtofarad on a stage output.
Moving the outputs to met2, placing the stacks against the channel and
narrowing the columns took it down from 9.8 fF and 58.7 ns; a vss shield
between the two outputs removed their coupling but added the same to ground.
The bias lines run the whole 566 um row and extract 177 fF (``ictl``) and
150 fF (``pbias``) against 40 fF estimated, and the sense wires 20.5 and
20.4 fF. The line must be sized against these figures before the extracted
INL can be signed off.

First DRC run of the core
-------------------------

KLayout's and Magic's decks found the resistor implants too close together
(``psdm.1``), unenclosed contacts at the resistor ends (``ct.4``,
``met1.4``), poly contacts closer than 0.235 um to p diffusion (Magic
``licon.9``) and a well that did not cover the tap strip at the row ends. All
were mended in the script, and both decks now report zero errors.

Line sources that cut the swing
-------------------------------

With switches at L = 0.5 um and pfet sources at 2/4 um, a stage needed three
times the current for the same delay. The source's saturation voltage cut the
top of the swing, where the next stage's low-threshold pfet switch turns off.
The sources keep a W/L of 1.6 and the switches are wide and short (nfet
1.2/0.25, low-threshold pfet 0.84/0.35). The low-threshold pfet has no model
bin at L = 0.25 um, so 0.35 um is its shortest length here.

Nominal INL set by bias ripple
------------------------------

The first cut's nominal INL of 0.057 tap came from ripple on the bias lines,
not from the end loads: with 19 stages and the buffers on one bias pair, the
number of edges in flight changes every half period. An ideal 10 nF on the bias
lines took it to 0.001 tap in a hand run. The halves of stages 1 to 16 now run
from ``ictl`` and ``pbias`` alone, whose kicks cancel at lock, and a decoupled
second pair (``nbuf``, ``pbuf``) feeds the buffers, the keepers, stage 0 and
both dummy stages. The nominal INL at tt was then 0.0153 tap with the
estimated wiring of 1.5 fF.

End stages faster than the others
---------------------------------

Stage 16 was 70 ps fast, because the sense input was smaller than the dummy and
the load stage after it was light, and stage 1 was 20 to 30 ps fast because the
clock buffer's front end was heavier than its dummy. The dummies copy the sense
input, the clock buffer starts with the sense front end, and the load-only
stage drives a gate-only copy of a stage's loads (``line_load``).

Keeper sources on the bias line
-------------------------------

Keepers at an eighth of the half's current, with 0.42/9.8 sources on ``ictl``,
added enough gate area to raise the ``pbias`` time constant from 25 to 28.6 ns.
The keepers now run from the buffer pair.

Sense dummies that slowed the line out of range
-----------------------------------------------

The detector's sense buffer had its switches raised to 2/0.5 (pfet) and 1/0.5
(nfet) for matching, and every stage carries a gate dummy of the sense input.
With those dummies and the drawn wiring, four stages took 28.6 ns at code 0
at ff_hot (about 114 ns for the line, past the stage bench's window), and the
extracted layout drawn with them took 65.9 ns at 16 uA against 34 ns before. The sense switches and their dummies went
back to minimum size (0.42/0.15), which leaves the sense path's mismatch further
over its 15 ps budget.

Bench faults met on the way
---------------------------

The IDAC bench with the whole line as its load took 4 CPU minutes, and an
``.if`` in the deck broke the kit's parameters ("Undefined parameter rrdl"); it
now steps into ``line_bias`` with 16 idle stages. The stage bench's ``if
$case eq lock`` compared against a vector named ``lock``, so every run kept the
same code; it now loops over numbers. In the mismatch bench ``$dev.`` took the
dot into the variable name, so device paths were wrong; it uses ``{$dev}``.
A hand copy of a sign-off deck that drops the trailing ``.param`` lines runs at
the bench's default frequency and gives wrong flips in the detector bench.

Crossed corners
---------------

Each block's shortest bench was run once outside CI at the crossings that the
specification's ranges allow (``mk/crossed.toml``): ss at 1.62 V and 85 C, ff
at 1.62 V and -20 C, fs and sf at 1.8 V and 27 C, and typical transistors with
the poly resistors and capacitors high and low. The ``stage`` bench runs the
extracted line, and the ``idac`` and ``pd`` benches run the schematic with
their own copies of the drawn wiring. Every crossing now has the range, the
supply step and a detector flip. The open items are the slow ``pbias`` and
the small margin of code 0 where the share's poly is low.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Figure
     - ss, 1.62 V, 85 C
     - ff, 1.62 V, -20 C
     - fs
     - sf
     - tt, res high
     - tt, res low
   * - Line at code 1023 (ns)
     - 18.5
     - 16.4
     - 17.1
     - 16.6
     - 16.9
     - 16.3
   * - Line at code 0 (ns)
     - 51.1
     - 41.8
     - 50.0
     - 45.7
     - 51.7
     - 42.5
   * - Lock code, 24 and 40 MHz
     - 100, 521
     - 2, 375
     - 101, 511
     - 50, 447
     - 111, 506
     - 12, 416
   * - 20 mV supply step, 24 MHz (tap)
     - 0.047
     - 0.025
     - 0.067
     - 0.064
     - 0.089
     - 0.042
   * - 20 mV supply step, 40 MHz (tap)
     - -0.006
     - 0.012
     - 0.091
     - 0.066
     - 0.093
     - 0.068
   * - IDAC headroom loss at code 1023 (LSB)
     - 0.035
     - 0.021
     - 0.022
     - 0.016
     - 0.018
     - 0.022
   * - ``ictl`` time constant (ns)
     - 27.0
     - 19.3
     - 22.5
     - 20.2
     - 21.8
     - 21.5
   * - ``pbias`` time constant (ns)
     - 33.5
     - 24.7
     - 29.2
     - 26.7
     - 28.4
     - 28.1
   * - Detector offset, 24 MHz (ps)
     - 177 (21.6)
     - 185 (12.4)
     - 195 (4.8)
     - 187 (17.6)
     - 191 (11.1)
     - 193 (11.7)
   * - Detector offset, 40 MHz (ps)
     - 69 (12.3)
     - 85 (11.3)
     - 97 (6.6)
     - 97 (16.6)
     - 93 (9.6)
     - 95 (10.3)

The detector offset is ``pd_offset_ps``, the skew of the two stage copies'
references at the flip, and in parentheses ``path_offset_ps``, the same flip
referred to the falling stage outputs that feed the sense buffers. The budget
of 20 ps applies to the second figure, which is met at every crossing except
ss with 1.62 V and 85 C at 24 MHz (21.6 ps). The detector finds its flip at
all twelve runs, with ``late`` at 0 and ``vdd`` at both ends of the sweep.
Most of the first figure is the bench's own skew between the two copies,
whose driving stages sit on different bias pairs (``nbuf`` and ``pbuf`` for
stage 0, ``ictl`` and ``pbias`` for stage 16). With the stage 16 driver moved
to ``nbuf`` and ``pbuf`` in a hand run (tt, poly high, 24 MHz), the first
figure fell from 191 to 37 ps and the second read 15.7 ps.

Code 1023 reaches 25 ns with 6.5 ns or more to spare, and code 0 is longer
than the 41.67 ns of 24 MHz at every crossing. With the share's poly at its
low corner, code 0 is only 0.4 % (ff with 1.62 V and -20 C) and 2 % (tt)
above that period, against the 10 % of the plan, and the 24 MHz lock codes are 2
and 12. A fifth 27 um unit of high-resistance poly in the share, in series
with the four of ``line_bias``, gave 48.3 ns at code 0 and 16.7 ns at code
1023 for ff with 1.62 V and -20 C, 58.1 and 18.8 ns for ss with 1.62 V and 85
C, and 55.0 and 17.2 ns at tt. These were hand runs of the ``stage`` bench's
extracted netlist with the unit added, timing codes 0 and 1023 only. The whole
``stage`` bench on that netlist gave lock codes of 69 and 437 and supply steps
of 0.072 and 0.033 tap at 24 and 40 MHz for ff with 1.62 V and -20 C, and 49.5
ns at code 0, lock codes of 91 and 487 and supply steps of 0.081 and 0.095 tap
for typical transistors with the poly low. The other crossings were not run
with that change. The fifth unit was later drawn together with a lighter
pbias leg and taken back with it (see Supply current with a lighter pbias
leg), so the design still has four units and the margin of code 0 stays
small.

The bench steps the code from 686 to 702. There ``pbias`` settles with a
time constant of 24.7 to 33.5 ns against the 25 ns budget, which only ff with
1.62 V and -20 C meets, and ``ictl`` misses it at ss with 1.62 V and 85 C
(27.0 ns). At the low-supply crossings' own 40 MHz lock codes the two time
constants are 35.2 and 27.6 ns (ss, 1.62 V, 85 C, code 521 to 537) and 28.0
and 20.8 ns (ff, 1.62 V, -20 C, code 375 to 391), so neither meets the
budget there. The logic bench models the bias as two poles of 1.5 times 36
ns, which still covers the slowest of these. The IDAC's step error reads 0.26 LSB at fs and 0.25 LSB at sf,
against 0.001 LSB with typical transistors, and its smallest swept step is
0.74 LSB.

All figures come from one run each of the ``stage`` (extracted line, 282 to
334 s of CPU), ``idac`` (schematic, 83 to 141 s) and ``pd`` (schematic, 70 to
131 s) benches. Three ``stage`` runs with the line as schematic, before
``mk/crossed.toml`` named the drawn line, gave 32.1 to 41.7 ns at code 0,
because the schematic no longer carries its wiring. Those figures were not
used.

Search misled by the keepers' slow bias
---------------------------------------

With the resized line, the drawn wiring and the keepers of every stage on the
decoupled buffer pair, a sign-off run locked at 24 MHz in 56 to 64 cycles but
182 to 341 ps long, and did not lock within 86 cycles at tt 32 MHz, tt
40 MHz, ff_hot 40 MHz and ss_cold 40 MHz. At tt and 32 MHz the search ended
at code 571 where one period needs about 590, and tracking then stepped up by
one LSB every four cycles to 580 at cycle 84. The buffer pair runs at a ninth
of ``ictl`` per leg into two 16/16 decoupling devices and the gates of every
buffer and keeper, so it settles over hundreds of ns. The keepers set part of
every stage's delay, so the line kept drifting long after each trial was
judged, and every downward trial looked too short. The keepers of stages 1 to
16 now run from ``ictl`` and ``pbias``, whose time constants then measured
20.0 and 24.4 ns at tt in the ``idac`` bench; the ss_cold 40 MHz case is
also short of range (code 1023 gives 29.9 ns there).

Stage 0 fast at the slow cold corner
------------------------------------

The sign-off run gave a mean INL of 0.156 tap at ss_cold against 0.05 at tt,
so nearly all of it was systematic. A nominal INL run at ss_cold and 32 MHz
(schematic with the drawn wiring, code 948) gave 0.157 tap, with the first
two tap spacings 1797 and 1878 ps against about 2010 ps for the rest. The
buffer pair was mirrored from ``ictl`` through legs of three stacked units,
whose body effect and drain voltages differ between the nfet and pfet stacks,
so stage 0 and the dummy stage ran about 10 % off the stage current and gave
stage 1 an input edge unlike every other stage's. The same error kept the
``pd`` bench from finding a flip at 40 MHz, where the stacks lose headroom at
codes near 900. The runs of the fix, nominal, ss_cold unless marked:

.. list-table::
   :header-rows: 1
   :widths: 70 15 15

   * - Variant
     - INL (tap)
     - Stage 1 (ps)
   * - As signed off: stage 0 and one dummy stage on the stacked buffer pair
     - 0.157
     - 1797
   * - Stage 0 on ``ictl`` and ``pbias``
     - 0.068
     - 1864
   * - And the dummy stage loaded with tap buffers
     - 0.059
     - 1881
   * - And the dummy stage on ``ictl`` too
     - 0.034 (tt 0.026)
     - 2048
   * - Buffer pair fed from ``ictl`` and ``pbias`` through poly, stage 0 on it
     - 0.024 (tt 0.011)
     - 1958
   * - And a second switching dummy stage with tap loads
     - 0.007
     - 1996

Stages beyond sixteen on the main pair brought back the ripple of the section
above (tap spacings 8, 9 and 16 short by 40 ps at tt). The buffer pair now
takes ``ictl`` and ``pbias`` through about 50 kohm of poly into its
decoupling, so it sits at exactly the main pair's voltages, and two switching
dummy stages with tap loads come ahead of stage 0. The ``pd`` bench at tt and
40 MHz then gave an offset of 43 ps, 4 ps at the sense inputs.

Design benches at 1.8 V at every corner
---------------------------------------

The ``stage``, ``idac``, ``mismatch``, ``line_delay`` and ``pd`` decks set
``.param vdd=1.8`` after the corner's header, and the later parameter wins,
so their ss_cold and ff_hot runs were at 1.8 V (``v(vsup)`` read 1.800 in the
stage deck at ss_cold). Every design-bench figure at ss_cold and ff_hot
recorded before this note was taken at 1.8 V. The decks now leave ``vdd`` to
the header. The command benches (``lock``, ``inl``, ``supply``) always took
it from the header.

Line sources without headroom at 1.62 V
---------------------------------------

With the corner's own 1.62 V, the 4/2.5 pfet sources needed a source-gate
voltage that left ``pbias`` at 0.15 to 0.29 V at ss_cold, the pbias leg's
nfets ran in triode and every rising edge starved. Two 4/2.5 units a half
held the headroom but doubled the gate area on ``pbias``, which then settled
in 52.5 ns. The halves now have one 5.8/1.8 pfet source (W/L 3.2) and two
1/2.9 nfet units, the nfet diode four units and the pbias leg four nfet units
into two pfet diode units, so the leg carries the diode current and not
twice it. The LSB went to 25 nA, because 35 nA put code 1023 at 14 to 16 ns.
The ``stage`` bench (schematic with the drawn wiring) then gave 19.8 to
21.8 ns at code 1023 and 61.7 to 62.7 ns at code 0 over the corners, and
225 uA for line, bias, IDAC and reference at tt and 40 MHz, against 311 uA
for the old sizes in the same bench.

Two targets of the bias stay open. ``pbias`` settles with 31 to 36 ns
against 25 ns (``idac`` bench, step 686 to 702): a leg of twice the diode
current gave 27.2 ns at tt and costs 26.5 uA. The supply step at ss_cold and
40 MHz is -0.21 tap at a frozen code against the 0.15 target (the row's
limit is 0.25), because at 1.62 V the pbias leg sits near triode and the
spread of the step over the corners, 0.31 tap, is wider than any single
tracking resistor can centre.

Lock codes of the stage bench
-----------------------------

The ``stage`` bench first fitted the delay as the inverse of a current linear
in the code through two points, which put its 24 MHz lock code at 36.2 ns at
ss_cold, so the supply step and the delay step were taken at the wrong code.
It now refines each lock code with a second estimate and lands within 0.5 %.
The INL bench's start codes come from nominal INL runs, because the stage
bench's single edge ran faster than the switching line (327 against 464 at
tt).

Layout slips
------------

The folded sense source first took its contact strips from the width of the
switch above it, which fitted at a 2 um switch but at 0.42 um put the inner
and rail strips on one line, shorting the source node to ``vdd`` (li.1, li.3
and li.6). The strips now follow the folded device. A 24 um source folded
into five fingers put p diffusion 16 um from its n tap (LU.3), and a 2 um
nfet in three fingers was too narrow for separate strips. The dummy taps'
first via stack broke the met3 minimum area until it got a 0.3 by 0.9 um
stub.

Search at 40 MHz after the bias rebalance
-----------------------------------------

With the pbias leg at the diode current and the buffer pair fed through
50 kohm, the loop did not lock within 86 cycles at tt and at ss_cold, both at
40 MHz (``lock`` bench, extracted line). At tt the search judged code 508 long
four cycles after a 30-LSB step from 478, went on to 526, and tracking then
walked one LSB every four cycles from 503 down to 495. At ss_cold it judged
471 and 475 long and tracking walked from 477 down to 469. The ``idac`` bench
showed why: the decoupling of the buffer pair pulled 6 to 8 % of every code
step back through its 50 kohm feed into ``ictl`` and ``pbias`` for about
110 ns, which stretched the effective time constants to 31.6 and 46.8 ns at
tt even with the pbias leg at twice the diode current. The feeds are now
about 200 kohm each (eight segments), and the pbias leg runs at twice the
diode current again, which gave 21.7 and 28.3 ns at tt. The leg costs about
26 uA of supply current.

A change of the search rule was tried on the way and taken back. Deciding the
fine trials on ``late`` alone left the search at ss_cold and 40 MHz on exactly
the same path, so the tap samples were not the cause.

The detector's decision near its switch point depends on its previous
decision. At ss_cold and 24 MHz (first-cut sizes, fixed-code runs without
co-simulation) it read code 414 as long on 7 of 9 edges after a step from
410, and as short on every edge in a run that started at 414. At ss_cold and
40 MHz in the lock run above, 475 was judged long after 471 and short after
476. The cause is not found yet; the candidates are an incomplete precharge
of the strongARM between the slow returning ramps and the kickback of the
decision into the sense ramps.

Whole-loop supply run without a figure
--------------------------------------

``make supply-compare`` has not given its comparison yet. Its whole-loop run
with the logic as kit cells (``mk/supply_whole.toml``, extracted line) ran
about 45 CPU minutes at tt and 40 MHz on the search rule and bias of that
hour, did not lock, and so measured nothing. The split supply bench beside it
did not lock either.

Lock record that stopped below half supply
------------------------------------------

The search run stopped its record when ``locked`` passed 0.9 V, and the lock
figures read ``locked`` at half supply. At 1.98 V that is 0.99 V, so at ff_hot
and 24 MHz the record ended at 0.93 V on the rising flag and the bench
reported no lock, although the logic had locked after 60 cycles. The record
now stops at 1.4 V, above half supply at every corner and below 1.62 V, and a
unit test holds the stop level between those two.

Tap flip-flops removed by synthesis
-----------------------------------

Once the search stopped reading the samples of taps 1 and 2, Yosys and
OpenROAD's dead-logic removal took their flip-flops out, and the flow's
clock-tree hook found 14 samplers where it expects 16. Every tap port must
carry one sampler, so the two flip-flops keep the ``keep`` attribute in the
RTL and are held by the floorplan hooks, as the tap 0 load already was.

Search misled by the buffer pair's settling
-------------------------------------------

The phase error of 165 ps at tt and 32 MHz (code 295, extracted line) is
mostly not the detector's. The search run was repeated by hand with the
detector's nodes saved. At code 295 it read the line 33 ps long on cycles 48
to 51 and 9 to 41 ps short on cycles 64 to 67, while fixed-code runs from the
operating point read it 207 ps short after ten cycles (100 ps step cap, the
hold run's), 157 ps short with the search run's 200 ps cap and 216 ps short
with a 50 ps cap. The cycle averages of the bias lines give the cause.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Run at code 295
     - ``ictl`` (V)
     - ``pbias`` (V)
     - ``nbuf`` (V)
     - Feed current into ``ictl``
   * - Search run, cycle 64
     - 0.9031
     - 0.5014
     - 0.8957
     - -37 nA
   * - Fixed code from the operating point, cycle 9
     - 0.9037
     - 0.5007
     - 0.9084
     - +23 nA

The buffer pair follows ``ictl`` and ``pbias`` through its 200 kohm feeds
with about 1.3 us. Two microseconds after reset it still sat 12.7 mV below
``ictl`` at the code-0 level of the reset, and its charging current, drawn
through the feed, took 1.5 LSB from the line's diode (``pbuf`` was not saved in
that run). The search therefore froze a code two to four LSB high. The
hold run starts from the operating point, where the buffer pair sits a few mV
on the other side, and reads the line short by about one LSB more. A
fixed-code run that stepped from code 0 to 295 still read the line 244 ps
long 22 cycles after the step. The buffers, the sense front ends and the
clock move together with the pair, so the pair itself is harmless to the
detector, but its feed current is not.

Feeds of about 25 kohm without the decoupling devices were tried (one
segment each, drawn and passed through DRC and LVS). The pair then settled
within about ten cycles of the same step, and the ``idac`` bench at tt gave
21.5 and 27.8 ns with 0.1 LSB settling in 105 and 121 ns (against 272 and
325 ns). The ``lock`` bench on the extracted line gave:

.. list-table::
   :header-rows: 1
   :widths: 22 14 14 16 16 18

   * - Point
     - Cycles
     - Code
     - Phase error (ps)
     - Supply shift (tap)
     - CPU (s)
   * - tt, 32 MHz
     - 72
     - 293
     - 59.0
     - 0.121
     - 1718
   * - ss_cold, 40 MHz
     - 72
     - 471
     - 88.5
     - 0.089
     - 1404
   * - tt, 40 MHz
     - no lock within 86 cycles
     -
     -
     -
     - 

At tt and 40 MHz the step from 530 to 478 was judged short: the judged edge
read the line 92 ps short while it was settling towards about 570 ps long,
because the pair's lines were 5 to 8 mV off the main pair and their feeds
pushed about 240 nA into it. The search ended at 489 against a lock code near
497, and tracking had not reached it by cycle 86. The buffers' gates (about
365 um2 on ``pbuf`` and 220 um2 on ``nbuf``) are as large as the main pair's,
so a passive feed either pulls each step's judgement (low resistance) or
biases the end of the search (high resistance). The feeds were put back to
200 kohm with the decoupling. The fix needs a buffer pair that does not take
its charge from the line's diodes, for example a separate drive of the pair
or smaller buffer sources, and is not made yet.

Two smaller parts of the offset were measured on the way, in fixed-code runs
at tt and 32 MHz. The detector changes its decision where the sense ramps
cross within about 5 ps, but there the falling halves that feed the sense
buffers read about 12 ps short and the rising halves that feed the taps about
50 ps short, so the taps see about 35 ps of a and b half asymmetry between
stage 0 (on the buffer pair, with the clock buffer on half a) and stage 16
(on the main pair, with a gate-only dummy on half a). A sense front end with
10 fF of load added on half a of stage 16 turned the asymmetry from -24 to
+37 ps, so a load between the two would match it; it was not drawn.

Supply current with a lighter pbias leg
---------------------------------------

To bring the supply row under its 250 uA, the pbias leg was cut from twice
to one and a half times the diode current (six nfet units into three pfet
diodes, about 13 uA less at tt and 40 MHz), together with the fifth tracking
unit that the crossed corners asked for (about 2 uA less). Drawn and passed
through DRC and LVS, the line locked at ss_cold and 40 MHz after 72 cycles at
code 519, but the ``supply`` bench's search at tt and 40 MHz did not lock
within 86 cycles (1137 s of CPU), so it gave no figure. The slower ``pbias``
cost the 40 MHz search more than its tracking could recover, as the leg at
the diode current had before. Both changes were taken back, and the supply
row stays at 257 uA. The next levers are the ones that do not slow the
bias: the two switching dummy stages with their tap loads (about 4.5 uA a
stage and 1.6 uA a tap buffer in the split of the line document) and the
IDAC cells that are off. Parking the off cells once locked was not tried,
because stopping about 500 LSB of sources at once would change their gate
charge on ``vbp``, which holds about 10,000 um2 of source gates and a diode
of 2.5 uA, and so move the line after lock. This is an estimate; it was not
simulated.

Buffer pair with its own drive
------------------------------

The buffer pair took its charge from the line's diodes through the 200 kohm
feeds (Search misled by the buffer pair's settling), and the 25 kohm feed
without decoupling, the first attempt at the ``phase_error`` row, pulled every
code step of the search. The second attempt gave the pair a drive whose only
load on ``ictl`` and ``pbias`` is gates.

* A servo with a Miller capacitor and a unit sink on ``ictl`` held ``nbuf``
  within 0.05 % of current at every corner, but a code step from 0 to 512 first
  pulled ``nbuf`` 170 mV the wrong way through the capacitor and then slewed
  for 0.5 us, because the sink follows ``ictl`` at once and the servo does not.
  It was replaced by a diode unit on ``nbuf``, fed by a pfet on ``pbias`` that
  follows each step at once, with a cascoded servo trimming the feed (design
  bench ``bufpair``: 0.06 % or less, 57 degrees of margin or more, at every
  corner, schematic).
* A copy leg for ``pbuf`` switched off after the search, with the 200 kohm feed
  left to hold the level, failed in a held run at ff_hot and 40 MHz: 400 ns in,
  ``pbuf`` sat 12 mV below ``pbias`` in its cycle average and was still
  moving. Once the line switches, the buffers' sources take a net charge from
  their gate line until the line reaches its periodic state, and a feed of
  200 kohm settles that with about 1.2 us. The copy leg is therefore always on
  and the feed and both decoupling devices are gone.
* A copy leg of a half unit, a pfet diode of 2.9/1.8, sat 11 to 19 mV off
  ``pbias`` at every corner, because the model's threshold follows the
  finger width. The copy therefore repeats the leg's always-on units exactly.
* Redrawing the pbias diode as fingers of 2.9 um, so that a half unit could
  be copied, would have moved a half's pfet current by 10 to 19 % against the
  drawn 1.935 um fingers of the sources, and was not made.

To pay for the copy leg and the servo, the pbias leg runs at twice the diode
current only while ``boost`` is high, during the search, and at half the diode
current from then on. With the leg at half the diode current ``pbias``
settles with 55 ns at tt (``idac`` bench, ``boost`` low, schematic), so
tracking, which waits four cycles, judges a 40 MHz step with about 0.16 LSB
still to come, against the 0.1 LSB that the plan asks. A tracking decision
can then freeze one LSB off, 28 ps at 40 MHz. The mismatch of the units that
switch off moves ``pbias`` at the end of the search. This is estimated at
about 1.3 % of a half's pfet current (one sigma), or about six LSB at
40 MHz, which tracking has to walk back; it was not simulated.

Lock bench runs of the new drive on the extracted line, in run folders of
their own (hold window from cycle 18, see the next note):

.. list-table::
   :header-rows: 1
   :widths: 20 12 14 14 20 20

   * - Point
     - Cycles
     - Search end
     - Frozen code
     - Phase error (ps)
     - Supply shift (tap)
   * - tt, 24 MHz
     - 60
     - 97
     - 96
     - 54.5
     - 0.112
   * - tt, 32 MHz
     - 56
     - 295
     - 295
     - 124.0
     - 0.119
   * - tt, 40 MHz
     - 68
     - 497
     - 498
     - 114.3
     - 0.114
   * - ss_cold, 24 MHz
     - 56
     - 71
     - 71
     - 65.6
     - 0.032
   * - ss_cold, 40 MHz
     - 68
     - 471
     - 470
     - 8.3
     - 0.064
   * - ff_hot, 24 MHz
     - 56
     - 161
     - 161
     - 138.0
     - 0.111
   * - ff_hot, 40 MHz
     - 60
     - 629
     - 628
     - 116.1
     - 0.129

Every search ended within one LSB of the frozen code, and every point meets
the ``phase_error`` row, with 12 ps to spare at ff_hot and 24 MHz. The
landed line read 218 ps at ff_hot and 40 MHz with the same late hold window
(its sign-off run read 240 ps with the early one), so the drive took about
100 ps off that point. What is left, 54 to 138 ps short at tt and ff_hot,
is not yet found.

Hold run read during the line's warm-up
---------------------------------------

The hold run starts from the operating point of a line that does not switch.
At ff_hot and 40 MHz (schematic line with the new drive, 40 cycles at a
fixed code) the first edge read 1.7 ns short, the sixth 260 ps, the
eighteenth 140 ps and the thirty-eighth 136 ps. The hold run took its window
before the supply steps from the fourth to the sixth edge, so it read the
line several hundred ps short at that point. The window now takes the
edges before cycle 22, from cycle 18 on, and the supply steps follow at 22
and 27, which makes the hold run 32 cycles long against 18 and adds about
7 CPU minutes to each lock point. The landed line's sign-off figures were
taken with the early window; at ff_hot and 40 MHz the late window read
218 ps against its 240 ps.

Supply current with the leg boosted during the search only
------------------------------------------------------------

The first attempt at the ``supply_current`` row, a pbias leg of one and a
half times the diode current, lost lock at 40 MHz (Supply current with a
lighter pbias leg). The second keeps the leg at twice the diode current
while the search runs and drops it to half the diode current once the
search has ended, with the buffer pair's copy leg and servo added (Buffer
pair with its own drive). At tt and 40 MHz, code 498 held, the split of the
extracted line gives 237.97 uA against 251.44 uA for the landed line: the
pbias leg takes 11.07 uA against 44.33 uA, the copy leg 11.07 uA, the servo
6.35 uA and the clock buffer that stage 16 now carries 2.30 uA (line page,
Supply current). The ``supply`` bench, locked from reset with the logic,
gives 243.23 uA (loop 239.78 uA, logic 3.45 uA), which meets the row. It is
13 uA over the plan's 230 uA budget; the IDAC cells that are off (13.2 uA)
and the first switching dummy's tap loads (1.9 uA) are the levers left, and
were not taken.

Nominal INL doubled without the buffer pair's decoupling
--------------------------------------------------------

With the feeds, the 16/16 decoupling devices of ``nbuf`` and ``pbuf`` went
too, because the copy leg and the servo hold the pair at low impedance. The
nominal INL of the extracted line (``inl`` bench, ``--samples 0``) then read
0.0339, 0.0330 and 0.0392 tap at tt, ss_cold and ff_hot, against 0.0171,
0.0220 and 0.0168 tap for the landed line, in an eight-tap wave with its
peaks near taps 4 and 12. That is the pattern of a bias ripple at twice the
reference frequency, which now reaches the tap buffers. Both devices put
back into the schematic took a nominal schematic run at tt from 0.0445 to
0.0266 tap at the same frozen code (104). They are not in the drawn core
yet, because the servo's margin and the lock runs must be checked again
with 2.2 pF more on ``nbuf``; the copy leg has no loop and takes the
decoupling on ``pbuf`` as it is. Over 30 samples (sign-off run of commit
21cacec) the INL reads 0.102, 0.117 and 0.110 tap mean + 3 sigma at tt,
ss_cold and ff_hot, against 0.073, 0.097 and 0.082 tap for the landed line,
so the row is met with less margin and the stretch row is further off.

The ``bufstep`` design bench times the line after a code step from 0 to the
corner's 40 MHz lock code with ``boost`` on (extracted line). Four cycles
after the step the line read 170, 377 and 98 ps short of its settled delay
at tt, ss_cold and ff_hot (7.1, 17.5 and 4.5 LSB), and ten cycles after it
103, 156 and 100 ps short (4.3, 7.3 and 4.6 LSB), so the 0.25 LSB that the
plan asks four cycles after such a step is not met. The line reads short,
so part of the bias overshoots after a large step; which node does is not
found. The search still ended within two LSB of the frozen code at all
fifteen lock points that were run, because its redundant steps and tracking
take up what the first trials misjudge.
