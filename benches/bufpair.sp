bufpair: buffer pair against the main pair, servo margin and start-up
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/dll_bias.spice
.include ../spice/dll_idac.spice
.include ../spice/dll_line.spice

* The 40 MHz lock codes of the sign-off run, told apart by the corner's supply
.param code40={vdd < 1.7 ? 473 : (vdd > 1.9 ? 632 : 498)}
.param code={code40} boost_level=0 ramp_start={vdd}

* supply through its source impedance, ramped from ramp_start for the start-up run
vsup vsup 0 pwl(0 {ramp_start} 1u {vdd})
rsup vsup vdd 2

* reference current with its source impedance
iref vsup iref 10u
rref_bias iref 0 20meg
cref_bias iref 0 1p

xbias vdd 0 iref vbp vbpc dll_bias
xidac vdd 0 vbp vbpc
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12
+ therm13 therm14 therm15 therm16 therm17 therm18 therm19 therm20 therm21 therm22 therm23
+ therm24 therm25 therm26 therm27 therm28 therm29 therm30 therm31 therm32 therm33 therm34
+ therm35 therm36 therm37 therm38 therm39 therm40 therm41 therm42 therm43 therm44 therm45
+ therm46 therm47 therm48 therm49 therm50 therm51 therm52 therm53 therm54 therm55 therm56
+ therm57 therm58 therm59 therm60 therm61 therm62 bin0 bin1 bin2 bin3 ictl dll_idac

* Hold the code on static levels through 1 kohm; they follow the supply ramp.
btherm0 code_therm0 0 v={(floor(code/16) > 0) ? 1 : 0}*v(vdd)
rtherm0 code_therm0 therm0 1k
btherm1 code_therm1 0 v={(floor(code/16) > 1) ? 1 : 0}*v(vdd)
rtherm1 code_therm1 therm1 1k
btherm2 code_therm2 0 v={(floor(code/16) > 2) ? 1 : 0}*v(vdd)
rtherm2 code_therm2 therm2 1k
btherm3 code_therm3 0 v={(floor(code/16) > 3) ? 1 : 0}*v(vdd)
rtherm3 code_therm3 therm3 1k
btherm4 code_therm4 0 v={(floor(code/16) > 4) ? 1 : 0}*v(vdd)
rtherm4 code_therm4 therm4 1k
btherm5 code_therm5 0 v={(floor(code/16) > 5) ? 1 : 0}*v(vdd)
rtherm5 code_therm5 therm5 1k
btherm6 code_therm6 0 v={(floor(code/16) > 6) ? 1 : 0}*v(vdd)
rtherm6 code_therm6 therm6 1k
btherm7 code_therm7 0 v={(floor(code/16) > 7) ? 1 : 0}*v(vdd)
rtherm7 code_therm7 therm7 1k
btherm8 code_therm8 0 v={(floor(code/16) > 8) ? 1 : 0}*v(vdd)
rtherm8 code_therm8 therm8 1k
btherm9 code_therm9 0 v={(floor(code/16) > 9) ? 1 : 0}*v(vdd)
rtherm9 code_therm9 therm9 1k
btherm10 code_therm10 0 v={(floor(code/16) > 10) ? 1 : 0}*v(vdd)
rtherm10 code_therm10 therm10 1k
btherm11 code_therm11 0 v={(floor(code/16) > 11) ? 1 : 0}*v(vdd)
rtherm11 code_therm11 therm11 1k
btherm12 code_therm12 0 v={(floor(code/16) > 12) ? 1 : 0}*v(vdd)
rtherm12 code_therm12 therm12 1k
btherm13 code_therm13 0 v={(floor(code/16) > 13) ? 1 : 0}*v(vdd)
rtherm13 code_therm13 therm13 1k
btherm14 code_therm14 0 v={(floor(code/16) > 14) ? 1 : 0}*v(vdd)
rtherm14 code_therm14 therm14 1k
btherm15 code_therm15 0 v={(floor(code/16) > 15) ? 1 : 0}*v(vdd)
rtherm15 code_therm15 therm15 1k
btherm16 code_therm16 0 v={(floor(code/16) > 16) ? 1 : 0}*v(vdd)
rtherm16 code_therm16 therm16 1k
btherm17 code_therm17 0 v={(floor(code/16) > 17) ? 1 : 0}*v(vdd)
rtherm17 code_therm17 therm17 1k
btherm18 code_therm18 0 v={(floor(code/16) > 18) ? 1 : 0}*v(vdd)
rtherm18 code_therm18 therm18 1k
btherm19 code_therm19 0 v={(floor(code/16) > 19) ? 1 : 0}*v(vdd)
rtherm19 code_therm19 therm19 1k
btherm20 code_therm20 0 v={(floor(code/16) > 20) ? 1 : 0}*v(vdd)
rtherm20 code_therm20 therm20 1k
btherm21 code_therm21 0 v={(floor(code/16) > 21) ? 1 : 0}*v(vdd)
rtherm21 code_therm21 therm21 1k
btherm22 code_therm22 0 v={(floor(code/16) > 22) ? 1 : 0}*v(vdd)
rtherm22 code_therm22 therm22 1k
btherm23 code_therm23 0 v={(floor(code/16) > 23) ? 1 : 0}*v(vdd)
rtherm23 code_therm23 therm23 1k
btherm24 code_therm24 0 v={(floor(code/16) > 24) ? 1 : 0}*v(vdd)
rtherm24 code_therm24 therm24 1k
btherm25 code_therm25 0 v={(floor(code/16) > 25) ? 1 : 0}*v(vdd)
rtherm25 code_therm25 therm25 1k
btherm26 code_therm26 0 v={(floor(code/16) > 26) ? 1 : 0}*v(vdd)
rtherm26 code_therm26 therm26 1k
btherm27 code_therm27 0 v={(floor(code/16) > 27) ? 1 : 0}*v(vdd)
rtherm27 code_therm27 therm27 1k
btherm28 code_therm28 0 v={(floor(code/16) > 28) ? 1 : 0}*v(vdd)
rtherm28 code_therm28 therm28 1k
btherm29 code_therm29 0 v={(floor(code/16) > 29) ? 1 : 0}*v(vdd)
rtherm29 code_therm29 therm29 1k
btherm30 code_therm30 0 v={(floor(code/16) > 30) ? 1 : 0}*v(vdd)
rtherm30 code_therm30 therm30 1k
btherm31 code_therm31 0 v={(floor(code/16) > 31) ? 1 : 0}*v(vdd)
rtherm31 code_therm31 therm31 1k
btherm32 code_therm32 0 v={(floor(code/16) > 32) ? 1 : 0}*v(vdd)
rtherm32 code_therm32 therm32 1k
btherm33 code_therm33 0 v={(floor(code/16) > 33) ? 1 : 0}*v(vdd)
rtherm33 code_therm33 therm33 1k
btherm34 code_therm34 0 v={(floor(code/16) > 34) ? 1 : 0}*v(vdd)
rtherm34 code_therm34 therm34 1k
btherm35 code_therm35 0 v={(floor(code/16) > 35) ? 1 : 0}*v(vdd)
rtherm35 code_therm35 therm35 1k
btherm36 code_therm36 0 v={(floor(code/16) > 36) ? 1 : 0}*v(vdd)
rtherm36 code_therm36 therm36 1k
btherm37 code_therm37 0 v={(floor(code/16) > 37) ? 1 : 0}*v(vdd)
rtherm37 code_therm37 therm37 1k
btherm38 code_therm38 0 v={(floor(code/16) > 38) ? 1 : 0}*v(vdd)
rtherm38 code_therm38 therm38 1k
btherm39 code_therm39 0 v={(floor(code/16) > 39) ? 1 : 0}*v(vdd)
rtherm39 code_therm39 therm39 1k
btherm40 code_therm40 0 v={(floor(code/16) > 40) ? 1 : 0}*v(vdd)
rtherm40 code_therm40 therm40 1k
btherm41 code_therm41 0 v={(floor(code/16) > 41) ? 1 : 0}*v(vdd)
rtherm41 code_therm41 therm41 1k
btherm42 code_therm42 0 v={(floor(code/16) > 42) ? 1 : 0}*v(vdd)
rtherm42 code_therm42 therm42 1k
btherm43 code_therm43 0 v={(floor(code/16) > 43) ? 1 : 0}*v(vdd)
rtherm43 code_therm43 therm43 1k
btherm44 code_therm44 0 v={(floor(code/16) > 44) ? 1 : 0}*v(vdd)
rtherm44 code_therm44 therm44 1k
btherm45 code_therm45 0 v={(floor(code/16) > 45) ? 1 : 0}*v(vdd)
rtherm45 code_therm45 therm45 1k
btherm46 code_therm46 0 v={(floor(code/16) > 46) ? 1 : 0}*v(vdd)
rtherm46 code_therm46 therm46 1k
btherm47 code_therm47 0 v={(floor(code/16) > 47) ? 1 : 0}*v(vdd)
rtherm47 code_therm47 therm47 1k
btherm48 code_therm48 0 v={(floor(code/16) > 48) ? 1 : 0}*v(vdd)
rtherm48 code_therm48 therm48 1k
btherm49 code_therm49 0 v={(floor(code/16) > 49) ? 1 : 0}*v(vdd)
rtherm49 code_therm49 therm49 1k
btherm50 code_therm50 0 v={(floor(code/16) > 50) ? 1 : 0}*v(vdd)
rtherm50 code_therm50 therm50 1k
btherm51 code_therm51 0 v={(floor(code/16) > 51) ? 1 : 0}*v(vdd)
rtherm51 code_therm51 therm51 1k
btherm52 code_therm52 0 v={(floor(code/16) > 52) ? 1 : 0}*v(vdd)
rtherm52 code_therm52 therm52 1k
btherm53 code_therm53 0 v={(floor(code/16) > 53) ? 1 : 0}*v(vdd)
rtherm53 code_therm53 therm53 1k
btherm54 code_therm54 0 v={(floor(code/16) > 54) ? 1 : 0}*v(vdd)
rtherm54 code_therm54 therm54 1k
btherm55 code_therm55 0 v={(floor(code/16) > 55) ? 1 : 0}*v(vdd)
rtherm55 code_therm55 therm55 1k
btherm56 code_therm56 0 v={(floor(code/16) > 56) ? 1 : 0}*v(vdd)
rtherm56 code_therm56 therm56 1k
btherm57 code_therm57 0 v={(floor(code/16) > 57) ? 1 : 0}*v(vdd)
rtherm57 code_therm57 therm57 1k
btherm58 code_therm58 0 v={(floor(code/16) > 58) ? 1 : 0}*v(vdd)
rtherm58 code_therm58 therm58 1k
btherm59 code_therm59 0 v={(floor(code/16) > 59) ? 1 : 0}*v(vdd)
rtherm59 code_therm59 therm59 1k
btherm60 code_therm60 0 v={(floor(code/16) > 60) ? 1 : 0}*v(vdd)
rtherm60 code_therm60 therm60 1k
btherm61 code_therm61 0 v={(floor(code/16) > 61) ? 1 : 0}*v(vdd)
rtherm61 code_therm61 therm61 1k
btherm62 code_therm62 0 v={(floor(code/16) > 62) ? 1 : 0}*v(vdd)
rtherm62 code_therm62 therm62 1k
bbin0 code_bin0 0 v={(floor(code/1) - 2*floor(code/2)) > 0.5 ? 1 : 0}*v(vdd)
rbin0 code_bin0 bin0 1k
bbin1 code_bin1 0 v={(floor(code/2) - 2*floor(code/4)) > 0.5 ? 1 : 0}*v(vdd)
rbin1 code_bin1 bin1 1k
bbin2 code_bin2 0 v={(floor(code/4) - 2*floor(code/8)) > 0.5 ? 1 : 0}*v(vdd)
rbin2 code_bin2 bin2 1k
bbin3 code_bin3 0 v={(floor(code/8) - 2*floor(code/16)) > 0.5 ? 1 : 0}*v(vdd)
rbin3 code_bin3 bin3 1k
bboost boost_level_node 0 v={boost_level}*v(vdd)
rboost boost_level_node boost 1k

* Bias under test with the 16 stages on the main pair, inputs held as in an idle line
xlinebias vdd 0 ictl pbias nbuf pbuf boost line_bias
xstage1 0 vdd out1a out1b vdd 0 ictl pbias ictl pbias line_stage
xstage2 0 vdd out2a out2b vdd 0 ictl pbias ictl pbias line_stage
xstage3 0 vdd out3a out3b vdd 0 ictl pbias ictl pbias line_stage
xstage4 0 vdd out4a out4b vdd 0 ictl pbias ictl pbias line_stage
xstage5 0 vdd out5a out5b vdd 0 ictl pbias ictl pbias line_stage
xstage6 0 vdd out6a out6b vdd 0 ictl pbias ictl pbias line_stage
xstage7 0 vdd out7a out7b vdd 0 ictl pbias ictl pbias line_stage
xstage8 0 vdd out8a out8b vdd 0 ictl pbias ictl pbias line_stage
xstage9 0 vdd out9a out9b vdd 0 ictl pbias ictl pbias line_stage
xstage10 0 vdd out10a out10b vdd 0 ictl pbias ictl pbias line_stage
xstage11 0 vdd out11a out11b vdd 0 ictl pbias ictl pbias line_stage
xstage12 0 vdd out12a out12b vdd 0 ictl pbias ictl pbias line_stage
xstage13 0 vdd out13a out13b vdd 0 ictl pbias ictl pbias line_stage
xstage14 0 vdd out14a out14b vdd 0 ictl pbias ictl pbias line_stage
xstage15 0 vdd out15a out15b vdd 0 ictl pbias ictl pbias line_stage
xstage16 0 vdd out16a out16b vdd 0 ictl pbias ictl pbias line_stage

* Gate load of the buffer pair: tap, sense and clock buffer sources, stage 0 and the
* three dummy stages, as devices of the same total area
xnload0 0 nbuf 0 0 sky130_fd_pr__nfet_01v8 w=7.5 l=7.6 ad=2.175 as=2.175 pd=15.58 ps=15.58
xnload1 0 nbuf 0 0 sky130_fd_pr__nfet_01v8 w=7.5 l=7.6 ad=2.175 as=2.175 pd=15.58 ps=15.58
xnload2 0 nbuf 0 0 sky130_fd_pr__nfet_01v8 w=7.5 l=7.6 ad=2.175 as=2.175 pd=15.58 ps=15.58
xnload3 0 nbuf 0 0 sky130_fd_pr__nfet_01v8 w=7.5 l=7.6 ad=2.175 as=2.175 pd=15.58 ps=15.58
xpload0 vdd pbuf vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=9.9 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpload1 vdd pbuf vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=9.9 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpload2 vdd pbuf vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=9.9 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpload3 vdd pbuf vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=9.9 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Bias line wiring from the drawn line's extraction
cwn ictl 0 113f
cwp pbias vdd 192f
cwnb nbuf 0 153f
cwpb pbuf vdd 246f
cwnl ictl nbuf 79f
cwpl pbias pbuf 73f

* Half sources of each pair, drains held at 0.3 V from their rails
vhn_main hn_main 0 0.3
xhn_main1 hn_main ictl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2.9 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhn_main2 hn_main ictl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2.9 ad=0.29 as=0.29 pd=2.58 ps=2.58
vhn_buf hn_buf 0 0.3
xhn_buf1 hn_buf nbuf 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2.9 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhn_buf2 hn_buf nbuf 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2.9 ad=0.29 as=0.29 pd=2.58 ps=2.58
vhp_main vdd hp_main 0.3
xhp_main hp_main pbias vdd vdd sky130_fd_pr__pfet_01v8 w=5.8 l=1.8 ad=1.68 as=1.68 pd=12.18 ps=12.18
vhp_buf vdd hp_buf 0.3
xhp_buf hp_buf pbuf vdd vdd sky130_fd_pr__pfet_01v8 w=5.8 l=1.8 ad=1.68 as=1.68 pd=12.18 ps=12.18

* Copy of the servo with its loop opened: closed at DC through the inductor,
* driven at AC through the capacitor, with the same gate load and wiring
xservo_copy vdd 0 ictl pbias nbuf_copy sense_copy line_nservo
xcload0 0 nbuf_copy 0 0 sky130_fd_pr__nfet_01v8 w=7.5 l=7.6 ad=2.175 as=2.175 pd=15.58 ps=15.58
xcload1 0 nbuf_copy 0 0 sky130_fd_pr__nfet_01v8 w=7.5 l=7.6 ad=2.175 as=2.175 pd=15.58 ps=15.58
xcload2 0 nbuf_copy 0 0 sky130_fd_pr__nfet_01v8 w=7.5 l=7.6 ad=2.175 as=2.175 pd=15.58 ps=15.58
xcload3 0 nbuf_copy 0 0 sky130_fd_pr__nfet_01v8 w=7.5 l=7.6 ad=2.175 as=2.175 pd=15.58 ps=15.58
cwnb_copy nbuf_copy 0 153f
cwnl_copy ictl nbuf_copy 79f
lbreak nbuf_copy sense_copy 1e6
cbreak sense_copy inject 1
vinject inject 0 dc 0 ac 1

.control
set num_threads=1

* Compare the pairs at both ends of the range and the lock code, with the boost off and on
* Results are kept in set variables, because a let vector belongs to the plot of its run.
set worst_n = 0
set worst_p = 0
foreach level 0 1
  alterparam boost_level = $level
  foreach point 0 1 2
    if $point = 0
      alterparam code = 0
    end
    if $point = 1
      alterparam code = 1023
    end
    if $point = 2
      alterparam code = {code40}
    end
    reset
    op
    let nerr = 100*(i(vhn_buf)/i(vhn_main) - 1)
    let perr = 100*(i(vhp_buf)/i(vhp_main) - 1)
    if abs(nerr) > abs($worst_n)
      set worst_n = "$&nerr"
    end
    if abs(perr) > abs($worst_p)
      set worst_p = "$&perr"
    end
    echo "bufpair: boost $level point $point: nfet $&nerr %, pfet $&perr %, ictl $&v(ictl) V"
  end
end

* Open the servo's loop at the same three codes
alterparam boost_level = 0
set worst_margin = 180
set worst_crossover = 1e3
set worst_gain = 1e3
foreach point 0 1 2
  if $point = 0
    alterparam code = 0
  end
  if $point = 1
    alterparam code = 1023
  end
  if $point = 2
    alterparam code = {code40}
  end
  reset
  ac dec 20 1e3 1e9
  let loop_db = db(v(nbuf_copy)/v(sense_copy))
  let loop_deg = 180/pi*cph(v(nbuf_copy)/v(sense_copy))
  let crossing = -1
  meas ac crossing when loop_db=0 fall=1
  if crossing < 0
    echo "error: the servo's loop gain never falls through 0 dB at point $point"
    quit 1
  end
  meas ac margin find loop_deg at=crossing
  let dc_db = loop_db[0]
  echo "bufpair: point $point: crossover $&crossing Hz, margin $&margin deg, gain $&dc_db dB"
  let crossing_mhz = crossing/1e6
  if margin < $worst_margin
    set worst_margin = "$&margin"
  end
  if crossing_mhz < $worst_crossover
    set worst_crossover = "$&crossing_mhz"
  end
  if dc_db < $worst_gain
    set worst_gain = "$&dc_db"
  end
end

* Ramp the supply from zero and time the pair into 1 mV of the main pair. The
* IDAC's bias takes tens of us to start on its large gate area, so the main
* pair's own settling into 1 mV of its final level is timed beside it.
alterparam ramp_start = 0
alterparam code = {code40}
set worst_startup = 0
set worst_main = 0
foreach level 0 1
  alterparam boost_level = $level
  reset
  tran 10n 60u 0 20n
  let nerr_v = abs(v(nbuf) - v(ictl))
  let perr_v = abs(v(pbuf) - v(pbias))
  let main_v = abs(v(ictl) - v(ictl)[length(v(ictl)) - 1])
  meas tran final_n find nerr_v at=60u
  meas tran final_p find perr_v at=60u
  if final_n > 1m or final_p > 1m
    echo "error: the buffer pair is not within 1 mV of the main pair at the end of the start-up run"
    quit 1
  end
  meas tran settle_n when nerr_v=1m fall=last
  meas tran settle_p when perr_v=1m fall=last
  meas tran settle_main when main_v=1m fall=last
  let settle = (max(settle_n, settle_p) - 1u)*1e6
  let settle_main_us = (settle_main - 1u)*1e6
  echo "bufpair: boost $level: pair within 1 mV $&settle us, main pair within 1 mV of its end $&settle_main_us us after the ramp"
  if settle > $worst_startup
    set worst_startup = "$&settle"
  end
  if settle_main_us > $worst_main
    set worst_main = "$&settle_main_us"
  end
end

let pair_nfet_err_pct = $worst_n
let pair_pfet_err_pct = $worst_p
let servo_margin_deg = $worst_margin
let servo_crossover_mhz = $worst_crossover
let servo_gain_db = $worst_gain
let startup_us = $worst_startup
let main_startup_us = $worst_main
print pair_nfet_err_pct pair_pfet_err_pct servo_margin_deg servo_crossover_mhz servo_gain_db startup_us main_startup_us
.endc
.end
