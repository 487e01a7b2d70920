Logic flow
==========

The loop logic ``dll_ctrl`` is placed and routed by the stock
OpenROAD-flow-scripts on the ``sky130hd`` platform. The flow reads
``rtl/clock_gate.sv`` and ``rtl/dll_ctrl.sv`` through Yosys's ``read_slang``,
which defines ``SYNTHESIS``, so the clock gate is the kit's ``dlclkp`` cell. It
is timed at a slow and a fast corner with a 5 % derate, and its clock is built
by hand so that the tap samplers see the clock within 0.5 ns of the ``clk``
port. ``flow/config.mk`` holds the flow settings and ``flow/constraint.sdc``
the constraints. ``flow/run_flow.py`` runs the flow and measures the result.

Running the flow
----------------

Run the script from the project root::

   python3 flow/run_flow.py

It clears ``build/flow/``, runs the stages ``synth``, ``floorplan``,
``place``, ``cts``, ``route`` and ``finish`` with
``make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk``, and prints each
stage as it finishes. Each stage's output goes to ``build/flow/stage_*.log``,
and the flow's own results, reports and logs go to the usual folders under
``build/flow/``. The final database is then timed once for each corner in a
separate OpenROAD session, and the detailed router's checker is run on it.
``--measure-only`` repeats the measurement on the last run.

The script ends with four figures as ``name = number`` lines. It exits
non-zero with a message on stderr when a stage fails, a report is missing or a
number can't be read. It prints no figure in that case.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Figure
     - Meaning
   * - ``setup_slack_ns``
     - Worst late check (setup, recovery, clock gating, path delay), slow and
       fast corners
   * - ``hold_slack_ns``
     - Worst early check (hold, removal, clock gating), slow and fast corners
   * - ``route_violations``
     - Violations found by ``drt::check_drc`` on ``6_final.odb``
   * - ``sampler_clock_skew_ns``
     - Worst difference between the rising clock arrival at the ``clk`` port
       and at the clock pin of the register behind any of ``tap[15:0]``, early
       and late, at both corners

Each corner is timed on its own, with only its Liberty file loaded, the
committed SDC, propagated clocks and the parasitics extracted by the flow
(``6_final.spef``). ``tests/test_flowfig.py`` checks the parsing of these
reports.

Corners
-------

.. list-table::
   :header-rows: 1
   :widths: 16 44 40

   * - Corner
     - Liberty
     - Used for
   * - ``slow``
     - ``sky130_fd_sc_hd__ss_n40C_1v60.lib``
     - Setup, sampler clock delay
   * - ``fast``
     - ``sky130_fd_sc_hd__ff_n40C_1v95.lib``
     - Hold

Of the kit's views at 1.60 V and 1.95 V, these are the slowest and the
fastest. The SDC applies a derate of 0.95 early
and 1.05 late on every cell and net. Synthesis maps with the typical Liberty,
and the flow repairs hold with a margin of 0.1 ns.

Constraints
-----------

The clock ``clk`` has a period of 25 ns, the period at 40 MHz. The line's
outputs (``clk``, ``tap[15:0]``, ``late``) are ideal sources with 0.2 ns edges
at the ports, so their times are the line's times at its pins. The other
inputs are driven by ``sky130_fd_sc_hd__buf_2``, and every output carries
10 fF.

.. list-table::
   :header-rows: 1
   :widths: 22 30 48

   * - Ports
     - Constraint
     - Reason
   * - ``tap[15:0]``
     - Input delay 1.5625 ns (min) and 23.4375 ns (max)
     - At lock, tap k rises k/16 of a period after tap 0, so no tap moves
       within T/16 of a sampling edge. The taps are timed in that window
       rather than cut, which keeps their paths to the samplers short.
   * - ``late``
     - Input delay 0.1 ns (min) and 1.0 ns (max)
     - The detector output moves a few hundred ps after the rising edge and is
       captured on the falling edge, which gives the path half a period
       without an exception.
   * - ``rst_n``
     - Maximum delay 12.5 ns, no hold check
     - The reset reaches only the two-flip-flop synchroniser, which retimes its
       release.
   * - ``test_force``, ``test_code[9:0]``
     - Input delay 5 ns
     - Static during production test.
   * - All outputs
     - Output delay 12.5 ns
     - The IDAC controls and the readback settle within half a period.

Floorplan and clock
-------------------

The die is 100.28 by 97.92 um with the core 5.44 um to 5.52 um inside it. At
this size no met4 strap of the platform's power grid lies near the die edge,
where its via pads on met3 would crowd the side pins. The pins of ``clk``,
``late`` and ``tap[15:0]`` are grouped on one side, a track apart, so that the
samplers gather near the clock gate.

The flow's clock tree is not used. Before clock tree synthesis, a hook in
``build/flow/hooks/`` finds the 16 registers behind the taps, moves the clock
gate to their center and sizes it up to ``dlclkp_4``. The samplers stay on the
gate's output, and the other 25 registers of the gated clock move to one
``clkbuf_4`` after it. The tree builder is then told to skip ``clk``, which
makes it leave the whole clock as built. With the stock tree, two buffers
before and two after the gate put the samplers about 1.5 ns behind the port at
the slow corner.

The flip-flops of taps 0, 1 and 2 have no reader by design, so OpenROAD's
dead-logic removal in the floorplan step would delete them. A floorplan hook
marks them dont-touch for that step and releases them afterwards, because
OpenROAD can't rewire the clock pin of a dont-touch register. Yosys keeps
them by their ``keep`` attribute, so ``SYNTH_ARGS`` stays empty.

The detailed router stops after 20 iterations, and ``OR_SEED`` is fixed, so
two runs give the same layout. The flow uses 2 cores.

Results
-------

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Quantity
     - Value
     - Corner
   * - ``setup_slack_ns``
     - 1.2535
     - slow, tap paths
   * - ``hold_slack_ns``
     - 0.2334
     - fast, removal of the internal reset
   * - ``route_violations``
     - 0
     -
   * - ``sampler_clock_skew_ns``
     - 0.5365
     - slow, late
   * - Sampler clock arrival, fast corner
     - 0.1837 ns
     - fast, late
   * - Registers, instances with fill (first-cut logic)
     - 42, 1321
     -
   * - Placed cells without fill, utilization
     - 4423 um², 57 %
     -
   * - Load of each tap port inside the block
     - 3.4 to 5.8 fF
     - typical
   * - Run time on 2 cores
     - 151 s
     -

The first four figures are from ``signoff sim signoff/dll.toml flow`` on the
present logic, whose search ignores taps 1 and 2 but keeps their
flip-flops. The fast-corner arrival is from ``flow/run_flow.py`` on the logic
with the redundant search before that change (421 cells), and the rows below
it are from the first-cut logic. The sampler clock misses its 0.5 ns budget
by 37 ps at the slow corner (10 ps with the first-cut logic). The
clock gate alone takes 0.46 ns of it there, driving 27 fF of clock pins and
8 fF of wire with the 1.05 late derate. Sizing and placement can't recover
more than a few picoseconds, so only samplers clocked ahead of the gate would
meet the budget with margin. At the fast corner the samplers see the clock
after 0.18 ns.

The tap port load differs by up to 2.4 fF between taps because each port has
its own wire to its input buffer. It adds to the load that the line gives
each tap.
