Design review
=============

The plan was reviewed before design work started, by reading and arithmetic,
with no simulation. A second reading of the plan added cases S1 to S3. Each
row gives the failing case, its severity, the fix that the design carries and
the bench or run that covers it, with the result of that run so far. Figures
are from the schematic unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 27 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, and result so far
   * - R1
     - A phase detector clocked from ``clk_s`` adds the clock buffer's skew
       (up to 0.5 ns) to the static phase error, where the DAC step already
       takes 88 ps of 150 ps.
     - serious
     - Identical sense buffers on stages 0 and 16 feed the phase detector,
       each with the same load. ``clk_s`` drives the logic only.
     - ``lock`` ``phase_error_ps`` at 24 and 40 MHz, every corner: 5 to 78 ps
       at tt and ff_hot, 316 and 346 ps at ss_cold (open). ``pd`` bench at
       tt: 125 ps aperture offset with kit-cell drivers (open)
   * - R2
     - Taps 0 and 16 carried the phase detector and taps 1 to 15 the
       samplers, moving the INL end points by 0.02 to 0.04 tap; tap buffer
       mismatch had no budget.
     - serious
     - Every tap port carries one load (dummy samplers on taps 0 and 16, and
       gate-only dummies of the sense and clock buffers on every stage).
     - ``inl`` with 30 samples: 0.09 to 0.28 tap a sample at tt (open);
       ``model`` is not built yet
   * - R3
     - One device per IDAC unit would be about 1,450 cascoded sources and
       would double every run time.
     - moderate
     - One instance a cell, its source one device with ``nf`` scaled.
     - CPU time of one run: ``lock`` 16 min alone at tt, 32 MHz, and up to
       40 min with eight runs sharing the machine; ``inl`` 170 to 400 s a
       sample; ``supply`` over 30 min (kit-cell logic); ``flow`` 2.5 min
   * - R4
     - The current range of 3.1 : 1 did not follow from the corner spread
       and the fixed delay of a stage.
     - moderate
     - The range is sized from simulated line delays at three corners, fixed
       delay and tracking share included.
     - ``lock`` at 24 and 40 MHz at every corner: locked in 68 to 77 cycles,
       0.999 to 1.014 periods, so both ends are reached
   * - R5
     - A starved stage's delay grows with the supply at fixed current, so a
       20 mV step moves the line by 0.27 to 0.35 tap.
     - serious
     - A kit poly resistor from vdd adds a supply-tracking share to the line
       current.
     - ``lock`` ``supply_shift_tap`` at every corner: 0.026 to 0.176 tap (met)
   * - R6
     - The bias settles only from the code change to the entry of the
       sampled edge, and a slow ``pbias`` pole makes the MSB trials misjudge.
     - serious
     - W = 8 for the four MSB steps and 4 after; bias decoupling kept small.
     - ``lock`` ``lock_cycles``: 68 to 80 cycles (met, 80 at tt and 32 MHz);
       the bias settles with about 45 ns, not 8 ns, and the LSB trials
       misjudge by tens of LSB (open)
   * - R7
     - The supply budget left out conduction overlap and tap buffer crowbar
       current.
     - serious
     - Starved first inverters in the tap buffers, gate-only dummies, one
       dummy stage at each end.
     - ``supply`` ``idd_ua`` at tt, 40 MHz: no figure, since the loop with
       the kit-cell logic had not locked by cycle 84 (168 uA while still
       searching, LSB at 20 nA); open
   * - S1
     - ``late`` changes a few hundred ps after the clock edge that would
       capture it, so several code flip-flops could take different values.
     - serious
     - ``late`` is captured by one flip-flop on the falling edge of ``clk``,
       and only that flip-flop feeds the search and tracking.
     - Directed logic test in Icarus (passes; a rising-edge capture fails
       it); the flow times that half-cycle path with no exception
   * - S2
     - No run checks the sampler clock arrival against the tap 0 edge with
       a routed clock tree.
     - serious
     - The flow builds the sampler clock by hand, and a row of the project's
       own holds its arrival to 0.5 ns at both corners.
     - ``flow`` ``sampler_clock_skew_ns``: 0.5095 ns at the slow corner
       (open, listed in ``signoff/pending``)
   * - S3
     - Tracking every 2 cycles leaves no settling, so the frozen code can be
       more than one step off.
     - serious
     - Tracking steps every 3 cycles; at the second reversal the step is not
       taken and the code judged by that decision is frozen.
     - Icarus lock test with two bias poles: frozen code within one LSB of
       the ideal in every case; ``lock`` ``phase_error_ps``: within 150 ps at tt and ff_hot
