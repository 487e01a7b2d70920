* Gate-level dll_ctrl out of reset on kit cells

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../build/synth/dll_ctrl.spice

* Define vdd as a parameter, as the sign-off header does. ngspice drops a subcircuit port after
* the 100th that shares a parameter's name, so a netlist with its supplies last runs unpowered
* here and never leaves reset.
.param vdd=1.8

* Supply, clock and reset through source resistance
vsupply vdd_source 0 1.8
rsupply vdd_source vdd 1
vground vss 0 0
vclock clk_source 0 pulse(0 1.8 12.5n 1n 1n 11.5n 25n)
rclock clk_source clk 50
vreset rst_source 0 pwl(0 0 50n 0 51n 1.8)
rreset rst_source rst_n 1k

* Static inputs tied through resistors
rlate late vss 1k
rforce test_force vss 1k
rtap0 tap0 vss 1k
rtap1 tap1 vss 1k
rtap2 tap2 vss 1k
rtap3 tap3 vss 1k
rtap4 tap4 vss 1k
rtap5 tap5 vss 1k
rtap6 tap6 vss 1k
rtap7 tap7 vss 1k
rtap8 tap8 vdd 1k
rtap9 tap9 vdd 1k
rtap10 tap10 vdd 1k
rtap11 tap11 vdd 1k
rtap12 tap12 vdd 1k
rtap13 tap13 vdd 1k
rtap14 tap14 vdd 1k
rtap15 tap15 vdd 1k
rcode0 test_code0 vss 1k
rcode1 test_code1 vss 1k
rcode2 test_code2 vss 1k
rcode3 test_code3 vss 1k
rcode4 test_code4 vss 1k
rcode5 test_code5 vss 1k
rcode6 test_code6 vss 1k
rcode7 test_code7 vss 1k
rcode8 test_code8 vss 1k
rcode9 test_code9 vss 1k

xdut vdd vss clk rst_n late tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12
+ tap13 tap14 tap15 test_force test_code0 test_code1 test_code2 test_code3 test_code4 test_code5
+ test_code6 test_code7 test_code8 test_code9 therm0 therm1 therm2 therm3 therm4 therm5 therm6
+ therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15 therm16 therm17 therm18
+ therm19 therm20 therm21 therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29
+ therm30 therm31 therm32 therm33 therm34 therm35 therm36 therm37 therm38 therm39 therm40
+ therm41 therm42 therm43 therm44 therm45 therm46 therm47 therm48 therm49 therm50 therm51
+ therm52 therm53 therm54 therm55 therm56 therm57 therm58 therm59 therm60 therm61 therm62 bin0
+ bin1 bin2 bin3 locked code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 boost
+ dll_ctrl

* Output loads
ctherm0 therm0 0 2f
ctherm1 therm1 0 2f
ctherm2 therm2 0 2f
ctherm3 therm3 0 2f
ctherm4 therm4 0 2f
ctherm5 therm5 0 2f
ctherm6 therm6 0 2f
ctherm7 therm7 0 2f
ctherm8 therm8 0 2f
ctherm9 therm9 0 2f
ctherm10 therm10 0 2f
ctherm11 therm11 0 2f
ctherm12 therm12 0 2f
ctherm13 therm13 0 2f
ctherm14 therm14 0 2f
ctherm15 therm15 0 2f
ctherm16 therm16 0 2f
ctherm17 therm17 0 2f
ctherm18 therm18 0 2f
ctherm19 therm19 0 2f
ctherm20 therm20 0 2f
ctherm21 therm21 0 2f
ctherm22 therm22 0 2f
ctherm23 therm23 0 2f
ctherm24 therm24 0 2f
ctherm25 therm25 0 2f
ctherm26 therm26 0 2f
ctherm27 therm27 0 2f
ctherm28 therm28 0 2f
ctherm29 therm29 0 2f
ctherm30 therm30 0 2f
ctherm31 therm31 0 2f
ctherm32 therm32 0 2f
ctherm33 therm33 0 2f
ctherm34 therm34 0 2f
ctherm35 therm35 0 2f
ctherm36 therm36 0 2f
ctherm37 therm37 0 2f
ctherm38 therm38 0 2f
ctherm39 therm39 0 2f
ctherm40 therm40 0 2f
ctherm41 therm41 0 2f
ctherm42 therm42 0 2f
ctherm43 therm43 0 2f
ctherm44 therm44 0 2f
ctherm45 therm45 0 2f
ctherm46 therm46 0 2f
ctherm47 therm47 0 2f
ctherm48 therm48 0 2f
ctherm49 therm49 0 2f
ctherm50 therm50 0 2f
ctherm51 therm51 0 2f
ctherm52 therm52 0 2f
ctherm53 therm53 0 2f
ctherm54 therm54 0 2f
ctherm55 therm55 0 2f
ctherm56 therm56 0 2f
ctherm57 therm57 0 2f
ctherm58 therm58 0 2f
ctherm59 therm59 0 2f
ctherm60 therm60 0 2f
ctherm61 therm61 0 2f
ctherm62 therm62 0 2f
cbin0 bin0 0 2f
cbin1 bin1 0 2f
cbin2 bin2 0 2f
cbin3 bin3 0 2f
clocked locked 0 2f
ccode0 code0 0 2f
ccode1 code1 0 2f
ccode2 code2 0 2f
ccode3 code3 0 2f
ccode4 code4 0 2f
ccode5 code5 0 2f
ccode6 code6 0 2f
ccode7 code7 0 2f
ccode8 code8 0 2f
ccode9 code9 0 2f
cboost boost 0 2f

.control
set num_threads=1
option klu
save v(therm0) v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6) v(therm7) v(therm8)
+ v(therm9) v(therm10) v(therm11) v(therm12) v(therm13) v(therm14) v(therm15) v(therm16)
+ v(therm17) v(therm18) v(therm19) v(therm20) v(therm21) v(therm22) v(therm23) v(therm24)
+ v(therm25) v(therm26) v(therm27) v(therm28) v(therm29) v(therm30) v(therm31) v(therm32)
+ v(therm33) v(therm34) v(therm35) v(therm36) v(therm37) v(therm38) v(therm39) v(therm40)
+ v(therm41) v(therm42) v(therm43) v(therm44) v(therm45) v(therm46) v(therm47) v(therm48)
+ v(therm49) v(therm50) v(therm51) v(therm52) v(therm53) v(therm54) v(therm55) v(therm56)
+ v(therm57) v(therm58) v(therm59) v(therm60) v(therm61) v(therm62) v(bin0) v(bin1) v(bin2)
+ v(bin3) v(locked) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
+ v(code8) v(code9) v(boost)
tran 1n 130n
set wr_singlescale
set wr_vecnames
linearize
wrdata gate_reset.txt v(therm0) v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6)
+ v(therm7) v(therm8) v(therm9) v(therm10) v(therm11) v(therm12) v(therm13) v(therm14)
+ v(therm15) v(therm16) v(therm17) v(therm18) v(therm19) v(therm20) v(therm21) v(therm22)
+ v(therm23) v(therm24) v(therm25) v(therm26) v(therm27) v(therm28) v(therm29) v(therm30)
+ v(therm31) v(therm32) v(therm33) v(therm34) v(therm35) v(therm36) v(therm37) v(therm38)
+ v(therm39) v(therm40) v(therm41) v(therm42) v(therm43) v(therm44) v(therm45) v(therm46)
+ v(therm47) v(therm48) v(therm49) v(therm50) v(therm51) v(therm52) v(therm53) v(therm54)
+ v(therm55) v(therm56) v(therm57) v(therm58) v(therm59) v(therm60) v(therm61) v(therm62)
+ v(bin0) v(bin1) v(bin2) v(bin3) v(locked) v(code0) v(code1) v(code2) v(code3) v(code4)
+ v(code5) v(code6) v(code7) v(code8) v(code9) v(boost)
.endc
.end
