Lock and supply benches
=======================

The lock bench runs the whole loop in two ngspice runs. The search run starts
from reset with the logic in Icarus through ``d_cosim`` and stops where
``locked`` rises, or two cycles past the 80-cycle limit. The code is read
back from the logic's ``code[9:0]`` outputs at that point. The hold run then
simulates the same circuit without co-simulation, with that code held at the
inputs of the same kit-cell drivers of the IDAC. Both runs carry the same
kit-cell loads on the taps, on ``late`` and on ``clk_s``. You start it with
``make lock`` or ``signoff sim signoff/dll.toml lock --corner tt --at fref=32e6``.

The hold run keeps the supply at nominal for eight reference cycles, then
20 mV above it until cycle 15 and 20 mV below it until cycle 22. Each figure
is taken from the last four edges before the next step, followed from tap 0
through taps 4, 8 and 12 to tap 16.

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

Run time and accuracy
---------------------

The step cap and tolerances were chosen against a tight reference run of the
hold circuit at tt, 24 MHz and code 384 (first-cut line, no co-simulation,
five reference cycles). The table gives the delay from tap 0 to tap 16 of
the third and fourth edge and the CPU time of the whole run, with about
70 s of it spent reading the netlist.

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

The hold run therefore uses a 100 ps cap with the default tolerances, which
errs by about 20 ps on a line delay. Device bypass is not used, because it
moved the delay by 0.4 ns. The search run only has to take the decisions that
the transistors would, so it uses a 200 ps cap; its figures are the lock
cycle count and the code, and every delay figure comes from the hold run.

Note that reading the netlist costs time that grows with the square of the
number of kit devices: 200, 400 and 800 nfet instances took 1.4, 2.9 and
11.1 s, and the whole loop about 70 s a run. Each kit device is a
subcircuit with its own copy of the model bins, and ngspice looks them up by
name.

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
window, for the 3 % agreement that the split needs.
