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
``ictl``. The pbias leg has six nfet units into six pfet diode units, so the
pfet diode carries twice ``ictl`` and settles twice as fast against the 32
source gates on ``pbias``. The buffer pair is made of stacks of three units,
so each leg draws a ninth of ``ictl``, and is decoupled by 256 um2 of MOS
capacitance on each line. It settles slowly after a code step. This is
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
     - 0.55/0.25, 0.6/0.25
     - 15.8, 20.4
     - 14.9, 22.2
     - Input on the stage node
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

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt, 27 C, 1.8 V
     - ss, -20 C, 1.62 V
     - ff, 85 C, 1.98 V
   * - ``switch_p_pct``
     - 0.57
     - 0.47
     - 0.65
   * - ``switch_n_pct``
     - 0.40
     - 0.50
     - 0.40
   * - ``source_p_pct``
     - 0.78
     - 0.80
     - 0.75
   * - ``source_n_pct``
     - 0.45
     - 0.46
     - 0.38
   * - ``keeper_switch_p_pct``
     - 0.28
     - 0.35
     - 0.21
   * - ``keeper_switch_n_pct``
     - 0.42
     - 0.39
     - 0.41
   * - ``keeper_source_p_pct``
     - 0.03
     - 0.01
     - 0.05
   * - ``keeper_source_n_pct``
     - 0.13
     - 0.10
     - 0.13
   * - ``stage_sigma_pct``
     - 1.25
     - 1.27
     - 1.24
   * - ``buffer_switch_p_pct``
     - 0.77
     - 1.85
     - 0.43
   * - ``buffer_switch_n_pct``
     - 0.41
     - 0.50
     - 0.52
   * - ``buffer_source_p_pct``
     - 0.14
     - 0.18
     - 0.19
   * - ``buffer_source_n_pct``
     - 0.04
     - 0.26
     - 0.22
   * - ``buffer_output_p_pct``
     - 0.20
     - 0.32
     - 0.14
   * - ``buffer_output_n_pct``
     - 0.30
     - 0.45
     - 0.28
   * - ``buffer_sigma_pct``
     - 0.95
     - 2.02
     - 0.80
   * - ``ictl_ua``
     - 15.39
     - 15.53
     - 17.70
   * - ``stage_ns``
     - 1.93
     - 1.89
     - 1.97
   * - ``node_ff``
     - 24.06
     - 19.34
     - 32.00
   * - CPU time (s)
     - 94
     - 86
     - 107


The budgets are a stage sigma of 1.3 % and a tap buffer sigma of 1.0 % of a
tap. The stage meets its budget at all three corners. The tap buffer meets
it at tt and ff but reads 2.0 % at ss, where its pfet switch alone gives
1.85 %. A low-threshold pfet switch of 0.84/0.35 um gave 1.7 % there in a
hand run, so the cause is not the threshold sigma alone and is still open.

``node_ff`` is over the budget of 20 fF a half at tt and ff. The first cut's
sizes drew 15.4 fF in the same bench, at a stage delay of 1.36 ns. The line
current rises with it: the line reaches the 32 MHz lock delay at 15.4 uA of
bench current into three diode units, where the first cut needed 11 uA into
four. The supply current was not run.

Nominal INL
-----------

The ``inl`` command at tt, one nominal sample at 32 MHz, searched code 440
in two runs (30.90 ns) and gave 0.0138 tap. It took 302 s of CPU time.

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

After these changes the hand run gave 0.009 tap at a line delay of 32.1 ns.
The kicks of the main bias pair cancel exactly at lock only, so the nominal
INL grows with the distance from lock: at 37.3 ns (19 % off) it was 0.044
tap.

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

These are schematic figures of the stage bench. The lock code is
interpolated, so ``line_lock_ns`` is within 11 % of the period; the step at
the exact lock code differs from ``step_pct`` by about as much.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt, 27 C, 1.8 V
     - ss, -20 C, 1.62 V
     - ff, 85 C, 1.98 V
   * - ``line_code0_ns``
     - 62.63
     - 62.07
     - 63.85
   * - ``line_code1023_ns``
     - 19.35
     - 21.26
     - 20.6
   * - ``lock_code_24mhz``
     - 230
     - 261
     - 259
   * - ``line_lock_ns``
     - 39.95
     - 37
     - 41.22
   * - ``step_pct``
     - 0.1562
     - 0.1333
     - 0.1343
   * - ``supply_shift_tap``
     - 0.0737
     - -0.07841
     - 0.05788
   * - CPU time (s)
     - 94
     - 99
     - 115

The budgets are 22.5 ns or less at code 1023 at ff, 46 to 75 ns at code 0 at
ss, 0.25 % or less for the step and 0.15 tap or less for the supply step.

