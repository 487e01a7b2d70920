line_delay: delay of the line from tap 0 to tap 16 at a fixed control current
.include ../spice/dll_line.spice
.param ictl=16u settle=100n

* supply through its source impedance
vsup vsup 0 {vdd}
rsup vsup vdd 2

* one reference edge through 50 ohm, 1 ns long, once the bias has settled
vref refs 0 pulse(0 {vdd} {settle} 1n 1n {settle} {4*settle})
rref refs ref 50

* control current from a bench source with its source impedance, in place of the IDAC
iictl vsup ictl {ictl}
rictl ictl 0 20meg

xline vdd 0 ref ictl
+ tap_p0 tap_p1 tap_p2 tap_p3 tap_p4 tap_p5 tap_p6 tap_p7 tap_p8 tap_p9 tap_p10 tap_p11 tap_p12
+ tap_p13 tap_p14 tap_p15 tap_p16
+ tap_n0 tap_n1 tap_n2 tap_n3 tap_n4 tap_n5 tap_n6 tap_n7 tap_n8 tap_n9 tap_n10 tap_n11 tap_n12
+ tap_n13 tap_n14 tap_n15 tap_n16
+ s0 s16 clk_s 0 dll_line

* next-stage input on every tap, estimated
clp0 tap_p0 0 10f
cln0 tap_n0 0 10f
clp1 tap_p1 0 10f
cln1 tap_n1 0 10f
clp2 tap_p2 0 10f
cln2 tap_n2 0 10f
clp3 tap_p3 0 10f
cln3 tap_n3 0 10f
clp4 tap_p4 0 10f
cln4 tap_n4 0 10f
clp5 tap_p5 0 10f
cln5 tap_n5 0 10f
clp6 tap_p6 0 10f
cln6 tap_n6 0 10f
clp7 tap_p7 0 10f
cln7 tap_n7 0 10f
clp8 tap_p8 0 10f
cln8 tap_n8 0 10f
clp9 tap_p9 0 10f
cln9 tap_n9 0 10f
clp10 tap_p10 0 10f
cln10 tap_n10 0 10f
clp11 tap_p11 0 10f
cln11 tap_n11 0 10f
clp12 tap_p12 0 10f
cln12 tap_n12 0 10f
clp13 tap_p13 0 10f
cln13 tap_n13 0 10f
clp14 tap_p14 0 10f
cln14 tap_n14 0 10f
clp15 tap_p15 0 10f
cln15 tap_n15 0 10f
clp16 tap_p16 0 10f
cln16 tap_n16 0 10f

.options klu
.control
save v(tap_p0) v(tap_n0) v(tap_p16) v(tap_n16)

* a single edge, so the crossing at tap 16 can't belong to an earlier one
tran 0.2n 200n
meas tran t0 when v(tap_p0)=v(tap_n0) rise=1
meas tran t16 when v(tap_p16)=v(tap_n16) rise=1 from=t0
let line_ns = (t16 - t0) * 1e9
print line_ns
.endc
.end
