* Small line and IDAC for the INL bench's netlist reader

* line header only, with the boost port last
.subckt dll_line vdd vss ref ictl
+ tap_p0 tap_p1 tap_p2 tap_p3 tap_p4 tap_p5 tap_p6 tap_p7 tap_p8
+ tap_p9 tap_p10 tap_p11 tap_p12 tap_p13 tap_p14 tap_p15 tap_p16
+ tap_n0 tap_n1 tap_n2 tap_n3 tap_n4 tap_n5 tap_n6 tap_n7 tap_n8
+ tap_n9 tap_n10 tap_n11 tap_n12 tap_n13 tap_n14 tap_n15 tap_n16
+ s0 s16 clk_s boost
rbias ictl vss 1k
.ends dll_line

.subckt dll_idac_cell vdd vss vbp vbpc in ictl fingers=8 cascode_fingers=2
+ cascode_length=2
rsource vdd ictl {1e6/fingers}
.ends dll_idac_cell

.subckt dll_idac vdd vss vbp vbpc therm0 therm1 bin0
+ ictl
* base cell, its cascode length from the cell's default
xbase vdd vss vbp vbpc vdd ictl dll_idac_cell fingers=64 cascode_fingers=16 $ always on
xunary0 vdd vss vbp vbpc therm0 ictl dll_idac_cell fingers=8
xunary1 vdd vss vbp vbpc therm1 ictl dll_idac_cell fingers=8
xbinary0 vdd vss vbp vbpc bin0 ictl dll_idac_cell fingers=1 cascode_fingers=1
+ cascode_length=8
.ends dll_idac
