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
and the same Miller charge. Each strongARM output drives one inverter with a
low threshold, and the inverters set and reset a NOR SR latch that holds the
decision while the strongARM precharges. The inverters ignore the common-mode
dip of both outputs early in the evaluation, and they keep the latch's state
from coupling back into the strongARM. Without them, the held decision moved
the next one by tens of picoseconds. ``late`` is buffered from one latch node,
and the other latch node carries an identical buffer so that both see the
same load.

.. list-table:: Sizes (W/L in um)
   :header-rows: 1
   :widths: 28 16 56

   * - Device
     - W/L
     - Reason
   * - Sense pfet source
     - 12/2.5
     - Three times a stage half's current, for a ramp of about 1.4 ns at
       40 MHz. Long, so that its 1.0 mV of threshold sigma moves the offset
       by less than the 2 ps grid
   * - Sense pfet switch
     - 0.42/0.15
     - Sets the ramp start. Minimum size, because every other stage carries
       a gate dummy of it (see below)
   * - Sense nfet switch
     - 0.42/0.15
     - Minimum size, for the same reason
   * - Sense nfet source
     - 0.8/3.5
     - About a quarter of the pfet current. It returns the ramp within half
       a period at 40 MHz
   * - Input pair
     - 1.5/0.5
     - 5.2 mV of threshold sigma each, small enough to keep the ramp load
       near 15 fF
   * - Regeneration pair, nfet and pfet
     - 1/0.3
     - Lengthened so that their mismatch, referred to the input, stays below
       the input pair's
   * - Tail
     - 2/0.15
     - Fast evaluation, no matching role
   * - Output inverters
     - 0.42/0.15 pfet, 0.84/0.15 nfet
     - Low threshold, so that only a regenerated output toggles them
   * - NOR gate, precharge, SR latch
     - 0.42/0.15 to 0.84/0.15
     - Minimum size

The sense switches were first 2/0.5 (pfet) and 1/0.5 (nfet), for matching.
Every other stage carries a gate-only dummy of the sense input, so the dummies
had to grow with them, and together with the wiring of the drawn line they
slowed the line beyond the IDAC's range. The switches and the dummies are now
0.42/0.15, and the sense path's mismatch is larger than the figures below,
which were taken with the larger switches. The sense sources run from the
line's decoupled buffer bias pair, so their gate area does not slow the main
bias.

With the minimum switches and the resized line, the bench at tt and 24 MHz
gave ``pd_offset_ps`` = 47 (``path_offset_ps`` = 6, lock code 310,
``sense_rise_ns`` = 1.20, ``late_settle_ns`` = 0.66). The crossed corners
(``mk/crossed.toml``, 24 MHz) gave 13 ps at fs, 119 ps at sf, 45 and 47 ps
with the poly resistors high and low at typical transistors, and an offset
at the end of the 300 ps sweep at ss with 1.62 V and 85 C and at ff with
1.62 V and -20 C, where the detector does not work as intended yet.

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
   from the bisection runs in which ``late`` changed.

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
   * - ``path_offset_ps``
     - ``pd_offset_ps`` referred to the sense buffer inputs: the skew of the
       falling stage outputs at half supply when ``late`` flips
   * - ``late_settle_ns``
     - From the clock at half supply to ``late`` at half supply, the slowest
       of the bisection runs in which ``late`` changed

You run it at both ends of the band with::

    signoff sim signoff/dll.toml pd --corner tt,ss_cold,ff_hot --at fref=24e6,40e6

Without ``--at`` it runs at 40 MHz.

Results
-------

These are schematic figures from ``benches/pd.sp`` at the nominal devices,
run with the command above, with the 2/0.5 and 1/0.5 sense switches and the
line before it was resized. The six runs took 685 s of CPU together, 114 s
a run on average, so the bench takes about 230 s a corner for both
frequencies, against a budget of 2 minutes. The two timing runs, the run at
both ends and the nine bisection runs each cost about 9 s, most of it in the
IDAC.

.. list-table:: Offset and timing
   :header-rows: 1
   :widths: 14 9 9 10 12 12 12 11 11

   * - Corner
     - fref (MHz)
     - ``lock_code``
     - ``line_periods``
     - ``pd_offset_ps``
     - ``path_offset_ps``
     - ``sense_rise_ns``
     - ``clock_delay_ns``
     - ``late_settle_ns``
   * - tt
     - 24
     - 138
     - 1.004
     - -55
     - -42
     - 1.82
     - 0.20
     - 0.72
   * - tt
     - 40
     - 503
     - 1.003
     - -65
     - -56
     - 1.38
     - 0.19
     - 0.72
   * - ss_cold
     - 24
     - 87
     - 0.997
     - -175
     - -160
     - 2.16
     - 0.39
     - 1.42
   * - ss_cold
     - 40
     - 416
     - 1.005
     - -87
     - -80
     - 1.70
     - 0.37
     - 1.14
   * - ff_hot
     - 24
     - 226
     - 0.996
     - -13
     - -4
     - 1.70
     - 0.10
     - 0.65
   * - ff_hot
     - 40
     - 673
     - 1.004
     - -17
     - -11
     - 1.16
     - 0.11
     - 0.55

``late`` was low with tap 16 300 ps early and high with it 300 ps late in
every run (``late_lead`` below 1e-4, ``late_lag`` above 0.9998). The ramp's
10 to 90 % time is 4.6 to 16.6 times the clock delay. The latch settles
within 1.42 ns of the clock, and within 1.14 ns at ss_cold and 40 MHz, where
half a period is 12.5 ns.

.. list-table:: Supply current (uA), averaged over one period
   :header-rows: 1
   :widths: 16 12 24 24 24

   * - Corner
     - fref (MHz)
     - ``sense_ua``
     - ``sense_clock_ua``
     - ``pd_ua``
   * - tt
     - 24
     - 0.71
     - 1.82
     - 1.65
   * - tt
     - 40
     - 1.16
     - 2.90
     - 2.39
   * - ss_cold
     - 24
     - 0.54
     - 1.31
     - 1.76
   * - ss_cold
     - 40
     - 0.91
     - 2.17
     - 3.01
   * - ff_hot
     - 24
     - 0.98
     - 3.80
     - 5.12
   * - ff_hot
     - 40
     - 1.65
     - 5.17
     - 6.56

At tt and 40 MHz both sense buffers and the clock buffer draw 4.1 uA
(``sense_ua`` plus ``sense_clock_ua``) and the detector 2.4 uA.

Line end loads
--------------

The offsets above are not the detector's own. Stage 16 is followed by the
line's load-only dummy stage, whose outputs carry gate-only dummies, while
stage 0 is followed by stage 1 with its tap buffers and stage 2. The next
stage's outputs then move at different rates, and their Miller charge shifts
the falling edge of stage 16 against that of stage 0. The bench copies this
as it is in ``dll_line``. In hand runs of the same deck with the stage 16
copy given the same next stage as the stage 0 copy (tap buffers, a further
stage, and a clock buffer on its other half), the offset at tt and 24 MHz
went from -55 to -1 ps, and at ss_cold and 24 MHz from -175 to +1 ps. In an
earlier version, a clock buffer on stage 16 alone changed nothing. The table
below gives every corner at the bench's lock codes. The offset limit of
20 ps can therefore only be met once the load-only dummy stage carries the
same loads as stage 1.

.. list-table:: Offset with the stage 16 copy given stage 1's next-stage loads (hand runs, 2 ps grid)
   :header-rows: 1
   :widths: 30 35 35

   * - Corner
     - 24 MHz (ps)
     - 40 MHz (ps)
   * - tt
     - -1
     - +1
   * - ss_cold
     - +1
     - -1
   * - ff_hot
     - -1
     - +1

Mismatch
--------

The sense and detector devices were each moved by a threshold step, one at a
time, through the BSIM ``delvto`` of the instance, and the flip was found
again by bisection at tt and 24 MHz, where the stage edges are slowest. The
threshold sigma of each size was then taken from 100 diode-connected
instances with the kit's mismatch model, read from one operating point, and
the offset was scaled to it.

.. list-table:: Offset per threshold sigma, tt, 24 MHz, 2 ps grid
   :header-rows: 1
   :widths: 28 12 12 14 14 20

   * - Device (stage 16 side)
     - W/L
     - Step (mV)
     - Moved (ps)
     - Sigma (mV)
     - Per sigma (ps)
   * - Sense pfet switch
     - 2/0.5
     - 4.65
     - 18
     - 5.9
     - 23
   * - Sense nfet switch
     - 1/0.5
     - 6.8
     - 6
     - 6.5
     - 6
   * - Sense pfet source
     - 12/2.5
     - 1.1
     - 0
     - 1.0
     - 0
   * - Sense nfet source
     - 0.8/3.5
     - 2.8
     - 0
     - 2.7
     - 0
   * - Input pair
     - 1.5/0.5
     - 4.6
     - 4
     - 5.2
     - 5
   * - Regeneration nfet
     - 1/0.3
     - 10
     - 2
     - 11.2
     - 2
   * - Regeneration pfet
     - 1/0.3
     - 8.5
     - 0
     - 12.0
     - 0
   * - NOR input (clock only)
     - 0.42/0.15
     - 61
     - 2
     - 62
     - 2

Each device has a twin on the stage 0 side, so the sigma of the sense and
detector path is the root sum of squares of twice these terms, about 34 ps.
This is over the 15 ps budget. The sense pfet switch alone gives 32 ps for
the pair, because its threshold is divided by the stage's falling edge rate
(about 0.3 V/ns at 24 MHz). Bringing it to 10 ps needs about ten times its
gate area. The gate-only dummies on the other stages must match the sense
buffer's input, so that area would load every stage node. The NOR row shows
that the clock's timing barely moves the lock point, as intended.

A mismatch run of the whole bench (``--samples``) was started and stopped
after two samples. Each sample took about 5 minutes of CPU, and the offset
of a sample (+221 ps in the first) is dominated by the mismatch of the stage
copies themselves, which the line's own budget covers.

Accuracy
--------

The bench caps ngspice's step at 50 ps and keeps the default tolerances. At
tt and 24 MHz, the bisection repeated with a 10 ps step and reltol of 1e-4
found the flip between -58 and -56 ps, against -56 and -54 ps with the bench's
settings, so the settings move the offset by 2 ps. Device bypass
(``.options bypass=1``) saved 40 % of the run time but moved the offset of an
earlier version from 15 to 53 ps, and is not used.
