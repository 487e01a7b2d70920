IDAC and bias
=============

The IDAC ``dll_idac`` pushes the line current ``ictl`` into the bias diode of
the delay line. The current comes from cascoded pfet sources and is steered
either to ``ictl`` or to ``vss``. Every cell therefore draws its current at every
code, and the supply current does not change with the code. A base cell is
always on. Six thermometer MSBs drive 63 unary cells of 16 LSB, and four
binary LSBs drive cells of 8, 4, 2 and 1 LSB. The gate and cascode voltages come
from ``dll_bias``, which mirrors the 10 uA reference current from the bench.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Port
     - Function
   * - ``vdd``, ``vss``
     - Supply, 1.62 to 1.98 V
   * - ``iref`` (``dll_bias``)
     - Reference input, 10 uA sunk from an external source
   * - ``vbp``, ``vbpc``
     - Source gate and cascode gate voltages, from ``dll_bias`` to ``dll_idac``
   * - ``therm0`` to ``therm62``
     - Unary cell inputs, logic levels, lowest index first
   * - ``bin0`` to ``bin3``
     - Binary cell inputs, ``bin0`` is the 1 LSB cell
   * - ``ictl``
     - Output current into the line's bias diode

Cells
-----

Each cell is one subcircuit instance of ``dll_idac_cell``. Its source is one
device with one finger of 1.5/6 um per LSB, so every cell scales by ``nf``
alone and each cell has its own mismatch draw. The cascode has one finger of
1.2/1.5 um per 4 LSB. It is kept narrow because every conducting cell adds
its cascode drain to ``ictl``. The 2 and 1 LSB cells cannot use a fraction of
a finger, so they lengthen their single cascode finger to hold the same
current density.

.. list-table::
   :header-rows: 1
   :widths: 22 16 14 16 16 16

   * - Cell
     - Input
     - Weight (LSB)
     - Source fingers
     - Cascode fingers
     - Cascode L (um)
   * - ``xbase``
     - tied to ``vdd``
     - 100
     - 100
     - 25
     - 1.5
   * - ``xunary0`` to ``xunary62``
     - ``therm0`` to ``therm62``
     - 16
     - 16
     - 4
     - 1.5
   * - ``xbinary3``
     - ``bin3``
     - 8
     - 8
     - 2
     - 1.5
   * - ``xbinary2``
     - ``bin2``
     - 4
     - 4
     - 1
     - 1.5
   * - ``xbinary1``
     - ``bin1``
     - 2
     - 2
     - 1
     - 3
   * - ``xbinary0``
     - ``bin0``
     - 1
     - 1
     - 1
     - 6

With the design LSB of 25 nA the base cell gives 2.5 uA and code 1023 gives
28.1 uA, a range of 11.2.

Two minimum pfets steer the cascode drain to ``ictl`` or to ``vss``. The base
cell's pair carries 5 uA through the same minimum size.
Each cell has its own driver of three inverters. The switch gates are driven
make before break: both gates fall through strong nfets and rise through long
pfets (0.5 um on the dump gate, 2 um on the output gate), so a switch always
turns on before the other turns off. In transient runs at all three corners
the cascode drain never rose above its settled levels during a change, and the
source drain moved by 1 mV at most.

Bias
----

The bench current flows into a diode of 20 nfet fingers (2/4 um). The sink
``xnsink`` takes five of these fingers, so 2.5 uA, through a replica of the
base cell: 100 source fingers, diode-connected through a cascode at the cells'
density. The replica's source drain therefore sits where every cell's source
drain sits. The LSB is 10 uA x 5/20 / 100 = 25 nA, and ``xnsink`` alone sets
it. To rescale every cell together, you change the ``nf`` and ``w`` of
``xnsink`` (and ``lsb_design`` in the bench).

The cascode gate ``vbpc`` comes from a pfet diode of 1.2/3 um at 1 uA from a
second sink of two fingers. Its gate voltage exceeds a cell cascode's by the
headroom left across the sources, 0.19 to 0.24 V over the corners.

The bias draws 3.5 uA besides the reference. It has no loop. Each pfet branch
is a diode fed by an nfet sink that mirrors the reference, so it has exactly
one operating point. From a supply ramp of 1 us at typical (with a 20 nA LSB),
the output current came within 0.2 % of its operating point after 20 us,
because the sink slews ``vbp`` across the gate capacitance of 1,223 source
fingers. A bench that starts from a supply ramp must allow for this.

Headroom
--------

The ``ictl`` node can reach 1.15 V at 1.62 V supply. With the 25 nA LSB, at
ss, -20 C and 1.62 V with code 1023, the load node was at 1.21 V, the sources
had 0.19 V across them and the cascodes 0.20 V. The bench also lifts the node
with a second share (a kit poly resistor from ``vdd``) at the last sweep point
and reports how far the code 1023 current moves, as ``compliance_lsb``.

Results
-------

These are schematic figures from ``benches/idac.sp``, run at each corner of
the sign-off configuration by ``signoff sim``. Both the code sweep and the
step response run into the line's own bias mirror (``line_bias``) with its
supply-tracking share and the 16 stages that it biases, with their inputs
held.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt, 27 C, 1.8 V
     - ss, -20 C, 1.62 V
     - ff, 85 C, 1.98 V
   * - ``i_code0`` (uA)
     - 2.521
     - 2.455
     - 2.575
   * - ``i_code1023`` (uA)
     - 28.31
     - 27.54
     - 28.95
   * - ``lsb_na``
     - 25.21
     - 24.52
     - 25.78
   * - ``range_ratio``
     - 11.23
     - 11.22
     - 11.24
   * - ``fullscale_error_pct``
     - 0.849
     - -1.92
     - 3.12
   * - ``step_error_lsb``
     - 0.00119
     - 0.0814
     - 0.0603
   * - ``min_step_lsb``
     - 0.9995
     - 0.9750
     - 0.9397
   * - ``compliance_lsb``
     - 0.0186
     - 0.0175
     - 0.0208
   * - ``ictl_1023_v``
     - 1.050
     - 1.050
     - 1.055
   * - ``ictl_share_v``
     - 1.174
     - 1.131
     - 1.233
   * - ``nbias_tau_ns``
     - 20.83
     - 19.86
     - 22.06
   * - ``pbias_tau_ns``
     - 34.23
     - 30.90
     - 36.00
   * - ``nbias_settle_ns``
     - 102.0
     - 99.2
     - 105.9
   * - ``pbias_settle_ns``
     - 142.3
     - 130.2
     - 148.2
   * - CPU time (s)
     - 84
     - 172
     - 109

The full-scale error is taken against 1123 design LSBs (28.08 uA). The step
error is the worst of 16 unit steps at the binary and unary carries, against
the mean LSB. The monotonicity sweep of all 1024 codes was run by hand at an
earlier 25 nA design only, and was monotonic at all three corners. It was
not run again.

The step response moves the code from 686 to 702 at 20 ns. Code 686 is the
40 MHz lock code at tt from the stage bench, and lies below the lock codes at
ss (767) and ff (790), so the settling there is slower than at lock.
``nbias_tau_ns`` and ``pbias_tau_ns`` are the effective time constants of
``ictl`` and ``pbias``: the time to settle within a tenth of the step, over
2.3. ``pbias`` is the later of the two poles, and its budget is 25 ns.
``nbias_settle_ns`` and ``pbias_settle_ns`` are the times to settle within 0.1
LSB of the 16 LSB step.

``ictl`` meets the budget at every corner, and ``pbias`` misses it by 6 to 11
ns. The two poles are about equal, because the pbias leg carries only the
diode current into two pfet diodes against the 32 half sources and 32 keeper
sources on ``pbias``. A pbias leg of twice the diode current (eight nfet units
into four pfet diodes) gave 27.2 ns at tt in a hand run of this bench, and
adds 26.5 uA at the 40 MHz lock code at tt, which puts the line, bias and
IDAC at about 252 uA against the whole loop's budget of 230 uA.

The table above is from the buffer pair made by stacked mirror legs. With
the buffer pair fed from ``ictl`` and ``pbias`` through poly into its
decoupling, 50 kohm feeds pulled a slow tail of every step back into both
lines (31.6 and 46.8 ns at tt with the pbias leg at twice the diode current).
The design now has 200 kohm feeds and the leg at twice the diode current,
which gave ``nbias_tau_ns`` = 21.7 and ``pbias_tau_ns`` = 28.3 at tt
(schematic, 109 s of CPU), and the settling within 0.1 LSB took 270 to 330 ns
because of the feeds' tail.

The buffer pair now has its own drive and no feeds (line page, Bias), and
the pbias leg runs at twice the diode current only while ``boost`` is high.
The bench holds ``boost`` high, as during the search. At tt it gives
``nbias_tau_ns`` = 21.7 and ``pbias_tau_ns`` = 27.7, with 0.1 LSB settling in
99 and 114 ns (schematic). With ``boost`` low, as in tracking, the leg runs at
half the diode current and gives 22.0 and 54.8 ns, with 0.1 LSB settling in
96 and 237 ns (a hand run of the bench with ``boost`` tied low). The other
corners were not run again.

Running the bench
-----------------

You run the bench at a corner with::

    signoff sim signoff/dll.toml idac --corner tt

The sign-off command replaces the model line with its own and sets the
temperature and ``vdd`` of the corner. The bench must not set ``vdd`` itself,
because a later ``.param`` overrides the corner's value: with its own
``.param vdd=1.8`` the bench ran the slow and fast corners at 1.8 V. For a
run by hand you add ``.param vdd``, the corner's ``.lib`` section and a
``.temp`` line in a copy. Your ``.spiceinit`` must then hold ``set
ngbehavior=hsa``, as the sign-off command sets for this kit. Without it
ngspice picks the model bin of a multi-finger device by its total width, and
the 1, 2 and 4 LSB cells come out 1.5 to 2.4 times too strong.

The bench prints every figure as ``name = value``. A sweep that stops early, a
current that does not rise with code, and a step that never leaves or never
re-enters its band each print a line starting with ``error:`` and end the run
with exit code 1. One run took 84 s of CPU time at tt, 109 s at ff and 172 s
at ss on one thread, so the slow corner is over the 2 minutes that a design
bench may take.

The step is set by ``.param code`` and ``.param code_next`` (686 and 702). The
select edge at 20 ns switches the inputs from one code to the other through
the kit buffers.
