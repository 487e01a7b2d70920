* IDAC bias mirror

* Junction areas count a 0.29 um diffusion strip on each side of every
* finger, unshared, so they slightly overstate the drain and source loads.

.subckt dll_bias vdd vss iref vbp vbpc

* reference diode, 10 uA from the bench
xnref iref iref vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=20
+ ad=11.6 as=11.6 pd=103.2 ps=103.2
* 20 fingers of 2/4 at 0.5 uA each, long to keep channel-length modulation off the sink ratios

* sinks for the two pfet branches
xnsink vbp iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=4
+ ad=2.32 as=2.32 pd=20.64 ps=20.64
* 4 of 20 fingers, 2 uA: this ratio sets the IDAC LSB (2 uA over the 100 source fingers below)
xncas vbpc iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=2
+ ad=1.16 as=1.16 pd=9.16 ps=9.16
* 2 of 20 fingers, 1 uA for the cascode gate diode

* replica of the IDAC base cell, diode-connected through its cascode
xpsrc xref vbp vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=6 nf=100
+ ad=43.5 as=43.5 pd=358 ps=358
* 100 source fingers of 1.5/6, 20 nA each, same finger as every IDAC source
xpcas vbp vbpc xref vdd sky130_fd_pr__pfet_01v8 w=120 l=1.5 nf=100
+ ad=34.8 as=34.8 pd=298 ps=298
* same cascode finger and density as the cells, so xref matches their source drains

* cascode gate
xpgate vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=1.5 nf=1
+ ad=0.435 as=0.435 pd=3.58 ps=3.58
* one cascode finger at 50 times the cell density: its extra vsg, about 0.23 V, is the source headroom

* estimated wire loads of the bias lines
cvbp vbp vss 20f
cvbpc vbpc vss 20f

.ends dll_bias
