lock: whole loop from reset, logic in Icarus, then supply steps in hold
.include ../spice/dll_line.spice
.include ../spice/dll_idac.spice
.include ../spice/dll_bias.spice
.include ../spice/dll_pd.spice
.include ../spice/dll.spice
.param vdd=1.8 fref=32e6

* supply: nominal until reference cycle 88, +20 mV until 100, -20 mV until the end at 112
vsup vsup 0 pwl(0 {vdd} {88/fref} {vdd} {88/fref+1n} {vdd+0.02} {100/fref} {vdd+0.02} {100/fref+1n} {vdd-0.02})
rsup vsup vdd 2

* reference through 50 ohm with 1 ns edges
vref refs 0 pulse(0 {vdd} 2n 1n 1n {0.5/fref-1n} {1/fref})
rref refs ref 50

* bench reference current with its source impedance
iiref vsup iref 10u
riref iref 0 20meg
ciref iref 0 1p

* reset released after four reference cycles, so the bias has settled from power-up
vrst rsts 0 pwl(0 0 {4/fref} 0 {4/fref+1n} {vdd})
rrst rsts rsta 50
xbrst rsta 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_1

* loop under test
xdut vdd 0 ref iref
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
+ late clk_s dll

* next-stage input on every tap, estimated
cnp0 tap_p0 0 10f
cnn0 tap_n0 0 10f
cnp1 tap_p1 0 10f
cnn1 tap_n1 0 10f
cnp2 tap_p2 0 10f
cnn2 tap_n2 0 10f
cnp3 tap_p3 0 10f
cnn3 tap_n3 0 10f
cnp4 tap_p4 0 10f
cnn4 tap_n4 0 10f
cnp5 tap_p5 0 10f
cnn5 tap_n5 0 10f
cnp6 tap_p6 0 10f
cnn6 tap_n6 0 10f
cnp7 tap_p7 0 10f
cnn7 tap_n7 0 10f
cnp8 tap_p8 0 10f
cnn8 tap_n8 0 10f
cnp9 tap_p9 0 10f
cnn9 tap_n9 0 10f
cnp10 tap_p10 0 10f
cnn10 tap_n10 0 10f
cnp11 tap_p11 0 10f
cnn11 tap_n11 0 10f
cnp12 tap_p12 0 10f
cnn12 tap_n12 0 10f
cnp13 tap_p13 0 10f
cnn13 tap_n13 0 10f
cnp14 tap_p14 0 10f
cnn14 tap_n14 0 10f
cnp15 tap_p15 0 10f
cnn15 tap_n15 0 10f
cnp16 tap_p16 0 10f
cnn16 tap_n16 0 10f

* kit-cell loads at the boundary: samplers on taps 0 to 16 (16 a dummy), phase detector output, clock
xs0 tap_p0 0 0 vdd vdd tap0 sky130_fd_sc_hd__buf_1
xs1 tap_p1 0 0 vdd vdd tap1 sky130_fd_sc_hd__buf_1
xs2 tap_p2 0 0 vdd vdd tap2 sky130_fd_sc_hd__buf_1
xs3 tap_p3 0 0 vdd vdd tap3 sky130_fd_sc_hd__buf_1
xs4 tap_p4 0 0 vdd vdd tap4 sky130_fd_sc_hd__buf_1
xs5 tap_p5 0 0 vdd vdd tap5 sky130_fd_sc_hd__buf_1
xs6 tap_p6 0 0 vdd vdd tap6 sky130_fd_sc_hd__buf_1
xs7 tap_p7 0 0 vdd vdd tap7 sky130_fd_sc_hd__buf_1
xs8 tap_p8 0 0 vdd vdd tap8 sky130_fd_sc_hd__buf_1
xs9 tap_p9 0 0 vdd vdd tap9 sky130_fd_sc_hd__buf_1
xs10 tap_p10 0 0 vdd vdd tap10 sky130_fd_sc_hd__buf_1
xs11 tap_p11 0 0 vdd vdd tap11 sky130_fd_sc_hd__buf_1
xs12 tap_p12 0 0 vdd vdd tap12 sky130_fd_sc_hd__buf_1
xs13 tap_p13 0 0 vdd vdd tap13 sky130_fd_sc_hd__buf_1
xs14 tap_p14 0 0 vdd vdd tap14 sky130_fd_sc_hd__buf_1
xs15 tap_p15 0 0 vdd vdd tap15 sky130_fd_sc_hd__buf_1
xs16 tap_p16 0 0 vdd vdd tap16 sky130_fd_sc_hd__buf_1
xslate late 0 0 vdd vdd lateb sky130_fd_sc_hd__buf_1
xsclk clk_s 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4

* kit-cell drivers of the IDAC inputs
xdt0 therma0 0 0 vdd vdd therm0 sky130_fd_sc_hd__buf_1
xdt1 therma1 0 0 vdd vdd therm1 sky130_fd_sc_hd__buf_1
xdt2 therma2 0 0 vdd vdd therm2 sky130_fd_sc_hd__buf_1
xdt3 therma3 0 0 vdd vdd therm3 sky130_fd_sc_hd__buf_1
xdt4 therma4 0 0 vdd vdd therm4 sky130_fd_sc_hd__buf_1
xdt5 therma5 0 0 vdd vdd therm5 sky130_fd_sc_hd__buf_1
xdt6 therma6 0 0 vdd vdd therm6 sky130_fd_sc_hd__buf_1
xdt7 therma7 0 0 vdd vdd therm7 sky130_fd_sc_hd__buf_1
xdt8 therma8 0 0 vdd vdd therm8 sky130_fd_sc_hd__buf_1
xdt9 therma9 0 0 vdd vdd therm9 sky130_fd_sc_hd__buf_1
xdt10 therma10 0 0 vdd vdd therm10 sky130_fd_sc_hd__buf_1
xdt11 therma11 0 0 vdd vdd therm11 sky130_fd_sc_hd__buf_1
xdt12 therma12 0 0 vdd vdd therm12 sky130_fd_sc_hd__buf_1
xdt13 therma13 0 0 vdd vdd therm13 sky130_fd_sc_hd__buf_1
xdt14 therma14 0 0 vdd vdd therm14 sky130_fd_sc_hd__buf_1
xdt15 therma15 0 0 vdd vdd therm15 sky130_fd_sc_hd__buf_1
xdt16 therma16 0 0 vdd vdd therm16 sky130_fd_sc_hd__buf_1
xdt17 therma17 0 0 vdd vdd therm17 sky130_fd_sc_hd__buf_1
xdt18 therma18 0 0 vdd vdd therm18 sky130_fd_sc_hd__buf_1
xdt19 therma19 0 0 vdd vdd therm19 sky130_fd_sc_hd__buf_1
xdt20 therma20 0 0 vdd vdd therm20 sky130_fd_sc_hd__buf_1
xdt21 therma21 0 0 vdd vdd therm21 sky130_fd_sc_hd__buf_1
xdt22 therma22 0 0 vdd vdd therm22 sky130_fd_sc_hd__buf_1
xdt23 therma23 0 0 vdd vdd therm23 sky130_fd_sc_hd__buf_1
xdt24 therma24 0 0 vdd vdd therm24 sky130_fd_sc_hd__buf_1
xdt25 therma25 0 0 vdd vdd therm25 sky130_fd_sc_hd__buf_1
xdt26 therma26 0 0 vdd vdd therm26 sky130_fd_sc_hd__buf_1
xdt27 therma27 0 0 vdd vdd therm27 sky130_fd_sc_hd__buf_1
xdt28 therma28 0 0 vdd vdd therm28 sky130_fd_sc_hd__buf_1
xdt29 therma29 0 0 vdd vdd therm29 sky130_fd_sc_hd__buf_1
xdt30 therma30 0 0 vdd vdd therm30 sky130_fd_sc_hd__buf_1
xdt31 therma31 0 0 vdd vdd therm31 sky130_fd_sc_hd__buf_1
xdt32 therma32 0 0 vdd vdd therm32 sky130_fd_sc_hd__buf_1
xdt33 therma33 0 0 vdd vdd therm33 sky130_fd_sc_hd__buf_1
xdt34 therma34 0 0 vdd vdd therm34 sky130_fd_sc_hd__buf_1
xdt35 therma35 0 0 vdd vdd therm35 sky130_fd_sc_hd__buf_1
xdt36 therma36 0 0 vdd vdd therm36 sky130_fd_sc_hd__buf_1
xdt37 therma37 0 0 vdd vdd therm37 sky130_fd_sc_hd__buf_1
xdt38 therma38 0 0 vdd vdd therm38 sky130_fd_sc_hd__buf_1
xdt39 therma39 0 0 vdd vdd therm39 sky130_fd_sc_hd__buf_1
xdt40 therma40 0 0 vdd vdd therm40 sky130_fd_sc_hd__buf_1
xdt41 therma41 0 0 vdd vdd therm41 sky130_fd_sc_hd__buf_1
xdt42 therma42 0 0 vdd vdd therm42 sky130_fd_sc_hd__buf_1
xdt43 therma43 0 0 vdd vdd therm43 sky130_fd_sc_hd__buf_1
xdt44 therma44 0 0 vdd vdd therm44 sky130_fd_sc_hd__buf_1
xdt45 therma45 0 0 vdd vdd therm45 sky130_fd_sc_hd__buf_1
xdt46 therma46 0 0 vdd vdd therm46 sky130_fd_sc_hd__buf_1
xdt47 therma47 0 0 vdd vdd therm47 sky130_fd_sc_hd__buf_1
xdt48 therma48 0 0 vdd vdd therm48 sky130_fd_sc_hd__buf_1
xdt49 therma49 0 0 vdd vdd therm49 sky130_fd_sc_hd__buf_1
xdt50 therma50 0 0 vdd vdd therm50 sky130_fd_sc_hd__buf_1
xdt51 therma51 0 0 vdd vdd therm51 sky130_fd_sc_hd__buf_1
xdt52 therma52 0 0 vdd vdd therm52 sky130_fd_sc_hd__buf_1
xdt53 therma53 0 0 vdd vdd therm53 sky130_fd_sc_hd__buf_1
xdt54 therma54 0 0 vdd vdd therm54 sky130_fd_sc_hd__buf_1
xdt55 therma55 0 0 vdd vdd therm55 sky130_fd_sc_hd__buf_1
xdt56 therma56 0 0 vdd vdd therm56 sky130_fd_sc_hd__buf_1
xdt57 therma57 0 0 vdd vdd therm57 sky130_fd_sc_hd__buf_1
xdt58 therma58 0 0 vdd vdd therm58 sky130_fd_sc_hd__buf_1
xdt59 therma59 0 0 vdd vdd therm59 sky130_fd_sc_hd__buf_1
xdt60 therma60 0 0 vdd vdd therm60 sky130_fd_sc_hd__buf_1
xdt61 therma61 0 0 vdd vdd therm61 sky130_fd_sc_hd__buf_1
xdt62 therma62 0 0 vdd vdd therm62 sky130_fd_sc_hd__buf_1
xdb0 bina0 0 0 vdd vdd bin0 sky130_fd_sc_hd__buf_1
xdb1 bina1 0 0 vdd vdd bin1 sky130_fd_sc_hd__buf_1
xdb2 bina2 0 0 vdd vdd bin2 sky130_fd_sc_hd__buf_1
xdb3 bina3 0 0 vdd vdd bin3 sky130_fd_sc_hd__buf_1

* logic in Icarus; bridges at 50 ps in place of the 1 ns default
.model dll_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/dll_ctrl_cosim.vvp"] delay=50p
.model to_logic adc_bridge(in_low=0.9 in_high=0.9 rise_delay=50p fall_delay=50p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)
rtie tie 0 1k

ain [
+ tie tie tie tie tie tie tie tie tie tie tie tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7
+ tap6 tap5 tap4 tap3 tap2 tap1 tap0 lateb rst_n clk
+ ] [
+ d_tc9 d_tc8 d_tc7 d_tc6 d_tc5 d_tc4 d_tc3 d_tc2 d_tc1 d_tc0 d_force d_tap15 d_tap14 d_tap13
+ d_tap12 d_tap11 d_tap10 d_tap9 d_tap8 d_tap7 d_tap6 d_tap5 d_tap4 d_tap3 d_tap2 d_tap1 d_tap0
+ d_late d_rst_n d_clk
+ ] to_logic
alogic [
+ d_tc9 d_tc8 d_tc7 d_tc6 d_tc5 d_tc4 d_tc3 d_tc2 d_tc1 d_tc0 d_force d_tap15 d_tap14 d_tap13
+ d_tap12 d_tap11 d_tap10 d_tap9 d_tap8 d_tap7 d_tap6 d_tap5 d_tap4 d_tap3 d_tap2 d_tap1 d_tap0
+ d_late d_rst_n d_clk
+ ] [
+ d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_locked d_bin3
+ d_bin2 d_bin1 d_bin0 d_therm62 d_therm61 d_therm60 d_therm59 d_therm58 d_therm57 d_therm56
+ d_therm55 d_therm54 d_therm53 d_therm52 d_therm51 d_therm50 d_therm49 d_therm48 d_therm47
+ d_therm46 d_therm45 d_therm44 d_therm43 d_therm42 d_therm41 d_therm40 d_therm39 d_therm38
+ d_therm37 d_therm36 d_therm35 d_therm34 d_therm33 d_therm32 d_therm31 d_therm30 d_therm29
+ d_therm28 d_therm27 d_therm26 d_therm25 d_therm24 d_therm23 d_therm22 d_therm21 d_therm20
+ d_therm19 d_therm18 d_therm17 d_therm16 d_therm15 d_therm14 d_therm13 d_therm12 d_therm11
+ d_therm10 d_therm9 d_therm8 d_therm7 d_therm6 d_therm5 d_therm4 d_therm3 d_therm2 d_therm1
+ d_therm0
+ ] dll_logic
aout [
+ d_locked d_therm0 d_therm1 d_therm2 d_therm3 d_therm4 d_therm5 d_therm6 d_therm7 d_therm8
+ d_therm9 d_therm10 d_therm11 d_therm12 d_therm13 d_therm14 d_therm15 d_therm16 d_therm17
+ d_therm18 d_therm19 d_therm20 d_therm21 d_therm22 d_therm23 d_therm24 d_therm25 d_therm26
+ d_therm27 d_therm28 d_therm29 d_therm30 d_therm31 d_therm32 d_therm33 d_therm34 d_therm35
+ d_therm36 d_therm37 d_therm38 d_therm39 d_therm40 d_therm41 d_therm42 d_therm43 d_therm44
+ d_therm45 d_therm46 d_therm47 d_therm48 d_therm49 d_therm50 d_therm51 d_therm52 d_therm53
+ d_therm54 d_therm55 d_therm56 d_therm57 d_therm58 d_therm59 d_therm60 d_therm61 d_therm62 d_bin0
+ d_bin1 d_bin2 d_bin3
+ ] [
+ locked therma0 therma1 therma2 therma3 therma4 therma5 therma6 therma7 therma8 therma9 therma10
+ therma11 therma12 therma13 therma14 therma15 therma16 therma17 therma18 therma19 therma20
+ therma21 therma22 therma23 therma24 therma25 therma26 therma27 therma28 therma29 therma30
+ therma31 therma32 therma33 therma34 therma35 therma36 therma37 therma38 therma39 therma40
+ therma41 therma42 therma43 therma44 therma45 therma46 therma47 therma48 therma49 therma50
+ therma51 therma52 therma53 therma54 therma55 therma56 therma57 therma58 therma59 therma60
+ therma61 therma62 bina0 bina1 bina2 bina3
+ ] to_analog
clocked locked 0 5f

* ngspice cuts trtol to 1 under XSPICE, which tripled the run time; at 7 the Icarus bridge
* stopped on a time reversal, and 3 ran through
.options klu xtrtol=3
.tran 0.2n {112/fref}
.control
save v(ref) v(rst_n) v(locked) v(vsup) v(tap_p0) v(tap_n0) v(tap_p4) v(tap_n4) v(tap_p8) v(tap_n8)
+ v(tap_p12) v(tap_n12) v(tap_p16) v(tap_n16) v(xdut.ictl) v(clk_s) v(late)
run
set filetype=binary
write lock.raw v(ref) v(rst_n) v(locked) v(vsup) v(tap_p0) v(tap_n0) v(tap_p4) v(tap_n4) v(tap_p8) v(tap_n8)
+ v(tap_p12) v(tap_n12) v(tap_p16) v(tap_n16) v(xdut.ictl) v(clk_s) v(late)
.endc
.end
