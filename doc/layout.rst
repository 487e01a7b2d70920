Drawn core of the delay line
============================

The drawn core ``dll_line`` holds the delay line of the schematic in
``spice/dll_line.spice`` together with its bias mirror, the decoupling of the
buffer pair, the supply-tracking resistor and the buffer pair's poly feeds.
It is drawn by ``layout/dll_line.py`` with klayout.db alone, one transistor at
a time, because the kit's KLayout PCells can't be loaded here. The device
sizes sit in one table near the top of the script, the finger counts beside
it, and the unit counts of the bias mirror and the resistor segments in five
constants above it, so the layout follows the schematic when you change them.

Floorplan
---------

The core is a single row between a ``vss`` rail at the bottom and a ``vdd``
rail at the top, 24.64 um apart. Every device is a column of one p stack
hanging from the channel towards ``vdd`` and one n stack standing on the channel
towards ``vss``. The starving sources sit on the rail side and the switches on
the channel side. A channel of three tracks runs along the middle of the row.
The height is set by the keeper's 9.8 um nfet source on the n side and by the
folded sense source on the p side.

From left to right the row holds:

* the bias mirror (the nfet diode units of ``ictl`` and the pbias leg's pfet
  diode and nfet mirror units in pairs), with the high-resistance poly
  segments underneath it,
* the input cell: the back end of the clock buffer, the input buffer and the
  splitter,
* 20 slots of 26.2 um: the two switching dummy stages, stages 0 to 16 and the
  load-only dummy stage.

The poly under the bias mirror is one array of eight equal segments. The top
four form the tracking resistor from ``vdd`` to ``ictl``. The next two feed
``nbuf`` from ``ictl`` and the last two feed ``pbuf`` from ``pbias``. The two
16/16 decoupling devices of the buffer pair are placed below the row beside
the resistors, left of the bias mirror, each with a tap on three sides.

Each slot is a ``line_stage`` cell (both halves and both keepers) followed by
a loads cell of the same width. Stages 1 to 15 carry ``line_taps`` (two tap
buffers and two gate-only dummies of the sense input). Stage 0 carries
``line_taps_clock`` and stage 16 ``line_taps_sense``, in which the clock and
sense front ends take the places of the dummies. Both switching dummy stages
carry ``line_taps`` as well. Their tap outputs are inner nets and end in
short met3 stubs without pins. The load-only dummy stage carries the two
``line_load`` cells as columns.

The first switching dummy stage takes the splitter's outputs swapped. The
splitter therefore drives ``spb`` on the bottom track and ``spa`` on the top
track, and no wire crosses.

.. image:: dll_line_layout.png
   :alt: Bias end of the drawn line: decoupling devices, bias mirror with the
         resistor array below, input cell, both switching dummy stages and
         stages 0 and 1

The picture shows the bias end of the row, up to stage 1.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20

   * - Part
     - Width (um)
     - Height (um)
   * - Whole core, with decoupling, resistors and port stubs
     - 618.5
     - 68.4
   * - Row
     - 581.1
     - 23.4
   * - Slot (stage and loads cells)
     - 26.2
     - 23.4
   * - Stage cell
     - 9.1
     - 23.4
   * - Bias mirror
     - 41.3
     - 23.4
   * - Input cell
     - 15.8
     - 23.4
   * - Resistor array
     - 32.7
     - 43.7
   * - Decoupling block
     - 36.0
     - 18.6

The sense front end's 17.4 um pfet source is folded into five fingers along
its stack, and the pfet sources of the halves and the tap buffers into three,
because unfolded they made the slot 41.8 um wide. The sense source's
inner node is joined on the left of the fingers and its ``vdd`` node on the
right. The contact row after the last finger is cut down to the 0.42 um
diffusion of the sense switch. A device can be folded into an odd number of
fingers only (``FINGERS`` in the script), because the node after the last
finger must be the one it shares with the next device in its stack. Each
loads cell keeps room for two front ends, and the gate-only dummies are set
back from the channel by the depth of the folded source.

Changing sizes
--------------

You change a device by editing its entry in ``SIZES``. An entry is ``(w, l)``,
or ``(w, l, units)`` where the schematic splits the device into equal units in
parallel, for example ``(1, 2.9, 2)`` for two 1/2.9 nfet sources. The units
are drawn as one device of the summed width, split into the fingers that
``FINGERS`` gives it, because LVS joins parallel devices anyway. Every height
and pitch follows from the table, so a wider source widens the slot unless
you fold it. Then rebuild and check::

    make layout
    signoff run signoff/dll_line.toml --only drc,lvs

The two commands take about 15 s together. Refold a source whose drawn width
sets the slot, and run the whole configuration once the sizes are settled,
because the extracted wiring and the line delay move with them.

Bias mirror counts
------------------

The unit counts below are constants at the top of the script. A count change
in ``line_bias`` is one edit there. The pbias leg's units are drawn in pairs,
a pfet diode over an nfet mirror unit, and the units of the larger count that
have no partner stand alone in their own columns.

.. list-table::
   :header-rows: 1
   :widths: 30 50 20

   * - Constant
     - Units in ``line_bias``
     - Now
   * - ``ICTL_DIODE_UNITS``
     - nfet diode units on ``ictl`` (``xnd*``)
     - 4
   * - ``PBIAS_NFET_UNITS``
     - nfet mirror units of the pbias leg (``xnm*``)
     - 8
   * - ``PBIAS_PFET_UNITS``
     - pfet diode units of the pbias leg (``xpd*``)
     - 4
   * - ``RESISTOR_SEGMENTS``
     - tracking resistor segments in series (``xr1`` to ``xr4``)
     - 4
   * - ``BUFFER_SEGMENTS``
     - segments in each feed of the buffer pair (``xrnb*``, ``xrpb*``)
     - 8

A build with four diode units, five nfet and eight pfet units in the pbias
leg, five tracking segments and three segments in each buffer feed passed
both DRC decks and matched an edited copy of the schematic (688 devices), so
uneven counts are drawn correctly. An odd tracking count ends the string on
the right, and the ``nbuf`` feed then starts on the right as well, so the two
still meet on met1. Every added segment lowers the array by 2.2 um.

Wiring
------

The rails are met1 over tap strips along the whole row, so every cell is tied
to its well and substrate. Four bias lines run the length of the row on met1,
two beside each rail. The buffer pair (``nbuf``, ``pbuf``) lies next to the
rails and the stage pair (``ictl``, ``pbias``) inside it. Every source gate
reaches its line through its own poly contact and a strip of local
interconnect.

The sources of the halves and keepers in the stage cell run their strips to
the outer line and carry no contact to either line. The contact is placed
with the cell, on the stage line in stages 1 to 16 and on the buffer line in
stage 0 and the three dummy stages, so all 20 stages remain one cell. The tap
buffers, dummies, sense and clock front ends always sit on the buffer line.

The gates of the decoupling devices rise on met2 left of the row and enter the
buffer lines at their left ends. Their taps join the rails there on met1.

The resistor strings reach the row on met2 risers at the left end of the bias
mirror, one lane for each of ``vdd``, ``ictl``, ``nbuf``, ``pbias`` and
``pbuf``. Each riser lands on its rail or line through a via. The bias
mirror holds no met2 of its own, so the risers cross its lines and channel
freely.

The channel holds three tracks. The outputs of a stage use the bottom track
(half a) and the top track (half b), both on met2, and each reaches from its
stage to the inputs of the next stage one slot away. The middle track is met1
and carries the short local nets inside the tap and clock buffers. Gates and
drains reach the tracks on local interconnect.

Tap outputs, ``ref`` and ``clk_s`` rise on met3 to pins above the ``vdd``
rail. The clock ramp from stage 0 back to the clock buffer's back end in the
input cell runs on met4 over the row.

Matching
--------

All 20 stage cells are one cell, placed at the same pitch and in the same
orientation, so every stage, the three dummy stages included, drives the same
wire to the next one. Both switching dummy stages carry the same loads cell
as stages 1 to 15. The loads cells have the same width. A sense or clock
front end takes exactly the place of the dummy that stands for it, and every
dummy carries a tie across the channel where the front end has its output, so
the stage output sees the same wiring next to both. Each gate-only device of
``line_load`` is set back from the channel by the sources of the input that
it stands for.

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
     - Pin above the input cell
   * - ``s0``, ``s16``
     - met4
     - Pins midway between stages 0 and 16

Extracted wiring
----------------

The schematic carries no wiring of its own. Every simulation of ``dll_line``
in sign-off uses the extracted netlist (Magic, capacitance only), both in the
line's own configuration and in the loop's, where the line has its
``layout`` key. The table lists the extracted capacitance of each class of
net, coupling included and counted on both nets.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Net
     - Total (fF)
     - Largest parts (fF)
   * - Stage outputs, stages 1 to 15, half a
     - 6.51
     - ``vss`` 2.55, half b 1.75, ``vdd`` 0.66
   * - Stage outputs, stages 1 to 15, half b
     - 6.78
     - ``vss`` 1.82, half a 1.75, ``vdd`` 1.45
   * - Stage 0 outputs (a, b)
     - 6.55, 6.90
     -
   * - Stage 16 outputs (a, b)
     - 6.54, 6.84
     -
   * - Switching dummy outputs ``dsa``, ``dsb``, ``da``, ``db``
     - 6.51, 6.76, 6.51, 6.76
     -
   * - Load-only dummy outputs ``lda``, ``ldb``
     - 5.67, 5.95
     -
   * - Tap ports (each)
     - 1.86 to 1.98
     -
   * - ``ictl``
     - 233
     - ``vss`` 145, ``nbuf`` 82
   * - ``pbias``
     - 219
     - ``vdd`` 117, ``pbuf`` 81
   * - ``nbuf``
     - 267
     - ``vss`` 179, ``ictl`` 82
   * - ``pbuf``
     - 281
     - ``vdd`` 175, ``pbias`` 81
   * - ``s0``, ``s16``
     - 23.9, 23.7
     - ``vss`` 11.3, ``vdd`` 7.7 to 8.0
   * - ``clk_s``
     - 2.2
     -

Each stage line runs beside its buffer line for the whole row, so a third of
its wiring couples to the buffer line. The two outputs of a stage are coupled
to each other by 1.75 fF. Because they switch in opposite directions, this
coupling counts about twice in the delay.

The design benches ``pd``, ``mismatch`` and ``idac`` build parts of the line
from its inner subcircuits, which carry no wiring now. Each of them holds the
extracted figures as its own capacitors: 4.8 fF from half a and 5.0 fF from
half b to ground with 1.75 fF between them on every stage output, and the
bias line figures of the table, split into the coupling between the paired
lines and the rest. The ``stage`` bench instantiates the whole ``dll_line``
and gets the extracted netlist in sign-off.

Building and checking
---------------------

You build the GDS with ``make layout``, which writes
``build/layout/dll_line.gds`` in about a second. The GDS isn't committed. The
``all`` target builds it, so ``make test`` and ``make signoff`` draw the line
before any configuration is run.

The sign-off configuration of the core is ``signoff/dll_line.toml`` (kind
analog, with the loop's three corners). It checks DRC in KLayout's and
Magic's decks, LVS against ``spice/dll_line.spice``, the extraction and its
one row, and the planted fault ``core_via``. Run it with::

    make layout
    signoff run signoff/dll_line.toml

While you work, ``signoff run signoff/dll_line.toml --only drc,lvs`` takes
about 15 s of wall time, and ``signoff extract signoff/dll_line.toml
dll_line`` writes the extracted netlist to ``build/extracted/dll_line.spice``
in about 6 s. The netlist is flat, keeps the schematic's port order and names
inner nets by their instance path (``x1/n`` becomes ``x1_n``). The picture is
made from the GDS with::

    klayout -zz -r layout/plot_layout.py -rd gds=build/layout/dll_line.gds -rd png=doc/dll_line_layout.png

LVS matches the schematic's devices and 41 ports. The planted fault ``core_via`` leaves
out the via that joins the tracking resistor to ``vdd``, and LVS must fail
on it.

Line delay
----------

The one row of the configuration is the line delay from tap 0 to tap 16 at a
fixed control current of 16 uA (bench ``benches/line_delay.sp``). One
reference edge enters after 100 ns, once the bias has settled, so the
crossing at tap 16 can't belong to an earlier edge. The band of the row (17
to 33 ns) is 25 % wider than the extracted figures over the corners.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Corner
     - Extracted layout (ns)
   * - tt
     - 23.5
   * - ss_cold
     - 23.0
   * - ff_hot
     - 26.7

The figures are from ``signoff run signoff/dll_line.toml`` on the sizes of
the rebalanced bias (pfet sources of 5.8/1.8, four diode units, 25 nA LSB).
Each corner takes under 30 s of CPU on one thread.
