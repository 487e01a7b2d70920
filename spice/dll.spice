* dll: analog top of the delay-locked loop

.subckt dll vdd vss ref iref
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12
+ therm13 therm14 therm15 therm16 therm17 therm18 therm19 therm20 therm21 therm22 therm23 therm24
+ therm25 therm26 therm27 therm28 therm29 therm30 therm31 therm32 therm33 therm34 therm35 therm36
+ therm37 therm38 therm39 therm40 therm41 therm42 therm43 therm44 therm45 therm46 therm47 therm48
+ therm49 therm50 therm51 therm52 therm53 therm54 therm55 therm56 therm57 therm58 therm59 therm60
+ therm61 therm62
+ bin0 bin1 bin2 bin3
+ tap_p0 tap_p1 tap_p2 tap_p3 tap_p4 tap_p5 tap_p6 tap_p7 tap_p8 tap_p9 tap_p10 tap_p11 tap_p12
+ tap_p13 tap_p14 tap_p15 tap_p16
+ tap_n0 tap_n1 tap_n2 tap_n3 tap_n4 tap_n5 tap_n6 tap_n7 tap_n8 tap_n9 tap_n10 tap_n11 tap_n12
+ tap_n13 tap_n14 tap_n15 tap_n16
+ late clk_s boost

xbias vdd vss iref vbp vbpc dll_bias
xidac vdd vss vbp vbpc
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12
+ therm13 therm14 therm15 therm16 therm17 therm18 therm19 therm20 therm21 therm22 therm23 therm24
+ therm25 therm26 therm27 therm28 therm29 therm30 therm31 therm32 therm33 therm34 therm35 therm36
+ therm37 therm38 therm39 therm40 therm41 therm42 therm43 therm44 therm45 therm46 therm47 therm48
+ therm49 therm50 therm51 therm52 therm53 therm54 therm55 therm56 therm57 therm58 therm59 therm60
+ therm61 therm62
+ bin0 bin1 bin2 bin3
+ ictl dll_idac
xline vdd vss ref ictl
+ tap_p0 tap_p1 tap_p2 tap_p3 tap_p4 tap_p5 tap_p6 tap_p7 tap_p8 tap_p9 tap_p10 tap_p11 tap_p12
+ tap_p13 tap_p14 tap_p15 tap_p16
+ tap_n0 tap_n1 tap_n2 tap_n3 tap_n4 tap_n5 tap_n6 tap_n7 tap_n8 tap_n9 tap_n10 tap_n11 tap_n12
+ tap_n13 tap_n14 tap_n15 tap_n16
+ s0 s16 clk_s boost dll_line
xpd vdd vss s0 s16 late dll_pd

* routing between the blocks, estimated
cwvbp vbp vss 20f
cwvbpc vbpc vss 20f
cwict ictl vss 30f
* Sense wires from the line's pins to the detector, of equal length. The
* drawn line carries their 24 fF inside the core.
cws0 s0 vss 2f
cws16 s16 vss 2f
.ends dll
