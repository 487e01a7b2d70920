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
     - Asynchronous reset, active low, released through two flip-flops on
       ``clk``. Hold it low for at least 20 us after ``vdd`` and ``iref`` are
       up.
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
   * - ``boost``
     - out
     - High from reset to the last search decision: the line's ``pbias`` leg
       runs at twice the diode current while it is high

Operation
---------

While ``rst_n`` is low the code is 0, ``locked`` is low and every output is
known. The reset is asserted asynchronously and released on the second rising
edge of ``clk`` after ``rst_n`` rises. A reset asserted at any time, also in
the middle of the search or after lock, clears the code and ``locked`` at once
and opens the clock gate, and the search starts again from its first trial
after release. Edges below are counted from the rise of ``rst_n``.

After power-up, ``rst_n`` must stay low for at least 20 us after ``vdd`` and
``iref`` have reached their levels, because the IDAC's bias takes that long to
settle (IDAC page, Bias). A search released earlier sees a starved line, ends
at full scale and does not lock within 80 cycles.

Search
~~~~~~

On edge 3 the first trial code (512) is applied. The search then takes ten
decisions. Each decision moves the code up or down by the step of the table
below, up when the line is too long (more current is needed) and down
otherwise. A step that would leave the range stops at 0 or 1023.

.. list-table::
   :header-rows: 1
   :widths: 20 10 10 10 10 10 10 10 10 10 10

   * - Decision
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
     - 9
     - 10
   * - Step (LSB)
     - 256
     - 150
     - 88
     - 52
     - 30
     - 18
     - 11
     - 6
     - 4
     - 2

The steps shrink by a factor of 1.5 to 1.8, so from the first step down to
the step of 11 the later steps add up to more than the step itself (361
after 256, 12 after 11). A decision misjudged because the bias has not settled
is therefore undone by the later ones. The last step (4 to 2) halves, and the
steps of 6, 4 and 2 rely on the tracking steps of one LSB that follow them,
at a cost of one tracking decision for each LSB left over.

A code applied at edge m is judged on the samples of edge m+W-1 and decided
at edge m+W, where the next code is applied. The bias thus has W-2 cycles
before the sampled edge enters the line. The first trial steps from code 0
and has W = 5, and every later search decision has W = 4.

The 16 samples of one tap 0 edge are taken as follows: taps 1 to 15 by
flip-flops on the rising edge of ``clk``, and sample 16 as the inverse of the
captured ``late``. Tap 0 has a flip-flop too, as a dummy load that gives it
the same loading as the other taps. Its output is not used. The line is too
long when a sample at 1 is followed, at a higher tap, by a sample at 0, which
is a falling edge after a rising one. This rule cannot settle on half or
twice the period for delays up to about 6 periods and a reference duty cycle
of 40 to 60 %.

Samples 1 and 2 never count as the rising edge of the rule. ``clk`` is a
buffered copy of the tap 0 edge: the clock buffer's ramp front end, the
inverters after it and the routed clock tree (0.54 ns at the slow Liberty
corner) together come within a stage of tap 1 at 40 MHz (1.56 ns a stage).
A 1 caught at tap 1 from the new edge, below the 0s of the previous half
period, would read as a line too long at every code. The Icarus cases
``late_clock_24MHz`` and ``late_clock_40MHz`` clock the samplers 2.2 ns after
tap 0, and with taps 1 and 2 counted neither locked within 121 cycles.
On transistors this race was not caught in the act: the search at ss_cold
and 40 MHz took the same path before and after the change.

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

After the last search decision the code moves by one LSB every 4 cycles: up
when the captured ``late`` is high, down when it is low. With W = 4 the
judged edge enters the line 2 cycles after the step and is half way down the
line 2.5 cycles after it, which is 62.5 ns at 40 MHz. That is 2.5 effective
time constants of a bias settling with 25 ns, so a one-LSB step has settled
to better than 0.1 LSB when it is judged. The direction of the first step
sets the reference direction, and each change of direction is a reversal.

At the second reversal the step is not taken. The frozen code is the code in
use when that decision is made, which is the code judged by the reversing
decision, and ``locked`` rises on the same edge. For example, after a search
result of 601 and detector decisions late, early, late, the code goes 602,
601 and is frozen at 601. With decisions early, late, late, early it goes
600, 601, 602 and is frozen at 602. With a settled bias either frozen code is
within one LSB of the ideal code, because the two codes of the last reversal
bracket it. A bias that is still settling from the previous step shifts each
judgement toward the previous code, and the frozen code can then be up to one
LSB plus that residual from the ideal code (see the listed misses below).

At the ends of the range a step is not taken, but the direction is still
recorded.

Boost
~~~~~

``boost`` comes from its own flip-flop on the gated clock, which reset sets.
It is high while ``rst_n`` is low and through the search, and falls on the
edge that takes the last search decision (edge 44 after release), which is
also the edge where the search end code is applied. It stays low through
tracking and while locked, and a reset at any time sets it again at once.
While it is high the line's ``pbias`` leg runs at twice the diode current,
which speeds the bias for the search. The leg then drops to the diode current,
and tracking re-centres the code on what that switch moves.

Lock time
~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 60 20

   * - Step
     - Cycles
   * - Reset synchroniser
     - 2
   * - First trial applied
     - 1
   * - First trial judged (W = 5)
     - 5
   * - Nine search decisions of 4 cycles
     - 36
   * - Tracking, three decisions of 4 cycles
     - 12
   * - Lock with an exact search result
     - 56

Each LSB by which the search result misses the ideal code adds one tracking
decision (4 cycles). The specification's limit is 80 reference cycles and the
aim is 70, which leaves three more tracking decisions.

The step table was chosen with a cycle-level model of the loop (two equal
bias poles, the judged edge taken half way down the line) over ideal codes
from 5 to 1015. With an effective bias time constant of 25 ns the longest
lock was 68 cycles at 24 and at 40 MHz. With 37.5 ns it was 72 cycles at
40 MHz and 68 at 24 MHz. That model is not part of the project, and the
Icarus cases below are the checked figures.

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
``clk``}, so bit 0 is ``clk``. Its output is {``boost``, ``code[9:0]``,
``locked``, ``bin[3:0]``, ``therm[62:0]``}, bits 78 down to 0, so bit 0 is
``therm[0]`` and bit 78 is ``boost``. The Icarus shim carries at most 32 bits
a port, so the output is split into ``dout_high[78:64]``,
``dout_middle[63:32]`` and ``dout_low[31:0]``. Declared in that order, they
take exactly the positions that one 79-bit vector would.

Note these rules of the shim when you write a deck:

* Each vector is listed most significant bit first. The input list starts
  with ``test_code[9]`` and ends with ``clk``, and the output list starts with
  ``boost``, then ``code[9]``, and ends with ``therm[0]``.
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
* Give ``d_cosim`` a delay of 200 ps, which stands in for the clock-to-output
  delay of the kit flip-flops. When the logic's outputs change more than the
  delay before the end of the time step in which the model runs it, the model
  cuts the step back to just after the change, and ngspice can then land on a
  time before the input event that the logic has already taken. The shim
  prints ``Error: time reversal`` and the logic runs on out of step with the
  circuit. ``xtrtol=3`` does not prevent this. In
  ``tests/logic/cosim_reset.cir`` (kit cells, bridges at 50 ps, ``xtrtol=3``)
  a 50 ps delay gave a reversal at both first trials (ngspice at 87.662 ns
  against 87.700 ns in the logic), and 200 ps gave none at ``xtrtol=3`` or
  ``xtrtol=7``. A larger deck of the same kind, with kit buffers on all 63
  unary outputs, reversed at 50 ps with both settings and ran clean at 150 ps
  (``xtrtol=7``) and 250 ps (both settings).

The instance used in ``tests/logic/cosim_smoke.cir`` is::

   .model dll_logic d_cosim simulation="ivlng"
   + sim_args=["build/logic/dll_ctrl_cosim.vvp"] delay=200p
   .model to_logic adc_bridge(in_low=0.9 in_high=0.9 rise_delay=50p fall_delay=50p)
   .model to_analog dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=50p t_fall=50p)
   adut [ d_test_code9 ... d_test_code0 d_test_force d_tap15 ... d_tap0
   +      d_late d_rst_n d_clk ]
   +    [ d_boost d_code9 ... d_code0 d_locked d_bin3 ... d_bin0 d_therm62 ... d_therm0 ]
   +    dll_logic

Gate-level netlist
~~~~~~~~~~~~~~~~~~

``scripts/synth.tcl`` reads the RTL with ``read_slang`` and ``SYNTHESIS``
defined, maps it onto ``sky130_fd_sc_hd`` with the typical Liberty (without
low-power and probe cells), ties constants with ``conb_1`` and buffers
port-to-port nets. ``caytapdll/verilog_spice.py`` then writes one
``.subckt dll_ctrl`` of kit cell instances, with the ports in this order::

   vdd vss clk rst_n late tap0 ... tap15 test_force test_code0 ... test_code9
   therm0 ... therm62 bin0 ... bin3 locked code0 ... code9 boost

The supplies come first because ngspice drops a subcircuit port after the
100th when a ``.param`` has the same name, and the sign-off header defines
``vdd``. With the supplies as ports 109 and 110 the logic ran unpowered under
sign-off and never left reset. ``gate_reset.cir`` defines ``.param vdd=1.8``
for this reason, and with the supplies moved back to the end it reads every
output at 0 V.

Cell pins follow the kit's SPICE netlist, with ``VPWR`` and ``VPB`` on
``vdd`` and ``VGND`` and ``VNB`` on ``vss``. The file does not include the kit
cells, so you must include the kit's cell netlist yourself. The converter
stops with a message on an unknown cell, an unconnected input pin, an
undriven output port, an ``assign`` or a line it cannot parse.

Verification
------------

``python3 tests/logic/run_logic.py`` builds and runs every check below and
prints ``failures = N``, ``unknown_outputs = N`` and a count of passes,
failures and listed misses. It exits non-zero on any failure. ``--only rtl``,
``--only cosim`` or ``--only gates`` runs one group, and
``tests/test_logic.py`` runs each group under pytest.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Bench
     - What it checks
   * - ``tb_lock.sv``
     - A behavioural line with a 1/(code + offset) delay, the bias as two equal
       first-order lags, 40 % to 60 % duty and ±0.5 ns clock skew, and a
       detector whose output is unknown while it resolves. A reference model
       predicts the code and ``locked`` at every edge from what that edge
       sampled, so a wrong W, step or sampling edge fails at once. Some cases
       also assert reset in the middle of the search and again after lock, or
       force a code through ``test_force`` while locked. Each lock must come
       within 80 cycles of its release, and each case must end with a delay of
       0.75 to 1.5 periods, the frozen code within one LSB of the ideal one,
       and no register change in the 40 cycles after lock.
   * - ``tb_directed.sv``
     - Sample patterns that read long only on the judged edge (and short on
       every other edge), and the reverse, through the taps and through
       ``late``. ``late`` is unknown around every rising edge, so only a
       falling-edge capture passes. Searches that saturate at 0 and 1023, the
       decision rule on 9 fixed patterns, scripted tracking sequences with
       known frozen codes and lock edges, and ``test_force``. ``boost`` is
       checked on every edge (high in reset and up to edge 43, low from
       edge 44), and a reset in the search, in tracking and after lock must
       set it within 0.5 ns and let the next search lower it again.
   * - ``tb_reset.sv``
     - Every output known and at its reset value (``boost`` high, every
       other output low) in reset with the clock stopped low, running and
       stopped high, and after a reset while locked. It reports the number
       of output bits ever unknown as ``unknown_outputs``.
   * - ``cosim_smoke.cir``
     - The ``.vvp`` in ngspice through ``d_cosim``: reset, the first trial on
       edge 3 and the second on edge 8 (within 0.5 ns), a search to 1023,
       ``boost`` falling once, within 0.5 ns of edge 44, and a forced code.
   * - ``cosim_reset.cir``
     - The ``.vvp`` through ``d_cosim`` with kit-cell clock, reset and tap
       drivers and loads at ``xtrtol=3``: no message from the shim or the
       model, reset asserted in the middle of the search, the first trial
       after each release and the second trial after the second release, with
       ``boost`` high throughout. The
       same deck with a 50 ps ``d_cosim`` delay must still report a time
       reversal, which shows that the deck exercises the hazard.
   * - ``gate_reset.cir``
     - The kit-cell netlist at typical, under ``.param vdd=1.8`` as in a
       sign-off deck: ``boost`` high and every other output low in reset,
       and the first trial (512) on edge 3.

The bias of every ``tb_lock.sv`` case has an effective time constant of
54 ns, which is 1.5 times the slowest simulated on transistors so far (36 ns,
``pbias`` at ff_hot in the ``idac`` bench). The effective time constant is
the time in which a step settles to 10 % of its size, divided by ln 10. Both
values are set once, at the top of ``tests/logic/run_logic.py``. Lock cycles
are counted in rising edges of ``clk`` after ``rst_n`` rises, and a case with
a reset lists one count for each release.

.. list-table::
   :header-rows: 1
   :widths: 30 10 8 14 12 12 14

   * - Case
     - Period (ns)
     - Duty
     - Lock cycles
     - Frozen code
     - Ideal code
     - Delay (periods)
   * - typical_24MHz
     - 41.667
     - 0.5
     - 64
     - 185
     - 184.74
     - 0.9996
   * - typical_40MHz (miss)
     - 25.0
     - 0.5
     - 84
     - 602
     - 600.71
     - 0.9988
   * - slow_24MHz
     - 41.667
     - 0.4
     - 64
     - 339
     - 338.81
     - 0.9997
   * - slow_40MHz (miss)
     - 25.0
     - 0.6
     - 112
     - 871
     - 870.20
     - 0.9994
   * - fast_24MHz
     - 41.667
     - 0.6
     - 56
     - 37
     - 37.42
     - 1.0010
   * - fast_40MHz (miss)
     - 25.0
     - 0.4
     - 68
     - 306
     - 307.28
     - 1.0019
   * - hyperbolic_24MHz
     - 41.667
     - 0.5
     - 72
     - 87
     - 88.00
     - 1.0035
   * - hyperbolic_40MHz
     - 25.0
     - 0.5
     - 72
     - 281
     - 280.00
     - 0.9979
   * - code40_24MHz_duty40
     - 41.667
     - 0.4
     - 56
     - 41
     - 40.30
     - 0.9984
   * - code40_24MHz_duty60
     - 41.667
     - 0.6
     - 56
     - 41
     - 40.30
     - 0.9984
   * - code880_40MHz_duty40
     - 25.0
     - 0.4
     - 68
     - 880
     - 879.60
     - 0.9997
   * - code880_40MHz_duty60
     - 25.0
     - 0.6
     - 68
     - 880
     - 879.60
     - 0.9997
   * - reset_search_32MHz
     - 31.25
     - 0.4
     - 56, 56
     - 391
     - 390.47
     - 0.9994
   * - reset_code40_24MHz
     - 41.667
     - 0.6
     - 56, 56
     - 41
     - 40.30
     - 0.9984
   * - reset_code880_40MHz
     - 25.0
     - 0.5
     - 68, 68
     - 880
     - 879.60
     - 0.9997
   * - force_32MHz
     - 31.25
     - 0.6
     - 56
     - 391
     - 390.47
     - 0.9994
   * - force_code880_40MHz
     - 25.0
     - 0.4
     - 68, 68
     - 880
     - 879.60
     - 0.9997
   * - late_clock_40MHz (miss)
     - 25.0
     - 0.5
     - 112
     - 871
     - 870.20
     - 0.9994
   * - late_clock_24MHz
     - 41.667
     - 0.6
     - 64
     - 185
     - 184.74
     - 0.9996

Listed misses
~~~~~~~~~~~~~

Four cases at 40 MHz fail and are kept as listed misses (``LISTED_MISSES``
in ``run_logic.py``), beside nine cases of the lock shift record below. The runner prints them as ``MISS`` and fails if one of
them passes, so that the list stays current. With two bias poles of 54 ns a
decision judged W = 4 cycles after its step sees the bias 1.9 effective time
constants on, so late search trials are misjudged and tracking has to walk
the difference: ``typical_40MHz`` locks after 84 cycles one LSB past the
ideal code, ``slow_40MHz`` and ``late_clock_40MHz`` after 112 cycles, and
``fast_40MHz`` freezes 1.3 LSB from the ideal code. At 24 MHz the same wait
is 3.1 time constants and every case passes. With the 25 ns of the first
cut's bias every case passed, including the two hyperbolic ones that were
listed before. The fixes are a faster ``pbias`` (a leg at twice the diode
current gave 27.2 ns and costs 26.5 uA) or a longer wait in tracking. One
trial with W = 5 in tracking alone, in a copy whose reference model was not
brought along, still took 89 cycles in ``typical_40MHz``.

The planted fault ``tests/faults/search_early.patch`` makes every search
decision one cycle early. ``python3 tests/logic/run_logic.py --only rtl``
then prints ``FAIL lock`` for every line case that is not a listed miss,
because the reference model no longer matches the design.

Lock shift record
~~~~~~~~~~~~~~~~~

Tracking walks one LSB every four cycles, so every LSB between the search
end code and the settled code costs four cycles of the 80. The shift cases
measure that cost. In each one the line's code-to-delay relation moves by a
number of codes at the moment ``boost`` falls, so the settled code moves up
(positive shift) or down (negative shift) by that many codes, as if the search
had ended that far off. The cases reuse four line cases, with the same bias
poles of 54 ns, and each shift case is named after its base case with the
shift appended (``typical_24MHz_shift-8``). ``run_logic.py`` prints the
record below after the lock cases. *Cost* is the lock cycle count against the
unshifted case, and *End - settled* is the search end code less the ideal
code of the shifted line. The figures are from
``python3 tests/logic/run_logic.py --only rtl`` (Icarus, the behavioural line
of ``tb_lock.sv``).

.. list-table::
   :header-rows: 1
   :widths: 26 8 10 8 12 10 10 16

   * - Base case
     - Shift
     - Lock cycles
     - Cost
     - Search end
     - Frozen
     - Ideal
     - End - settled
   * - typical_24MHz
     - 0
     - 64
     -
     - 187
     - 185
     - 184.74
     - +2.26
   * - typical_24MHz
     - +4
     - 60
     - -4
     - 187
     - 188
     - 188.74
     - -1.74
   * - typical_24MHz
     - -4
     - 80
     - +16
     - 187
     - 181
     - 180.74
     - +6.26
   * - typical_24MHz
     - +8
     - 76
     - +12
     - 187
     - 192
     - 192.74
     - -5.74
   * - typical_24MHz (miss)
     - -8
     - 96
     - +32
     - 187
     - 177
     - 176.74
     - +10.26
   * - slow_24MHz
     - 0
     - 64
     -
     - 341
     - 339
     - 338.81
     - +2.19
   * - slow_24MHz
     - +4
     - 60
     - -4
     - 341
     - 342
     - 342.81
     - -1.81
   * - slow_24MHz
     - -4
     - 80
     - +16
     - 341
     - 335
     - 334.81
     - +6.19
   * - slow_24MHz
     - +8
     - 76
     - +12
     - 341
     - 346
     - 346.81
     - -5.81
   * - slow_24MHz (miss)
     - -8
     - 96
     - +32
     - 341
     - 331
     - 330.81
     - +10.19
   * - hyperbolic_40MHz
     - 0
     - 72
     -
     - 283
     - 281
     - 280.00
     - +3.00
   * - hyperbolic_40MHz (miss)
     - +4
     - 64
     - -8
     - 283
     - 283
     - 284.00
     - -1.00
   * - hyperbolic_40MHz (miss)
     - -4
     - 88
     - +16
     - 283
     - 277
     - 276.00
     - +7.00
   * - hyperbolic_40MHz (miss)
     - +8
     - 80
     - +8
     - 283
     - 287
     - 288.00
     - -5.00
   * - hyperbolic_40MHz (miss)
     - -8
     - 104
     - +32
     - 283
     - 273
     - 272.00
     - +11.00
   * - code880_40MHz_duty40
     - 0
     - 68
     -
     - 883
     - 880
     - 879.60
     - +3.40
   * - code880_40MHz_duty40 (miss)
     - +4
     - 64
     - -4
     - 883
     - 885
     - 883.60
     - -0.60
   * - code880_40MHz_duty40 (miss)
     - -4
     - 84
     - +16
     - 883
     - 876
     - 875.60
     - +7.40
   * - code880_40MHz_duty40
     - +8
     - 80
     - +12
     - 883
     - 887
     - 887.60
     - -4.60
   * - code880_40MHz_duty40 (miss)
     - -8
     - 100
     - +32
     - 883
     - 872
     - 871.60
     - +11.40

In every base case the search ends 2 to 3.4 LSB above the ideal code, so a
negative shift adds to that distance and a positive one first takes it away.
Every shift of -4 costs 16 cycles, and every shift of -8 costs 32, which is
four cycles for each LSB. A shift of -4 still locks within 80 cycles at
24 MHz (80 exactly), but not at 40 MHz (84 and 88), and no shift of -8 locks
within 80 cycles (96 to 104). A shift of +8 locks in 76 to 80 cycles. The
other misses are frozen codes rather than lock times: at 40 MHz the bias
residual of the last step (two poles of 54 ns, judged after four cycles)
froze ``hyperbolic_40MHz`` one LSB below the shifted code for shifts of +4
and +8, and ``code880_40MHz_duty40`` 1.4 LSB above it for +4, the same
mechanism as ``fast_40MHz``. A search that ends 6.2 LSB above the settled
code therefore uses the whole 80 cycles at 24 MHz, and one that ends 7 LSB
above it misses the limit at 40 MHz.
