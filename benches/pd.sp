pd: phase detector offset against the skew of stages 0 and 16
.include ../spice/dll_line.spice
.include ../spice/dll_idac.spice
.include ../spice/dll_bias.spice
.include ../spice/dll_pd.spice
.param fref=40e6 code=150
.param tref={1/fref}

* carry the period into the control section
vperiod period 0 {tref}
rperiod period 0 1meg

* supply through its source impedance
vsup vsup 0 {vdd}
rsup vsup vdd 2

* bias current with its source impedance
iiref vsup iref 10u
riref iref 0 20meg
ciref iref 0 1p

* static code inputs through 1 kohm
vtherm0 code_therm0 0 {vdd*(floor(code/16) > 0)}
rtherm0 code_therm0 therm0 1k
vtherm1 code_therm1 0 {vdd*(floor(code/16) > 1)}
rtherm1 code_therm1 therm1 1k
vtherm2 code_therm2 0 {vdd*(floor(code/16) > 2)}
rtherm2 code_therm2 therm2 1k
vtherm3 code_therm3 0 {vdd*(floor(code/16) > 3)}
rtherm3 code_therm3 therm3 1k
vtherm4 code_therm4 0 {vdd*(floor(code/16) > 4)}
rtherm4 code_therm4 therm4 1k
vtherm5 code_therm5 0 {vdd*(floor(code/16) > 5)}
rtherm5 code_therm5 therm5 1k
vtherm6 code_therm6 0 {vdd*(floor(code/16) > 6)}
rtherm6 code_therm6 therm6 1k
vtherm7 code_therm7 0 {vdd*(floor(code/16) > 7)}
rtherm7 code_therm7 therm7 1k
vtherm8 code_therm8 0 {vdd*(floor(code/16) > 8)}
rtherm8 code_therm8 therm8 1k
vtherm9 code_therm9 0 {vdd*(floor(code/16) > 9)}
rtherm9 code_therm9 therm9 1k
vtherm10 code_therm10 0 {vdd*(floor(code/16) > 10)}
rtherm10 code_therm10 therm10 1k
vtherm11 code_therm11 0 {vdd*(floor(code/16) > 11)}
rtherm11 code_therm11 therm11 1k
vtherm12 code_therm12 0 {vdd*(floor(code/16) > 12)}
rtherm12 code_therm12 therm12 1k
vtherm13 code_therm13 0 {vdd*(floor(code/16) > 13)}
rtherm13 code_therm13 therm13 1k
vtherm14 code_therm14 0 {vdd*(floor(code/16) > 14)}
rtherm14 code_therm14 therm14 1k
vtherm15 code_therm15 0 {vdd*(floor(code/16) > 15)}
rtherm15 code_therm15 therm15 1k
vtherm16 code_therm16 0 {vdd*(floor(code/16) > 16)}
rtherm16 code_therm16 therm16 1k
vtherm17 code_therm17 0 {vdd*(floor(code/16) > 17)}
rtherm17 code_therm17 therm17 1k
vtherm18 code_therm18 0 {vdd*(floor(code/16) > 18)}
rtherm18 code_therm18 therm18 1k
vtherm19 code_therm19 0 {vdd*(floor(code/16) > 19)}
rtherm19 code_therm19 therm19 1k
vtherm20 code_therm20 0 {vdd*(floor(code/16) > 20)}
rtherm20 code_therm20 therm20 1k
vtherm21 code_therm21 0 {vdd*(floor(code/16) > 21)}
rtherm21 code_therm21 therm21 1k
vtherm22 code_therm22 0 {vdd*(floor(code/16) > 22)}
rtherm22 code_therm22 therm22 1k
vtherm23 code_therm23 0 {vdd*(floor(code/16) > 23)}
rtherm23 code_therm23 therm23 1k
vtherm24 code_therm24 0 {vdd*(floor(code/16) > 24)}
rtherm24 code_therm24 therm24 1k
vtherm25 code_therm25 0 {vdd*(floor(code/16) > 25)}
rtherm25 code_therm25 therm25 1k
vtherm26 code_therm26 0 {vdd*(floor(code/16) > 26)}
rtherm26 code_therm26 therm26 1k
vtherm27 code_therm27 0 {vdd*(floor(code/16) > 27)}
rtherm27 code_therm27 therm27 1k
vtherm28 code_therm28 0 {vdd*(floor(code/16) > 28)}
rtherm28 code_therm28 therm28 1k
vtherm29 code_therm29 0 {vdd*(floor(code/16) > 29)}
rtherm29 code_therm29 therm29 1k
vtherm30 code_therm30 0 {vdd*(floor(code/16) > 30)}
rtherm30 code_therm30 therm30 1k
vtherm31 code_therm31 0 {vdd*(floor(code/16) > 31)}
rtherm31 code_therm31 therm31 1k
vtherm32 code_therm32 0 {vdd*(floor(code/16) > 32)}
rtherm32 code_therm32 therm32 1k
vtherm33 code_therm33 0 {vdd*(floor(code/16) > 33)}
rtherm33 code_therm33 therm33 1k
vtherm34 code_therm34 0 {vdd*(floor(code/16) > 34)}
rtherm34 code_therm34 therm34 1k
vtherm35 code_therm35 0 {vdd*(floor(code/16) > 35)}
rtherm35 code_therm35 therm35 1k
vtherm36 code_therm36 0 {vdd*(floor(code/16) > 36)}
rtherm36 code_therm36 therm36 1k
vtherm37 code_therm37 0 {vdd*(floor(code/16) > 37)}
rtherm37 code_therm37 therm37 1k
vtherm38 code_therm38 0 {vdd*(floor(code/16) > 38)}
rtherm38 code_therm38 therm38 1k
vtherm39 code_therm39 0 {vdd*(floor(code/16) > 39)}
rtherm39 code_therm39 therm39 1k
vtherm40 code_therm40 0 {vdd*(floor(code/16) > 40)}
rtherm40 code_therm40 therm40 1k
vtherm41 code_therm41 0 {vdd*(floor(code/16) > 41)}
rtherm41 code_therm41 therm41 1k
vtherm42 code_therm42 0 {vdd*(floor(code/16) > 42)}
rtherm42 code_therm42 therm42 1k
vtherm43 code_therm43 0 {vdd*(floor(code/16) > 43)}
rtherm43 code_therm43 therm43 1k
vtherm44 code_therm44 0 {vdd*(floor(code/16) > 44)}
rtherm44 code_therm44 therm44 1k
vtherm45 code_therm45 0 {vdd*(floor(code/16) > 45)}
rtherm45 code_therm45 therm45 1k
vtherm46 code_therm46 0 {vdd*(floor(code/16) > 46)}
rtherm46 code_therm46 therm46 1k
vtherm47 code_therm47 0 {vdd*(floor(code/16) > 47)}
rtherm47 code_therm47 therm47 1k
vtherm48 code_therm48 0 {vdd*(floor(code/16) > 48)}
rtherm48 code_therm48 therm48 1k
vtherm49 code_therm49 0 {vdd*(floor(code/16) > 49)}
rtherm49 code_therm49 therm49 1k
vtherm50 code_therm50 0 {vdd*(floor(code/16) > 50)}
rtherm50 code_therm50 therm50 1k
vtherm51 code_therm51 0 {vdd*(floor(code/16) > 51)}
rtherm51 code_therm51 therm51 1k
vtherm52 code_therm52 0 {vdd*(floor(code/16) > 52)}
rtherm52 code_therm52 therm52 1k
vtherm53 code_therm53 0 {vdd*(floor(code/16) > 53)}
rtherm53 code_therm53 therm53 1k
vtherm54 code_therm54 0 {vdd*(floor(code/16) > 54)}
rtherm54 code_therm54 therm54 1k
vtherm55 code_therm55 0 {vdd*(floor(code/16) > 55)}
rtherm55 code_therm55 therm55 1k
vtherm56 code_therm56 0 {vdd*(floor(code/16) > 56)}
rtherm56 code_therm56 therm56 1k
vtherm57 code_therm57 0 {vdd*(floor(code/16) > 57)}
rtherm57 code_therm57 therm57 1k
vtherm58 code_therm58 0 {vdd*(floor(code/16) > 58)}
rtherm58 code_therm58 therm58 1k
vtherm59 code_therm59 0 {vdd*(floor(code/16) > 59)}
rtherm59 code_therm59 therm59 1k
vtherm60 code_therm60 0 {vdd*(floor(code/16) > 60)}
rtherm60 code_therm60 therm60 1k
vtherm61 code_therm61 0 {vdd*(floor(code/16) > 61)}
rtherm61 code_therm61 therm61 1k
vtherm62 code_therm62 0 {vdd*(floor(code/16) > 62)}
rtherm62 code_therm62 therm62 1k
vbin0 code_bin0 0 {vdd*(floor(code/1) - 2*floor(code/2))}
rbin0 code_bin0 bin0 1k
vbin1 code_bin1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
rbin1 code_bin1 bin1 1k
vbin2 code_bin2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
rbin2 code_bin2 bin2 1k
vbin3 code_bin3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
rbin3 code_bin3 bin3 1k

* bias chain: IDAC bias, IDAC and the line's mirror, with estimated routing
xbias vdd 0 iref vbp vbpc dll_bias
xidac vdd 0 vbp vbpc
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12
+ therm13 therm14 therm15 therm16 therm17 therm18 therm19 therm20 therm21 therm22 therm23 therm24
+ therm25 therm26 therm27 therm28 therm29 therm30 therm31 therm32 therm33 therm34 therm35 therm36
+ therm37 therm38 therm39 therm40 therm41 therm42 therm43 therm44 therm45 therm46 therm47 therm48
+ therm49 therm50 therm51 therm52 therm53 therm54 therm55 therm56 therm57 therm58 therm59 therm60
+ therm61 therm62
+ bin0 bin1 bin2 bin3
+ ictl dll_idac
xmirror vdd 0 ictl pbias nbuf pbuf 0 line_bias
cwvbp vbp 0 20f
cwvbpc vbpc 0 20f
cwict ictl 0 30f

* complementary references with 1 ns edges, the stage 16 pair moved by the control section
vref0a ref0as 0 pulse(0 {vdd} 1.5n 1n 1n {tref/2-1n} {tref})
vref0b ref0bs 0 pulse({vdd} 0 1.5n 1n 1n {tref/2-1n} {tref})
vref16a ref16as 0 pulse(0 {vdd} 1.5n 1n 1n {tref/2-1n} {tref})
vref16b ref16bs 0 pulse({vdd} 0 1.5n 1n 1n {tref/2-1n} {tref})
rref0a ref0as ref0a 50
rref0b ref0bs ref0b 50
rref16a ref16as ref16a 50
rref16b ref16bs ref16b 50

* stage 0 copy with stages 1 and 2 after it
* Stage 1 carries plain taps like most of the line, so it is the stage timed for the lock code.
xsw0 ref0a ref0b d0a d0b vdd 0 nbuf pbuf nbuf pbuf line_stage
xst0 d0a d0b s0a s0b vdd 0 nbuf pbuf nbuf pbuf line_stage
xtap0 s0a s0b tap_p0 tap_n0 s0 clk_s vdd_taps0 0 nbuf pbuf line_taps_clock
xst1 s0a s0b s1a s1b vdd 0 ictl pbias ictl pbias line_stage
xtap1 s1a s1b tap_n1 tap_p1 vdd_taps1 0 nbuf pbuf line_taps
xst2 s1a s1b s2a s2b vdd 0 ictl pbias ictl pbias line_stage
xld2a s2a vdd 0 line_load
xld2b s2b vdd 0 line_load

* stage 16 copy with the line's load-only dummy stage after it
xsw16 ref16a ref16b d16a d16b vdd 0 ictl pbias ictl pbias line_stage
xst16 d16a d16b s16a s16b vdd 0 ictl pbias ictl pbias line_stage
xtap16 s16a s16b tap_p16 tap_n16 s16 vdd_taps16 0 nbuf pbuf line_taps_sense
xld s16a s16b lda ldb vdd 0 nbuf pbuf nbuf pbuf line_stage
xlda lda vdd 0 line_load
xldb ldb vdd 0 line_load

* Wiring of each stage output from the drawn line's extraction: a fifth of it couples the
* two halves, which switch against each other.
cwd0a d0a 0 4.4f
cwd0b d0b 0 4.6f
cwd0ad0b d0a d0b 1.55f
cws0a s0a 0 4.4f
cws0b s0b 0 4.6f
cws0as0b s0a s0b 1.55f
cws1a s1a 0 4.4f
cws1b s1b 0 4.6f
cws1as1b s1a s1b 1.55f
cws2a s2a 0 4.4f
cws2b s2b 0 4.6f
cws2as2b s2a s2b 1.55f
cwd16a d16a 0 4.4f
cwd16b d16b 0 4.6f
cwd16ad16b d16a d16b 1.55f
cws16a s16a 0 4.4f
cws16b s16b 0 4.6f
cws16as16b s16a s16b 1.55f
cwlda lda 0 4.4f
cwldb ldb 0 4.6f
cwldaldb lda ldb 1.55f

* Bias line wiring from the drawn line's extraction. Each stage line runs beside its buffer
* line, and a third of its wiring couples to it.
cwn ictl 0 113f
cwp pbias vdd 192f
cwnb nbuf 0 153f
cwpb pbuf vdd 246f
cwnl ictl nbuf 79f
cwpl pbias pbuf 73f

* ammeters of the buffer and detector supplies
vitaps0 vdd vdd_taps0 0
vitaps16 vdd vdd_taps16 0
vitaps1 vdd vdd_taps1 0
vipd vdd vdd_pd 0

* tap loads: next-stage input and port wiring, estimated
cnp0 tap_p0 0 10f
cnn0 tap_n0 0 10f
cnp1 tap_p1 0 10f
cnn1 tap_n1 0 10f
cnp16 tap_p16 0 10f
cnn16 tap_n16 0 10f

* sense wires of equal length: the drawn line's 20 fF and the short run to the detector
cws0 s0 0 22f
cws16 s16 0 22f

* detector, with the logic's sampler and clock inputs as loads
xpd vdd_pd 0 s0 s16 late dll_pd
xlate late 0 0 vdd vdd late_load sky130_fd_sc_hd__buf_1
xclock clk_s 0 0 vdd vdd clock_load sky130_fd_sc_hd__clkbuf_4

* start the latch with late low, because its operating point is otherwise either state
.nodeset v(xpd.qb)=0 v(xpd.q)={vdd}

.options klu
.control
save v(s0) v(s16) v(late) v(s0a) v(s0b) v(s1a) v(s1b) v(s16b) v(xpd.clk) v(vsup) v(period)
save i(vitaps0) i(vitaps1) i(vitaps16) i(vipd)

* time stage 1 at the deck's code and at a second one
set code = 150
set code_a = 150
set code_b = 600
set first = 1.5e-9

* Cap the step at 50 ps. Against 10 ps and reltol 1e-4 it moved the flip by 2 ps at tt.
set step = 50p
tran $step 14n
let vddv = v(vsup)[0]
let periodv = v(period)[0]
set vddv = "$&vddv"
set periodv = "$&periodv"
meas tran tin when v(s0a)=v(s0b) rise=1
meas tran tout when v(s1b)=v(s1a) rise=1
let delay = tout - tin
set delay_a = "$&delay"

set code = $code_b
let k = 0
while k lt 63
  let level = $vddv * (floor($code/16) gt k)
  alter vtherm$&k dc = $&level
  let k = k + 1
end
let k = 0
let weight = 1
while k lt 4
  let level = $vddv * (floor($code/weight) - 2*floor($code/(2*weight)))
  alter vbin$&k dc = $&level
  let k = k + 1
  let weight = 2*weight
end
tran $step 14n
meas tran tin when v(s0a)=v(s0b) rise=1
meas tran tout when v(s1b)=v(s1a) rise=1
let delay = tout - tin
set delay_b = "$&delay"

* lock code: fit delay = a + b/(code + 100), the base cell being 100 LSB, and solve for period/16
let gain = ($delay_a - $delay_b) / (1/($code_a + 100) - 1/($code_b + 100))
let offset = $delay_a - gain/($code_a + 100)
let lock = floor(gain/($periodv/16 - offset) - 100 + 0.5)
if lock lt 0
  let lock = 0
end
if lock gt 1023
  let lock = 1023
end
set code = "$&lock"
let k = 0
while k lt 63
  let level = $vddv * (floor($code/16) gt k)
  alter vtherm$&k dc = $&level
  let k = k + 1
end
let k = 0
let weight = 1
while k lt 4
  let level = $vddv * (floor($code/weight) - 2*floor($code/(2*weight)))
  alter vbin$&k dc = $&level
  let k = k + 1
  let weight = 2*weight
end
echo "stage delay $delay_a s at code $code_a, $delay_b s at code $code_b, lock code $code"

* both ends of the sweep in one run: the stage 16 copy leads by 300 ps, then lags by 300 ps
let width = $periodv/2 - 1e-9
let lead = $first - 300e-12
let slow = $periodv + 600e-12
let slow_width = slow/2 - 1e-9
let stop = $first + $periodv + 4*$periodv/16 + 4e-9
let short_stop = $first + 3*$periodv/16 + 2.5e-9
set width = "$&width"
set stop = "$&stop"
set short_stop = "$&short_stop"
alter @vref16a[pulse] = [ 0 $vddv $&lead 1e-9 1e-9 $&slow_width $&slow ]
alter @vref16b[pulse] = [ $vddv 0 $&lead 1e-9 1e-9 $&slow_width $&slow ]
tran $step $stop
meas tran tin when v(s0a)=v(s0b) rise=1
meas tran tout when v(s1b)=v(s1a) rise=1
let delay_lock = tout - tin
set delay_lock = "$&delay_lock"
meas tran late_lead find v(late) at=$periodv
let late_time = $stop - 0.2e-9
meas tran late_lag find v(late) at=$&late_time
let late_lead = late_lead/$vddv
let late_lag = late_lag/$vddv
let low_level = 0.1*$vddv
let mid_level = 0.5*$vddv
let high_level = 0.9*$vddv
meas tran t10 when v(s0)=$&low_level rise=1
meas tran t90 when v(s0)=$&high_level rise=1
meas tran ts16 when v(s16)=$&mid_level rise=1
meas tran tclock when v(xpd.clk)=$&mid_level rise=1
let sense_rise_ns = (t90 - t10)*1e9
let clock_delay_ns = (tclock - ts16)*1e9
let from = $first - 0.5e-9
let to = from + $periodv
meas tran taps0 avg i(vitaps0) from=$&from to=$&to
meas tran taps1 avg i(vitaps1) from=$&from to=$&to
meas tran taps16 avg i(vitaps16) from=$&from to=$&to
meas tran detector avg i(vipd) from=$&from to=$&to
let sense_ua = (taps16 - taps1)*1e6
let sense_clock_ua = (taps0 - taps1)*1e6
let pd_ua = detector*1e6
print late_lead late_lag sense_rise_ns clock_delay_ns sense_ua sense_clock_ua pd_ua

* refine the lock code by the secant through the lock run and the nearer timed code
if $code lt 375
  set code_near = $code_a
  set delay_near = $delay_a
else
  set code_near = $code_b
  set delay_near = $delay_b
end
let distance = abs($code - $code_near)
if distance gt 4
  let gain = ($delay_near - $delay_lock) / (1/($code_near + 100) - 1/($code + 100))
  let offset = $delay_lock - gain/($code + 100)
  let lock = floor(gain/($periodv/16 - offset) - 100 + 0.5)
  if lock lt 0
    let lock = 0
  end
  if lock gt 1023
    let lock = 1023
  end
  set code = "$&lock"
  let k = 0
  while k lt 63
    let level = $vddv * (floor($code/16) gt k)
    alter vtherm$&k dc = $&level
    let k = k + 1
  end
  let k = 0
  let weight = 1
  while k lt 4
    let level = $vddv * (floor($code/weight) - 2*floor($code/(2*weight)))
    alter vbin$&k dc = $&level
    let k = k + 1
    let weight = 2*weight
  end
end
echo "refined lock code $code"

* bisect the skew of the stage 16 copy on a 2 ps grid between the two ends
set low = -300
set high = 300
set settle = 0
repeat 10
  let gap = $high - $low
  if gap le 2
    break
  end
  let middle = $low + 2*floor(gap/4)
  let delay16 = $first + middle*1e-12
  alter @vref16a[pulse] = [ 0 $vddv $&delay16 1e-9 1e-9 $width $periodv ]
  alter @vref16b[pulse] = [ $vddv 0 $&delay16 1e-9 1e-9 $width $periodv ]
  set middle = "$&middle"
  tran $step $short_stop
  meas tran tin when v(s0a)=v(s0b) rise=1
  meas tran tout when v(s1b)=v(s1a) rise=1
  let line_periods = 16*(tout - tin)/$periodv
  set line_periods = "$&line_periods"
  let late_time = $short_stop - 0.2e-9
  meas tran decision find v(late) at=$&late_time
  let mid_level = 0.5*$vddv
  meas tran fall0 when v(s0b)=$&mid_level fall=1
  meas tran fall16 when v(s16b)=$&mid_level fall=1
  let stage_skew = (fall16 - fall0)*1e12 - $middle
  set stage_skew = "$&stage_skew"
  if decision gt mid_level
    set high = $middle
  else
    set low = $middle
  end

  * time the latch from the clock whenever this decision changed late, and keep the slowest
  meas tran tclock when v(xpd.clk)=$&mid_level rise=1
  meas tran start_level find v(late) at=$&tclock
  let changed = (start_level lt mid_level) ne (decision lt mid_level)
  if changed
    meas tran tlate when v(late)=$&mid_level cross=1 td=$&tclock
    let settle = (tlate - tclock)*1e9
    if settle gt $settle
      set settle = "$&settle"
    end
  end
  echo "skew $middle ps: late $&decision"
end
let pd_offset_ps = ($low + $high)/2

* refer the flip to the falling stage outputs that feed the sense buffers, which removes the stages' own skew
let path_offset_ps = pd_offset_ps + $stage_skew
let late_settle_ns = $settle
let lock_code = $code
let line_periods = $line_periods
print lock_code line_periods pd_offset_ps path_offset_ps late_settle_ns
.endc
.end
