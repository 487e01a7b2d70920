Drawn core of the delay line
============================

The drawn core ``dll_line`` holds the delay line of the schematic in
``spice/dll_line.spice`` together with its bias mirror, the decoupling of the
buffer pair and the supply-tracking resistor. It is drawn by
``layout/dll_line.py`` with klayout.db alone, one transistor at a time, because
the kit's KLayout PCells can't be loaded here. The device sizes sit in one table
at the top of the script, so the layout follows the schematic when you change
that table.

Floorplan
---------

The core is a single row between a ``vss`` rail at the bottom and a ``vdd``
rail at the top, 25.0 um apart. Every device is a column of one p stack
hanging from the channel towards ``vdd`` and one n stack standing on the channel
towards ``vss``. The starving sources sit on the rail side and the switches on
the channel side. A channel of three tracks runs along the middle of the row.
The height is set by the keeper's 9.8 um nfet source on the n side and by the
folded sense source on the p side.

From left to right the row holds:

* the bias mirror (three nfet diode units, six nfet mirror and pfet diode
  units, and the two stacked legs of the buffer pair), with the four tracking
  resistors of high-resistance poly underneath it,
* the input buffer and splitter,
* 19 slots of 32.8 um: the switching dummy stage, stages 0 to 16 and the
  load-only dummy stage.

The two 16/16 decoupling devices of the buffer pair are placed below the row
beside the resistor, left of the bias mirror, each with a tap on three sides.

Each slot is a ``line_stage`` cell (both halves and both keepers) followed by
a loads cell of the same width. Stages 1 to 15 carry ``line_taps`` (two tap
buffers and two gate-only dummies of the sense input). Stage 0 carries
``line_taps_clock`` and stage 16 ``line_taps_sense``, in which the clock and
sense front ends take the places of the dummies. The switching dummy stage
carries its four dummies and the back end of the clock buffer, and the
load-only dummy stage carries the two ``line_load`` cells as columns.

.. image:: dll_line_layout.png
   :alt: Bias end of the drawn line: decoupling devices, bias mirror with the
         tracking resistor below, input buffer, switching dummy stage and
         stages 0 and 1

The picture shows the bias end of the row, up to stage 1.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20

   * - Part
     - Width (um)
     - Height (um)
   * - Whole core, with decoupling, resistor and port stubs
     - 712.3
     - 45.1
   * - Row, rail to rail
     - 674.9
     - 25.0
   * - Slot (stage and loads cells)
     - 32.8
     - 25.0
   * - Stage cell
     - 12.7
     - 25.0
   * - Bias mirror
     - 44.3
     - 25.0
   * - Tracking resistor block
     - 32.7
     - 8.5
   * - Decoupling block
     - 36.0
     - 18.6

The sense front end's 12 um pfet source is folded into three 4 um fingers
along its stack, because at one finger it made the slot 48.4 um wide. Its
inner node is joined on the left of the fingers and its ``vdd`` node on the
right. Each loads cell keeps room for two front ends, and the gate-only
dummies are set back from the channel by the depth of the folded source.

Wiring
------

The rails are met1 over tap strips along the whole row, so every cell is tied
to its well and substrate. Four bias lines run the length of the row on met1,
two beside each rail. The buffer pair (``nbuf``, ``pbuf``) lies next to the
rails and the stage pair (``ictl``, ``pbias``) inside it. Every source gate
reaches its line through its own poly contact and a strip of local
interconnect.

The halves' sources of the stage cell run their strips to the outer line and
carry no contact to either line. The contact is placed with the cell, on the
stage line in stages 1 to 16 and on the buffer line in stage 0 and the two
dummy stages, so all 19 stages remain one cell. The keepers, tap buffers,
dummies, sense and clock front ends always sit on the buffer line.

The gates of the decoupling devices rise on met2 left of the row and enter the
buffer lines at their left ends. Their taps join the rails there on met1.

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
wire to the next one. The loads cells have the same width. A sense or clock
front end takes exactly the place of the dummy that stands for it, and every
dummy carries a tie across the channel where the front end has its output, so
the stage output sees the same wiring next to both. Each gate-only device of
``line_load`` is set back from the channel by the sources of the input that
it stands for.

Extracted wiring
----------------

The extracted wiring capacitance of each class of net is listed below
(Magic, capacitance only, coupling included and counted on both nets). The
two outputs of a stage are coupled to each other by 1.8 fF of this. Because
they switch in opposite directions, this coupling counts about twice in the
delay, and it should be given to the schematic as a capacitor between the two
outputs rather than to ``vss``.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Net
     - Extracted (fF)
     - Estimated in the schematic (fF)
   * - Stage outputs, stages 1 to 15, half a
     - 6.86
     - 1.5
   * - Stage outputs, stages 1 to 15, half b
     - 7.12
     - 1.5
   * - Stage 0 outputs (a, b)
     - 6.81, 7.14
     - 1.5
   * - Stage 16 outputs (a, b)
     - 6.89, 7.08
     - 1.5
   * - Switching dummy outputs ``da``, ``db``
     - 7.17, 7.46
     - 1.5
   * - Load-only dummy outputs ``lda``, ``ldb``
     - 5.98, 6.34
     - 1.5
   * - Tap ports (each)
     - 1.89 to 2.01
     - 2
   * - ``ictl``
     - 181
     - 40
   * - ``pbias``
     - 177
     - 40
   * - ``nbuf``
     - 297
     - 40
   * - ``pbuf``
     - 302
     - 40
   * - ``s0``, ``s16``
     - 24.4, 24.3
     - none
   * - ``clk_s``
     - 2.4
     - none

The buffer lines carry more than the stage lines because every keeper, tap
buffer and front end reaches them with a strip across the stage line.

Sense wires
-----------

The sense outputs ``s0`` and ``s16`` rise on met3 from their front ends and
turn onto one met4 line, 2 um below the ``vdd`` rail. Each runs towards the
point midway between stages 0 and 16, where the two pins end 2 um apart. Both
wires therefore have the same length and run over the same kind of slots. You
should place the phase detector over the middle of the row, next to the pins.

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
     - Stage bias line on the ``vss`` side, labelled at the bias end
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
about 20 s, and ``signoff extract layout/dll_line.toml dll_line`` writes the
extracted netlist. The picture is made from the GDS with::

    klayout -zz -r layout/plot_layout.py -rd gds=build/layout/dll_line.gds -rd png=doc/dll_line_layout.png

The configuration stays out of ``signoff/`` while the schematic holds its
estimated wiring capacitors (``cw*``). LVS refuses ideal elements, so it fails
on those 76 capacitors. The layout draws the sense switches and
``line_dummy`` at pfet 2/0.5 and nfet 1/0.5. The schematic has since taken
them back to 0.42/0.15, because those dummies slowed the line beyond the
IDAC's range, so LVS against the schematic as it stands also fails on those
sizes. With 0.42/0.15 in the script's size table, Magic reports
local-interconnect width and spacing errors where the small switches meet
their routing (``li.1``, ``li.3``, ``li.6``), so the table keeps the larger
sizes until the script draws minimum switches cleanly.

Against a copy of the schematic without the capacitors and with those dummy
sizes, the layout passes KLayout's and Magic's DRC with no errors, and LVS
matches 671 devices and 41 ports. The planted fault ``core_via`` leaves out
the via that joins the tracking resistor to ``vdd``, and LVS against that copy
reports an unmatched resistor end on ``vdd``.

Line delay
----------

The one row of the configuration is the line delay from tap 0 to tap 16 at a
fixed control current of 16 uA (bench ``benches/line_delay.sp``). One
reference edge enters after 100 ns, once the bias has settled, so the
crossing at tap 16 can't belong to an earlier edge.

The schematic columns below are taken with ``line_dummy`` at the sense
input's switch sizes. The dummies add more gate load to each stage output
than the wiring estimate does. The fourth column holds the extracted figures
of the table above as capacitors to ``vss``, except 1.8 fF of each stage
output's wiring, which is placed between the two outputs of the stage.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Schematic with estimated wiring (ns)
     - Schematic without it (ns)
     - Schematic with extracted wiring (ns)
     - Extracted layout (ns)
   * - tt
     - 49.8
     - 46.5
     - 65.6
     - 65.9
   * - ss_cold
     - 49.5
     - 45.8
     - 67.4
     - 67.7
   * - ff_hot
     - 55.1
     - 51.8
     - 71.2
     - 71.5

The band of the row (37 to 69 ns) is 25 % wider than the schematic with its
estimated wiring. The extracted layout meets it at tt and ss_cold and misses
it by 3.6 % at ff_hot, because each stage output carries about 7 fF of drawn
wiring against the 1.5 fF of the estimate. With the extracted wiring and the
coupling between the halves, the schematic comes within 0.5 % of the layout.
When you move the schematic to those figures, you must take the band from it
again.

An ngspice run of the bench takes 17 to 25 s of CPU time on the schematic
and 27 to 29 s on the extracted netlist.
