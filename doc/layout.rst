Drawn core of the delay line
============================

The drawn core ``dll_line`` holds the delay line of the schematic in
``spice/dll_line.spice`` together with its bias mirror and the supply-tracking
resistor. It is drawn by ``layout/dll_line.py`` with klayout.db alone, one
transistor at a time, because the kit's KLayout PCells can't be loaded here. The
device sizes sit in one table at the top of the script, so the layout follows the
schematic when you change that table.

Floorplan
---------

The core is a single row between a ``vss`` rail at the bottom and a ``vdd``
rail at the top, 13.8 um apart. Every device is a column of one p stack
hanging from the channel towards ``vdd`` and one n stack standing on the channel
towards ``vss``. The starving sources sit on the rail side and the switches on
the channel side. A channel of three tracks runs along the middle of the row.

From left to right the row holds:

* the bias mirror (four pfet diode and nfet mirror units, four nfet diode units
  and the two decoupling devices), with the four tracking resistors of
  high-resistance poly underneath it,
* the input buffer and splitter,
* 19 slots of 27.84 um: the switching dummy stage, stages 0 to 16 and the
  load-only dummy stage.

Each slot is a ``line_stage`` cell (both halves and both keepers) followed by
a loads cell of the same width. Stages 0 to 16 carry ``line_taps`` (two tap
buffers and four gate-only dummies). Stage 0 carries ``line_taps_clock`` and
stage 16 ``line_taps_sense``, in which the sense and clock front ends take the
places of dummies. The switching dummy stage carries the back end of the clock
buffer, and the load-only dummy stage carries its four dummies.

.. image:: dll_line_layout.png
   :alt: Bias end of the drawn line: bias mirror with the tracking resistor below,
         input buffer, switching dummy stage and stages 0 and 1

The picture shows the bias end of the row, up to stage 1.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20

   * - Part
     - Width (um)
     - Height (um)
   * - Whole core, with resistor and port stubs
     - 566.5
     - 24.55
   * - Row, rail to rail
     - 565.7
     - 13.8
   * - Slot (stage and loads cells)
     - 27.84
     - 13.8
   * - Bias mirror
     - 29.3
     - 13.8
   * - Tracking resistor block
     - 32.7
     - 8.5

Wiring
------

The rails are met1 over tap strips along the whole row, so every cell is tied
to its well and substrate. The two bias lines run the length of the row on
met1 next to the rails (``ictl`` beside ``vss``, ``pbias`` beside ``vdd``), and
every source gate reaches its line through its own poly contact.

The channel holds three tracks. The outputs of a stage use the bottom track
(half a) and the top track (half b), both on met2, and each reaches from its
stage to the inputs of the next stage one slot away. The middle track is met1
and carries the short local nets inside the tap and clock buffers. Gates and
drains reach the tracks on local interconnect.

Tap outputs, ``ref`` and ``clk_s`` rise on met3 to pins above the ``vdd``
rail. The clock ramp from stage 0 back to the clock buffer in the switching
dummy slot runs on met4 over the row.

Matching
--------

All 19 stage cells are one cell, placed at the same pitch and in the same
orientation, so every stage, the two dummy stages included, drives the same
wire to the next one. The loads cells of stages 0 to 16 have the same width
and the same column positions. A sense or clock front end takes exactly the
place of the dummy that stands for it, and every dummy carries a tie across the
channel where the front end has its output, so the stage output sees the same
wiring next to both.

The extracted wiring capacitance of the stage outputs is listed below (Magic,
capacitance only).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Stage output
     - Half a (fF)
     - Half b (fF)
   * - Stages 1 to 15 (each)
     - 6.56
     - 6.80 to 6.81
   * - Stage 0 (clock and sense front ends)
     - 6.61
     - 6.94
   * - Stage 16 (sense front end)
     - 6.58
     - 6.84

Sense wires
-----------

The sense outputs ``s0`` and ``s16`` rise on met3 from their front ends and
turn onto one met4 line, 2 um below the ``vdd`` rail. Each runs towards the
point midway between stages 0 and 16, where the two pins end 2 um apart. Both
wires therefore have the same length and run over the same kind of slots. The
extracted capacitance is 20.5 fF on ``s0`` and 20.4 fF on ``s16``. You should
place the phase detector over the middle of the row, next to the pins.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Port
     - Layer
     - Place
   * - ``vdd``, ``vss``
     - met1
     - Rails along the whole row
   * - ``ictl``
     - met1
     - Bias line beside ``vss``, labelled at the bias end
   * - ``ref``
     - met3
     - Pin above the input buffer
   * - ``tap_p0`` to ``tap_p16``, ``tap_n0`` to ``tap_n16``
     - met3
     - Pins above each stage's tap buffers
   * - ``clk_s``
     - met3
     - Pin above the switching dummy slot
   * - ``s0``, ``s16``
     - met4
     - Pins midway between stages 0 and 16

Building and checking
---------------------

You build the GDS with ``make layout``, which writes
``build/layout/dll_line.gds`` in about a second. The GDS isn't committed.

The sign-off configuration is ``layout/dll_line.toml`` (kind analog, with the
loop's three corners). Run it with::

    make layout
    signoff run layout/dll_line.toml

While you work, ``signoff run layout/dll_line.toml --only drc,lvs`` takes
about 15 s, and ``signoff extract layout/dll_line.toml dll_line`` writes the
extracted netlist. The picture is made from the GDS with::

    klayout -zz -r layout/plot_layout.py -rd gds=build/layout/dll_line.gds -rd png=doc/dll_line_layout.png

The configuration stays out of ``signoff/`` while the schematic holds its
estimated wiring capacitors (``cw*``). LVS refuses ideal elements, so it fails
on those 74 capacitors and on nothing else. Against a copy of the schematic
without them, the layout passes KLayout's and Magic's DRC with no errors, and
LVS matches 688 devices and 41 ports. The planted fault ``core_via`` leaves out
the via that joins the tracking resistor to ``vdd``, and LVS then reports an
unmatched resistor end.

Line delay
----------

The one row of the configuration is the line delay from tap 0 to tap 16 at a
fixed control current of 16 uA (bench ``benches/line_delay.sp``). One
reference edge enters after 100 ns, once the bias has settled, so the
crossing at tap 16 can't belong to an earlier edge.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - Schematic with estimated wiring (ns)
     - Schematic without it (ns)
     - Extracted layout (ns)
   * - tt
     - 25.2
     - 20.4
     - 46.9
   * - ss_cold
     - 21.6
     - 16.7
     - 44.2
   * - ff_hot
     - 30.6
     - 25.8
     - 52.5

The band of the row (16 to 38 ns) is taken from the schematic, and the
extracted layout misses it at every corner. The drawn wiring of a stage output
is about 6.6 fF against the 1.5 fF of the estimate. Each stage output reaches
the gates of five loads over a whole slot, and the delay at a fixed current
grows by about 4 ns for each femtofarad on every stage output. The bias lines
carry 177 fF (``ictl``) and 150 fF (``pbias``) of wiring, against 40 fF
estimated, because they run the whole 566 um of the row.
