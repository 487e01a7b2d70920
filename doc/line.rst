Delay line
==========

The delay line ``dll_line`` turns the reference into 16 phases. It is a chain
of pseudo-differential current-starved stages: the switching dummy stage,
stages 0 to 16 and a load-only dummy stage. Each stage holds two starved
inverters (``line_half``), one per half, and two weak cross-coupled inverters
(``line_keeper``) between the half outputs. The IDAC current ``ictl`` flows
into the line's nfet diode, and the delay of a stage is about
C (vdd - VT) / I. At lock, stages 1 to 16 together delay exactly one
reference period, so one tap is a sixteenth of the period.

Every stage output drives a tap buffer (``line_buffer``: a starved inverter,
then a plain one) on each half, and a gate-only dummy (``line_dummy``) of the
sense buffer input on each half. Stage 0 carries the sense buffer ``s0`` on
half b and the clock buffer on half a, and stage 16 carries the sense buffer
``s16`` on half b and a second clock buffer, with its output open, on half a.
Both end stages therefore carry exactly the same loads. The clock buffer
starts with the same starved front end as the sense buffer, so stages 0 to
16 all present the same input on both halves.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Port
     - Function
   * - ``vdd``, ``vss``
     - Supply, 1.62 to 1.98 V
   * - ``ref``
     - Reference input, 24 to 40 MHz
   * - ``ictl``
     - Line current from the IDAC, into the nfet diode of the bias mirror
   * - ``tap_p0`` to ``tap_p16``, ``tap_n0`` to ``tap_n16``
     - Tap buffer outputs. Tap k is the crossing of ``tap_pk`` and
       ``tap_nk``; each tap port must carry the load of one sampler
   * - ``s0``, ``s16``
     - Sense ramps of stages 0 and 16 for the phase detector
   * - ``clk_s``
     - Logic clock, from the clock buffer on stage 0
   * - ``boost``
     - High while the search runs: the pbias leg runs at twice the diode
       current. Low from the end of the search on, and in every held-code
       bench

Bias
----

The bias mirror ``line_bias`` has two pairs of outputs.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Pair
     - Loads
   * - ``ictl``, ``pbias``
     - The halves and keepers of stages 1 to 16, nothing else
   * - ``nbuf``, ``pbuf``
     - Tap, sense and clock buffers, and stage 0, the two switching dummies and
       the load-only dummy with their keepers

Every source kicks its gate line through its channel charge when its
switch opens or closes. At lock the 16 stages on ``ictl`` and ``pbias`` hold
exactly two edges at any time, so their kicks sum to a constant. With 19
stages and the buffers on one pair, the count of edges in flight changed
every half period and the bias rippled at twice the reference frequency. That
ripple bent the stage delays in an 8-stage wave and was the nominal INL of the
first cut. An ideal 10 nF on both bias lines took the nominal INL of the first
cut from 0.057 to 0.001 tap in a hand run at fixed current.

Each half has one pfet source of 5.8/1.8 um and two nfet source units of
1/2.9 um. The nfet diode has four units, so a half carries half the diode
current (``ictl`` and the supply-tracking share). Once the search has ended,
the pbias leg is two nfet units into one pfet diode of the half's pfet size,
so the pfet diode carries a half's current. While the search runs (``boost``
high) six more nfet units and three more pfet diodes join it, which brings
the leg to twice the diode current and ``pbias`` to the settling that the
search needs. The boost units and the always-on units reach ``pbias``
through nfet switches of the same size per unit, so ``pbias`` keeps its level
when the boost units go off, and tracking takes up what mismatch moves.

The buffer pair (``nbuf``, ``pbuf``) draws no charge from ``ictl`` or
``pbias``. Their only load on the main pair is gates.

* ``pbuf`` is the diode of an exact copy of the leg's always-on units and
  switches: two nfet units on ``ictl`` into one pfet diode unit. It sits at
  the voltage of ``pbias`` at every corner and code, and its diode takes the
  net charge that the buffers kick into ``pbuf`` when the line starts.
* ``nbuf`` is held by a diode unit, fed by a small pfet on ``pbias`` that
  follows every code step at once, and a servo (``line_nservo``) trims that
  feed until ``nbuf`` sits at the voltage of ``ictl``. The servo is a
  cascoded differential stage biased from ``ictl``, with its dominant pole on
  an 0.8 pF MOS capacitor, so its speed follows the line current.

Stage 0 runs from the buffer pair, because its delay comes before tap 0 and
before ``s0``. Before this drive, the pair took ``ictl`` and ``pbias``
through about 200 kohm of poly into decoupling devices. The feed, the
decoupling and the buffers' gates settled with about 1.3 us, and while they
settled the feed's current moved the main pair (see the design notes, Search
misled by the buffer pair's settling, and Buffer pair with its own drive).

The ``bufpair`` design bench checks the drive at every corner. It holds the
IDAC at codes 0, 1023 and the corner's 40 MHz lock code, with ``boost`` low
and high, and compares a half's nfet and pfet sources on each pair, with their
drains 0.3 V from the rail. It opens the servo's loop in a copy at the same
three codes, and ramps the supply from zero to time both pairs into 1 mV of
the main pair. The bias is the schematic with the extracted wiring as
capacitors, and the buffer pair's gate load as devices of the same area.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - ``bufpair``, schematic bias
     - tt
     - ss_cold
     - ff_hot
   * - Worst nfet source error (%)
     - -0.032
     - -0.064
     - 0.036
   * - Worst pfet source error (%)
     - -0.023
     - -0.054
     - 0.003
   * - Least servo phase margin (deg)
     - 60.3
     - 55.6
     - 61.5
   * - Lowest servo crossover (MHz)
     - 0.32
     - 0.30
     - 0.34
   * - Least servo loop gain (dB)
     - 42.4
     - 43.2
     - 37.7
   * - Pair within 1 mV after the ramp (us)
     - 11.0
     - 12.4
     - 9.9
   * - Main pair within 1 mV of its end (us)
     - 13.6
     - 14.6
     - 12.9

The pair settles no later than the main pair, whose start is set by the
IDAC's bias on its large gate area. Each corner took about 3 CPU minutes.

The pfet source sets the headroom. At the slow cold corner (1.62 V) a 4/2.5
um pfet needs a source-gate voltage close to the whole supply at a half's
current. With the line's first sizes (one 4/2.5 pfet, three nfet diode
units, a pbias leg of twice the diode current) ``pbias`` sat at 0.15 to
0.29 V there, the nfet units of the pbias leg ran in triode, and the rising
edges starved. The 5.8/1.8 pfet keeps a W/L of 3.2 at about the gate area of
the old source, so ``pbias`` keeps its load, and the nfet side was split into
two units so that ``ictl`` sits about 0.3 V lower.

A kit poly resistor of about 100 kohm from ``vdd`` into the nfet diode adds a
supply-tracking share to the line current.

Sizes
-----

.. list-table::
   :header-rows: 1
   :widths: 26 16 14 14 30

   * - Device
     - W/L (um)
     - Sigma, model (mV)
     - Sigma, sampled (mV)
     - Reason
   * - Half, pfet source
     - 5.8/1.8
     - 1.81
     - not run
     - W/L of 3.2 for headroom at 1.62 V, with the gate area of a 4/2.5 unit
   * - Half, nfet source
     - two of 1/2.9
     - 2.46 each
     - 2.38
     - Units of the bias mirror; two of them keep ``ictl`` low
   * - Half, pfet switch (low threshold)
     - 0.84/0.35
     - 20.1
     - 19.9
     - Headroom at the slow cold corner; 1.2 um gained 0.03 %
   * - Half, nfet switch
     - 1.2/0.25
     - 10.6
     - 11.3
     - Out of the 0.15 um size bin, which multiplies mismatch by about 4
   * - Keeper, pfet and nfet source
     - 0.72/1.8, 0.42/4.9
     - 5.14, 3.74
     - not run
     - An eighth of the half's current
   * - Keeper, pfet and nfet switch
     - 0.42/0.3, 0.42/0.6
     - 16.5, 13.9
     - 14.8, 14.0
     - The keeper flips while the halves cross
   * - Tap buffer, pfet and nfet switch
     - 1.2/0.25, 0.84/0.25
     - 10.7, 14.5
     - 11.3, 15.4
     - At 0.55 um the pfet switch turned on late at ss and gave 1.85 %
   * - Tap buffer, pfet and nfet source
     - 2.9/1.8, 1.2/3.5
     - 2.56, 1.96
     - not run
     - Half the stage current
   * - Tap buffer, output pfet and nfet
     - 1.2/0.3, 0.6/0.4
     - 9.76, 13.4
     - 10.2, 14.2
     - The nfet at 0.5/0.15 um was 0.8 % of a tap

The model sigma is the kit's mismatch term, A/sqrt(WL) with A of 3.36, 5.86
and 10.89 mV um for the nfet, the pfet and the low-threshold pfet, times the
size factor of the nfet model. The mismatch bench computes it from each
device's own W and L. The sampled sigma comes from a hand run of 150
instances of each size at ``tt_mm`` (seed 1). The two agree within the
sampling error of about 6 %, and the first cut's 0.42/0.15 nfet switch gave
52.8 mV.

Mismatch
--------

``benches/mismatch.sp`` runs stages 0 to 4 with their taps and dummies, the
switching dummy and the load-only dummy, from a bench current scaled so a
stage delays 1.95 ns (lock at 32 MHz). It moves each device of half a, its
keeper and its tap buffer by one threshold sigma, one at a time, and times the
rising and falling edge at stage 4 and at the tap port of stage 2. Half b sees
the other edge, so a device's share is the root sum of its rise and fall
shifts. The bench also prints the charge that one stage draws on one edge,
per half and over the supply, as ``node_ff``; it counts the keeper and
crowbar charge with the node capacitance.

The table holds schematic figures of the mismatch bench, in percent of a
stage delay (stage rows) and of a tap (buffer rows), which are equal at lock.
``ictl_ua`` is the bench current that gives the 32 MHz stage delay
``stage_ns``. The two nfet source units of the half are moved one at a time.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt, 27 C, 1.8 V
     - ss, -20 C, 1.62 V
     - ff, 85 C, 1.98 V
   * - ``switch_p_pct``
     - 0.58
     - 0.67
     - 0.69
   * - ``switch_n_pct``
     - 0.44
     - 0.53
     - 0.45
   * - ``source_p_pct``
     - 0.78
     - 0.79
     - 0.73
   * - ``source_n1_pct``, ``source_n2_pct``
     - 0.30
     - 0.28
     - 0.29
   * - ``keeper_switch_p_pct``
     - 0.24
     - 0.23
     - 0.21
   * - ``keeper_switch_n_pct``
     - 0.26
     - 0.24
     - 0.21
   * - ``keeper_source_p_pct``
     - 0.05
     - 0.01
     - 0.08
   * - ``keeper_source_n_pct``
     - 0.12
     - 0.09
     - 0.12
   * - ``stage_sigma_pct``
     - 1.21
     - 1.28
     - 1.22
   * - ``buffer_switch_p_pct``
     - 0.47
     - 0.93
     - 0.45
   * - ``buffer_switch_n_pct``
     - 0.43
     - 0.53
     - 0.42
   * - ``buffer_source_p_pct``
     - 0.10
     - 0.14
     - 0.16
   * - ``buffer_source_n_pct``
     - 0.14
     - 0.11
     - 0.20
   * - ``buffer_output_p_pct``
     - 0.25
     - 0.35
     - 0.19
   * - ``buffer_output_n_pct``
     - 0.19
     - 0.27
     - 0.18
   * - ``buffer_sigma_pct``
     - 0.73
     - 1.17
     - 0.72
   * - ``ictl_ua``
     - 13.93
     - 14.17
     - 15.88
   * - ``stage_ns``
     - 1.92
     - 1.88
     - 1.95
   * - ``node_ff``
     - 33.6
     - 27.2
     - 44.2
   * - CPU time (s)
     - 71
     - 76
     - 93

The budgets are a stage sigma of 1.3 % and a tap buffer sigma of 1.0 % of a
tap. The stage meets its budget at all three corners. The tap buffer meets
it at tt and ff and reads 1.17 % at ss, where its pfet switch leads, as it
did with the earlier sizes (1.23 %). With a 0.55/0.25 um pfet switch the
buffer read 2.0 % at ss, 1.85 % from that switch alone, because it turned on
late and weakly near the top of the swing. A low-threshold switch of
1.2/0.35 um gave no better in a hand run.

``node_ff`` is over the budget of 20 fF a half at every corner (27 to 44
fF). It counts the drawn wiring of 5.1 to 5.3 fF to ground and 1.8 fF
between the halves on each output, and the keeper and crowbar charge. The
figures of this table come from one run of each corner. The earlier sizes
read 1.07 % and 0.70 % at tt in the same bench with the drawn wiring.

Nominal INL
-----------

With the present sizes, one nominal sample of the ``inl`` command at 32 MHz
gave 0.010 tap at tt (code 464, two search runs, 228 s of CPU time), 0.037 tap
at ss (code 450, one run, 99 s) and 0.014 tap at ff (code 600, one run, 107
s). The ss figure is over the nominal budget of 0.02 tap. No mismatch samples
were run with these sizes.

With the earlier sizes, the ``inl`` command at tt, one nominal sample at 32
MHz, searched code 521 in two runs (30.81 ns, with the 30 nA LSB of that run) and gave 0.0153 tap.
It took 293 s of CPU time, over the 60 s that the plan gives an INL sample
on the schematic.

The same command with 10 mismatch samples at tt (seed of the sign-off
command) gave a mean of 0.049 tap and a sigma of 0.020 tap, so mean plus 3
sigma is 0.110 tap on the schematic, against the specification's 0.15 tap
and its stretch of 0.08 tap. The ten samples took 45 minutes of CPU time. The
slow and fast corners were not run with samples.

In hand runs of the whole line from a fixed bench current near lock, three
causes of nominal INL showed up, and each was removed in turn:

- The bias ripple described under Bias bent the stage delays in a wave of 8
  stages (0.057 tap).
- Stage 16 was 70 ps faster than the others, because its sense buffer input
  was smaller than the dummies and the load-only stage drove only two
  dummies. The dummies now copy the sense buffer input, and each output of the
  load-only stage carries ``line_load``, a gate-only copy of a stage output's
  load.
- Stage 1 was 20 to 30 ps fast, because stage 0 carried the heavier clock
  buffer input and the buffer pair was first made of long devices in another
  size bin, so stage 0 ran at another current. The clock buffer now starts
  with the sense front end, and the buffer pair is made of stacked units.

After these changes, and before the tap buffer switches were widened, the
hand run gave 0.009 tap at a line delay of 32.1 ns.
The kicks of the main bias pair cancel exactly at lock only, so the nominal
INL grows with the distance from lock: at 37.3 ns (19 % off) it was 0.044
tap.

Range and supply step
---------------------

These are schematic figures of the stage bench, with the drawn line's wiring
capacitors in the netlist. The bench finds each lock code in two steps (see
Running the benches), so ``line_lock24_ns`` and ``line_lock40_ns`` show how
close the timed code came to the period.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt, 27 C, 1.8 V
     - ss, -20 C, 1.62 V
     - ff, 85 C, 1.98 V
   * - ``line_code0_ns``
     - 61.73
     - 62.07
     - 62.72
   * - ``line_code1023_ns``
     - 19.76
     - 21.83
     - 21.25
   * - ``lock_code_24mhz``
     - 223
     - 213
     - 272
   * - ``lock_code_40mhz``
     - 686
     - 767
     - 790
   * - ``line_lock24_ns``
     - 41.67
     - 41.53
     - 41.65
   * - ``line_lock40_ns``
     - 24.97
     - 24.69
     - 25.01
   * - ``step_pct``
     - 0.1453
     - 0.1503
     - 0.1247
   * - ``supply_shift24_tap``
     - 0.0789
     - -0.0160
     - 0.0775
   * - ``supply_shift40_tap``
     - 0.0893
     - -0.2075
     - 0.0984
   * - ``idd_idle_ua``
     - 79.55
     - 71.30
     - 96.62
   * - ``idd_40mhz_ua``
     - 225.11
     - 185.18
     - 291.61
   * - CPU time (s)
     - 209
     - 185
     - 206

The budgets are 23 ns or less at code 1023, 46 to 75 ns at code 0, 0.25 %
or less for the step and 0.15 tap or less for a 20 mV supply step at both
lock codes. All are met except the supply step at ss and 40 MHz, which reads
-0.21 tap. There the pfet sources and the pbias leg run close to the edge
of saturation at 1.62 V, so the line current itself rises with the supply,
and the tracking share adds to that. At tt and ff the same step reads +0.08
to +0.10 tap. The spread of 0.31 tap between the corners is wider than the
window of plus and minus 0.15 tap, so no value of the tracking resistor meets
the budget at every corner. A larger resistor would also lift the delay at
code 0, where the share carries about three quarters of the line current.

Supply current
--------------

``idd_40mhz_ua`` is the mean supply current of the line, its bias, the IDAC,
the IDAC bias and the 10 uA reference over three periods at 40 MHz, at the
40 MHz lock code. The detector, the logic and the samplers are not in the
stage bench. The budget for the whole loop at tt is 230 uA, and the line with
its bias and the IDAC reads 225.1 uA. With the earlier sizes the whole loop
drew 315.8 uA, of which 311.0 uA came from the blocks in this bench.

The split below is of the landed build (commit 529b9ef) at tt, 1.8 V, 27 C
and 40 MHz, with the code held at 498, the lock code of the sign-off run at
this point. The deck is written by ``caytapdll/split.py`` from the project's
netlists. It takes the held-code top of the lock bench, so the supply comes
through 2 ohm, the reference through 50 ohm with 1 ns edges and ``iref`` from
its bench source with 20 Mohm and 1 pF, and every tap carries 10 fF and a
kit-cell sampler. The loop is flattened, and a 0 V source is placed in every
supply branch. The line is the schematic with the drawn wiring that the design
benches carry: 4.4 and 4.6 fF on each stage output with 1.55 fF between its
halves, the bias line capacitors and 20 fF on each sense wire. The reference
current is fed apart and is not counted, as in the supply bench.

The table comes from one run of ``python3 -m caytapdll.split`` with its
defaults, which starts from the operating point at the code and lasts 60
periods. The figures are means over periods 56 to 60. The total moved by
0.005 uA against the four periods before, but ``nbuf`` was still settling
with the buffer pair's 1.3 us (1.8 mV above ``ictl``), and the total moved by
0.3 uA over the last 30 periods, so the figures hold to about 0.3 uA. The branches sum to the
supply current within 0.001 %. The run took 904 s of CPU time.

.. list-table:: Supply split, schematic with drawn wiring, tt, 40 MHz, code 498 held
   :header-rows: 1
   :widths: 70 20

   * - Branch
     - Current (uA)
   * - pbias leg (eight nfet units into four pfet diodes)
     - 44.33
   * - Supply-tracking resistor into the nfet diode
     - 7.64
   * - IDAC cells that are on, into ``ictl``
     - 15.08
   * - IDAC cells that are off, dumped into ``vss``
     - 13.24
   * - IDAC bias
     - 3.51
   * - Stages 1 to 16 (4.68 to 4.71 each)
     - 75.08
   * - Stage 0
     - 4.71
   * - First switching dummy stage
     - 4.13
   * - Second switching dummy stage
     - 4.70
   * - Load-only dummy stage
     - 4.97
   * - Tap buffers of stages 0 to 16
     - 46.58
   * - Tap buffers of the two switching dummy stages
     - 2.34
   * - Sense buffers
     - 4.35
   * - Clock buffer
     - 1.69
   * - Input buffer and splitter
     - 1.18
   * - Detector
     - 2.39
   * - Kit-cell samplers on the taps
     - 3.78
   * - Kit-cell loads on ``late`` and ``clk_s``
     - 0.68
   * - Gate-only dummies, ``line_load``, buffer pair decoupling, wiring to ``vdd``
     - 0.00
   * - Total
     - 240.39

The bias was probed off the supply as well. The nfet diode sinks 22.73 uA,
the sum of the IDAC's 15.08 uA and the tracking share, so the pbias leg
carries 1.95 times the diode current. The buffer pair's feeds carry 0.006 uA
each while ``nbuf`` and ``pbuf`` settle.

The same deck without the 0 V sources (``--whole``) gave 240.38 uA (940 s).
With the extracted line of the same commit in place of the schematic and its
drawn wiring (``--whole --line``, with the netlist that ``signoff sim``
extracts), it gave 251.44 uA (955 s) and a line delay of 0.9951 periods, where
the sign-off hold run read 0.99426 at this code. The schematic line with the
drawn wiring delays 1.155 periods at code 498. The sign-off supply bench gave
253.6 uA for the loop.

The extracted line draws 11.1 uA more than the schematic. The drawn wiring of
the stage outputs matches the extraction (5.9 to 6.2 fF a node), but the
extraction holds about 160 fF more on full-swing nodes that the drawn set
leaves out: 74 fF on the 34 tap ports, 50 fF on the tap buffers' inner nodes,
11 fF on the clock buffer's ramp and about 28 fF elsewhere. At 1.8 V and 40
MHz that is about 12 uA, close to the difference. It also holds 77 fF on the
sources' drain nodes, which swing only partly. These are estimates from the
sums of the extracted capacitors, not runs. The extracted devices also differ from the schematic. Every pfet
source of a half, a tap buffer and a sense buffer is drawn as fingers (three
of 1.935/1.8 um for 5.8/1.8, three of 0.965/1.8 for 2.9/1.8, five of
3.48/1.8 for 17.4/1.8), and the two nfet source units of a half as one
2/2.9 device, while the diodes of the bias mirror stay single units. The kit
bins its models by finger width, which is the likely reason why the
extracted line delays one period at the code where the schematic delays
1.155. That was not separated by a run. The bias, IDAC and pbias leg
branches are the same in both.

The remaining 2.2 uA between the held extracted run and the sign-off's 253.6
uA come from the bench. The sign-off run averages cycles 4 to 8 after a
search, with the IDAC inputs on 67 kit buffers and the buffer pair still
settling from the search, while the held run starts from the operating point
of the code. These causes were not separated by a run.

The levers below are priced at the same point. Each rerun
(``--variant NAME --cycles 32``) changes one thing in the deck and lasts 32
periods, and its total over periods 28 to 32 is set
against the landed deck's 240.69 uA over the same periods.

.. list-table:: Levers at tt, 40 MHz, code 498, schematic with drawn wiring
   :header-rows: 1
   :widths: 44 14 42

   * - Lever
     - Saving (uA)
     - Source
   * - (a) pbias leg at the diode current, four nfet units into two pfet
       diodes
     - 22.19
     - Rerun ``pbias_half`` (451 s, 218.50 uA). Half of the leg is 22.17
   * - (b) IDAC cells that are off powered down
     - 13.23
     - Rerun ``idac_off_down`` (343 s, 227.46 uA). The off cells' branch is
       13.24
   * - (c) First switching dummy stage without its tap loads
     - 1.94
     - Rerun ``dummy_taps_off`` (443 s, 238.75 uA): its tap buffers 1.17, its
       own stage 0.74, the second dummy 0.13
   * - (d) Buffer pair fed from copy legs of a quarter and a half of the
       diode current, poly feeds removed
     - -17.39
     - Rerun ``copy_legs`` (853 s, 258.08 uA), of which the legs draw 17.16.
       By arithmetic they add 0.75 times the diode current, 17.05

Levers (a), (b) and (c) together save 37.4 uA, and (d) costs 17.4 uA. Taken
from the sign-off's 257.0 uA, all four would give about 237 uA. The savings
are schematic figures. The static ones, (a), (b) and
(d), do not depend on the wiring, and (c) would be somewhat larger on the
extracted line, whose tap ports carry more wiring. Removing the first
dummy's tap loads also changes the edge that stage 0 receives, which the
two-dummy input was added for (stage 1 was 2.5 % short at ss_cold with one
dummy). Its effect on stage 1 at ss_cold was not run.

KLU stops on a time step too small at the first time point of the
``copy_legs`` deck, so that rerun uses the Sparse solver. The landed deck
under Sparse gave 240.69 uA over periods 28 to 32, as under KLU. The copy legs
as sized here do not match the main pair. The quarter leg's half-width pfet
unit puts ``nbuf`` 15.6 mV above ``ictl`` at the end of the run, against
1.8 mV with the poly feed, so the buffers, stage 0 and the dummy stages would
run at another current than stages 1 to 16.

Split of the present line
~~~~~~~~~~~~~~~~~~~~~~~~~

The working tree has since changed the bias end of the line, as described
under Bias. The held deck ties ``boost`` low, so only the always-on group of
the pbias leg runs. The buffer pair's poly feeds and decoupling devices are
gone, and stage 16 carries a clock buffer with an open output on half a.
Levers (a) and (d) above are therefore part of the line in another form, and
their variants have left the generator.

The present split comes from one run of the generator on the extracted line,
with the deck ``build/work/F/split/split.sp``::

    python3 -m caytapdll.split --out build/work/F/split --spice build/work/F/spice \
        --header build/work/F/header_tt.spice --line build/work/F/dll_line_extracted.spice

The netlists are copies of the working tree's ``spice`` folder, taken when
``git diff --stat`` against 529b9ef read 38 files changed, 2146 insertions and
591 deletions, with the generator and its tests still untracked. The
extracted ``dll_line`` and the model header come from
``signoff sim signoff/dll.toml stage --corner tt`` on the GDS of
``make layout``, where Netgen found that the circuits match. The point is
that of the landed split: tt, 1.8 V, 27 C, 40 MHz and code 498 held, 60
periods from the operating point, with means over periods 56 to 60. The 40
MHz lock code of the present line at tt is not known yet, so 498 is the
landed line's code. At that code the extracted line delays 0.9963 periods.

The run took 909 s of CPU time. The branches sum to the supply current
within 0.001 %, and the total moved by 0.001 uA against the four periods
before. Read from the run's raw file, the total over periods 26 to 30 was
within 0.002 uA of the final one, and over the last period ``nbuf`` sat
0.26 mV below ``ictl`` and ``pbuf`` 0.18 mV above ``pbias``, so the bias had
settled.

.. list-table:: Supply split, tt, 40 MHz, code 498 held
   :header-rows: 1
   :widths: 52 24 24

   * - Branch
     - Landed, schematic with drawn wiring (uA)
     - Present, extracted line (uA)
   * - pbias leg, the whole leg in the landed line and the always-on group in
       the present one
     - 44.33
     - 11.07
   * - pbias leg, boost group, off
     - none
     - 0.00
   * - Copy leg of ``pbuf``
     - none
     - 11.07
   * - Servo of ``nbuf``
     - none
     - 6.35
   * - Supply-tracking resistor into the nfet diode
     - 7.64
     - 7.65
   * - IDAC cells that are on, into ``ictl``
     - 15.08
     - 15.08
   * - IDAC cells that are off, dumped into ``vss``
     - 13.24
     - 13.24
   * - IDAC bias
     - 3.51
     - 3.51
   * - Stages 1 to 16
     - 75.08
     - 74.47
   * - Stage 0
     - 4.71
     - 4.68
   * - First switching dummy stage
     - 4.13
     - 4.12
   * - Second switching dummy stage
     - 4.70
     - 4.66
   * - Load-only dummy stage
     - 4.97
     - 4.73
   * - Tap buffers of stages 0 to 16
     - 46.58
     - 56.10
   * - Tap buffers of the two switching dummy stages
     - 2.34
     - 2.95
   * - Sense buffers
     - 4.35
     - 4.45
   * - Clock buffer
     - 1.69
     - 3.12
   * - Clock buffer on stage 16, open output
     - none
     - 2.30
   * - Input buffer and splitter
     - 1.18
     - 1.63
   * - Detector
     - 2.39
     - 2.34
   * - Kit-cell samplers on the taps
     - 3.78
     - 3.78
   * - Kit-cell loads on ``late`` and ``clk_s``
     - 0.68
     - 0.66
   * - Gate-only dummies, ``line_load``, wiring to ``vdd``, and the landed
       buffer pair decoupling
     - 0.00
     - 0.01
   * - Total
     - 240.39
     - 237.97

The present line draws 237.97 uA, 8.0 uA over the budget of 230 uA. That is
13.47 uA under the landed line's extracted run (251.44 uA with
``--whole --line``), and the bias end accounts for it. The pbias leg draws
33.26 uA less, because at a held code only its always-on group runs, at 0.487
times the diode current of 22.72 uA (1.95 times before). The copy leg adds
11.07 uA, exactly the always-on group's current. The servo adds 6.35 uA, of
which its diode takes 5.68 uA (a quarter of the nfet diode current, as one
unit against four) and its amplifier 0.67 uA. The clock buffer on stage 16
adds 2.30 uA. These four changes come to -13.54 uA, within 0.07 uA of the
change between the two extracted totals.

Against the landed schematic split the line's own branches differ mainly by
the extraction: the tap buffers draw 9.52 uA more, the clock buffer 1.43 uA,
the dummies' tap buffers 0.61 uA and the input buffer 0.45 uA. That is close
to the 11.1 uA that the landed extracted run drew over the schematic. Stages 1
to 16 read 4.64 to 4.70 uA each. A schematic split of the present line was
not run, so the extraction and the new bias are not separated branch by
branch. The probes gave 15.08 uA from the IDAC and 22.72 uA into the nfet
diode. Levers (b) and (c) and the ``boost_on`` variant were not rerun on the
present line.

Running the split
~~~~~~~~~~~~~~~~~

You run the split with::

    python3 -m caytapdll.split --out build/work/NAME/split

It prints every branch as ``branch NAME = VALUE uA``, the bias probes (the
IDAC output, the nfet diode and the servo's diode), the sum against the
supply, ``delay_periods`` and ``idd_ua``. It exits with 1 when an element on
``vdd`` falls in no branch, when a probe finds nothing to cut, when the
branches miss the supply current by more than 1 %, or when ngspice fails.

``--variant`` picks one change against the line as it stands: ``boost_on``
(the boost group on, as during the search), ``idac_off_down`` (the IDAC
cells that are off left out) or ``dummy_taps_off`` (the first switching
dummy stage without its tap loads). ``--whole`` leaves out the 0 V sources.
``--line`` puts an extracted ``dll_line`` netlist in place of the schematic
and its drawn wiring. The extraction is flat, so its elements are placed in
branches by the node names that Magic keeps from the schematic
(``xt9_xta_sp`` is a node of the tap buffer ``xt9.xta``), and a device with
no such node by the line nets it connects. The variants change the schematic,
so they can't be combined with ``--line``.

``--spice`` names the folder of the netlists, and ``--cycles`` and
``--window`` the run length and the averaging window in periods.
``--header`` takes the model header of a ``signoff sim`` run at tt, and
without it the deck calls the kit's ``.lib`` at tt. The landed runs used
copies of the commit's netlists, the header of a ``signoff sim`` run at tt
and one ngspice thread each. A run of 60 periods takes about 15 minutes of
CPU time.

Running the benches
-------------------

You run each bench at a corner with::

    signoff sim signoff/dll.toml mismatch --corner tt

and the stage bench the same way. The sign-off command sets the corner's
``vdd``, so no bench sets it. The stage bench forces the IDAC code through
static levels and reads the line delay at codes 0 and 1023. For each of 24
and 40 MHz it estimates the lock code with the line current taken as linear
in code, times that code, and estimates once more between it and the end
that brackets it. It then times the 24 MHz code 16 codes higher and both
codes with the supply 20 mV up, and runs the 40 MHz code at 40 MHz for the
supply current. It prints ``line_code0_ns``, ``line_code1023_ns``, the lock
codes and their delays, ``step_pct`` (delay change of one code in percent,
from the 16-code step), ``supply_shift24_tap``, ``supply_shift40_tap``,
``idd_idle_ua`` (before the first edge) and ``idd_40mhz_ua``. A run takes
about 3.5 minutes, over the 2 minutes that a design bench may take.
