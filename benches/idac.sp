IDAC transfer and step response

.param code=686
.param code_next=702
.param lsb_design=25n
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/dll_bias.spice
.include ../spice/dll_idac.spice
.include ../spice/dll_line.spice

* Tighten the tolerances, because one LSB is 1e-3 of full scale.
.option reltol=1e-5 vntol=1e-9 abstol=1e-15

* supply
vsup supply 0 {vdd}
rsup supply vdd 2

* reference current and its source impedance
iref vdd iref dc 10u
rref iref 0 20meg
cref iref 0 1p

* blocks under test
xbias vdd 0 iref vbp vbpc dll_bias
xidac vdd 0 vbp vbpc
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7
+ therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15
+ therm16 therm17 therm18 therm19 therm20 therm21 therm22 therm23
+ therm24 therm25 therm26 therm27 therm28 therm29 therm30 therm31
+ therm32 therm33 therm34 therm35 therm36 therm37 therm38 therm39
+ therm40 therm41 therm42 therm43 therm44 therm45 therm46 therm47
+ therm48 therm49 therm50 therm51 therm52 therm53 therm54 therm55
+ therm56 therm57 therm58 therm59 therm60 therm61 therm62 bin0
+ bin1 bin2 bin3
+ ictl dll_idac

* Load: the line's bias mirror with its supply-tracking share, and the 16
* stages that it biases. Their inputs are held, so every source sits at zero
* drain voltage and shows its full gate capacitance, as in an idle line.
vsense ictl load 0
xlinebias vdd 0 load pbias nbuf pbuf vdd line_bias
xstage1 0 vdd out1a out1b vdd 0 load pbias load pbias line_stage
xstage2 0 vdd out2a out2b vdd 0 load pbias load pbias line_stage
xstage3 0 vdd out3a out3b vdd 0 load pbias load pbias line_stage
xstage4 0 vdd out4a out4b vdd 0 load pbias load pbias line_stage
xstage5 0 vdd out5a out5b vdd 0 load pbias load pbias line_stage
xstage6 0 vdd out6a out6b vdd 0 load pbias load pbias line_stage
xstage7 0 vdd out7a out7b vdd 0 load pbias load pbias line_stage
xstage8 0 vdd out8a out8b vdd 0 load pbias load pbias line_stage
xstage9 0 vdd out9a out9b vdd 0 load pbias load pbias line_stage
xstage10 0 vdd out10a out10b vdd 0 load pbias load pbias line_stage
xstage11 0 vdd out11a out11b vdd 0 load pbias load pbias line_stage
xstage12 0 vdd out12a out12b vdd 0 load pbias load pbias line_stage
xstage13 0 vdd out13a out13b vdd 0 load pbias load pbias line_stage
xstage14 0 vdd out14a out14b vdd 0 load pbias load pbias line_stage
xstage15 0 vdd out15a out15b vdd 0 load pbias load pbias line_stage
xstage16 0 vdd out16a out16b vdd 0 load pbias load pbias line_stage

* Bias line wiring from the drawn line's extraction. Each stage line runs beside its buffer
* line, and a third of its wiring couples to it. The stage outputs are static here and carry none.
cwn load 0 113f
cwp pbias vdd 192f
cwnb nbuf 0 153f
cwpb pbuf vdd 246f
cwnl load nbuf 79f
cwpl pbias pbuf 73f

* Add a second share, switched on at the last sweep point only, to lift the
* load node further for the headroom check.
xshare_res vdd share_top 0 sky130_fd_pr__res_high_po w=0.35 l=27
xshare_sw load share_gate share_top vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
rshare_gate share_drive share_gate 10k
bshare_gate share_drive 0 v=v(sweep) > 27.5 ? 0 : {vdd}

* Code from .param code, or from this table while vsweep steps through it.
* The table ends with both codes of the step and with code 1023 again for
* the headroom check.
vsweep sweep 0 -1
bcode code 0 v=v(sweep) < -0.5 ? {code} : pwl(v(sweep),
+ 0,0, 1,1, 2,2, 3,3, 4,4, 5,7, 6,8,
+ 7,15, 8,16, 9,31, 10,32, 11,255, 12,256, 13,511,
+ 14,512, 15,767, 16,768, 17,1007, 18,1008, 19,1015, 20,1016,
+ 21,1017, 22,1018, 23,1019, 24,1020, 25,1023, 26,{code}, 27,{code_next},
+ 28,1023)

* Carry the design LSB into the control section. It must follow the xnsink
* share of the reference in dll_bias (5 of 20 fingers, 25 nA).
vlsb lsb_design 0 {lsb_design}

* code_next takes over at the select edge
vcodenext codenext 0 {code_next}
vselect select 0 pwl(0 0 20n 0 20.1n 1)

* thermometer and binary levels
bt0 dt0 0 v={vdd}*((1-v(select))*(floor((v(code)+0.5)/16) > 0 ? 1 : 0)
+ + v(select)*(floor((v(codenext)+0.5)/16) > 0 ? 1 : 0))
bt1 dt1 0 v={vdd}*((1-v(select))*(floor((v(code)+0.5)/16) > 1 ? 1 : 0)
+ + v(select)*(floor((v(codenext)+0.5)/16) > 1 ? 1 : 0))
bt2 dt2 0 v={vdd}*((1-v(select))*(floor((v(code)+0.5)/16) > 2 ? 1 : 0)
+ + v(select)*(floor((v(codenext)+0.5)/16) > 2 ? 1 : 0))
bt3 dt3 0 v={vdd}*((1-v(select))*(floor((v(code)+0.5)/16) > 3 ? 1 : 0)
+ + v(select)*(floor((v(codenext)+0.5)/16) > 3 ? 1 : 0))
bt4 dt4 0 v={vdd}*((1-v(select))*(floor((v(code)+0.5)/16) > 4 ? 1 : 0)
+ + v(select)*(floor((v(codenext)+0.5)/16) > 4 ? 1 : 0))
bt5 dt5 0 v={vdd}*((1-v(select))*(floor((v(code)+0.5)/16) > 5 ? 1 : 0)
+ + v(select)*(floor((v(codenext)+0.5)/16) > 5 ? 1 : 0))
bt6 dt6 0 v={vdd}*((1-v(select))*(floor((v(code)+0.5)/16) > 6 ? 1 : 0)
+ + v(select)*(floor((v(codenext)+0.5)/16) > 6 ? 1 : 0))
bt7 dt7 0 v={vdd}*((1-v(select))*(floor((v(code)+0.5)/16) > 7 ? 1 : 0)
+ + v(select)*(floor((v(codenext)+0.5)/16) > 7 ? 1 : 0))
bt8 dt8 0 v={vdd}*((1-v(select))*(floor((v(code)+0.5)/16) > 8 ? 1 : 0)
+ + v(select)*(floor((v(codenext)+0.5)/16) > 8 ? 1 : 0))
bt9 dt9 0 v={vdd}*((1-v(select))*(floor((v(code)+0.5)/16) > 9 ? 1 : 0)
+ + v(select)*(floor((v(codenext)+0.5)/16) > 9 ? 1 : 0))
bt10 dt10 0 v={vdd}*((1-v(select))*(floor((v(code)+0.5)/16) > 10 ? 1 : 0)
+ + v(select)*(floor((v(codenext)+0.5)/16) > 10 ? 1 : 0))
bt11 dt11 0 v={vdd}*((1-v(select))*(floor((v(code)+0.5)/16) > 11 ? 1 : 0)
+ + v(select)*(floor((v(codenext)+0.5)/16) > 11 ? 1 : 0))
bt12 dt12 0 v={vdd}*((1-v(select))*(floor((v(code)+0.5)/16) > 12 ? 1 : 0)
+ + v(select)*(floor((v(codenext)+0.5)/16) > 12 ? 1 : 0))
bt13 dt13 0 v={vdd}*((1-v(select))*(floor((v(code)+0.5)/16) > 13 ? 1 : 0)
+ + v(select)*(floor((v(codenext)+0.5)/16) > 13 ? 1 : 0))
bt14 dt14 0 v={vdd}*((1-v(select))*(floor((v(code)+0.5)/16) > 14 ? 1 : 0)
+ + v(select)*(floor((v(codenext)+0.5)/16) > 14 ? 1 : 0))
bt15 dt15 0 v={vdd}*((1-v(select))*(floor((v(code)+0.5)/16) > 15 ? 1 : 0)
+ + v(select)*(floor((v(codenext)+0.5)/16) > 15 ? 1 : 0))
bt16 dt16 0 v={vdd}*((1-v(select))*(floor((v(code)+0.5)/16) > 16 ? 1 : 0)
+ + v(select)*(floor((v(codenext)+0.5)/16) > 16 ? 1 : 0))
bt17 dt17 0 v={vdd}*((1-v(select))*(floor((v(code)+0.5)/16) > 17 ? 1 : 0)
+ + v(select)*(floor((v(codenext)+0.5)/16) > 17 ? 1 : 0))
bt18 dt18 0 v={vdd}*((1-v(select))*(floor((v(code)+0.5)/16) > 18 ? 1 : 0)
+ + v(select)*(floor((v(codenext)+0.5)/16) > 18 ? 1 : 0))
bt19 dt19 0 v={vdd}*((1-v(select))*(floor((v(code)+0.5)/16) > 19 ? 1 : 0)
+ + v(select)*(floor((v(codenext)+0.5)/16) > 19 ? 1 : 0))
bt20 dt20 0 v={vdd}*((1-v(select))*(floor((v(code)+0.5)/16) > 20 ? 1 : 0)
+ + v(select)*(floor((v(codenext)+0.5)/16) > 20 ? 1 : 0))
bt21 dt21 0 v={vdd}*((1-v(select))*(floor((v(code)+0.5)/16) > 21 ? 1 : 0)
+ + v(select)*(floor((v(codenext)+0.5)/16) > 21 ? 1 : 0))
bt22 dt22 0 v={vdd}*((1-v(select))*(floor((v(code)+0.5)/16) > 22 ? 1 : 0)
+ + v(select)*(floor((v(codenext)+0.5)/16) > 22 ? 1 : 0))
bt23 dt23 0 v={vdd}*((1-v(select))*(floor((v(code)+0.5)/16) > 23 ? 1 : 0)
+ + v(select)*(floor((v(codenext)+0.5)/16) > 23 ? 1 : 0))
bt24 dt24 0 v={vdd}*((1-v(select))*(floor((v(code)+0.5)/16) > 24 ? 1 : 0)
+ + v(select)*(floor((v(codenext)+0.5)/16) > 24 ? 1 : 0))
bt25 dt25 0 v={vdd}*((1-v(select))*(floor((v(code)+0.5)/16) > 25 ? 1 : 0)
+ + v(select)*(floor((v(codenext)+0.5)/16) > 25 ? 1 : 0))
bt26 dt26 0 v={vdd}*((1-v(select))*(floor((v(code)+0.5)/16) > 26 ? 1 : 0)
+ + v(select)*(floor((v(codenext)+0.5)/16) > 26 ? 1 : 0))
bt27 dt27 0 v={vdd}*((1-v(select))*(floor((v(code)+0.5)/16) > 27 ? 1 : 0)
+ + v(select)*(floor((v(codenext)+0.5)/16) > 27 ? 1 : 0))
bt28 dt28 0 v={vdd}*((1-v(select))*(floor((v(code)+0.5)/16) > 28 ? 1 : 0)
+ + v(select)*(floor((v(codenext)+0.5)/16) > 28 ? 1 : 0))
bt29 dt29 0 v={vdd}*((1-v(select))*(floor((v(code)+0.5)/16) > 29 ? 1 : 0)
+ + v(select)*(floor((v(codenext)+0.5)/16) > 29 ? 1 : 0))
bt30 dt30 0 v={vdd}*((1-v(select))*(floor((v(code)+0.5)/16) > 30 ? 1 : 0)
+ + v(select)*(floor((v(codenext)+0.5)/16) > 30 ? 1 : 0))
bt31 dt31 0 v={vdd}*((1-v(select))*(floor((v(code)+0.5)/16) > 31 ? 1 : 0)
+ + v(select)*(floor((v(codenext)+0.5)/16) > 31 ? 1 : 0))
bt32 dt32 0 v={vdd}*((1-v(select))*(floor((v(code)+0.5)/16) > 32 ? 1 : 0)
+ + v(select)*(floor((v(codenext)+0.5)/16) > 32 ? 1 : 0))
bt33 dt33 0 v={vdd}*((1-v(select))*(floor((v(code)+0.5)/16) > 33 ? 1 : 0)
+ + v(select)*(floor((v(codenext)+0.5)/16) > 33 ? 1 : 0))
bt34 dt34 0 v={vdd}*((1-v(select))*(floor((v(code)+0.5)/16) > 34 ? 1 : 0)
+ + v(select)*(floor((v(codenext)+0.5)/16) > 34 ? 1 : 0))
bt35 dt35 0 v={vdd}*((1-v(select))*(floor((v(code)+0.5)/16) > 35 ? 1 : 0)
+ + v(select)*(floor((v(codenext)+0.5)/16) > 35 ? 1 : 0))
bt36 dt36 0 v={vdd}*((1-v(select))*(floor((v(code)+0.5)/16) > 36 ? 1 : 0)
+ + v(select)*(floor((v(codenext)+0.5)/16) > 36 ? 1 : 0))
bt37 dt37 0 v={vdd}*((1-v(select))*(floor((v(code)+0.5)/16) > 37 ? 1 : 0)
+ + v(select)*(floor((v(codenext)+0.5)/16) > 37 ? 1 : 0))
bt38 dt38 0 v={vdd}*((1-v(select))*(floor((v(code)+0.5)/16) > 38 ? 1 : 0)
+ + v(select)*(floor((v(codenext)+0.5)/16) > 38 ? 1 : 0))
bt39 dt39 0 v={vdd}*((1-v(select))*(floor((v(code)+0.5)/16) > 39 ? 1 : 0)
+ + v(select)*(floor((v(codenext)+0.5)/16) > 39 ? 1 : 0))
bt40 dt40 0 v={vdd}*((1-v(select))*(floor((v(code)+0.5)/16) > 40 ? 1 : 0)
+ + v(select)*(floor((v(codenext)+0.5)/16) > 40 ? 1 : 0))
bt41 dt41 0 v={vdd}*((1-v(select))*(floor((v(code)+0.5)/16) > 41 ? 1 : 0)
+ + v(select)*(floor((v(codenext)+0.5)/16) > 41 ? 1 : 0))
bt42 dt42 0 v={vdd}*((1-v(select))*(floor((v(code)+0.5)/16) > 42 ? 1 : 0)
+ + v(select)*(floor((v(codenext)+0.5)/16) > 42 ? 1 : 0))
bt43 dt43 0 v={vdd}*((1-v(select))*(floor((v(code)+0.5)/16) > 43 ? 1 : 0)
+ + v(select)*(floor((v(codenext)+0.5)/16) > 43 ? 1 : 0))
bt44 dt44 0 v={vdd}*((1-v(select))*(floor((v(code)+0.5)/16) > 44 ? 1 : 0)
+ + v(select)*(floor((v(codenext)+0.5)/16) > 44 ? 1 : 0))
bt45 dt45 0 v={vdd}*((1-v(select))*(floor((v(code)+0.5)/16) > 45 ? 1 : 0)
+ + v(select)*(floor((v(codenext)+0.5)/16) > 45 ? 1 : 0))
bt46 dt46 0 v={vdd}*((1-v(select))*(floor((v(code)+0.5)/16) > 46 ? 1 : 0)
+ + v(select)*(floor((v(codenext)+0.5)/16) > 46 ? 1 : 0))
bt47 dt47 0 v={vdd}*((1-v(select))*(floor((v(code)+0.5)/16) > 47 ? 1 : 0)
+ + v(select)*(floor((v(codenext)+0.5)/16) > 47 ? 1 : 0))
bt48 dt48 0 v={vdd}*((1-v(select))*(floor((v(code)+0.5)/16) > 48 ? 1 : 0)
+ + v(select)*(floor((v(codenext)+0.5)/16) > 48 ? 1 : 0))
bt49 dt49 0 v={vdd}*((1-v(select))*(floor((v(code)+0.5)/16) > 49 ? 1 : 0)
+ + v(select)*(floor((v(codenext)+0.5)/16) > 49 ? 1 : 0))
bt50 dt50 0 v={vdd}*((1-v(select))*(floor((v(code)+0.5)/16) > 50 ? 1 : 0)
+ + v(select)*(floor((v(codenext)+0.5)/16) > 50 ? 1 : 0))
bt51 dt51 0 v={vdd}*((1-v(select))*(floor((v(code)+0.5)/16) > 51 ? 1 : 0)
+ + v(select)*(floor((v(codenext)+0.5)/16) > 51 ? 1 : 0))
bt52 dt52 0 v={vdd}*((1-v(select))*(floor((v(code)+0.5)/16) > 52 ? 1 : 0)
+ + v(select)*(floor((v(codenext)+0.5)/16) > 52 ? 1 : 0))
bt53 dt53 0 v={vdd}*((1-v(select))*(floor((v(code)+0.5)/16) > 53 ? 1 : 0)
+ + v(select)*(floor((v(codenext)+0.5)/16) > 53 ? 1 : 0))
bt54 dt54 0 v={vdd}*((1-v(select))*(floor((v(code)+0.5)/16) > 54 ? 1 : 0)
+ + v(select)*(floor((v(codenext)+0.5)/16) > 54 ? 1 : 0))
bt55 dt55 0 v={vdd}*((1-v(select))*(floor((v(code)+0.5)/16) > 55 ? 1 : 0)
+ + v(select)*(floor((v(codenext)+0.5)/16) > 55 ? 1 : 0))
bt56 dt56 0 v={vdd}*((1-v(select))*(floor((v(code)+0.5)/16) > 56 ? 1 : 0)
+ + v(select)*(floor((v(codenext)+0.5)/16) > 56 ? 1 : 0))
bt57 dt57 0 v={vdd}*((1-v(select))*(floor((v(code)+0.5)/16) > 57 ? 1 : 0)
+ + v(select)*(floor((v(codenext)+0.5)/16) > 57 ? 1 : 0))
bt58 dt58 0 v={vdd}*((1-v(select))*(floor((v(code)+0.5)/16) > 58 ? 1 : 0)
+ + v(select)*(floor((v(codenext)+0.5)/16) > 58 ? 1 : 0))
bt59 dt59 0 v={vdd}*((1-v(select))*(floor((v(code)+0.5)/16) > 59 ? 1 : 0)
+ + v(select)*(floor((v(codenext)+0.5)/16) > 59 ? 1 : 0))
bt60 dt60 0 v={vdd}*((1-v(select))*(floor((v(code)+0.5)/16) > 60 ? 1 : 0)
+ + v(select)*(floor((v(codenext)+0.5)/16) > 60 ? 1 : 0))
bt61 dt61 0 v={vdd}*((1-v(select))*(floor((v(code)+0.5)/16) > 61 ? 1 : 0)
+ + v(select)*(floor((v(codenext)+0.5)/16) > 61 ? 1 : 0))
bt62 dt62 0 v={vdd}*((1-v(select))*(floor((v(code)+0.5)/16) > 62 ? 1 : 0)
+ + v(select)*(floor((v(codenext)+0.5)/16) > 62 ? 1 : 0))
bb0 db0 0 v={vdd}*((1-v(select))*(floor((v(code)+0.5)/1) - 2*floor((v(code)+0.5)/2))
+ + v(select)*(floor((v(codenext)+0.5)/1) - 2*floor((v(codenext)+0.5)/2)))
bb1 db1 0 v={vdd}*((1-v(select))*(floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4))
+ + v(select)*(floor((v(codenext)+0.5)/2) - 2*floor((v(codenext)+0.5)/4)))
bb2 db2 0 v={vdd}*((1-v(select))*(floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8))
+ + v(select)*(floor((v(codenext)+0.5)/4) - 2*floor((v(codenext)+0.5)/8)))
bb3 db3 0 v={vdd}*((1-v(select))*(floor((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16))
+ + v(select)*(floor((v(codenext)+0.5)/8) - 2*floor((v(codenext)+0.5)/16)))

* kit buffers drive the IDAC inputs
xdt0 dt0 0 0 vdd vdd therm0 sky130_fd_sc_hd__buf_1
xdt1 dt1 0 0 vdd vdd therm1 sky130_fd_sc_hd__buf_1
xdt2 dt2 0 0 vdd vdd therm2 sky130_fd_sc_hd__buf_1
xdt3 dt3 0 0 vdd vdd therm3 sky130_fd_sc_hd__buf_1
xdt4 dt4 0 0 vdd vdd therm4 sky130_fd_sc_hd__buf_1
xdt5 dt5 0 0 vdd vdd therm5 sky130_fd_sc_hd__buf_1
xdt6 dt6 0 0 vdd vdd therm6 sky130_fd_sc_hd__buf_1
xdt7 dt7 0 0 vdd vdd therm7 sky130_fd_sc_hd__buf_1
xdt8 dt8 0 0 vdd vdd therm8 sky130_fd_sc_hd__buf_1
xdt9 dt9 0 0 vdd vdd therm9 sky130_fd_sc_hd__buf_1
xdt10 dt10 0 0 vdd vdd therm10 sky130_fd_sc_hd__buf_1
xdt11 dt11 0 0 vdd vdd therm11 sky130_fd_sc_hd__buf_1
xdt12 dt12 0 0 vdd vdd therm12 sky130_fd_sc_hd__buf_1
xdt13 dt13 0 0 vdd vdd therm13 sky130_fd_sc_hd__buf_1
xdt14 dt14 0 0 vdd vdd therm14 sky130_fd_sc_hd__buf_1
xdt15 dt15 0 0 vdd vdd therm15 sky130_fd_sc_hd__buf_1
xdt16 dt16 0 0 vdd vdd therm16 sky130_fd_sc_hd__buf_1
xdt17 dt17 0 0 vdd vdd therm17 sky130_fd_sc_hd__buf_1
xdt18 dt18 0 0 vdd vdd therm18 sky130_fd_sc_hd__buf_1
xdt19 dt19 0 0 vdd vdd therm19 sky130_fd_sc_hd__buf_1
xdt20 dt20 0 0 vdd vdd therm20 sky130_fd_sc_hd__buf_1
xdt21 dt21 0 0 vdd vdd therm21 sky130_fd_sc_hd__buf_1
xdt22 dt22 0 0 vdd vdd therm22 sky130_fd_sc_hd__buf_1
xdt23 dt23 0 0 vdd vdd therm23 sky130_fd_sc_hd__buf_1
xdt24 dt24 0 0 vdd vdd therm24 sky130_fd_sc_hd__buf_1
xdt25 dt25 0 0 vdd vdd therm25 sky130_fd_sc_hd__buf_1
xdt26 dt26 0 0 vdd vdd therm26 sky130_fd_sc_hd__buf_1
xdt27 dt27 0 0 vdd vdd therm27 sky130_fd_sc_hd__buf_1
xdt28 dt28 0 0 vdd vdd therm28 sky130_fd_sc_hd__buf_1
xdt29 dt29 0 0 vdd vdd therm29 sky130_fd_sc_hd__buf_1
xdt30 dt30 0 0 vdd vdd therm30 sky130_fd_sc_hd__buf_1
xdt31 dt31 0 0 vdd vdd therm31 sky130_fd_sc_hd__buf_1
xdt32 dt32 0 0 vdd vdd therm32 sky130_fd_sc_hd__buf_1
xdt33 dt33 0 0 vdd vdd therm33 sky130_fd_sc_hd__buf_1
xdt34 dt34 0 0 vdd vdd therm34 sky130_fd_sc_hd__buf_1
xdt35 dt35 0 0 vdd vdd therm35 sky130_fd_sc_hd__buf_1
xdt36 dt36 0 0 vdd vdd therm36 sky130_fd_sc_hd__buf_1
xdt37 dt37 0 0 vdd vdd therm37 sky130_fd_sc_hd__buf_1
xdt38 dt38 0 0 vdd vdd therm38 sky130_fd_sc_hd__buf_1
xdt39 dt39 0 0 vdd vdd therm39 sky130_fd_sc_hd__buf_1
xdt40 dt40 0 0 vdd vdd therm40 sky130_fd_sc_hd__buf_1
xdt41 dt41 0 0 vdd vdd therm41 sky130_fd_sc_hd__buf_1
xdt42 dt42 0 0 vdd vdd therm42 sky130_fd_sc_hd__buf_1
xdt43 dt43 0 0 vdd vdd therm43 sky130_fd_sc_hd__buf_1
xdt44 dt44 0 0 vdd vdd therm44 sky130_fd_sc_hd__buf_1
xdt45 dt45 0 0 vdd vdd therm45 sky130_fd_sc_hd__buf_1
xdt46 dt46 0 0 vdd vdd therm46 sky130_fd_sc_hd__buf_1
xdt47 dt47 0 0 vdd vdd therm47 sky130_fd_sc_hd__buf_1
xdt48 dt48 0 0 vdd vdd therm48 sky130_fd_sc_hd__buf_1
xdt49 dt49 0 0 vdd vdd therm49 sky130_fd_sc_hd__buf_1
xdt50 dt50 0 0 vdd vdd therm50 sky130_fd_sc_hd__buf_1
xdt51 dt51 0 0 vdd vdd therm51 sky130_fd_sc_hd__buf_1
xdt52 dt52 0 0 vdd vdd therm52 sky130_fd_sc_hd__buf_1
xdt53 dt53 0 0 vdd vdd therm53 sky130_fd_sc_hd__buf_1
xdt54 dt54 0 0 vdd vdd therm54 sky130_fd_sc_hd__buf_1
xdt55 dt55 0 0 vdd vdd therm55 sky130_fd_sc_hd__buf_1
xdt56 dt56 0 0 vdd vdd therm56 sky130_fd_sc_hd__buf_1
xdt57 dt57 0 0 vdd vdd therm57 sky130_fd_sc_hd__buf_1
xdt58 dt58 0 0 vdd vdd therm58 sky130_fd_sc_hd__buf_1
xdt59 dt59 0 0 vdd vdd therm59 sky130_fd_sc_hd__buf_1
xdt60 dt60 0 0 vdd vdd therm60 sky130_fd_sc_hd__buf_1
xdt61 dt61 0 0 vdd vdd therm61 sky130_fd_sc_hd__buf_1
xdt62 dt62 0 0 vdd vdd therm62 sky130_fd_sc_hd__buf_1
xdb0 db0 0 0 vdd vdd bin0 sky130_fd_sc_hd__buf_1
xdb1 db1 0 0 vdd vdd bin1 sky130_fd_sc_hd__buf_1
xdb2 db2 0 0 vdd vdd bin2 sky130_fd_sc_hd__buf_1
xdb3 db3 0 0 vdd vdd bin3 sky130_fd_sc_hd__buf_1

.control
set num_threads=1

* Sweep the code table
dc vsweep 0 28 1
let current = i(vsense)
let node = v(load)
if length(current) <> 29
  echo "error: the code sweep did not complete"
  quit 1
end

* Read the fixed codes
let i_code0 = current[0]
let i_code1 = current[1]
let i_code15 = current[7]
let i_code16 = current[8]
let i_code511 = current[13]
let i_code512 = current[14]
let i_code1023 = current[25]
let lsb = (i_code1023 - i_code0)/1023
if lsb <= 0
  echo "error: the output current does not rise with code"
  quit 1
end
let lsb_na = lsb*1e9
let range_ratio = i_code1023/i_code0
let fullscale_error_pct = 100*(i_code1023/(1123*v(lsb_design)[0]) - 1)

* Compare every unit step of the table with the mean LSB
let step = vector(16)
let step[0] = current[1] - current[0]
let step[1] = current[2] - current[1]
let step[2] = current[3] - current[2]
let step[3] = current[4] - current[3]
let step[4] = current[6] - current[5]
let step[5] = current[8] - current[7]
let step[6] = current[10] - current[9]
let step[7] = current[12] - current[11]
let step[8] = current[14] - current[13]
let step[9] = current[16] - current[15]
let step[10] = current[18] - current[17]
let step[11] = current[20] - current[19]
let step[12] = current[21] - current[20]
let step[13] = current[22] - current[21]
let step[14] = current[23] - current[22]
let step[15] = current[24] - current[23]
let step_lsb = step/lsb
let step_error_lsb = vecmax(abs(step_lsb - 1))
let min_step_lsb = vecmin(step_lsb)

* Check headroom with the load node lifted
let compliance_lsb = (current[25] - current[28])/lsb
let ictl_1023_v = node[25]
let ictl_share_v = node[28]

let code_step = abs(v(code)[27] - v(code)[26])
if code_step < 0.5
  echo "error: code and code_next must differ"
  quit 1
end
set code_step = "$&code_step"

print i_code0 i_code1 i_code15 i_code16 i_code511 i_code512 i_code1023
print lsb_na range_ratio fullscale_error_pct step_error_lsb min_step_lsb
print compliance_lsb ictl_1023_v ictl_share_v

* Step the code at 20 ns. Each bias line's effective time constant is its
* time to settle within a tenth of the step, over 2.3; its time to settle
* within 0.1 LSB is also given. The final level is the mean of the last 40 ns.
tran 1n 500n
set lines = ( nbias pbias )
foreach index 1 2
  set line = $lines[$index]
  if $index = 1
    let level = v(load)
  else
    let level = v(pbias)
  end
  meas tran start find level at=19n
  meas tran final avg level from=460n to=500n
  let step = abs(final - start)
  let error = abs(level - final)
  let tenth = step/10
  let lsb_tenth = step/(10*$code_step)
  let t_tenth = -1
  let t_lsb = -1
  meas tran t_tenth when error=tenth cross=last
  meas tran t_lsb when error=lsb_tenth cross=last
  if t_tenth < 20e-9 or t_lsb < 20e-9
    echo "error: $line never left its band after the step"
    quit 1
  end
  if t_lsb > 440e-9
    echo "error: $line is still outside 0.1 LSB near the end of the run"
    quit 1
  end
  let {$line}_tau_ns = (t_tenth - 20e-9)/2.3*1e9
  let {$line}_settle_ns = (t_lsb - 20e-9)*1e9
  print {$line}_tau_ns {$line}_settle_ns
end
.endc

.end
