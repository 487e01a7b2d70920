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

With the nominal LSB of 20 nA the base cell gives 2.0 uA and code 1023 gives
22.5 uA, a range of 11.2.

Two minimum pfets steer the cascode drain to ``ictl`` or to ``vss``. Each cell
has its own driver of three inverters. The switch gates are driven make before
break: both gates fall through strong nfets and rise through long pfets (0.5
um on the dump gate, 2 um on the output gate), so a switch always turns on
before the other turns off. In transient runs at all three corners the
cascode drain never rose above its settled levels during a change, and the
source drain moved by less than 1 mV.

Bias
----

The bench current flows into a diode of 20 nfet fingers (2/4 um). The sink
``xnsink`` takes four of these fingers, so 2 uA, through a replica of the base
cell: 100 source fingers, diode-connected through a cascode at the cells'
density. The replica's source drain therefore sits where every cell's source
drain sits. The LSB is 10 uA x 4/20 / 100 = 20 nA, and ``xnsink`` alone sets
it. To rescale every cell together, you change the ``nf`` and ``w`` of
``xnsink``.

The cascode gate ``vbpc`` comes from a pfet diode of 1.2/3 um at 1 uA from a
second sink of two fingers. Its gate voltage exceeds a cell cascode's by the
headroom left across the sources, 0.18 to 0.25 V over the corners.

The bias draws 3 uA besides the reference. It has no loop. Each pfet branch is
a diode fed by an nfet sink that mirrors the reference, so it has exactly one
operating point. From a supply ramp of 1 us at typical, the output current
came within 0.1 % of the operating point value after about 20 us, because the
2 uA sink slews ``vbp`` across the 1,223 source fingers of gate capacitance.
A bench that starts from a supply ramp must allow for this.

Headroom
--------

The ``ictl`` node can reach 1.15 V at 1.62 V supply. At ss, -20 C and 1.62 V
with code 1023 the load node was at 1.146 V. The sources then had 0.20 V
across them and the unary cascodes 0.26 V. The bench also lifts the node with
a stand-in for the line's supply-tracking share (a kit poly resistor from
``vdd``) and reports how far the code 1023 current moves. At ss it moved by
0.07 LSB with the node at 1.28 V.

Results
-------

These are schematic figures from ``benches/idac.sp`` at each corner. The load
is four nfet units of 0.6/3.5 um, diode-connected, with 1.2 pF.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt, 27 C, 1.8 V
     - ss, -20 C, 1.62 V
     - ff, 85 C, 1.98 V
   * - ``i_code0`` (uA)
     - 2.019
     - 1.962
     - 2.065
   * - ``i_code1`` (uA)
     - 2.039
     - 1.981
     - 2.086
   * - ``i_code15`` (uA)
     - 2.321
     - 2.255
     - 2.376
   * - ``i_code16`` (uA)
     - 2.342
     - 2.276
     - 2.396
   * - ``i_code511`` (uA)
     - 12.334
     - 11.974
     - 12.629
   * - ``i_code512`` (uA)
     - 12.354
     - 11.995
     - 12.648
   * - ``i_code1023`` (uA)
     - 22.669
     - 22.006
     - 23.212
   * - ``lsb_na``
     - 20.19
     - 19.59
     - 20.67
   * - ``range_ratio``
     - 11.23
     - 11.21
     - 11.24
   * - ``fullscale_error_pct``
     - 0.93
     - -2.02
     - 3.35
   * - ``step_error_lsb``
     - 0.001
     - 0.082
     - 0.062
   * - ``min_step_lsb``
     - 0.9996
     - 0.975
     - 0.938
   * - ``compliance_lsb``
     - 0.030
     - 0.066
     - 0.025
   * - ``ictl_1023_v``
     - 1.133
     - 1.146
     - 1.121
   * - ``settle_ns``
     - 109
     - 101
     - 117

The full-scale error is taken against 2.0 uA + 1023 x 20 nA = 22.46 uA. The
step error is the worst of 16 unit steps at the binary and unary carries,
against the mean LSB. A copy of the bench that swept all 1024 codes was run
by hand at each corner, and the transfer was monotonic at all three. Its worst
step was 0.94 LSB (ff, 15 to 16), and its worst integral error was 0.08 LSB.

The settling target for a 32 LSB step is 0.5 LSB within 50 ns. It is not met
with this load, and the load itself sets the limit. The load node has a time
constant of C/gm, about 22 ns at typical for 1.2 pF on four 0.6/3.5 diodes at
12 uA. An ideal current step into the load alone needs 91 ns to reach 0.5 LSB.
The IDAC adds about 20 ns through the cascode drains of the conducting cells.
A 50 ns settling needs about 2.5 times the diode transconductance, or less
gate load, in the line.

Running the bench
-----------------

You run the bench from ``benches``::

    cd benches && ngspice -b idac.sp

It prints every figure as ``name = value``. A sweep that stops early, a
current that does not rise with code, and a step that never leaves or never
re-enters its band each print a line starting with ``error:`` and end the run
with exit code 1. For the other corners you change the ``.lib`` section,
``.temp`` and ``.param vdd`` in a copy. One run takes 28 s of CPU time at tt,
30 s at ss and 39 s at ff on one thread, 10 s of which is reading the kit
models. The sign-off command replaces the model line with its own.

The step is set by ``.param code`` and ``.param code_next`` (480 and 512). The
select edge at 20 ns switches the inputs from one code to the other through
the kit buffers.
