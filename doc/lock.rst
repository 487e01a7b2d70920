Lock and supply benches
=======================

The lock bench runs the whole loop in two ngspice runs. The search run starts
from reset with the logic in Icarus through ``d_cosim`` and stops where
``locked`` rises, or two cycles past the 80-cycle limit. The code is read
back from the logic's ``code[9:0]`` outputs at that point. The hold run then
simulates the same circuit without co-simulation, with that code held by
tying each IDAC input to ``vdd`` or ground. Both runs carry the same
kit-cell loads on the taps, on ``late`` and on ``clk_s``. You start it with
``make lock`` or ``signoff sim signoff/dll.toml lock --corner tt --at fref=32e6``.

The hold run keeps the supply at nominal for 22 reference cycles, then
20 mV above it until cycle 27 and 20 mV below it until cycle 32. Each figure
is taken from the last three edges before the next step, followed from tap 0
through taps 4, 8 and 12 to tap 16, and the window before the steps must
start at cycle 18 or later. The run starts from the operating point of a
line that does not switch, and its delay creeps up over the first cycles
(design notes, Hold run read during the line's warm-up). Until this
revision the steps came at cycles 8 and 13 and the first window at the
fourth edge, which read the line during that warm-up.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - Definition
   * - ``lock_cycles``
     - Rising reference edges after reset release, up to and including the
       one at which ``locked`` rises (search run)
   * - ``lock_code``
     - Code read back at lock (search run)
   * - ``delay_periods``
     - Line delay from tap 0 to tap 16 over the reference period, before the
       supply steps (hold run)
   * - ``phase_error_ps``
     - Difference of that delay from one period (hold run)
   * - ``supply_shift_tap``
     - Larger change of the line delay after the upward and the downward
       step, in taps of one sixteenth of the period (hold run)

Search end and duty cycle
-------------------------

The search run saves the logic's ``boost`` output with the code readback.
``boost`` falls on the edge of the last search decision, and the code read a
quarter period after that fall is printed as ``search_end_code``, ahead of the
lock figures. The bench fails if ``boost`` is not high at reset release or
rises again after its fall, and prints no search end code when it never falls.
The hold run ties the line's ``boost`` input to ground, as the search leaves
it.

The reference has a duty cycle of 0.5 unless the bench is given another with
``--at duty=VALUE``, which signoff passes to the bench as ``SIGNOFF_DUTY``.
Both runs then use it for the width of the reference pulse, for example::

   signoff sim signoff/dll.toml lock --corner tt --at fref=40e6 --at duty=0.4

Band runs
~~~~~~~~~

``make lock-band`` runs the lock bench outside CI at 28 and 36 MHz at every
corner, and at tt and 40 MHz with duty cycles of 0.4 and 0.6. Each of the
eight points runs in its own folder under ``build/lock-band/`` (for example
``build/lock-band/ss_cold-36e6``), eight at a time, about 5 CPU hours in all.
``scripts/lock_band.py`` then reads the bench log of every point, prints one
table and writes it to ``build/lock-band/table.rst``. A row gives the lock
cycles, the search end code, the frozen code and their difference, the delay
in periods, the phase error, the supply step and the CPU time of both runs,
and names each limit that the point misses (the search end against 3 LSB
from the frozen code, the others against their rows). The script exits with
1 when a point can't be read, for example when its bench stopped with an
error.

The band was run once on the extracted line with the buffer pair's own
drive (``make lock-band``, the eight points eight at a time on this machine,
188 CPU minutes in all):

.. list-table::
   :header-rows: 1
   :widths: 12 10 8 10 12 10 10 14 12 12

   * - Corner
     - fref (MHz)
     - Duty
     - Lock cycles
     - Search end
     - Frozen code
     - End - frozen (LSB)
     - Phase error (ps)
     - Supply step (tap)
     - CPU (s)
   * - tt
     - 28
     - 0.5
     - 64
     - 195
     - 195
     - 0
     - 103.0
     - 0.118
     - 1522
   * - tt
     - 36
     - 0.5
     - 56
     - 395
     - 395
     - 0
     - 98.7
     - 0.120
     - 1284
   * - ss_cold
     - 28
     - 0.5
     - 64
     - 161
     - 161
     - 0
     - 11.8
     - 0.032
     - 1496
   * - ss_cold
     - 36
     - 0.5
     - 60
     - 361
     - 360
     - +1
     - 51.2
     - 0.028
     - 1256
   * - ff_hot
     - 28
     - 0.5
     - 60
     - 279
     - 278
     - +1
     - 126.5
     - 0.121
     - 1539
   * - ff_hot
     - 36
     - 0.5
     - 56
     - 511
     - 511
     - 0
     - 123.4
     - 0.129
     - 1322
   * - tt
     - 40
     - 0.4
     - 72
     - 497
     - 495
     - +2
     - 27.8
     - 0.115
     - 1476
   * - tt
     - 40
     - 0.6
     - 68
     - 497
     - 496
     - +1
     - 69.4
     - 0.115
     - 1409

No point misses a limit, and every search ends within 2 LSB of the frozen
code. The phase error still moves with the duty cycle at tt and 40 MHz:
27.8 ps at 40 %, 114.3 ps at 50 % (the sign-off point) and 69.4 ps at 60 %,
against 143 and 218 ps for the landed line at 50 and 58 %. The mechanism is
not found; with the new drive the three duty cycles stay within 87 ps of
each other and within the row.

Run time and accuracy
---------------------

Nearly all of the CPU time of a bench goes into its transients, and three
quarters of that into device evaluation. Reading, expanding and parsing the
whole loop takes about 9 s, and its operating point under 1 s. The table
gives CPU times on one core at tt, with the schematic and its estimated
wiring, split by ngspice's ``rusage all`` where a split is given.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Run (tt)
     - Reading (s)
     - Transient (s)
     - CPU (s)
   * - Hold deck stopped after 10 ps
     - 8.5
     - 0.9
     - 9.4
   * - INL sample at 32 MHz, one search run of 6.75 periods
     - 13
     - 95
     - 108
   * - INL sample at 32 MHz, one search run of 5 periods
     -
     -
     - 95
   * - Search run at 40 MHz, lock after 56 cycles, code 994
     -
     -
     - 664
   * - Hold run at 40 MHz, 22 cycles (sign-off run, machine shared)
     -
     -
     - 298
   * - Hold run at 40 MHz, 18 cycles
     -
     -
     - 230
   * - Hold run at 24 MHz, 22 cycles (sign-off run, machine shared)
     -
     -
     - 507
   * - Hold run at 24 MHz, 18 cycles
     -
     -
     - 412

Reading is therefore not worth a setting in a deck. ``set skywaterpdk`` cut
the CPU time of that hold deck from 9.4 to 7.7 s, and it can only be given in
``.spiceinit``, which the sign-off command writes from the ``init`` lines of
the configuration's ``[spice]`` table. On the INL deck of the extracted line
it gave no gain: reading took 18.7 s with it and 17.6 s without it, and the
whole run 104 against 100 s, with both run at once. Device
evaluation scales with the number of accepted time points, so the levers are
the simulated length and the step cap.

The step cap and tolerances were chosen against a tight reference run of the
hold circuit at tt, 24 MHz and code 384 (first-cut line, no co-simulation,
five reference cycles). The table gives the delay from tap 0 to tap 16 of
the third and fourth edge and the CPU time of the whole run.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Settings
     - Third edge (ps)
     - Fourth edge (ps)
     - CPU (s)
   * - 20 ps cap, ``reltol=1e-4`` (reference)
     - 30707
     - 30851
     - 438
   * - 100 ps cap
     - 30724 (+17)
     - 30874 (+23)
     - 169
   * - 200 ps cap
     - 30772 (+66)
     - 30949 (+99)
     - 142
   * - 200 ps cap, ``reltol=2e-3``
     - 30786 (+79)
     - 30944 (+94)
     - 128
   * - 100 ps cap, ``bypass=1``
     - 30296 (-411)
     - 30406 (-444)
     - 174
   * - 200 ps cap, ``bypass=1``, ``chgtol=1e-13``
     - 30516 (-191)
     - 30654 (-196)
     - 118

The same comparison on the present line at tt, 40 MHz and code 994 gives
the line delay over one period, read on the edges of cycles 4 to 7 after
the operating point, and the transient time of eight cycles.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Settings
     - Delay over one period (ps)
     - Transient (s)
   * - 20 ps cap, ``reltol=1e-4`` (reference)
     - 211 to 214
     - 336
   * - 100 ps cap
     - 234 to 236 (+22)
     - 100
   * - 200 ps cap
     - 271 to 281 (+64)
     - 71

The hold run therefore uses a 100 ps cap with the default tolerances, which
reads a line delay about 20 ps long. Device bypass is not used, because it
moved the delay by 0.4 ns. The search run only has to take the decisions that
the transistors would, so it uses a 200 ps cap. Its figures are the lock
cycle count and the code, and every delay figure comes from the hold run.
The cap does not move the code at which the detector changes its decision
(see Static phase error), so a finer cap in the search would cost time
without moving the frozen code.

The simulated lengths were cut as follows. Both were first tried on the
records of a whole sign-off run, whose waveforms hold every edge needed, and
then run once.

.. list-table::
   :header-rows: 1
   :widths: 22 26 52

   * - Bench
     - Change
     - Effect
   * - INL
     - One edge after three periods in place of two edges after four, runs
       of 5 periods in place of 6.75
     - On the 90 samples, INL within 0.0026 tap of the old figure, mean plus
       3 sigma +0.0010 (tt), +0.0006 (ss_cold) and -0.0001 tap (ff_hot).
       Nominal samples 0.0454 against 0.0436 tap at tt (95 against 116 s)
       and 0.1545 against 0.1567 tap at ss_cold (two runs, 188 against
       268 s)
   * - Lock, hold run
     - Supply steps at cycles 8, 13 and 18 in place of 8, 15 and 22, three
       edges a window in place of four
     - On the seven sign-off points, phase error +0.3 to +6.2 ps and supply
       shift -0.004 to +0.005 tap. At tt and 40 MHz 235.4 ps and 0.2426 tap
       against 233.0 ps and 0.2374 tap, 230 against 298 s. At tt and 24 MHz
       (hold run alone at code 326) 58.5 ps and 0.0318 tap against 54.7 ps
       and 0.0296 tap, 412 against 507 s

Note that a search run reads a line delay of at most 1.8 periods. A start
code that leaves the line longer than that fails the sample, because the
edge does not reach tap 16 within the 5-period run.

On the extracted line a whole-loop deck holds the devices below.

.. list-table::
   :header-rows: 1
   :widths: 52 16 32

   * - Block
     - MOS
     - Other devices
   * - Line, extracted
     - 844
     - 20 poly resistors, 2161 capacitors
   * - IDAC, 68 cells
     - 680
     - 71 capacitors
   * - Bias and detector
     - 45
     -
   * - Kit-cell loads on the taps, ``late`` and ``clk_s``
     - 82
     -
   * - Kit-cell drivers of the 67 IDAC inputs (search and supply runs, and
       the hold run before the change below)
     - 268
     -

By ``rusage all``, the search run at ss_cold and 40 MHz (lock 56 cycles
after reset) took 8394 accepted time points in 60 cycles, 140 a cycle
against the 125 that the 200 ps cap allows, at 6.6 Newton iterations a
point. The hold run at tt, 24 MHz and code 96 took 7724 points in 18 cycles,
429 a cycle against 417, at 4.0 iterations. The cap therefore sets the step
nearly everywhere. Of the transient time of either, 77 to 78 % went into
loading the matrix (device evaluation), 11 % into factoring it and 3 % into
solving it. A cycle costs in proportion to the devices, and the 67 drivers
were a seventh of them.

The changes below were each compared with the deck as it was, at the same
code. The machine was shared, and the CPU time of one deck varied by up to a
fifth between runs made at different moments, so the number of accepted
time points is given where a change acts through it.

.. list-table::
   :header-rows: 1
   :widths: 24 22 34 20

   * - Change
     - Run (extracted line)
     - Figures
     - CPU (s)
   * - Hold run: IDAC inputs tied to ``vdd`` or ground, in place of kit
       buffers held by sources
     - Hold run at tt, 24 MHz, code 96 (the lock code)
     - Phase error 110.53 against 110.49 ps, supply shift 0.09407 against
       0.09406 tap, no edge delay moved by more than 0.07 ps
     - 405 against 503
   * - The same
     - Hold run at tt, 24 MHz, code 326, both run at once
     - Every edge after the second within 0.01 ps, supply shift 0.07816 tap
       in both
     - 451 against 538 (transient)
   * - The same
     - Hold run at ss_cold, 40 MHz, code 473 (the lock code), against the
       sign-off run
     - Phase error 138.71 ps and supply shift 0.11637 tap in both
     - 282 against 318
   * - INL: each run pauses just after the measured edge passes taps 0, 4,
       8 and 12 and ends where it passes tap 16, in place of running on to
       5 periods
     - Nominal samples at tt, ss_cold and ff_hot, 32 MHz
     - The same time points up to the end, so the same tap times and INL
       (0.01712, 0.01819 and 0.02150 tap). The runs end at 4.24 to 4.27
       periods, with 15 % fewer time points
     - 98 against 111 at tt with both run at once, 94 against 106 on
       average over five pairs at the three corners
   * - INL: the IDAC and its bias replaced by a current source into ``ictl``
       at the held code, 25.2 nA a code above a base of 100 codes (the
       ``idac`` bench at tt), in place of the IDAC's 680 transistors and 67
       code inputs
     - Nominal samples at tt, ss_cold and ff_hot, 32 MHz, each found at its
       start code in one run
     - INL 0.01713, 0.02204 and 0.01677 tap against 0.01712, 0.01819 and
       0.02150 with the IDAC, line delay 31.36, 31.01 and 31.76 ns. The
       moves at ss_cold and ff_hot (+0.004 and -0.005 tap) were not
       separated; the held current differs from the IDAC's at those corners,
       so the frozen delay sits elsewhere in the search's 3 % window. With
       the IDAC's devices gone from the netlist, each seed draws the line's
       mismatch anew: over the 30 samples of each corner the new INL does not
       correlate with the old (coefficients 0.04, -0.20 and -0.20), and mean
       plus 3 sigma went from 0.094, 0.120 and 0.096 tap to 0.073, 0.097 and
       0.082 tap. The two sets are different draws, and their difference is
       a measure of what 30 samples resolve
     - 51, 49 and 48 against 94 to 106

The pause for tap 0 is dated on the reference edge at three periods, where
the source already places a time point, and the later pauses on a tap
voltage alone, which sets no breakpoint. In all three samples the time
points matched those of the full run up to the end. While the line is shorter
than two periods, each tap of the chain is still low when the edge passes
the one before it, so every pause falls on the same edge. A run whose edge
never reaches a tap runs on to its full length and fails as before.

The following were tried and not kept.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Change
     - Effect
   * - Search run: IDAC inputs fed from the logic's bridges through 3 kohm,
       about the output resistance of a kit ``buf_1``, in place of kit
       buffers
     - 12 to 18 % less CPU time a time point, and no time reversal. At tt and
       24 MHz every trial and the lock (60 cycles, code 96) were the same.
       At ss_cold and 40 MHz the trial at code 472 read short where the kit
       buffers read long, one code from the lock code, so the search locked
       after 64 cycles in place of 56, at the same code 473. The supply
       bench's loop run (tt, 40 MHz) locked after 64 cycles in place of 68,
       with ``loop_ua`` 253.10 against 253.60 uA. A trial that close to the
       detector's threshold follows any small change of the circuit, but the
       lock cycle count is a figure, so the buffers stay
   * - Supply steps at cycles 8, 12 and 16, or 7, 11 and 15
     - Read on the hold records of a whole sign-off run (steps at 8, 13 and
       18) with each window moved to the same place after its step. At tt
       and 24 MHz (code 96) the supply shift moved from 0.094 to 0.119 tap,
       and at ss_cold and 24 MHz from 0.010 to 0.034 tap. A first step at
       cycle 7 moved the phase error by 12 to 25 ps at every point
   * - INL edge taken after two periods in place of three
     - On the 90 samples of a sign-off run, single samples moved by up to
       0.011 tap and the mean plus 3 sigma by -0.004 (tt), -0.004 (ss_cold)
       and -0.005 tap (ff_hot)
   * - ``abstol=1e-10`` in the hold run
     - Newton iterations 30885 against 30891, figures unchanged. The
       iterations are not set by the current tolerance

From the CPU times of the last sign-off run (search runs 8362 s, hold runs
about 2630 s, INL samples 8914 s, supply loop run 960 s), the hold and INL
changes save about 25 of its 343 CPU minutes, or 7 %. A whole run has not
been made with them. Per run against the budgets:

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Run
     - Budget
     - Now (extracted line, tt)
   * - Lock bench at 24 MHz
     - 12 min
     - 29 min: search 1338 s (64 cycles, 21 s a cycle), hold 405 s
   * - INL sample
     - 100 s
     - 85 to 102 s
   * - Supply bench
     - 15 min
     - 16 min (960 s, loop run, unchanged)

The lock budget cannot be met with these decks. The search run takes about
60 cycles to lock, and each costs about 21 s at 24 MHz with the step already
held at the 200 ps cap. Twelve minutes would need fewer cycles to lock or
fewer devices in the search run, and the only devices that could go, the kit
buffers on the IDAC inputs, moved a trial. A coarser cap moved the decision
code by up to two codes at ss_cold and 24 MHz (see Static phase error), at
35 ps a code.

Line current of the INL bench
-----------------------------

The INL bench holds the code for the whole run, and ``ictl`` comes from the
loop's own transistors. ``dll_bias`` is fed from the bench reference current
(10 uA with 20 Mohm and 1 pF), and one ``dll_idac_cell`` stands for every
IDAC cell that is on at the held code, with its input tied to ``vdd``. The
cells that are off are left out. The merged cell has one source finger an
LSB (the base cell's 100 plus the code) and cascode fingers at the base
cell's density of one finger for 4 LSB. Where the count is not a multiple of
4, the cascode fingers are rounded to a whole number and their length is
stretched to keep the density, as in the 2 and 1 LSB cells. The bench reads
the base cell's fingers and cascode length from ``dll_idac`` and the line's
ports from ``dll_line`` in the netlist under test, and ties a ``boost`` port
of the line to ground, because the boost is off while the code is held. The
deck also carries the estimated wiring of the IDAC row and of the routes
between the blocks (80 fF on ``ictl``, 70 fF on ``vbp`` and on ``vbpc``).
Mismatch of the merged cell moves the current, and with it the delay at the
held code, but it is common to every stage and does not enter the INL
against the line through the end taps.

ngspice draws the kit's mismatch device by device in the order of the
netlist, so the line is placed first in the deck and the bias and IDAC last.
The line, the detector and the loads then keep the draws that a deck without
the bias and IDAC gives them. This was checked on the deck of sample 1 of the
previous bench (tt, seed 1, ideal current into ``ictl``), run by hand in
ngspice with a bias and a merged cell of 387 fingers added, the cell driving
50 kohm in place of ``ictl``.

.. list-table::
   :header-rows: 1
   :widths: 46 18 16 20

   * - Deck (tt, seed 1, extracted line)
     - Line delay (ps)
     - INL (tap)
     - Largest tap move (ps)
   * - As the bench
     - 31296.90
     - 0.04231
     -
   * - Bias and IDAC added after the loads
     - 31296.62
     - 0.04230
     - 0.32
   * - Bias and IDAC added before the line
     - 31333.76
     - 0.05050
     - 239
   * - Bias and IDAC added after the loads, on a supply of their own
     - 31296.90
     - 0.04231
     - 0.001

The move of the second deck grows evenly along the line. It comes from the
20 uA that the added blocks draw through the 2 ohm supply resistor, and it
is gone when they have a supply of their own.

Both benches were then run on the same draws at every corner, nominal
(``--samples 0``) and with 8 mismatch samples (``--samples 8``, seeds 1 to
8), with ``signoff sim`` on the ``inl`` bench and ``--corner C --at
fref=32e6``. The line is extracted from its layout, and the detector, bias and IDAC are
schematics. The previous bench held 25.2 nA a code above a base of 100 codes
as an ideal current into ``ictl``. Every sample found its period in the first
run, at the corner's start code (287, 251 and 384), so both benches froze the
same code and the held current set where the delay fell in the 3 % window.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Sample
     - tt, ideal
     - tt, IDAC
     - ss_cold, ideal
     - ss_cold, IDAC
     - ff_hot, ideal
     - ff_hot, IDAC
   * - nominal
     - 0.01713
     - 0.01714
     - 0.02204
     - 0.01815
     - 0.01677
     - 0.02128
   * - 1
     - 0.04231
     - 0.04307
     - 0.04987
     - 0.05208
     - 0.04312
     - 0.04177
   * - 2
     - 0.05116
     - 0.05254
     - 0.05580
     - 0.05323
     - 0.05124
     - 0.05463
   * - 3
     - 0.04379
     - 0.04308
     - 0.06134
     - 0.05727
     - 0.05061
     - 0.05004
   * - 4
     - 0.04281
     - 0.04726
     - 0.05846
     - 0.05719
     - 0.03519
     - 0.04220
   * - 5
     - 0.02125
     - 0.02197
     - 0.04236
     - 0.04175
     - 0.02852
     - 0.02839
   * - 6
     - 0.03823
     - 0.03671
     - 0.05037
     - 0.04418
     - 0.03110
     - 0.03358
   * - 7
     - 0.04401
     - 0.04365
     - 0.05041
     - 0.04840
     - 0.04922
     - 0.04948
   * - 8
     - 0.05625
     - 0.05654
     - 0.06389
     - 0.06029
     - 0.05518
     - 0.05628
   * - Mean of 1 to 8
     - 0.04248
     - 0.04310
     - 0.05406
     - 0.05180
     - 0.04302
     - 0.04455
   * - Sigma of 1 to 8
     - 0.01027
     - 0.01052
     - 0.00711
     - 0.00659
     - 0.01018
     - 0.00992
   * - Mean plus 3 sigma
     - 0.07328
     - 0.07466
     - 0.07538
     - 0.07156
     - 0.07356
     - 0.07430

The INL is in taps. Per sample, the two benches correlate with coefficients
of 0.985, 0.935 and 0.964 at tt, ss_cold and ff_hot, and differ by at most
0.0045, 0.0062 and 0.0070 tap. The IDAC's own mismatch moves a sample's
frozen delay by up to 0.42, 0.55 and 0.74 ns against the ideal current,
which places it elsewhere in the 3 % window. The nominal figures
match those of the whole IDAC at the held code (0.01712, 0.01819 and
0.02150 tap, see Run time and accuracy) more closely than the ideal
current's did. Eight samples resolve the mean plus 3 sigma to about
0.01 tap, so the table shows that the change keeps the draws and moves no
figure beyond that. The row itself is judged on 30 samples.

A sample took 60.1 s of CPU time on average with the bias and IDAC (53.7 to
66.1 s over the 24 samples) and 61.1 s with the ideal current (55.5 to
64.2 s), three samples at a time on a machine shared with other runs. The
16 transistors that the bias and the merged cell add cost no time that
these runs can resolve.

The runs were made on commit 529b9ef, with ``spice/dll_line.spice`` as
committed there (``git diff --stat`` empty, md5sum
``8c43600f61f6702f3cffeaf4e08bb0e4``) and the layout built from it. The four
block netlists and the layout were copied under ``build/`` before the first
run, and every run of both benches read those copies through a copy of the
configuration, so that later changes of the line in the working tree did not
reach them. The new bench was also run once, nominal at tt with
``--schematic``, on a later line that has the ``boost`` port (md5sum
``4c67a14fb849a93ab4909f969ca7185b``). It tied ``boost`` to ground and ran.
Its figures are those of a line still being changed and are not recorded
here. The extracted line could not be run then, because its layout had no
``boost`` label yet.

Static phase error
------------------

The phase error at lock adds the detector's offset, the code at which
tracking stops and the hold run's own reading. To separate them, the loop was
run without co-simulation at fixed codes near the frozen one, with the three
step caps. Each run gives the line delay over one period on the edges of
cycles 4 to 7 after the operating point and the detector's decision on each
of them (``late`` before the tap 0 edge, 1 asks for a higher code).

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Code (tt, 40 MHz)
     - 20 ps cap, ``reltol=1e-4``
     - 100 ps cap
     - 200 ps cap
   * - 990
     -
     -
     - +331 ps, 111
   * - 994
     - +214 ps, 111
     - +236 ps, 111
     - +281 ps, 111
   * - 996
     -
     - +215 ps, 111
     -
   * - 998
     - +173 ps, 011
     - +190 ps, 011
     - +240 ps, 101
   * - 1000
     -
     - +174 ps, 001
     -
   * - 1002
     - +132 ps, 000
     - +157 ps, 000
     -
   * - 1006
     - +92 ps, 000
     -
     -

At every cap the decision changes at code 998, where successive cycles
disagree. The cap moves the delay read at a code, but not the code at which
the detector changes its decision, so the search run's own accuracy does not
move the frozen code. The 233 ps of the sign-off run at tt and 40 MHz (code
994) split as follows.

.. list-table::
   :header-rows: 1
   :widths: 70 30

   * - Part
     - ps
   * - Detector and sense path: line delay over one period where ``late``
       changes, reference settings (code 998)
     - 173
   * - Tracking stopped 4 codes below that (994), at 10.3 ps a code
     - 41
   * - The hold run's 100 ps cap reads the line long
     - 22

The search run judged code 995 short, where the fixed-code runs judge 994 and
996 long. Without co-simulation and with the 200 ps cap, a step from code
1005 to 994 settled within two cycles, and a step from 988 to 995, the way
tracking came, read long on every edge after it. Neither a slow bias nor the
direction of approach therefore explains the early stop, and what the
co-simulated run does differently was not isolated. The detector's decision
is uneven over about four codes in every run, and tracking stops at its
second reversal, so one decision in that band can end it.

At ss_cold and 24 MHz the reference settings read code 411 at +327 ps and
long, and code 414 at +218.5 ps and short, against +216.7 ps with the 100 ps
cap, so at this corner the hold run's reading is within 2 ps. With the
100 ps cap the decision changes between codes 410 (+363 ps, long) and 412
(+290 ps, short), and with the 200 ps cap between codes 410 (+415 ps) and 414
(+262 ps). The detector's offset at this corner therefore lies between 218
and 327 ps, and the 216 ps of the sign-off run (code 414) is that offset,
with tracking stopped at the change or up to three codes (35 ps a code)
above it. Tracking there climbed one code every four cycles from 407 to 415.
A step from code 410 to 414 (200 ps cap) settled the line within two cycles,
yet the detector read long on 7 of the 9 edges that followed, where a run
that starts at 414 reads short on all of them. Near its change the
detector's decision depends on its history.

With the search run's cap and with the hold run's cap the decision changes
at the same code, or within two codes at ss_cold, so the settings were left
as they are. A 100 ps cap in the search would cost about 40 % more
transient time (100 against 71 s for eight cycles at tt and 40 MHz), some
260 s of the search run there, and move no frozen code. The row's 150 ps is
out of reach of the benches' settings, because the detector alone asks for
173 ps at tt and 40 MHz and for more than 218 ps at ss_cold and 24 MHz. A
20 ps cap in the hold run would remove its own 22 ps at 3.4 times the
transient time.

The fixed-code runs above were made on the landed line with its 200 kohm
feeds. They start from the operating point, and the search run from reset,
so the two differ in the state of the line's buffer pair, which follows the
main bias through 200 kohm with about 1.3 us. On the present line
at tt and 32 MHz the search run froze code 295 where its own edges read the
line 9 to 41 ps short, and a fixed-code run at 295 read it 207 ps short after
ten cycles. The difference is the buffer pair's feed current, which is of
opposite sign in the two runs (design notes, Search misled by the buffer
pair's settling). The detector itself changed its decision there where the
sense ramps crossed within about 5 ps. Most of the phase error is therefore
the bias, not the detector or the step cap.

Supply bench
------------

The supply row is taken at tt, 1.8 V, 27 C and 40 MHz, with the loop locked.
The bench splits the run in two. The loop run is the search run of the lock
bench, with the bench's reference current fed from its own source, and it
continues eight and a half cycles past lock. Its supply current is averaged
over cycles 4 to 8 after lock (``loop_ua``). The inputs that the logic saw
(``clk``, ``rst_n``, ``late`` and the 16 sampled taps, taken at the kit-cell
buffers) are then replayed through 1 kohm into the logic's kit-cell netlist,
whose outputs are loaded by kit buffer inputs like the IDAC drivers. Its own
supply current over the same window is ``logic_ua``. The replayed logic must
lock within half a cycle of the co-simulated one, or the bench fails.
``idd_ua`` is the sum.

``make supply-compare`` runs the split bench and the whole run with the logic
as kit cells (``benches/supply_whole.sp``, over an hour of CPU) over the same
window, for the 3 % agreement that the split needs. Its whole run had never
locked, because the kit-cell netlist had its power ports after the 100th and
ran unpowered under signoff (the power ports now come first, and the logic's
reset test catches an unpowered netlist). On commit 21cacec, at tt and
40 MHz on the extracted line, the two parts were run one after the other in
run folders of their own: the split bench gave 243.23 uA (loop 239.78,
logic 3.45) and the whole run 241.81 uA, locked at 1.584 us, so the split
reads 0.6 % high. The whole run took about 63 minutes of wall time on one
core of a loaded machine.
