Design review
=============

The plan was reviewed before design work started, by reading and arithmetic,
with no simulation. A second reading of the plan added cases S1 to S3. The
first cut's figures were then reviewed, and the revised plan with them, as
R8 to R16, and the drawn build's figures with the third revision as R17 to
R24. Each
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
     - ``lock`` ``phase_error_ps`` at 24 and 40 MHz, every corner, and at tt
       32 MHz (extracted line, with the buffer pair's own drive): 8.3 to
       138.0 ps, met. At tt and 40 MHz the held line is short by 107 to 130 ps
       at every half of stages 0 to 16 while the detector reads it short,
       so the rest of the error lies between the search and the held run,
       or in the sense path; it is not found
   * - R2
     - Taps 0 and 16 carried the phase detector and taps 1 to 15 the
       samplers, moving the INL end points by 0.02 to 0.04 tap; tap buffer
       mismatch had no budget.
     - serious
     - Every tap port carries one load (dummy samplers on taps 0 and 16, and
       gate-only dummies of the sense and clock buffers on every stage).
     - ``inl`` with 30 samples on the extracted line (sign-off run of commit
       21cacec, ``ictl`` from the bias and the IDAC): mean + 3 sigma 0.102 tap
       at tt, 0.117 at ss_cold, 0.110 at ff_hot (met; the landed line gave
       0.073, 0.097 and 0.082 before its buffer pair lost its decoupling);
       ``model`` is not built yet
   * - R3
     - One device per IDAC unit would be about 1,450 cascoded sources and
       would double every run time.
     - moderate
     - One instance a cell, its source one device with ``nf`` scaled.
     - CPU time of one run in the sign-off run: ``lock`` 1227 to 1885 s,
       ``inl`` 48 to 113 s a sample (the IDAC held as a current there),
       ``supply`` 1312 s
   * - R4
     - The current range of 3.1 : 1 did not follow from the corner spread
       and the fixed delay of a stage.
     - moderate
     - The range is sized from simulated line delays at three corners, fixed
       delay and tracking share included.
     - ``stage`` bench with the drawn wiring at the corners' own supply:
       code 1023 gives 19.8 to 21.8 ns and code 0 61.7 to 62.7 ns; ``lock``
       locks at 24 and 40 MHz at every corner (CI run)
   * - R5
     - A starved stage's delay grows with the supply at fixed current, so a
       20 mV step moves the line by 0.27 to 0.35 tap.
     - serious
     - A kit poly resistor from vdd adds a supply-tracking share to the line
       current.
     - ``lock`` ``supply_shift_tap`` (sign-off run, extracted line): 0.010
       to 0.129 tap (met)
   * - R6
     - The bias settles only from the code change to the entry of the
       sampled edge, and a slow ``pbias`` pole makes the MSB trials misjudge.
     - serious
     - W = 8 for the four MSB steps and 4 after; bias decoupling kept small.
     - ``lock`` ``lock_cycles`` (sign-off run): 56 to 68 cycles; ``idac`` at
       tt: ``pbias`` 28.3 ns, ``ictl`` 21.7 ns
   * - R7
     - The supply budget left out conduction overlap and tap buffer crowbar
       current.
     - serious
     - Starved first inverters in the tap buffers, gate-only dummies, one
       dummy stage at each end.
     - ``supply`` ``idd_ua`` at tt, 40 MHz (sign-off run): 257.0 uA
       (open)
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
     - ``flow`` ``sampler_clock_skew_ns``: 0.5365 ns at the slow corner in
       a rerun of the flow bench (open, listed in ``signoff/pending``)
   * - S3
     - Tracking every 2 cycles leaves no settling, so the frozen code can be
       more than one step off.
     - serious
     - Tracking steps every 3 cycles; at the second reversal the step is not
       taken and the code judged by that decision is frozen.
     - Icarus lock test with two bias poles: frozen code within one LSB of
       the ideal in every case at 24 MHz, four listed misses at 40 MHz with
       poles of 54 ns; ``lock`` ``phase_error_ps``: see R1
   * - R8
     - The detector raced tap 16 against a fixed mid-rail level, which won
       late by the reference side's evaluation time: 316 and 346 ps of phase
       error at ss_cold.
     - serious
     - Symmetric race of the sense ramps of stages 0 and 16, clocked by
       their OR, NOR latch behind low-threshold inverters; equal sense wires.
     - ``pd`` bench with the poly-fed buffer pair (corners at 1.8 V, before
       the benches took the corner's supply): 0.7 to 9 ps at the sense inputs
       at tt, ss_cold and ff_hot, 24 and 40 MHz. ``lock`` ``phase_error_ps``
       (sign-off run): 106.6 to 240.3 ps, the line short at every point,
       mostly from the buffer pair's feed current (open; see R1)
   * - R9
     - The bias settled with about 45 ns, so the W = 4 trials misjudged by
       tens of LSB and lock at tt took exactly 80 cycles.
     - serious
     - Redundant search (steps 512, 256, 150, 88, 52, 30, 18, 11, 6, 4, 2),
       saturating trial codes, tracking judged four cycles after each step.
     - Icarus lock test with two bias poles at 54 ns (1.5 times the 36 ns
       simulated): every case at 24 and 32 MHz passes, four cases at 40 MHz
       are listed misses (84 to 112 cycles, or 1.3 LSB off). ``lock``
       ``lock_cycles`` (sign-off run): 56 to 68 cycles at every corner
   * - R10
     - Stage mismatch was set by the switch that turns off, 4.0 % a stage
       against 1.5 %, predicting the 0.29 tap measured.
     - serious
     - Switches, keepers, sources and buffers sized from the ``mismatch``
       bench's contribution table; end loads equal; halves of stages 1 to 16
       on their own bias pair.
     - ``mismatch`` bench: stage 1.21 to 1.28 %, tap buffer 0.72 to 1.17 %
       (over 1.0 % at ss_cold). ``inl`` on the extracted line (sign-off
       run of commit 21cacec): mean + 3 sigma 0.102, 0.117 and 0.110 tap at
       tt, ss_cold and ff_hot (met)
   * - R11
     - The supply bench with the logic as 331 kit cells ran over an hour
       without a figure.
     - serious
     - Split run: the loop with the kit-cell logic co-simulated in Icarus,
       the logic's power from the kit's Liberty with its recorded activity.
     - ``supply`` ``idd_ua``: 243.23 uA at tt, 40 MHz, in 1263 s of CPU
       (sign-off run of commit 21cacec, met). The whole kit-cell run, once
       its logic was powered, gave 241.81 uA, so the split agrees within
       0.6 % (lock page, Supply bench)
   * - R12
     - The sign-off run took 93 of CI's 120 minutes.
     - serious
     - Lock bench split into a search run that stops at lock and a hold run
       at the frozen code; step caps chosen against a 20 ps reference run;
       INL from one edge after three settling periods, each run stopped where
       the edge reaches tap 16; lock and supply listed ahead of the INL
       samples.
     - CI run on a clean clone of d9582c3: 63.6 minutes on 8 cores against
       45, of which 59 minutes were the sign-off's simulations (lock runs 20
       to 31 CPU minutes, INL samples 48 to 113 s with the IDAC held as a
       current, the supply run started only after the INL samples)
   * - R13
     - With a 90 ns effective time constant each tracking decision took 11
       cycles at 40 MHz.
     - serious
     - Diodes at twice the current, keepers and buffers on a decoupled
       second bias pair.
     - ``idac`` step response at tt with the present bias: ``pbias``
       28.3 ns, ``ictl`` 21.7 ns (open against 25 ns for ``pbias``)
   * - R14
     - At 28 fF a node the line and its IDAC draw 262 to 268 uA at 40 MHz.
     - serious
     - Half node held near 20 fF with the mismatch sizes.
     - ``mismatch`` bench: 27.2 to 44.2 fF of half-node charge over the
       swing (over). ``supply``: 243.23 uA at tt, 40 MHz (sign-off run of
       commit 21cacec), met
   * - R15
     - A redundant search near code 0 or 1023 wraps and never locks.
     - moderate
     - Trial codes saturate at 0 and 1023.
     - Icarus lock test with lock codes near 40 and 880 and two saturation
       cases of the directed test: pass
   * - R16
     - Seven lock runs of 17 CPU minutes each cannot fit a 45-minute run.
     - moderate
     - The lock bench stops at lock; hold figures from a second run without
       co-simulation.
     - ``lock`` at tt, 24 MHz (sign-off run): 1362 s of CPU for a 60-cycle
       search and 448 s for the hold run, over the 12-minute budget
   * - R17
     - The buffer pair follows the main pair through 200 kohm feeds; its
       charging current takes about 1.5 LSB from the line's diode during the
       search, so the line locks 106 to 300 ps short.
     - serious
     - ``pbuf`` from an always-on copy of the pbias leg's always-on units,
       ``nbuf`` from a diode unit fed from ``pbias`` and trimmed by a servo
       biased from ``ictl``; their only load on the main pair is gates. The
       feeds and decoupling are gone.
     - ``bufpair`` bench, every corner, schematic bias: see the line page.
       ``lock`` on the extracted line, seven sign-off points: 8.3 to 138.0 ps
       (met), against 106.6 to 240.3 ps. The ``bufstep`` bench's 0.25 LSB four
       cycles after a step from code 0 is not met: the line reads 98 to 377
       ps short there (design notes, Nominal INL doubled without the buffer
       pair's decoupling)
   * - R18
     - Stage 0 carries the clock buffer on half a and stage 16 a gate-only
       dummy; about 35 ps of half asymmetry between the ends.
     - moderate
     - Stage 16 carries a clock buffer with an open output on half a.
     - Held run at tt, 40 MHz, code 498, extracted line, stage 0 to stage 16
       at half supply: half a rising against half b falling 18.2 ps, half a
       falling against half b rising 2.7 ps (over the 10 ps aim on one edge)
   * - R19
     - Tracking walks one LSB every four cycles, so a search ending 7 LSB off
       does not lock within 86 cycles.
     - serious
     - The search ends within 3 LSB of the settled code through R17; 1 LSB
       tracking steps that saturate at 0 and 1023.
     - ``lock``, seven sign-off points: search end within 1 LSB of the frozen
       code at every point. Icarus lock-shift record (logic page): a shift of
       -4 LSB costs 16 cycles and -8 LSB 32 cycles
   * - R20
     - The supply split predated the pbias leg at twice the diode current, so
       its levers could not reach 230 uA.
     - serious
     - Split redone on the landed line (line page). The pbias leg runs at
       twice the diode current during the search only and at half of it
       afterwards; the copy leg and the servo take 17.4 uA.
     - Split of the new line at tt, 40 MHz, code 498, extracted line:
       237.97 uA without the logic, against 251.44 uA for the landed line.
       ``supply`` bench (sign-off run): 243.23 uA, met
   * - R21
     - The detector's sense path has an offset sigma of 55 ps over 30
       mismatch samples at tt.
     - moderate
     - None yet.
     - ``pd`` bench over 30 mismatch samples at tt: not run, because a sample
       takes about 5 CPU minutes and the CPU went to the lock and band runs
   * - R22
     - The INL bench fed ``ictl`` from an ideal current source.
     - moderate
     - ``ictl`` from ``dll_bias`` and one ``dll_idac_cell`` standing for the
       cells that are on; the line placed first in the deck.
     - Old and new bench on the landed line, 8 seeds and the nominal line at
       each corner (lock page, Line current of the INL bench): mean + 3 sigma
       within 0.004 tap. ``inl`` with 30 samples on the new line (sign-off
       run): 0.102, 0.117 and 0.110 tap, met
   * - R23
     - At tt and 40 MHz the phase error read 218 ps with a 58 % reference
       duty cycle against 143 ps at 50 %.
     - moderate
     - Band runs at 40 and 60 % duty.
     - ``make lock-band``: see the lock page, Band runs
   * - R24
     - Reset released 1 us after a supply ramp leaves the IDAC bias
       unsettled, so the search ends at full scale.
     - moderate
     - ``rst_n`` held low 20 us after power-up (logic page).
     - Start-up run, tt, 40 MHz: unlocked after 82 cycles. Not rerun.
