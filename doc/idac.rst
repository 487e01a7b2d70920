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

With the design LSB of 50 nA the base cell gives 5 uA and code 1023 gives
56.2 uA, a range of 11.2.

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
``xnsink`` takes ten of these fingers, so 5 uA, through a replica of the
base cell: 100 source fingers, diode-connected through a cascode at the cells'
density. The replica's source drain therefore sits where every cell's source
drain sits. The LSB is 10 uA x 10/20 / 100 = 50 nA, and ``xnsink`` alone sets
it. To rescale every cell together, you change the ``nf`` and ``w`` of
``xnsink`` (and ``lsb_design`` in the bench).

The cascode gate ``vbpc`` comes from a pfet diode of 1.2/3 um at 1 uA from a
second sink of two fingers. Its gate voltage exceeds a cell cascode's by the
headroom left across the sources, 0.19 to 0.24 V over the corners.

The bias draws 4.5 uA besides the reference. It has no loop. Each pfet branch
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
the sign-off configuration by ``signoff sim``. The code sweep runs into a
stand-in load of four nfet units of 0.6/3.5 um, diode-connected, with 1.2 pF.
The step response runs into the line's own bias mirror (``line_bias``) with
its supply-tracking share and the 16 stages that it biases, with their inputs
held.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt, 27 C, 1.8 V
     - ss, -20 C, 1.62 V
     - ff, 85 C, 1.98 V
   * - ``i_code0`` (uA)
     - 3.525
     - 3.44
     - 3.595
   * - ``i_code1023`` (uA)
     - 39.59
     - 38.58
     - 40.41
   * - ``lsb_na``
     - 35.25
     - 34.35
     - 35.99
   * - ``range_ratio``
     - 11.23
     - 11.21
     - 11.24
   * - ``fullscale_error_pct``
     - 0.7217
     - -1.845
     - 2.818
   * - ``step_error_lsb``
     - 0.001907
     - 0.07985
     - 0.05798
   * - ``min_step_lsb``
     - 0.9991
     - 0.9753
     - 0.942
   * - ``compliance_lsb``
     - 0.03278
     - 0.06973
     - 0.03106
   * - ``ictl_1023_v``
     - 1.213
     - 1.197
     - 1.239
   * - ``ictl_share_v``
     - 1.32
     - 1.264
     - 1.396
   * - ``nbias_tau_ns``
     - 11.79
     - 11.43
     - 12.4
   * - ``pbias_tau_ns``
     - 17.21
     - 16.09
     - 18.81
   * - ``nbias_settle_ns``
     - 60.95
     - 61.94
     - 61.55
   * - ``pbias_settle_ns``
     - 75.1
     - 73.27
     - 79.15
   * - CPU time (s)
     - 118
     - 187
     - 190

The full-scale error is taken against 1123 design LSBs (39.31 uA). The step
error is the worst of 16 unit steps at the binary and unary carries, against
the mean LSB. The monotonicity sweep of all 1024 codes was run by hand at the
25 nA LSB only, and was monotonic at all three corners.

The step response moves the code from 640 to 656 at 20 ns. Code 640 lies
below the 40 MHz lock code at every corner (about 690 at tt and 790 at ss,
from the stage bench), so the line current is lower and the settling slower
than at lock. ``nbias_tau_ns`` and ``pbias_tau_ns`` are the effective time
constants of ``ictl`` and ``pbias``: the time to settle within a tenth of the
step, over 2.3. ``pbias`` is the later of the two poles and must be 25 ns or
less. ``nbias_settle_ns`` and ``pbias_settle_ns`` are the times to settle
within 0.1 LSB of the 16 LSB step.

The table above is from the 35 nA LSB with the estimated wiring and the
keepers on the buffer pair. With the 50 nA LSB, the drawn line's wiring on the
bias lines and the keepers of stages 1 to 16 on ``ictl`` and ``pbias``, one run
at tt gave an LSB of 50.29 nA, a full-scale error of 0.58 %, 0.09 LSB of
headroom loss at code 1023, and effective time constants of 20.0 ns on
``ictl`` and 24.4 ns on ``pbias``. The other corners were not run with that
design.

Running the bench
-----------------

You run the bench from ``benches``::

    cd benches && ngspice -b idac.sp

Your ``.spiceinit`` must hold ``set ngbehavior=hsa``, as the sign-off command
sets for this kit. Without it ngspice picks the model bin of a multi-finger
device by its total width, and the 1, 2 and 4 LSB cells come out 1.5 to 2.4
times too strong.

The bench prints every figure as ``name = value``. A sweep that stops early, a
current that does not rise with code, and a step that never leaves or never
re-enters its band each print a line starting with ``error:`` and end the run
with exit code 1. For the other corners you change the ``.lib`` section and
``.param vdd`` in a copy and add a ``.temp`` line. The sign-off command
replaces the model line with its own and sets the temperature, so the bench
must not set one. One run took 118 s of CPU time at tt and about 190 s at
ss and ff on one thread, over the 2 minutes that a design bench may take at
those corners. The same ff run took 100 s on a less loaded machine.

The step is set by ``.param code`` and ``.param code_next`` (640 and 656). The
select edge at 20 ns switches the inputs from one code to the other through
the kit buffers.
