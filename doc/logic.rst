Loop logic
==========

The loop logic ``dll_ctrl`` sets the 10-bit IDAC code of the delay line. After
reset it searches for the code that makes the line delay one reference period,
tracks the phase detector until the direction of correction has reversed twice,
and then freezes the code and stops its own clock. A higher code gives more
line current and a shorter delay. The logic is written in SystemVerilog
(``rtl/dll_ctrl.sv`` with ``rtl/clock_gate.sv``) and is clocked by ``clk_s``
from the line's clock buffer on stage 0.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 8 74

   * - Port
     - Dir
     - Function
   * - ``clk``
     - in
     - ``clk_s``; its rising edge is within 0.5 ns of the tap 0 rising edge
   * - ``rst_n``
     - in
     - Asynchronous reset, active low, released through two flip-flops on ``clk``
   * - ``late``
     - in
     - Phase detector output, high when tap 16 is late against tap 0 (line too long)
   * - ``tap[15:0]``
     - in
     - True taps of the line, all rising with the reference edge
   * - ``test_force``
     - in
     - Production test: use ``test_code`` in place of the searched code
   * - ``test_code[9:0]``
     - in
     - Code applied while ``test_force`` is high
   * - ``therm[62:0]``
     - out
     - IDAC unary cells of 16 LSB, ``therm[i] = (code[9:4] > i)``
   * - ``bin[3:0]``
     - out
     - IDAC binary cells of 8, 4, 2 and 1 LSB, ``bin = code[3:0]``
   * - ``locked``
     - out
     - High once the code is frozen
   * - ``code[9:0]``
     - out
     - Readback of the code in use

Operation
---------

While ``rst_n`` is low the code is 0, ``locked`` is low and every output is
known. The reset is asserted asynchronously and released on the second rising
edge of ``clk`` after ``rst_n`` rises. Edges below are counted from the rise of
``rst_n``.

Search
~~~~~~

On edge 3 the first trial code (512) is applied. The search is a successive
approximation from the MSB in 10 steps. A trial applied at edge m is judged on
the samples of edge m+W-1 and decided at edge m+W, where the next trial is
applied. W is 8 for the four MSB steps and 4 for the other six, which gives the
bias W-2 cycles to settle before the sampled edge enters the line.

The 16 samples of one tap 0 edge are taken as follows: taps 1 to 15 by
flip-flops on the rising edge of ``clk``, and sample 16 as the inverse of the
captured ``late``. Tap 0 has a flip-flop too, as a dummy load that gives it
the same loading as the other taps. Its output is not used. The line is too
long when a sample at 1 is followed, at a higher tap, by a sample at 0, which
is a falling edge after a rising one. A trial bit is kept when the line is too
long (more current is needed) and cleared otherwise. This rule cannot settle
on half or twice the period.

Phase detector capture
~~~~~~~~~~~~~~~~~~~~~~

The phase detector output changes a few hundred ps after each rising edge of
tap 0, which is inside the capture window of the same ``clk`` edge. ``late``
is therefore captured by one flip-flop on the falling edge of ``clk``. That
flip-flop's output belongs to the same tap 0 edge as the tap samples of the
preceding rising edge, and neither the search nor the tracking uses ``late``
directly.

Tracking and lock
~~~~~~~~~~~~~~~~~

After the last search decision the code moves by one LSB every 3 cycles: up
when the captured ``late`` is high, down when it is low. Three cycles are used
so that the decided edge has had at least one cycle of bias settling. The
direction of the first step sets the reference direction, and each change of
direction is a reversal.

At the second reversal the step is not taken. The frozen code is the code in
use when that decision is made, which is the code judged by the reversing
decision, and ``locked`` rises on the same edge. For example, after a search
result of 600 and detector decisions late, early, late, the code goes 601,
600 and is frozen at 600. With decisions early, late, late, early it goes 599,
600, 601 and is frozen at 601. Either frozen code is within one LSB of the
ideal code because the two codes of the last reversal bracket it.

At the ends of the range a step is not taken, but the direction is still
recorded.

Lock time
~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 60 20

   * - Step
     - Cycles
   * - Reset synchroniser
     - 2
   * - First trial
     - 1
   * - Search, 4 × 8 + 6 × 4
     - 56
   * - Tracking, three decisions of 3 cycles
     - 9
   * - Lock with an exact search result
     - 68

The specification's limit is 80 reference cycles, which leaves four more
tracking decisions for a search result that is off by a few LSB.

Clock gating
~~~~~~~~~~~~

Once ``locked`` is high, a latch-based clock gate stops the clock of every
register except the lock flag, which runs on ``clk``. Only the clock pins of
the gate and of the lock flag still toggle.
In synthesis the gate is the kit's ``sky130_fd_sc_hd__dlclkp_1`` (selected by
``SYNTHESIS``). In simulation it is a behavioural latch and AND gate. A new
reset opens the gate again.

Production test
~~~~~~~~~~~~~~~

While ``test_force`` is high, ``therm``, ``bin`` and ``code`` follow
``test_code`` directly. The search and the lock detector keep running in the
background, so ``code`` returns to the searched code when ``test_force`` falls.

Builds
------

Use the make targets, or the commands they run, from the project root.

.. list-table::
   :header-rows: 1
   :widths: 14 36 50

   * - Target
     - Output
     - Command
   * - ``rtl``
     - ``build/logic/dll_ctrl_cosim.vvp``
     - ``iverilog -g2012 -Wall -o build/logic/dll_ctrl_cosim.vvp -s dll_ctrl_cosim
       rtl/dll_ctrl_cosim.sv rtl/clock_gate.sv rtl/dll_ctrl.sv``
   * - ``synth``
     - ``build/synth/dll_ctrl.v``, ``dll_ctrl.stat``
     - ``yosys -q -l build/synth/synth.log -c scripts/synth.tcl``
   * - ``synth``
     - ``build/synth/dll_ctrl.spice``
     - ``python3 -m caytapdll.verilog_spice build/synth/dll_ctrl.v
       -o build/synth/dll_ctrl.spice``

Co-simulation in ngspice
~~~~~~~~~~~~~~~~~~~~~~~~

``dll_ctrl_cosim`` wraps the logic for the ``d_cosim`` model with Icarus
(``simulation="ivlng"``). Its input vector ``din[29:0]`` is
{``test_code[9:0]``, ``test_force``, ``tap[15:0]``, ``late``, ``rst_n``,
``clk``}, so bit 0 is ``clk``. Its output is {``code[9:0]``, ``locked``,
``bin[3:0]``, ``therm[62:0]``}, bits 77 down to 0, so bit 0 is ``therm[0]``.
The Icarus shim carries at most 32 bits a port, so the output is split into
``dout_high[77:64]``, ``dout_middle[63:32]`` and ``dout_low[31:0]``. Declared
in that order, they take exactly the positions that one 78-bit vector would.

Note these rules of the shim when you write a deck:

* Each vector is listed most significant bit first. The input list starts
  with ``test_code[9]`` and ends with ``clk``, and the output list starts with
  ``code[9]`` and ends with ``therm[0]``.
* The shim steps in units of the simulation precision, so the RTL carries
  ```timescale 1ns / 1ps``. A coarser precision moves every output to a
  whole time unit.
* ngspice lower-cases the ``sim_args`` string and does not expand environment
  variables in it. Give the ``.vvp`` path in lower case, relative to the
  directory ngspice runs in.
* If the ``.vvp`` file cannot be opened, ngspice prints ``Unable to open input
  file`` and may carry on or hang. A bench must treat that message as a
  failure.
* Set the ``d_cosim`` delay and the bridges' delays and edges, which default
  to 1 ns.

The instance used in ``tests/logic/cosim_smoke.cir`` is::

   .model dll_logic d_cosim simulation="ivlng"
   + sim_args=["build/logic/dll_ctrl_cosim.vvp"] delay=50p
   .model to_logic adc_bridge(in_low=0.9 in_high=0.9 rise_delay=50p fall_delay=50p)
   .model to_analog dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=50p t_fall=50p)
   adut [ d_test_code9 ... d_test_code0 d_test_force d_tap15 ... d_tap0
   +      d_late d_rst_n d_clk ]
   +    [ d_code9 ... d_code0 d_locked d_bin3 ... d_bin0 d_therm62 ... d_therm0 ]
   +    dll_logic

Gate-level netlist
~~~~~~~~~~~~~~~~~~

``scripts/synth.tcl`` reads the RTL with ``read_slang`` and ``SYNTHESIS``
defined, maps it onto ``sky130_fd_sc_hd`` with the typical Liberty (without
low-power and probe cells), ties constants with ``conb_1`` and buffers
port-to-port nets. ``caytapdll/verilog_spice.py`` then writes one
``.subckt dll_ctrl`` of kit cell instances, with the ports in this order::

   clk rst_n late tap0 ... tap15 test_force test_code0 ... test_code9
   therm0 ... therm62 bin0 ... bin3 locked code0 ... code9 vdd vss

Cell pins follow the kit's SPICE netlist, with ``VPWR`` and ``VPB`` on
``vdd`` and ``VGND`` and ``VNB`` on ``vss``. The file does not include the kit
cells, so you must include the kit's cell netlist yourself. The converter
stops with a message on an unknown cell, an unconnected input pin, an
undriven output port, an ``assign`` or a line it cannot parse.

Verification
------------

``python3 tests/logic/run_logic.py`` builds and runs every check below and
prints ``failures = N``, ``unknown_outputs = N`` and a pass count. It exits
non-zero on any failure. ``--only rtl``, ``--only cosim`` or ``--only gates``
runs one group, and ``tests/test_logic.py`` runs each group under pytest.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Bench
     - What it checks
   * - ``tb_lock.sv``
     - A behavioural line with a 1/(code + offset) delay, the bias as one or
       two first-order lags, 40 % to 60 % duty and ±0.5 ns clock skew, and a
       detector whose output is unknown while it resolves. A reference model
       predicts the code and ``locked`` at every edge from what that edge
       sampled, so a wrong W or a wrong sampling edge fails at once. Each case
       also checks lock within 80 cycles, a delay of 0.75 to 1.5 periods, the
       frozen code within one LSB of the ideal one, and no register change
       after lock.
   * - ``tb_directed.sv``
     - Sample patterns that read long only on the judged edge (and short on
       every other edge), and the reverse, through the taps and through
       ``late``. ``late`` is unknown around every rising edge, so only a
       falling-edge capture passes. The decision rule on 9 fixed patterns,
       scripted tracking sequences with known frozen codes and lock edges,
       and ``test_force``.
   * - ``tb_reset.sv``
     - Every output known and zero in reset with the clock stopped low,
       running and stopped high, and after a reset while locked. It reports
       the number of output bits ever unknown as ``unknown_outputs``.
   * - ``cosim_smoke.cir``
     - The ``.vvp`` in ngspice through ``d_cosim``: reset, the first trial on
       edge 3 and the second on edge 11 (within 0.5 ns), a search to 1023,
       and a forced code.
   * - ``gate_reset.cir``
     - The kit-cell netlist at typical: every output low in reset, and the
       first trial (512) on edge 3.

Results of the line cases, counted in rising edges of ``clk`` after ``rst_n``
rises:

.. list-table::
   :header-rows: 1
   :widths: 24 14 14 16 16

   * - Case
     - Lock cycles
     - Frozen code
     - Ideal code
     - Delay (periods)
   * - typical, 24 MHz
     - 68
     - 184
     - 184.74
     - 1.0012
   * - typical, 40 MHz
     - 68
     - 600
     - 600.71
     - 1.0007
   * - slow, 24 MHz
     - 68
     - 338
     - 338.81
     - 1.0010
   * - slow, 40 MHz
     - 68
     - 870
     - 870.20
     - 1.0001
   * - fast, 24 MHz
     - 68
     - 37
     - 37.42
     - 1.0010
   * - fast, 40 MHz
     - 68
     - 307
     - 307.28
     - 1.0004
   * - hyperbolic, 24 MHz
     - 68
     - 87
     - 88.00
     - 1.0035
   * - hyperbolic, 40 MHz
     - 71
     - 281
     - 280.00
     - 0.9979

The hyperbolic line is D(code) = 20 ns × 600 / (200 + code). Its ideal codes
are whole numbers, at which the detector sees no phase error, so the loop may
freeze the code on either side.
