Design notes
============

Each failure met while the design was built is kept here with its cause and
its fix. Figures are from the schematic.

Stage out of headroom at the slow cold corner
---------------------------------------------

The first stage had its current sources at W = 1.6 um, L = 2 um (pfet) and
W = 0.6 um, L = 3.5 um (nfet), with regular-threshold switches. At ss, 1.62 V
and -20 C the line got shorter by 0.3 tap for a 20 mV supply step at 20 uA of
control current, and by 0.5 tap at 40 uA. Widening the switches made it worse.
The cause was headroom: with the pfet threshold near 0.9 V at that corner, the
source and switch in series left the source in its linear region, so the
current followed the supply. The sources were doubled in width (overdrive
about 0.3 V at 10 uA) and the pfet switch became a low-threshold device. The
line then delays by C (vdd - VT) / I as planned, the slow cold corner is the
shortest per unit current and the fast hot one the longest.

Edge followed to the wrong period
---------------------------------

An early characterisation took tap 16's first crossing after tap 0's as the
line delay, and read 21 ns where the line held 53 ns, one period less. The
delay is now taken by following one edge through taps 4, 8 and 12, each the
first crossing after the one before, in the benches and in the lock figures.

Transient step limited by the print step
----------------------------------------

A print step of 50 ps also capped ngspice's internal step, and 400 ns of the
line took 100 s. With a 0.2 ns print step and KLU the same run takes 20 s and
the line delay moves by 0.2 %.

Phase detector bench stopped on the vernier breakpoints
-------------------------------------------------------

With a 20 ps step the phase detector bench stopped with 'timestep too small'
where the data pulse, 5 ps longer in period than the clock, ended an edge. A
5 ps step runs through.
