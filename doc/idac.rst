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
cell's pair carries 2.5 uA through the same minimum size.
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

The ``ictl`` node can reach 1.15 V at 1.62 V supply. At ss, -20 C and 1.62 V
with code 1023 the load node was at 1.21 V. The sources then had 0.19 V across
them and the cascodes 0.20 V. The bench also lifts the node with a stand-in
for the line's supply-tracking share (a kit poly resistor from ``vdd``) and
reports how far the code 1023 current moves. At ss it moved by 0.12 LSB with
the node at 1.31 V, where the cascodes are down to 0.1 V.

Results
-------

These are schematic figures from ``benches/idac.sp``, run at each corner of
the sign-off configuration by ``signoff sim``. The load is four nfet units of
0.6/3.5 um, diode-connected, with 1.2 pF.

The runs of this table had the base cell's switches at 2 um. The design as it
stands keeps them at minimum size, and the table was not run again after that
change.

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
     - 2.576
   * - ``i_code1`` (uA)
     - 2.547
     - 2.479
     - 2.602
   * - ``i_code15`` (uA)
     - 2.900
     - 2.821
     - 2.964
   * - ``i_code16`` (uA)
     - 2.925
     - 2.848
     - 2.988
   * - ``i_code511`` (uA)
     - 15.405
     - 14.982
     - 15.751
   * - ``i_code512`` (uA)
     - 15.430
     - 15.009
     - 15.775
   * - ``i_code1023`` (uA)
     - 28.313
     - 27.535
     - 28.950
   * - ``lsb_na``
     - 25.21
     - 24.52
     - 25.78
   * - ``range_ratio``
     - 11.23
     - 11.21
     - 11.24
   * - ``fullscale_error_pct``
     - 0.85
     - -1.92
     - 3.12
   * - ``step_error_lsb``
     - 0.001
     - 0.081
     - 0.060
   * - ``min_step_lsb``
     - 0.999
     - 0.975
     - 0.940
   * - ``compliance_lsb``
     - 0.039
     - 0.120
     - 0.033
   * - ``ictl_1023_v``
     - 1.207
     - 1.213
     - 1.203
   * - ``settle_ns``
     - 100
     - 95
     - 108

The full-scale error is taken against 1123 design LSBs (28.08 uA). The step
error is the worst of 16 unit steps at the binary and unary carries, against
the mean LSB. A copy of the bench that swept all 1024 codes was run by hand at
each corner, and the transfer was monotonic at all three. The smallest step
was 0.94 LSB (ff, code 15 to 16) and the largest integral error 0.08 LSB (ss).

The settling target for a 32 LSB step is 0.5 LSB within 50 ns. It is not met
with this load, and the load itself sets the limit. The load node has a time
constant of C/gm, about 20 ns at typical for 1.2 pF on four 0.6/3.5 diodes at
15 uA. An ideal current step into the load alone needs 84 ns to reach
0.5 LSB. The IDAC adds about 16 ns through the cascode drains of the
conducting cells. A settling of 50 ns needs about twice the diode
transconductance, or half the gate load, in the line.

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
must not set one. One run takes 30 to 50 s of CPU time at tt on one thread,
10 s of which is reading the kit models, and up to 2 minutes at ss, where
more of the code table needs gmin stepping.

The step is set by ``.param code`` and ``.param code_next`` (480 and 512). The
select edge at 20 ns switches the inputs from one code to the other through
the kit buffers.
