Drawn core of the delay line
============================

The drawn core ``dll_line`` holds the delay line of the schematic in
``spice/dll_line.spice`` together with its bias mirror, the pbias leg with its
boost units, the copy leg of ``pbuf``, the servo of ``nbuf`` and the
supply-tracking resistor. It is drawn by ``layout/dll_line.py`` with
klayout.db alone, one transistor at a time, because the kit's KLayout PCells
can't be loaded here. The device sizes sit in one table near the top of the
script, the finger counts beside it, and the unit counts of the bias mirror
and the resistor segments in eight constants above it, so the layout follows
the schematic when you change them.

Floorplan
---------

The core is a single row between a ``vss`` rail at the bottom and a ``vdd``
rail at the top, 22.4 um apart. Every device is a column of one p stack
hanging from the channel towards ``vdd`` and one n stack standing on the channel
towards ``vss``. The starving sources sit on the rail side and the switches on
the channel side. A channel of three tracks runs along the middle of the row.
The height is set by the keeper's nfet stack on the n side and by the folded
sense source on the p side.

From left to right the row holds:

* the bias mirror: the nfet diode units of ``ictl``, the always-on pbias leg,
  the copy leg of ``pbuf`` and the boost units, each group with its switches,
* the input cell: the back end of the clock buffer, the input buffer and the
  splitter,
* 20 slots of 26.2 um: the two switching dummy stages, stages 0 to 16 and the
  load-only dummy stage,
* the back end of stage 16's clock buffer.

Below the row lie the tracking resistor under the left end of the bias
mirror and the servo of ``nbuf`` right of it. The resistor is one column of
four equal segments of high-resistance poly from ``vdd`` to ``ictl``, and it
is the only poly resistor in the core. Neither buffer line has a poly feed or
a decoupling device. The servo drives ``nbuf``, and ``pbuf`` is held by its
own copy leg.

Each slot is a ``line_stage`` cell (both halves and both keepers) followed by
a loads cell of the same width. Stages 1 to 15 carry ``line_taps`` (two tap
buffers and two gate-only dummies of the sense input). Stages 0 and 16 both
carry ``line_taps_clock``, in which a sense buffer takes the place of the
dummy on half b and the front end of a clock buffer takes its place on half
a, so both end stages see exactly the same loads and wiring. The clock ramp of
stage 0 runs back to the input cell, and that of stage 16 forward to the back
end at the far end of the row, whose output (``clkd``) ends in a short met3
stub without a pin. Both switching dummy stages carry ``line_taps`` as well.
Their tap outputs are inner nets and end in met3 stubs without pins too. The
load-only dummy stage carries the two ``line_load`` cells as columns.

The first switching dummy stage takes the splitter's outputs swapped. The
splitter therefore drives ``spb`` on the bottom track and ``spa`` on the top
track, and no wire crosses.

.. image:: dll_line_layout.png
   :alt: Bias end of the drawn line: bias mirror with the tracking resistor
         and the servo below it, input cell, both switching dummy stages and
         stages 0 and 1

The picture shows the bias end of the row, up to stage 1. It was drawn by
``layout/plot_layout.py`` from the GDS that ``make layout`` wrote for the
sign-off run given under Line delay, so it shows the drawn layout and no
extraction.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20

   * - Part
     - Width (um)
     - Height (um)
   * - Whole core, with resistor, servo and port stubs
     - 626.4
     - 45.2
   * - Row
     - 625.6
     - 23.4
   * - Slot (stage and loads cells)
     - 26.2
     - 23.4
   * - Stage cell
     - 9.1
     - 23.4
   * - Bias mirror
     - 76.9
     - 23.4
   * - Input cell
     - 15.8
     - 23.4
   * - Back end of stage 16's clock buffer
     - 8.9
     - 23.4
   * - Tracking resistor
     - 32.7
     - 8.5
   * - Servo
     - 25.6
     - 20.4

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

Bias mirror
-----------

The unit counts below are constants at the top of the script. A count change
in ``line_bias`` is one edit there.

.. list-table::
   :header-rows: 1
   :widths: 30 50 20

   * - Constant
     - Units in ``line_bias``
     - Now
   * - ``ICTL_DIODE_UNITS``
     - nfet diode units on ``ictl`` (``xnd*``)
     - 4
   * - ``LEG_NFET_UNITS``
     - nfet mirror units of the always-on pbias leg (``xnm1``, ``xnm2`` on
       ``pan``)
     - 2
   * - ``LEG_PFET_UNITS``
     - pfet diode units of the always-on pbias leg (``xpd1`` on ``pap``)
     - 1
   * - ``BOOST_NFET_UNITS``
     - nfet mirror units switched by ``boost`` (``xnm3`` to ``xnm8`` on
       ``pbn``)
     - 6
   * - ``BOOST_PFET_UNITS``
     - pfet diode units switched by ``boost`` (``xpd2`` to ``xpd4`` on
       ``pbp``)
     - 3
   * - ``COPY_NFET_UNITS``
     - nfet mirror units of the copy leg (``xnr*`` on ``rbn``)
     - 2
   * - ``COPY_PFET_UNITS``
     - pfet units of the copy leg (``xpr`` on ``rbp``)
     - 1
   * - ``RESISTOR_SEGMENTS``
     - tracking resistor segments in series (``xr1`` to ``xr4``)
     - 4

The always-on leg, the copy leg and the boost units are drawn alike, as three
groups of columns after the diode units of ``ictl`` and in that order. In
each group the pfet units stand over the first nfet units, one of each in a
column, and the units of the larger count that have no partner stand alone.
The pfet node and the nfet node of the group each run on their own met1 track
of the channel to an nfet switch, and both switches land on the group's
output line from the channel: ``pbias`` for the always-on leg and the boost
units, and ``pbuf`` for the copy leg.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Group
     - Switches
     - Size entry
     - Switch gate
   * - Always-on leg
     - ``xsan``, ``xsap``
     - ``leg_switch`` (2/0.15)
     - ``vdd`` rail
   * - Copy leg
     - ``xsrn``, ``xsrp``
     - ``leg_switch`` (2/0.15)
     - ``vdd`` rail
   * - Boost units
     - ``xsbn``, ``xsbp``
     - ``boost_switch`` (6/0.15)
     - ``boost`` on the middle track

The copy leg holds ``pbuf`` at the voltage of ``pbias`` only while its devices
are those of the always-on leg. It is therefore drawn from the same size
entries (``bias_nmirror``, ``bias_pdiode`` and ``leg_switch``), with the same
finger counts and in the same orientation, right beside the always-on leg.
Only the gate pad of its pfet and the output of its switches reach the
``pbuf`` line in place of the ``pbias`` line. The script stops with an error
if the copy's unit counts differ from the leg's. In the extracted netlist the
inner nodes of both groups carry the same wiring (``pan`` and ``rbn`` 1.78
fF, ``pap`` and ``rbp`` 2.50 fF). The boost units come last, so the ``boost``
pin stays at the right end of the mirror, next to the pins of the input cell.

A build with three nfet and two pfet units in the always-on leg and in the
copy leg, five nfet and two pfet boost units and five tracking segments passed
both DRC decks and matched an edited copy of the schematic, so uneven counts
are drawn correctly. LVS compared 733 devices there as on the drawn counts,
because parallel units and series segments are joined before the comparison.
An odd segment count ends the string on the right of the array, and its
riser then takes the mirrored lane. Every added segment lowers the array by
2.2 um, and up to nine segments the servo still sets the depth of the core.

Servo of nbuf
-------------

The servo (``line_nservo``, instance ``xservo``) is drawn as its own small row
under the bias mirror, with its own ``vss`` and ``vdd`` rails and three bias
lines (``nbuf`` and ``ictl`` on the ``vss`` side, ``pbias`` on the ``vdd``
side). It uses the row's columns and stacks, so its devices are drawn exactly
like those of the line. Its channel holds three met1 tracks: ``ictl`` and
then ``nbuf`` on the lowest, ``d`` and then ``o`` on the middle one, and the
tail on the top one.

The two sides of the amplifier stand in two equal columns, side by side and in
the same orientation. Each column carries the self-cascoded mirror (``xla``
over ``xua``, or ``xlb`` over ``xub``) on its p stack and the input device
under its low-threshold cascode (``xa`` under ``xca``, or ``xb`` under
``xcb``) on its n stack. The columns differ only in the line that the input
device's gate pad reaches (``nbuf`` for ``xa``, ``ictl`` for ``xb``) and in
the net that their inner ends join (``d`` or ``o``). The cascode's gate pad is
placed right of its diffusion, because the input device's pad is on the left.
The tail (``xt``), the ``nbuf`` diode (``xnd``) and the 10/10 nfet capacitor
on ``o`` (``xco``) stand on the ``vss`` rail beside them. The trim (``xpt``)
is drawn as four separate 1/2 fingers and hangs with the feed (``xpf``) from
the ``vdd`` rail over the capacitor.

The servo's rails and lines end on the right in met1 stubs, and five met2
risers there join them to the rails and lines of the row above. The risers
from the servo's ``vdd`` side are the ones nearest to it, so no riser crosses
a stub.

Wiring
------

The rails are met1 over tap strips along the whole row, so every cell is tied
to its well and substrate. Each cell draws its strip's implant 0.125 um and its
well 0.4 um past both ends of the strip, so the strips at the ends of the row
and of the servo's row are enclosed (rules nsd.5a and psd.5a). Four bias lines
run the length of the row on met1, two beside each rail. The buffer pair
(``nbuf``, ``pbuf``) lies next to the rails and the stage pair (``ictl``,
``pbias``) inside it. Every source gate reaches its line through its own poly
contact and a strip of local interconnect.

The sources of the halves and keepers in the stage cell run their strips to
the outer line and carry no contact to either line. The contact is placed
with the cell, on the stage line in stages 1 to 16 and on the buffer line in
stage 0 and the three dummy stages, so all 20 stages remain one cell. The tap
buffers, dummies, sense and clock front ends always sit on the buffer line.

The tracking resistor reaches the row on two met2 risers at the left end of
the bias mirror, one to the ``vdd`` rail and one to the ``ictl`` line, each
landing through a via. The bias mirror holds no met2 of its own apart from
the ``boost`` pin, so the risers of the resistor and of the servo cross its
lines and channel freely.

The channel holds three tracks. The outputs of a stage use the bottom track
(half a) and the top track (half b), both on met2, and each reaches from its
stage to the inputs of the next stage one slot away. The middle track is met1
and carries the short local nets inside the tap and clock buffers. Gates and
drains reach the tracks on local interconnect.

Tap outputs, ``ref``, ``clk_s`` and ``boost`` rise on met3 to pins above the
``vdd`` rail. The clock ramps run on met4 over the row, from stage 0 back to
the clock buffer's back end in the input cell and from stage 16 forward to
its own back end.

Matching
--------

All 20 stage cells are one cell, placed at the same pitch and in the same
orientation, so every stage, the three dummy stages included, drives the same
wire to the next one. Both switching dummy stages carry the same loads cell
as stages 1 to 15, and both end stages carry the same loads cell as each
other. The loads cells have the same width. A sense or clock front end takes
exactly the place of the dummy that stands for it, and every dummy carries a
tie across the channel where the front end has its output, so the stage
output sees the same wiring next to both. Each gate-only device of
``line_load`` is set back from the channel by the sources of the input that
it stands for.

Note that the two clock ramps differ in length. The ramp of stage 0 runs
86 um back to the input cell and that of stage 16 35 um to its back end, so
the extracted ramps carry 10.7 and 6.6 fF. The stage outputs themselves see
the same wiring at both ends (see the table below).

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
   * - ``boost``
     - met3
     - Pin above the last boost switch at the right end of the bias mirror,
       left of ``clk_s`` and ``ref``

``boost`` is a digital input from the logic. It switches the boost units of
the pbias leg through their two 6/0.15 nfet switches and nothing else.

Extracted wiring
----------------

The schematic carries no wiring of its own. Every simulation of ``dll_line``
in sign-off uses the extracted netlist (Magic, capacitance only), both in the
line's own configuration and in the loop's, where the line has its
``layout`` key. The table lists the extracted capacitance of each class of
net, coupling included and counted on both nets. The figures are from the
netlist of ``signoff run signoff/dll_line.toml`` on this layout.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Net
     - Total (fF)
     - Largest parts (fF)
   * - Stage outputs, stages 1 to 15, half a
     - 5.94
     - ``vss`` 2.17, half b 1.55, ``vdd`` 0.64
   * - Stage outputs, stages 1 to 15, half b
     - 6.14
     - ``vss`` 1.63, half a 1.55, ``vdd`` 1.26
   * - Stage 0 outputs (a, b)
     - 5.98, 6.26
     -
   * - Stage 16 outputs (a, b)
     - 5.98, 6.26
     -
   * - Switching dummy outputs ``dsa``, ``dsb``, ``da``, ``db``
     - 5.93, 6.11, 5.93, 6.11
     -
   * - Load-only dummy outputs ``lda``, ``ldb``
     - 5.34, 5.74
     -
   * - Tap ports (each)
     - 2.14 to 2.23
     -
   * - ``ictl``
     - 192
     - ``vss`` 103, ``nbuf`` 79
   * - ``pbias``
     - 265
     - ``vdd`` 155, ``pbuf`` 73
   * - ``nbuf``
     - 232
     - ``vss`` 146, ``ictl`` 79
   * - ``pbuf``
     - 319
     - ``vdd`` 205, ``pbias`` 73
   * - ``s0``, ``s16``
     - 20.2, 20.4
     - ``vss`` 9.2, ``vdd`` 6.3 to 6.4
   * - ``clk_s``
     - 2.4
     -
   * - ``boost``
     - 3.6
     - ``vdd`` 0.88, ``vss`` 0.82, ``pbias`` 0.37

Each stage line runs beside its buffer line for the whole row, so about a
third of its wiring couples to the buffer line. The two outputs of a stage
are coupled to each other by 1.55 fF. Because they switch in opposite
directions, this coupling counts about twice in the delay.

The design benches ``pd``, ``mismatch`` and ``idac`` build parts of the line
from its inner subcircuits, which carry no wiring now. Each of them holds
stage output and bias line figures as its own capacitors, the bias lines
split into the coupling between the paired lines and the rest. These
capacitors must be taken from the table above when the layout changes. The
``stage`` bench instantiates the whole ``dll_line`` and gets the extracted
netlist in sign-off.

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

The whole configuration took 80 s of wall time and 123 s of CPU with
``-j 2``. While you work, ``signoff run signoff/dll_line.toml --only
drc,lvs`` takes about 15 s of wall time, and ``signoff extract
signoff/dll_line.toml dll_line`` writes the extracted netlist to
``build/extracted/dll_line.spice`` (the extraction took 7 s in the sign-off
run). The netlist is flat, keeps
the schematic's port order and names inner nets by their instance path
(``x1/n`` becomes ``x1_n``). The picture is made from the GDS with::

    klayout -zz -r layout/plot_layout.py -rd gds=build/layout/dll_line.gds -rd png=doc/dll_line_layout.png

LVS matches the schematic's 733 devices (after parallel units and series
segments are joined) and 42 ports. The planted fault ``core_via`` leaves out
the via that joins the tracking resistor to ``vdd``, and LVS must fail on it.

Line delay
----------

The one row of the configuration is the line delay from tap 0 to tap 16 at a
fixed control current of 16 uA (bench ``benches/line_delay.sp``). One
reference edge enters after 100 ns, once the bias has settled, so the
crossing at tap 16 can't belong to an earlier edge. The bench holds
``boost`` at ``vss``, so the boost units are off, as they are once the search
has ended, and the always-on leg and the copy leg alone set ``pbias`` and
``pbuf``. The band of the row (17 to 33
ns) is 25 % wider than the extracted figures over the corners.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Corner
     - Extracted layout (ns)
   * - tt
     - 23.56
   * - ss_cold
     - 23.07
   * - ff_hot
     - 26.72

The figures are from ``signoff run signoff/dll_line.toml -j 2`` on this
layout (extracted netlist, no mismatch), which ended SIGNOFF PASS, and
``signoff sim signoff/dll_line.toml line_delay`` gave the same figures at each
corner. In that run the servo held ``nbuf`` within 0.1 mV of ``ictl`` at
every corner, and the copy leg held ``pbuf`` within 1 uV of ``pbias`` at the
operating point. Each corner takes 35 to 38 s of CPU on one thread with
``signoff sim``, the extraction included.
