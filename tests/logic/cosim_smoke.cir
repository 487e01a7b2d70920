* dll_ctrl in Icarus through d_cosim

* Run from the project root after building build/logic/dll_ctrl_cosim.vvp.
* d_cosim lists each vector most significant bit first: din[29] (test_code[9])
* leads the input list and din[0] (clk) ends it, dout[77] (code[9]) leads the
* output list and dout[0] (therm[0]) ends it. dout[78] (boost) leads the output list.

.model dll_logic d_cosim simulation="ivlng" sim_args=["build/logic/dll_ctrl_cosim.vvp"] delay=200p
.model to_logic adc_bridge(in_low=0.9 in_high=0.9 rise_delay=50p fall_delay=50p)
.model to_analog dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=50p t_fall=50p)

vdd vdd 0 1.8

* Clock at 40 MHz and reset, through source resistance
vclock clk_source 0 pulse(0 1.8 12n 1n 1n 11.5n 25n)
rclock clk_source clk 50
cclock clk 0 10f
vreset rst_source 0 pwl(0 0 30n 0 31n 1.8)
rreset rst_source rst_n 1k
vforce force_source 0 pwl(0 0 1.9u 0 1.901u 1.8)
rforce force_source test_force 1k

* Static inputs: the line reads long, so every trial bit is kept
rlate late vdd 1k
rtap0 tap0 0 1k
rtap1 tap1 0 1k
rtap2 tap2 0 1k
rtap3 tap3 0 1k
rtap4 tap4 0 1k
rtap5 tap5 0 1k
rtap6 tap6 0 1k
rtap7 tap7 0 1k
rtap8 tap8 vdd 1k
rtap9 tap9 vdd 1k
rtap10 tap10 vdd 1k
rtap11 tap11 vdd 1k
rtap12 tap12 vdd 1k
rtap13 tap13 vdd 1k
rtap14 tap14 vdd 1k
rtap15 tap15 vdd 1k
rcode0 test_code0 0 1k
rcode1 test_code1 vdd 1k
rcode2 test_code2 vdd 1k
rcode3 test_code3 0 1k
rcode4 test_code4 0 1k
rcode5 test_code5 vdd 1k
rcode6 test_code6 0 1k
rcode7 test_code7 vdd 1k
rcode8 test_code8 0 1k
rcode9 test_code9 vdd 1k

ain [ test_code9 test_code8 test_code7 test_code6 test_code5 test_code4 test_code3 test_code2
+ test_code1 test_code0 test_force tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5
+ tap4 tap3 tap2 tap1 tap0 late rst_n clk ] [ d_test_code9 d_test_code8 d_test_code7
+ d_test_code6 d_test_code5 d_test_code4 d_test_code3 d_test_code2 d_test_code1 d_test_code0
+ d_test_force d_tap15 d_tap14 d_tap13 d_tap12 d_tap11 d_tap10 d_tap9 d_tap8 d_tap7 d_tap6
+ d_tap5 d_tap4 d_tap3 d_tap2 d_tap1 d_tap0 d_late d_rst_n d_clk ] to_logic
adut [ d_test_code9 d_test_code8 d_test_code7 d_test_code6 d_test_code5 d_test_code4
+ d_test_code3 d_test_code2 d_test_code1 d_test_code0 d_test_force d_tap15 d_tap14 d_tap13
+ d_tap12 d_tap11 d_tap10 d_tap9 d_tap8 d_tap7 d_tap6 d_tap5 d_tap4 d_tap3 d_tap2 d_tap1 d_tap0
+ d_late d_rst_n d_clk ] [ d_boost d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3
+ d_code2 d_code1 d_code0 d_locked d_bin3 d_bin2 d_bin1 d_bin0 d_therm62 d_therm61 d_therm60 d_therm59
+ d_therm58 d_therm57 d_therm56 d_therm55 d_therm54 d_therm53 d_therm52 d_therm51 d_therm50
+ d_therm49 d_therm48 d_therm47 d_therm46 d_therm45 d_therm44 d_therm43 d_therm42 d_therm41
+ d_therm40 d_therm39 d_therm38 d_therm37 d_therm36 d_therm35 d_therm34 d_therm33 d_therm32
+ d_therm31 d_therm30 d_therm29 d_therm28 d_therm27 d_therm26 d_therm25 d_therm24 d_therm23
+ d_therm22 d_therm21 d_therm20 d_therm19 d_therm18 d_therm17 d_therm16 d_therm15 d_therm14
+ d_therm13 d_therm12 d_therm11 d_therm10 d_therm9 d_therm8 d_therm7 d_therm6 d_therm5 d_therm4
+ d_therm3 d_therm2 d_therm1 d_therm0 ] dll_logic
aout [ d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_code6 d_code7 d_code8 d_code9 d_locked
+ d_bin0 d_bin1 d_bin2 d_bin3 d_therm0 d_therm31 d_therm32 d_therm62 d_boost ] [ code0 code1
+ code2 code3 code4 code5 code6 code7 code8 code9 locked bin0 bin1 bin2 bin3 therm0 therm31
+ therm32 therm62 boost ] to_analog
ccode0 code0 0 5f
ccode1 code1 0 5f
ccode2 code2 0 5f
ccode3 code3 0 5f
ccode4 code4 0 5f
ccode5 code5 0 5f
ccode6 code6 0 5f
ccode7 code7 0 5f
ccode8 code8 0 5f
ccode9 code9 0 5f
clocked locked 0 5f
cbin0 bin0 0 5f
cbin1 bin1 0 5f
cbin2 bin2 0 5f
cbin3 bin3 0 5f
ctherm0 therm0 0 5f
ctherm31 therm31 0 5f
ctherm32 therm32 0 5f
ctherm62 therm62 0 5f
cboost boost 0 5f

.control
set num_threads=1
tran 100p 2.1u
set wr_singlescale
set wr_vecnames
wrdata build/logic/cosim/cosim_smoke.txt v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
+ v(code6) v(code7) v(code8) v(code9) v(locked) v(bin0) v(bin1) v(bin2) v(bin3) v(therm0)
+ v(therm31) v(therm32) v(therm62) v(boost)
.endc
.end
