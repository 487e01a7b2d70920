stage: line delay against control current, and against supply at fixed current
.include ../spice/dll_line.spice
.param vdd=1.8 fref=32e6 ictl=16u step=0

* supply through its source impedance; step is the supply offset under test
vsup vsup 0 {vdd+step}
rsup vsup vdd 2

* reference through 50 ohm with 1 ns edges
vref refs 0 pulse(0 {vdd} 1n 1n 1n {0.5/fref-1n} {1/fref})
rref refs ref 50

* control current from a bench source with its source impedance, in place of the IDAC
iictl vsup ictl {ictl}
rictl ictl 0 20meg

xline vdd 0 ref ictl
+ tap_p0 tap_p1 tap_p2 tap_p3 tap_p4 tap_p5 tap_p6 tap_p7 tap_p8 tap_p9 tap_p10 tap_p11 tap_p12
+ tap_p13 tap_p14 tap_p15 tap_p16
+ tap_n0 tap_n1 tap_n2 tap_n3 tap_n4 tap_n5 tap_n6 tap_n7 tap_n8 tap_n9 tap_n10 tap_n11 tap_n12
+ tap_n13 tap_n14 tap_n15 tap_n16
+ s0 s16 clk_s dll_line

* next-stage input on the taps measured, estimated
cnp0 tap_p0 0 10f
cnn0 tap_n0 0 10f
cnp8 tap_p8 0 10f
cnn8 tap_n8 0 10f
cnp16 tap_p16 0 10f
cnn16 tap_n16 0 10f

.options klu
.control
save v(tap_p0) v(tap_n0) v(tap_p8) v(tap_n8) v(tap_p16) v(tap_n16) v(clk_s)

* follow one edge from tap 0 through tap 8 to tap 16
foreach current 4u 8u 16u 32u
  alterparam ictl=$current
  reset
  tran 0.2n 250n
  meas tran t0 when v(tap_p0)=v(tap_n0) rise=4
  meas tran t8 when v(tap_p8)=v(tap_n8) rise=1 from=t0
  meas tran t16 when v(tap_p16)=v(tap_n16) rise=1 from=t8
  meas tran tclk when v(clk_s)=0.9 rise=1 from='t0-3n'
  let stage_ns = (t16 - t0) / 16 * 1e9
  let clock_skew_ps = (tclk - t0) * 1e12
  echo "ictl $current"
  print stage_ns clock_skew_ps
end

* supply step of 20 mV at 16 uA, in taps of the whole line
alterparam ictl=16u
foreach offset 0 0.02
  alterparam step=$offset
  reset
  tran 0.2n 250n
  meas tran t0 when v(tap_p0)=v(tap_n0) rise=4
  meas tran t8 when v(tap_p8)=v(tap_n8) rise=1 from=t0
  meas tran t16 when v(tap_p16)=v(tap_n16) rise=1 from=t8
  let line_ns = (t16 - t0) * 1e9
  print line_ns
end
.endc
.end
