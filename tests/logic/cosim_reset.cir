* dll_ctrl through d_cosim with kit cells and an asynchronous reset

* Run from build/logic/cosim_reset after building build/logic/dll_ctrl_cosim.vvp, with a
* .spiceinit that sets ngbehavior=hsa. The d_cosim delay of 200 ps is the setting under
* test: at 50 ps this deck stops the Icarus shim on a time reversal at the first trial.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.model dll_logic d_cosim simulation="ivlng" sim_args=["../dll_ctrl_cosim.vvp"] delay=200p
.model to_logic adc_bridge(in_low=0.9 in_high=0.9 rise_delay=50p fall_delay=50p)
.model to_analog dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=50p t_fall=50p)

vdd vdd 0 1.8

* Clock at 40 MHz through 50 ohm and a kit buffer
vclock clk_source 0 pulse(0 1.8 12n 1n 1n 11.5n 25n)
rclock clk_source clk_in 50
xclock clk_in 0 0 vdd vdd clk sky130_fd_sc_hd__buf_1

* Reset released at 31 ns, asserted again mid-search at 150.3 ns, released at 175.7 ns
vreset rst_source 0 pwl(0 0 30n 0 31n 1.8 150.3n 1.8 150.8n 0 175.7n 0 176.2n 1.8)
rreset rst_source rst_in 1k
xreset rst_in 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_1

* Taps from a chain of kit delay cells, short of one period, so every trial reads short
xstage0 clk 0 0 vdd vdd tap0 sky130_fd_sc_hd__clkdlybuf4s50_1
xstage1 tap0 0 0 vdd vdd tap1 sky130_fd_sc_hd__clkdlybuf4s50_1
xstage2 tap1 0 0 vdd vdd tap2 sky130_fd_sc_hd__clkdlybuf4s50_1
xstage3 tap2 0 0 vdd vdd tap3 sky130_fd_sc_hd__clkdlybuf4s50_1
xstage4 tap3 0 0 vdd vdd tap4 sky130_fd_sc_hd__clkdlybuf4s50_1
xstage5 tap4 0 0 vdd vdd tap5 sky130_fd_sc_hd__clkdlybuf4s50_1
xstage6 tap5 0 0 vdd vdd tap6 sky130_fd_sc_hd__clkdlybuf4s50_1
xstage7 tap6 0 0 vdd vdd tap7 sky130_fd_sc_hd__clkdlybuf4s50_1
xstage8 tap7 0 0 vdd vdd tap8 sky130_fd_sc_hd__clkdlybuf4s50_1
xstage9 tap8 0 0 vdd vdd tap9 sky130_fd_sc_hd__clkdlybuf4s50_1
xstage10 tap9 0 0 vdd vdd tap10 sky130_fd_sc_hd__clkdlybuf4s50_1
xstage11 tap10 0 0 vdd vdd tap11 sky130_fd_sc_hd__clkdlybuf4s50_1
xstage12 tap11 0 0 vdd vdd tap12 sky130_fd_sc_hd__clkdlybuf4s50_1
xstage13 tap12 0 0 vdd vdd tap13 sky130_fd_sc_hd__clkdlybuf4s50_1
xstage14 tap13 0 0 vdd vdd tap14 sky130_fd_sc_hd__clkdlybuf4s50_1
xstage15 tap14 0 0 vdd vdd tap15 sky130_fd_sc_hd__clkdlybuf4s50_1
xstage16 tap15 0 0 vdd vdd tap16 sky130_fd_sc_hd__clkdlybuf4s50_1
xlate tap16 0 0 vdd vdd late sky130_fd_sc_hd__inv_1
rtie tie 0 1k

* Logic in Icarus
ain [ tie tie tie tie tie tie tie tie tie tie tie tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8
+ tap7 tap6 tap5 tap4 tap3 tap2 tap1 tap0 late rst_n clk ] [ d_test_code9 d_test_code8
+ d_test_code7 d_test_code6 d_test_code5 d_test_code4 d_test_code3 d_test_code2 d_test_code1
+ d_test_code0 d_test_force d_tap15 d_tap14 d_tap13 d_tap12 d_tap11 d_tap10 d_tap9 d_tap8 d_tap7
+ d_tap6 d_tap5 d_tap4 d_tap3 d_tap2 d_tap1 d_tap0 d_late d_rst_n d_clk ] to_logic
alogic [ d_test_code9 d_test_code8 d_test_code7 d_test_code6 d_test_code5 d_test_code4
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
+ d_therm0 d_therm31 d_therm32 d_therm62 d_boost ] [ code0_drive code1_drive code2_drive
+ code3_drive code4_drive code5_drive code6_drive code7_drive code8_drive code9_drive
+ locked_drive therm0_drive therm31_drive therm32_drive therm62_drive boost_drive ] to_analog

* Kit buffers as the IDAC-side loads
xcode0 code0_drive 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_1
xcode1 code1_drive 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_1
xcode2 code2_drive 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_1
xcode3 code3_drive 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_1
xcode4 code4_drive 0 0 vdd vdd code4 sky130_fd_sc_hd__buf_1
xcode5 code5_drive 0 0 vdd vdd code5 sky130_fd_sc_hd__buf_1
xcode6 code6_drive 0 0 vdd vdd code6 sky130_fd_sc_hd__buf_1
xcode7 code7_drive 0 0 vdd vdd code7 sky130_fd_sc_hd__buf_1
xcode8 code8_drive 0 0 vdd vdd code8 sky130_fd_sc_hd__buf_1
xcode9 code9_drive 0 0 vdd vdd code9 sky130_fd_sc_hd__buf_1
xlocked locked_drive 0 0 vdd vdd locked sky130_fd_sc_hd__buf_1
xtherm0 therm0_drive 0 0 vdd vdd therm0 sky130_fd_sc_hd__buf_1
xtherm31 therm31_drive 0 0 vdd vdd therm31 sky130_fd_sc_hd__buf_1
xtherm32 therm32_drive 0 0 vdd vdd therm32 sky130_fd_sc_hd__buf_1
xtherm62 therm62_drive 0 0 vdd vdd therm62 sky130_fd_sc_hd__buf_1
xboost boost_drive 0 0 vdd vdd boost sky130_fd_sc_hd__buf_1

* Lock bench accuracy setting
.options klu xtrtol=3
.tran 0.2n 380n

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata cosim_reset.txt v(rst_n) v(clk) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
+ v(code6) v(code7) v(code8) v(code9) v(locked) v(therm0) v(therm31) v(therm32) v(therm62)
+ v(boost)
.endc
.end
