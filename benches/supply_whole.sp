supply_whole: supply current of the whole loop locked at 40 MHz, logic as kit cells
.include ../spice/dll_line.spice
.include ../spice/dll_idac.spice
.include ../spice/dll_bias.spice
.include ../spice/dll_pd.spice
.include ../spice/dll.spice
.include $ROOT/build/synth/dll_ctrl.spice
.param fref=40e6

* supply through its source impedance
vsup vsup 0 {vdd}
rsup vsup vdd 2

* reference through 50 ohm with 1 ns edges
vref refs 0 pulse(0 {vdd} 2n 1n 1n {0.5/fref-1n} {1/fref})
rref refs ref 50

* bench reference current with its source impedance, fed apart so it is not counted as supply current
vbench vbench 0 {vdd}
iiref vbench iref 10u
riref iref 0 20meg
ciref iref 0 1p

* reset released after four reference cycles through a kit buffer; test inputs tied low
vrst rsts 0 pwl(0 0 {4/fref} 0 {4/fref+1n} {vdd})
rrst rsts rsta 50
xbrst rsta 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_1
xtie 0 0 vdd vdd tiehi tielo sky130_fd_sc_hd__conb_1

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
+ late clk_s boost dll

* loop logic on kit cells; tap 16 gets a dummy sampler
xlogic
+ vdd 0 clk_s rst_n late tap_p0 tap_p1 tap_p2 tap_p3 tap_p4 tap_p5 tap_p6 tap_p7 tap_p8 tap_p9 tap_p10
+ tap_p11 tap_p12 tap_p13 tap_p14 tap_p15 tielo tielo tielo tielo tielo tielo tielo tielo tielo
+ tielo tielo therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10
+ therm11 therm12 therm13 therm14 therm15 therm16 therm17 therm18 therm19 therm20 therm21 therm22
+ therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30 therm31 therm32 therm33 therm34
+ therm35 therm36 therm37 therm38 therm39 therm40 therm41 therm42 therm43 therm44 therm45 therm46
+ therm47 therm48 therm49 therm50 therm51 therm52 therm53 therm54 therm55 therm56 therm57 therm58
+ therm59 therm60 therm61 therm62 bin0 bin1 bin2 bin3 locked code0 code1 code2 code3 code4 code5
+ code6 code7 code8 code9 boost
+ dll_ctrl
xs16 clk_s tap_p16 0 0 vdd vdd s16q sky130_fd_sc_hd__dfxtp_1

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

.options klu
.control
save v(locked) i(vsup)
tran 0.2n 2.25u 0 0.2n

* mean current over cycles 4 to 8 after lock, the window of the split supply bench
meas tran tlock when v(locked)=0.9 rise=1
let window_start = tlock + 4/40e6
let window_end = tlock + 8/40e6
meas tran iavg avg i(vsup) from=$&window_start to=$&window_end
let idd_ua = -iavg*1e6
print idd_ua
.endc
.end
