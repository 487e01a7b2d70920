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
``s16`` on half b. The clock buffer starts with the same starved front end as
the sense buffer, so stages 0 to 16 all present the same input on both
halves.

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
     - Tap, sense and clock buffers, and stage 0, the switching dummy and the
       load-only dummy with their keepers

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
current (``ictl`` and the supply-tracking share). The pbias leg has eight nfet
units into four pfet diodes of the half's pfet size, so the leg carries twice
the diode current and each pfet diode a half's current. The buffer pair
(``nbuf``, ``pbuf``) takes ``ictl`` and ``pbias`` through about 200 kohm of
poly each into 16/16 decoupling devices, so its lines sit at the gate
voltages of a stage's sources and stage 0 runs at the current of every other
stage. The feed, the decoupling and the buffers' gates settle with about
1.3 us, and while they settle the feed's current moves the main pair (see
the design notes, Search misled by the buffer pair's settling). Stage 0 runs
from the buffer pair, because its delay comes before tap 0 and before
``s0``.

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

The split below comes from a hand run of the stage bench's current run at tt
and code 686, with a 0 V source in each supply branch and between the IDAC
and ``ictl``.

.. list-table::
   :header-rows: 1
   :widths: 60 20

   * - Branch
     - Current (uA)
   * - Stages, with the switching and load-only dummies
     - 90.4
   * - Tap, sense and clock buffers
     - 53.7
   * - pbias leg
     - 26.5
   * - IDAC into ``ictl``
     - 20.0
   * - IDAC cells that are off, into ``vss``
     - 8.3
   * - IDAC bias sinks and cascode gate
     - 3.5
   * - Reference current
     - 10.0
   * - Supply-tracking share into the nfet diode
     - 7.3
   * - Buffer pair legs
     - 4.2
   * - Input buffer and splitter
     - 1.2
   * - Total
     - 225.1

The stages and buffers draw two thirds of the total, and they follow the
node capacitance and the wiring rather than the bias ratios. The 8.3 uA of
the IDAC cells that are off could be saved by powering them down once the
loop has locked. The pbias leg already carries just the diode current. A leg
of twice the diode current would settle ``pbias`` faster (see the IDAC
document) but adds 26.5 uA.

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
