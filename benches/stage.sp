stage: line delay against IDAC code and supply
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/dll_bias.spice
.include ../spice/dll_idac.spice
.include ../spice/dll_line.spice
.param code=0 step=0 period=41.67n

* supply through its source impedance; step is the supply offset under test
vsup vsup 0 {vdd+step}
rsup vsup vdd 2

* reference through 50 ohm with 1 ns edges, 24 MHz unless the current run sets 40 MHz
vref refs 0 pulse(0 {vdd} 1n 1n 1n {period/2-1n} {period})
rref refs ref 50

* reference current with its source impedance
iref vsup iref 10u
rref_bias iref 0 20meg
cref_bias iref 0 1p

xbias vdd 0 iref vbp vbpc dll_bias
xidac vdd 0 vbp vbpc therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15 therm16 therm17 therm18 therm19 therm20 therm21 therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30 therm31 therm32 therm33 therm34 therm35 therm36 therm37 therm38 therm39 therm40 therm41 therm42 therm43 therm44 therm45 therm46 therm47 therm48 therm49 therm50 therm51 therm52 therm53 therm54 therm55 therm56 therm57 therm58 therm59 therm60 therm61 therm62 bin0 bin1 bin2 bin3 ictl dll_idac
xline vdd 0 ref ictl
+ tap_p0 tap_p1 tap_p2 tap_p3 tap_p4 tap_p5 tap_p6 tap_p7 tap_p8 tap_p9 tap_p10 tap_p11 tap_p12 tap_p13 tap_p14 tap_p15 tap_p16
+ tap_n0 tap_n1 tap_n2 tap_n3 tap_n4 tap_n5 tap_n6 tap_n7 tap_n8 tap_n9 tap_n10 tap_n11 tap_n12 tap_n13 tap_n14 tap_n15 tap_n16
+ s0 s16 clk_s 0 dll_line

* Hold the code on static levels through 1 kohm. The code is a parameter, so
* every run starts from the operating point at that code.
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

* next-stage input on every tap, and the detector and logic loads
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
cs0 s0 0 5f
cs16 s16 0 5f
cclk clk_s 0 20f

.options klu noinit
.control
set num_threads=1
save v(tap_p0) v(tap_n0) v(tap_p4) v(tap_n4) v(tap_p8) v(tap_n8) v(tap_p12) v(tap_n12) v(tap_p16) v(tap_n16) i(vsup)

* Follow the first reference edge from tap 0 through taps 4, 8 and 12 to
* tap 16, so a delay of up to two periods is read on one edge. The bias
* starts from its operating point at the code, so no settling is needed.
* Codes 0 and 1023 come first. Each lock code is then estimated with the
* delay taken as the inverse of a current linear in code, timed, and
* estimated once more between that code and the end that brackets it.
set names = ( low high estimate24 estimate40 lock24 lock40 above24 supply24 supply40 )
foreach case 1 2 3 4 5 6 7 8 9
  set name = $names[$case]
  alterparam step = 0
  if $case > 7
    alterparam step = 0.02
  end
  set code = 0
  if $case = 2
    set code = 1023
  end
  if $case = 3
    set code = $estimate24
  end
  if $case = 4
    set code = $estimate40
  end
  if $case = 5 or $case = 8
    set code = $lock24
  end
  if $case = 6 or $case = 9
    set code = $lock40
  end
  if $case = 7
    set code = $above24
  end
  alterparam code = $code
  reset
  if $case = 1
    tran 0.2n 150n 0 200p
  else
    tran 0.2n 60n 0 200p
  end
  let t0 = -1
  let t16 = -1
  meas tran t0 when v(tap_p0)=v(tap_n0) rise=1
  meas tran t4 when v(tap_p4)=v(tap_n4) rise=1 from=t0
  meas tran t8 when v(tap_p8)=v(tap_n8) rise=1 from=t4
  meas tran t12 when v(tap_p12)=v(tap_n12) rise=1 from=t8
  meas tran t16 when v(tap_p16)=v(tap_n16) rise=1 from=t12
  if t0 < 0 or t16 < t0
    echo "error: the edge did not reach tap 16 in the $name run at code $code"
    quit 1
  end
  let delay = t16 - t0
  set delay_$name = "$&delay"

  * first estimates from the two ends
  if $case = 2
    let rate_low = 1/$delay_low
    let rate_high = 1/$delay_high
    let estimate = floor(1023*(1/41.667e-9 - rate_low)/(rate_high - rate_low) + 0.5)
    let estimate = min(max(estimate, 0), 1023)
    set estimate24 = "$&estimate"
    let estimate = floor(1023*(1/25e-9 - rate_low)/(rate_high - rate_low) + 0.5)
    let estimate = min(max(estimate, 0), 1023)
    set estimate40 = "$&estimate"
  end

  * second estimates between each first one and the end that brackets it
  if $case = 4
    foreach frequency 24 40
      if $frequency = 24
        let target = 1/41.667e-9
        let near_code = $estimate24
        let near_rate = 1/$delay_estimate24
        let top = 1007
      else
        let target = 1/25e-9
        let near_code = $estimate40
        let near_rate = 1/$delay_estimate40
        let top = 1023
      end
      let far_code = 0
      let far_rate = 1/$delay_low
      if near_rate < target
        let far_code = 1023
        let far_rate = 1/$delay_high
      end
      let lock = near_code
      if far_code <> near_code
        let lock = floor(near_code + (far_code - near_code)*(target - near_rate)/(far_rate - near_rate) + 0.5)
      end
      let lock = min(max(lock, 0), top)
      set lock$frequency = "$&lock"
    end
    let above = $lock24 + 16
    set above24 = "$&above"
  end
end
let line_code0_ns = $delay_low*1e9
let line_code1023_ns = $delay_high*1e9
let lock_code_24mhz = $lock24
let lock_code_40mhz = $lock40
let line_lock24_ns = $delay_lock24*1e9
let line_lock40_ns = $delay_lock40*1e9
let step_pct = 100*ln($delay_lock24/$delay_above24)/16
let supply_shift24_tap = 16*($delay_supply24 - $delay_lock24)/$delay_lock24
let supply_shift40_tap = 16*($delay_supply40 - $delay_lock40)/$delay_lock40
print line_code0_ns line_code1023_ns lock_code_24mhz lock_code_40mhz line_lock24_ns line_lock40_ns
print step_pct supply_shift24_tap supply_shift40_tap

* Run the line at 40 MHz at its lock code for the supply current of the
* line, its bias, the IDAC and the reference mirror. The idle figure is
* taken before the first reference edge.
alterparam step = 0
alterparam code = $lock40
alterparam period = 25n
reset
tran 0.2n 150n 0 200p
meas tran idle find i(vsup) at=0.5n
meas tran average avg i(vsup) from=75n to=150n
let idd_idle_ua = -idle*1e6
let idd_40mhz_ua = -average*1e6
print idd_idle_ua idd_40mhz_ua
.endc
.end
