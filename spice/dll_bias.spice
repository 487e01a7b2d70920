* IDAC bias mirror

.subckt dll_bias vdd vss iref vbp vbpc

* Junction areas count a 0.29 um diffusion strip on each side of every
* finger, unshared.

* reference diode, 20 fingers of 2/4 at 0.5 uA, long to keep the sink ratios
xnref iref iref vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=20
+ ad=11.6 as=11.6 pd=91.6 ps=91.6

* Set the LSB here. Five of the twenty reference fingers give 2.5 uA into
* the 100 replica source fingers, so 25 nA a finger. Full scale then brings
* the line under 19 ns at every corner and code 0 within 46 to 75 ns. Scale
* nf and w of this device to rescale every IDAC cell together.
xnsink vbp iref vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=5
+ ad=2.9 as=2.9 pd=22.9 ps=22.9

* cascode gate sink, two reference fingers for 1 uA
xncas vbpc iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=2
+ ad=1.16 as=1.16 pd=9.16 ps=9.16

* replica source, the base cell's 100 fingers of 1.5/6
xpsrc xref vbp vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=6 nf=100
+ ad=43.5 as=43.5 pd=358 ps=358

* Close the diode through a replica cascode at the cells' density (100 nA a
* 1.2/1.5 finger), so xref sits where every cell's source drain sits.
xpcas vbp vbpc xref vdd sky130_fd_pr__pfet_01v8 w=30 l=1.5 nf=25
+ ad=8.7 as=8.7 pd=74.5 ps=74.5

* cascode gate diode, 1.2/3 at 1 uA
* Its vsg exceeds a cell cascode's by the sources' drain headroom, about
* 0.2 V at every corner.
xpgate vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=3 nf=1
+ ad=0.348 as=0.348 pd=2.98 ps=2.98

.ends dll_bias
