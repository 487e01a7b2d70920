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
     - The halves of stages 1 to 16, nothing else
   * - ``nbuf``, ``pbuf``
     - Tap, sense and clock buffers, every keeper, stage 0, the switching
       dummy and the load-only dummy

Every source kicks its gate line through its channel charge when its
switch opens or closes. At lock the 16 stages on ``ictl`` and ``pbias`` hold
exactly two edges at any time, so their kicks sum to a constant. With 19
stages and the buffers on one pair, the count of edges in flight changed
every half period and the bias rippled at twice the reference frequency. That
ripple bent the stage delays in an 8-stage wave and was the nominal INL of the
first cut. An ideal 10 nF on both bias lines took the nominal INL of the first
cut from 0.057 to 0.001 tap in a hand run at fixed current.

The nfet diode has three source units, so a stage source carries a third of
the diode current (``ictl`` and the supply-tracking share). The pbias leg has
six nfet units into six pfet diode units, so the pfet diode carries twice the
diode current and settles twice as fast against the 32 source gates on
``pbias``. This costs about 60 uA at the 40 MHz lock code at tt, where one
times the diode current was drawn before. The buffer pair is made of stacks
of three units, so each leg draws a ninth of the diode current, and is
decoupled by 256 um2 of MOS capacitance on each line. It settles slowly after a code step. This is
harmless to the search and to the detector, because all taps, both sense
ramps and the clock move together with it. Stage 0 also runs from the buffer
pair, because its delay comes before tap 0 and before ``s0``.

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
     - 4/2.5
     - 1.85
     - 1.84
     - W/L of 1.6: at 2/4 um the saturation voltage cut the top of the swing
   * - Half, nfet source
     - 1/2.9
     - 2.46
     - 2.38
     - Small gate area on ``ictl``, so the bias settles fast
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
     - 0.5/2.5, 0.42/9.8
     - 5.24, 2.59
     - 4.84, 2.40
     - An eighth of the half's current, from the buffer pair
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
     - 2/2.5, 0.6/3.5
     - 2.62, 3.30
     - 2.72, 3.26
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
``stage_ns``.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt, 27 C, 1.8 V
     - ss, -20 C, 1.62 V
     - ff, 85 C, 1.98 V
   * - ``switch_p_pct``
     - 0.56
     - 0.47
     - 0.65
   * - ``switch_n_pct``
     - 0.39
     - 0.53
     - 0.39
   * - ``source_p_pct``
     - 0.74
     - 0.79
     - 0.72
   * - ``source_n_pct``
     - 0.44
     - 0.43
     - 0.38
   * - ``keeper_switch_p_pct``
     - 0.28
     - 0.34
     - 0.21
   * - ``keeper_switch_n_pct``
     - 0.39
     - 0.35
     - 0.40
   * - ``keeper_source_p_pct``
     - 0.03
     - 0.01
     - 0.05
   * - ``keeper_source_n_pct``
     - 0.11
     - 0.09
     - 0.12
   * - ``stage_sigma_pct``
     - 1.20
     - 1.25
     - 1.20
   * - ``buffer_switch_p_pct``
     - 0.40
     - 0.79
     - 0.25
   * - ``buffer_switch_n_pct``
     - 0.37
     - 0.53
     - 0.47
   * - ``buffer_source_p_pct``
     - 0.27
     - 0.30
     - 0.28
   * - ``buffer_source_n_pct``
     - 0.21
     - 0.36
     - 0.19
   * - ``buffer_output_p_pct``
     - 0.20
     - 0.35
     - 0.15
   * - ``buffer_output_n_pct``
     - 0.39
     - 0.51
     - 0.35
   * - ``buffer_sigma_pct``
     - 0.78
     - 1.23
     - 0.74
   * - ``ictl_ua``
     - 17.38
     - 17.77
     - 19.87
   * - ``stage_ns``
     - 1.96
     - 1.93
     - 1.99
   * - ``node_ff``
     - 25.69
     - 20.65
     - 34.01
   * - CPU time (s)
     - 63
     - 63
     - 74

The budgets are a stage sigma of 1.3 % and a tap buffer sigma of 1.0 % of a
tap. The stage meets its budget at all three corners. The tap buffer meets
it at tt and ff and reads 1.23 % at ss, where its pfet switch and output nfet
lead. With a 0.55/0.25 um pfet switch the buffer read 2.0 % at ss, 1.85 % from
that switch alone, because it turned on late and weakly near the top of the
swing; a low-threshold switch of 1.2/0.35 um gave no better in a hand run.

``node_ff`` is over the budget of 20 fF a half at tt (25.7 fF) and ff
(34.0 fF), and 20.7 fF at ss. The first cut's sizes drew 15.4 fF in the same
bench, at a stage delay of 1.36 ns. The line current rises with it: the line
reaches the 32 MHz lock delay at 17.4 uA of bench current into three diode
units at tt, where the first cut needed 11 uA into four. The supply current
was not run.

Nominal INL
-----------

The ``inl`` command at tt, one nominal sample at 32 MHz, searched code 521
in two runs (30.81 ns, with the 30 nA LSB of that run) and gave 0.0153 tap.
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

These are schematic figures of the stage bench. The lock code is
interpolated, so ``line_lock_ns`` is within 14 % of the period; the step at
the exact lock code differs from ``step_pct`` by about as much.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt, 27 C, 1.8 V
     - ss, -20 C, 1.62 V
     - ff, 85 C, 1.98 V
   * - ``line_code0_ns``
     - 65.39
     - 64.58
     - 66.81
   * - ``line_code1023_ns``
     - 19.38
     - 21.82
     - 20.21
   * - ``lock_code_24mhz``
     - 245
     - 287
     - 268
   * - ``line_lock_ns``
     - 39.01
     - 36.06
     - 40.78
   * - ``step_pct``
     - 0.1625
     - 0.1268
     - 0.1481
   * - ``supply_shift_tap``
     - 0.07255
     - -0.1197
     - 0.06206
   * - CPU time (s)
     - 115
     - 116
     - 113

The budgets are 22.5 ns or less at code 1023 at ff, 46 to 75 ns at code 0 at
ss, 0.25 % or less for the step and 0.15 tap or less for the supply step. The
slow cold corner is no longer the shortest per unit current: with the 30 nA
LSB its code 1023 gave 23.3 ns, longer than at ff, so the LSB was raised to
35 nA and code 1023 held 22.5 ns at every corner with the estimated wiring of
1.5 fF a stage output. The table above is from that design.

With the wiring that the drawn line extracts (5.1 and 5.3 fF to ground and
1.8 fF between the halves on each stage output, 177 to 302 fF on the bias
lines), the LSB was raised again to 50 nA. The stage bench then gave, at tt,
ss_cold and ff_hot: 85.3, 86.7 and 87.2 ns at code 0; 24.3, 29.9 and 23.5 ns
at code 1023; a step of 0.110, 0.062 and 0.127 % at the 24 MHz lock code; and
-0.045, -0.371 and +0.062 tap for a 20 mV supply step. So code 1023 misses
22.5 ns at every corner, the slow cold corner cannot reach 25 ns, and its
supply step misses 0.15 tap. The line must be resized against its drawn
wiring, and the tracking share set again.

Running the benches
-------------------

You run the mismatch bench at a corner with::

    signoff sim signoff/dll.toml mismatch --corner tt

and the stage bench the same way. The stage bench forces the IDAC code
through static levels, reads the line delay at codes 0 and 1023, finds the
24 MHz lock code from them, and then times that code, 16 codes above it and
that code with the supply 20 mV up. It prints ``line_code0_ns``,
``line_code1023_ns``, ``lock_code_24mhz``, ``step_pct`` (delay change of one
code in percent, from the 16-code step) and ``supply_shift_tap``.
