Phase detector
==============

The phase detector ``dll_pd`` tells the loop logic whether the line is too
long. It compares two rising ramps, ``s0`` from stage 0 and ``s16`` from
stage 16, each made by its own sense buffer ``line_sense`` in the line. At
lock, the edge that leaves stage 16 coincides with the next edge leaving
stage 0, so the two ramps are equal. A skew between them shows as a voltage
difference of the ramp slope times the skew, and the strongARM latch decides
on its sign. ``late`` is high when the ``s0`` ramp is ahead, that is when
tap 16 lags and the logic must raise the code.

Circuit
-------

Each sense buffer is a current-starved inverter on the falling half of its
stage, so its output rises with the true rising edge. Its output is a ramp
and is never squared up. The pfet source of the buffer sets the ramp slope,
and the nfet side is starved to about a quarter of the pfet current, so the
pfet switch alone starts the ramp. Both sense outputs carry the same load:
one input of the strongARM, one input of the clock gate and a wire of the same
estimated length (5 fF in the analog top).

The strongARM is clocked by the OR of both ramps, so whichever ramp arrives
first starts the evaluation. Because the two ramps have the same slope, their
difference does not change while both rise, and the moment at which the
clock fires does not move the lock point. The ramps must therefore still be
rising when the tail turns on. Their 10 to 90 % time is kept at three times
the delay from a ramp to the clock or more.

The clock is a NOR gate and an inverter. The NOR's pull-up is split into two
series stacks of opposite order, so that each ramp sees the same gate load
and the same Miller charge. A NAND SR latch holds the decision while the
strongARM precharges. ``late`` is buffered from one latch node, and the other
latch node carries an identical buffer, because an unequal load on the latch
nodes couples back through the NAND gates into the strongARM outputs while
the decision is still forming.

.. list-table:: Sizes (W/L in um)
   :header-rows: 1
   :widths: 28 16 56

   * - Device
     - W/L
     - Reason
   * - Sense pfet source
     - 12/2.5
     - Three times a stage half's current, for a ramp of about 1.3 ns at
       40 MHz. Long for a current sigma of about 0.8 %
   * - Sense pfet switch
     - 2/0.5
     - Sets the ramp start. Its threshold sigma (4.7 mV) over the stage's
       edge rate is the largest mismatch term
   * - Sense nfet switch
     - 1/0.5
     - Its threshold still moves the ramp by the starved pull-down current
       until it turns off, so it is lengthened (6.8 mV)
   * - Sense nfet source
     - 0.8/3.5
     - About a quarter of the pfet current. It returns the ramp within half
       a period at 40 MHz
   * - Input pair
     - 1.5/0.5
     - About 4.5 mV of threshold sigma each, small enough to keep the ramp
       load near 15 fF
   * - Regeneration pair, nfet and pfet
     - 1/0.3
     - Lengthened so that their mismatch, referred to the input, stays below
       the input pair's
   * - Tail
     - 2/0.15
     - Fast evaluation, no matching role
   * - NOR gate, precharge, SR latch
     - 0.42/0.15
     - Minimum size

Note that the sense switches are much larger than the gate-only dummies of the
sense buffer on the other stages (0.42/0.15 pfet and nfet). Stages 0 and 16
therefore carry more load than the others, about 30 % more stage delay in the
testbench, unless the dummies on every stage are made equal to the sense
buffer's input.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 8 74

   * - Port
     - Dir
     - Function
   * - ``vdd``, ``vss``
     - in
     - Supply, 1.62 to 1.98 V
   * - ``s0``
     - in
     - Sense ramp of stage 0, from ``line_sense``
   * - ``s16``
     - in
     - Sense ramp of stage 16, from ``line_sense``
   * - ``late``
     - out
     - High when the ``s0`` ramp leads, that is when the line is too long.
       Valid from the rising ramps until the next rising ramps

Testbench
---------

``benches/pd.sp`` builds two copies of the line's end stages. Each copy has a
switching stage driven by complementary pulse sources through 50 ohm with
1 ns edges, then the stage under test with its real tap, sense and clock
loads, then the next stage. The stage 0 copy uses ``line_taps_clock`` and is
followed by stage 1 with plain taps and a further stage. The stage 16 copy
uses ``line_taps_sense`` and is followed by the load-only dummy stage, as in
the line. Both copies are biased by ``line_bias``, driven by the real
``dll_idac`` and ``dll_bias`` from a 10 uA bench reference with 20 Mohm and
1 pF. The code inputs are driven through 1 kohm. The bench copies the end
structures of ``dll_line``, so it must follow any change to them.

One transient over a whole sweep is too slow, because the IDAC's 600 devices
make every Newton iteration cost about 10 ms. The bench therefore runs short
transients from the operating point, one decision each, and alters the
sources between them:

#. It times stage 1 at codes 150 and 600, fits the delay to a + b/(code + 100),
   since the base cell is worth 100 LSB, and solves for one sixteenth of the
   reference period. The result is the lock code at this corner and
   frequency.
#. One run of two cycles at that code checks the sign of ``late`` with the
   stage 16 copy 300 ps early and then 300 ps late. The same run gives the
   ramp time, the clock delay and the average currents over the first
   period. A secant through this run refines the lock code.
#. A bisection on a 2 ps grid between -300 and +300 ps finds the skew at
   which ``late`` flips. It takes nine runs. The latch settling time is taken
   from the run nearest the flip that decided ``late`` high.

Skew is the delay of the stage 16 copy's reference against the stage 0
copy's, so a positive ``pd_offset_ps`` means that tap 16 must lag for the
detector to balance.

.. list-table:: Figures
   :header-rows: 1
   :widths: 26 74

   * - Figure
     - Meaning
   * - ``lock_code``
     - IDAC code of the bisection runs
   * - ``line_periods``
     - Sixteen times the stage 1 delay over the reference period, at that code
   * - ``late_lead``, ``late_lag``
     - ``late`` over ``vdd`` with tap 16 300 ps early, then 300 ps late
       (expected 0 and 1)
   * - ``sense_rise_ns``
     - 10 to 90 % time of ``s0``
   * - ``clock_delay_ns``
     - From the first ramp at half supply to the clock at half supply
   * - ``sense_ua``
     - Supply current of one sense buffer: the stage 16 taps less the plain
       taps of stage 1
   * - ``sense_clock_ua``
     - The same for stage 0, which carries a sense buffer and the clock buffer
   * - ``pd_ua``
     - Supply current of the detector, with the ramps switching
   * - ``pd_offset_ps``
     - Skew at which ``late`` flips, positive when tap 16 must lag
   * - ``late_settle_ns``
     - From the clock at half supply to ``late`` at half supply, near balance

You run it at both ends of the band with::

    signoff sim signoff/dll.toml pd --corner tt,ss_cold,ff_hot --at fref=24e6,40e6

and its mismatch with ``--corner tt --at fref=24e6 --samples N``.

Results
-------

RESULTS

Accuracy
--------

ACCURACY
