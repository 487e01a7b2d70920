bufstep: line delay after a code step, against its settled value
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/dll_bias.spice
.include ../spice/dll_idac.spice
.include ../spice/dll_line.spice

* The 40 MHz lock codes of the sign-off run, told apart by the corner's supply
.param code40={vdd < 1.7 ? 473 : (vdd > 1.9 ? 632 : 498)}
.param period=25n step_at={2*period+1n} second_at={24*period+1n} second_step=8

* supply through its source impedance
vsup vsup 0 {vdd}
rsup vsup vdd 2

* reference through 50 ohm with 1 ns edges, at 40 MHz
vref refs 0 pulse(0 {vdd} 2n 1n 1n {period/2-1n} {period})
rref refs ref 50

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
xline vdd 0 ref ictl
+ tap_p0 tap_p1 tap_p2 tap_p3 tap_p4 tap_p5 tap_p6 tap_p7 tap_p8 tap_p9 tap_p10 tap_p11 tap_p12 tap_p13 tap_p14 tap_p15 tap_p16
+ tap_n0 tap_n1 tap_n2 tap_n3 tap_n4 tap_n5 tap_n6 tap_n7 tap_n8 tap_n9 tap_n10 tap_n11 tap_n12 tap_n13 tap_n14 tap_n15 tap_n16
+ s0 s16 clk_s boost dll_line

* The search's boost is on, as it is while the search steps the code
vboost boost_level 0 {vdd}
rboost boost_level boost 1k

* Code 0, then the lock code at step_at, then second_step codes more at
* second_at, each level switched in 200 ps and fed through 1 kohm
vtherm0 level_therm0 0 pwl(0 0 {step_at} 0 {step_at+200p} {vdd*(floor(code40/16) > 0)} {second_at} {vdd*(floor(code40/16) > 0)} {second_at+200p} {vdd*(floor((code40+second_step)/16) > 0)})
rtherm0 level_therm0 therm0 1k
vtherm1 level_therm1 0 pwl(0 0 {step_at} 0 {step_at+200p} {vdd*(floor(code40/16) > 1)} {second_at} {vdd*(floor(code40/16) > 1)} {second_at+200p} {vdd*(floor((code40+second_step)/16) > 1)})
rtherm1 level_therm1 therm1 1k
vtherm2 level_therm2 0 pwl(0 0 {step_at} 0 {step_at+200p} {vdd*(floor(code40/16) > 2)} {second_at} {vdd*(floor(code40/16) > 2)} {second_at+200p} {vdd*(floor((code40+second_step)/16) > 2)})
rtherm2 level_therm2 therm2 1k
vtherm3 level_therm3 0 pwl(0 0 {step_at} 0 {step_at+200p} {vdd*(floor(code40/16) > 3)} {second_at} {vdd*(floor(code40/16) > 3)} {second_at+200p} {vdd*(floor((code40+second_step)/16) > 3)})
rtherm3 level_therm3 therm3 1k
vtherm4 level_therm4 0 pwl(0 0 {step_at} 0 {step_at+200p} {vdd*(floor(code40/16) > 4)} {second_at} {vdd*(floor(code40/16) > 4)} {second_at+200p} {vdd*(floor((code40+second_step)/16) > 4)})
rtherm4 level_therm4 therm4 1k
vtherm5 level_therm5 0 pwl(0 0 {step_at} 0 {step_at+200p} {vdd*(floor(code40/16) > 5)} {second_at} {vdd*(floor(code40/16) > 5)} {second_at+200p} {vdd*(floor((code40+second_step)/16) > 5)})
rtherm5 level_therm5 therm5 1k
vtherm6 level_therm6 0 pwl(0 0 {step_at} 0 {step_at+200p} {vdd*(floor(code40/16) > 6)} {second_at} {vdd*(floor(code40/16) > 6)} {second_at+200p} {vdd*(floor((code40+second_step)/16) > 6)})
rtherm6 level_therm6 therm6 1k
vtherm7 level_therm7 0 pwl(0 0 {step_at} 0 {step_at+200p} {vdd*(floor(code40/16) > 7)} {second_at} {vdd*(floor(code40/16) > 7)} {second_at+200p} {vdd*(floor((code40+second_step)/16) > 7)})
rtherm7 level_therm7 therm7 1k
vtherm8 level_therm8 0 pwl(0 0 {step_at} 0 {step_at+200p} {vdd*(floor(code40/16) > 8)} {second_at} {vdd*(floor(code40/16) > 8)} {second_at+200p} {vdd*(floor((code40+second_step)/16) > 8)})
rtherm8 level_therm8 therm8 1k
vtherm9 level_therm9 0 pwl(0 0 {step_at} 0 {step_at+200p} {vdd*(floor(code40/16) > 9)} {second_at} {vdd*(floor(code40/16) > 9)} {second_at+200p} {vdd*(floor((code40+second_step)/16) > 9)})
rtherm9 level_therm9 therm9 1k
vtherm10 level_therm10 0 pwl(0 0 {step_at} 0 {step_at+200p} {vdd*(floor(code40/16) > 10)} {second_at} {vdd*(floor(code40/16) > 10)} {second_at+200p} {vdd*(floor((code40+second_step)/16) > 10)})
rtherm10 level_therm10 therm10 1k
vtherm11 level_therm11 0 pwl(0 0 {step_at} 0 {step_at+200p} {vdd*(floor(code40/16) > 11)} {second_at} {vdd*(floor(code40/16) > 11)} {second_at+200p} {vdd*(floor((code40+second_step)/16) > 11)})
rtherm11 level_therm11 therm11 1k
vtherm12 level_therm12 0 pwl(0 0 {step_at} 0 {step_at+200p} {vdd*(floor(code40/16) > 12)} {second_at} {vdd*(floor(code40/16) > 12)} {second_at+200p} {vdd*(floor((code40+second_step)/16) > 12)})
rtherm12 level_therm12 therm12 1k
vtherm13 level_therm13 0 pwl(0 0 {step_at} 0 {step_at+200p} {vdd*(floor(code40/16) > 13)} {second_at} {vdd*(floor(code40/16) > 13)} {second_at+200p} {vdd*(floor((code40+second_step)/16) > 13)})
rtherm13 level_therm13 therm13 1k
vtherm14 level_therm14 0 pwl(0 0 {step_at} 0 {step_at+200p} {vdd*(floor(code40/16) > 14)} {second_at} {vdd*(floor(code40/16) > 14)} {second_at+200p} {vdd*(floor((code40+second_step)/16) > 14)})
rtherm14 level_therm14 therm14 1k
vtherm15 level_therm15 0 pwl(0 0 {step_at} 0 {step_at+200p} {vdd*(floor(code40/16) > 15)} {second_at} {vdd*(floor(code40/16) > 15)} {second_at+200p} {vdd*(floor((code40+second_step)/16) > 15)})
rtherm15 level_therm15 therm15 1k
vtherm16 level_therm16 0 pwl(0 0 {step_at} 0 {step_at+200p} {vdd*(floor(code40/16) > 16)} {second_at} {vdd*(floor(code40/16) > 16)} {second_at+200p} {vdd*(floor((code40+second_step)/16) > 16)})
rtherm16 level_therm16 therm16 1k
vtherm17 level_therm17 0 pwl(0 0 {step_at} 0 {step_at+200p} {vdd*(floor(code40/16) > 17)} {second_at} {vdd*(floor(code40/16) > 17)} {second_at+200p} {vdd*(floor((code40+second_step)/16) > 17)})
rtherm17 level_therm17 therm17 1k
vtherm18 level_therm18 0 pwl(0 0 {step_at} 0 {step_at+200p} {vdd*(floor(code40/16) > 18)} {second_at} {vdd*(floor(code40/16) > 18)} {second_at+200p} {vdd*(floor((code40+second_step)/16) > 18)})
rtherm18 level_therm18 therm18 1k
vtherm19 level_therm19 0 pwl(0 0 {step_at} 0 {step_at+200p} {vdd*(floor(code40/16) > 19)} {second_at} {vdd*(floor(code40/16) > 19)} {second_at+200p} {vdd*(floor((code40+second_step)/16) > 19)})
rtherm19 level_therm19 therm19 1k
vtherm20 level_therm20 0 pwl(0 0 {step_at} 0 {step_at+200p} {vdd*(floor(code40/16) > 20)} {second_at} {vdd*(floor(code40/16) > 20)} {second_at+200p} {vdd*(floor((code40+second_step)/16) > 20)})
rtherm20 level_therm20 therm20 1k
vtherm21 level_therm21 0 pwl(0 0 {step_at} 0 {step_at+200p} {vdd*(floor(code40/16) > 21)} {second_at} {vdd*(floor(code40/16) > 21)} {second_at+200p} {vdd*(floor((code40+second_step)/16) > 21)})
rtherm21 level_therm21 therm21 1k
vtherm22 level_therm22 0 pwl(0 0 {step_at} 0 {step_at+200p} {vdd*(floor(code40/16) > 22)} {second_at} {vdd*(floor(code40/16) > 22)} {second_at+200p} {vdd*(floor((code40+second_step)/16) > 22)})
rtherm22 level_therm22 therm22 1k
vtherm23 level_therm23 0 pwl(0 0 {step_at} 0 {step_at+200p} {vdd*(floor(code40/16) > 23)} {second_at} {vdd*(floor(code40/16) > 23)} {second_at+200p} {vdd*(floor((code40+second_step)/16) > 23)})
rtherm23 level_therm23 therm23 1k
vtherm24 level_therm24 0 pwl(0 0 {step_at} 0 {step_at+200p} {vdd*(floor(code40/16) > 24)} {second_at} {vdd*(floor(code40/16) > 24)} {second_at+200p} {vdd*(floor((code40+second_step)/16) > 24)})
rtherm24 level_therm24 therm24 1k
vtherm25 level_therm25 0 pwl(0 0 {step_at} 0 {step_at+200p} {vdd*(floor(code40/16) > 25)} {second_at} {vdd*(floor(code40/16) > 25)} {second_at+200p} {vdd*(floor((code40+second_step)/16) > 25)})
rtherm25 level_therm25 therm25 1k
vtherm26 level_therm26 0 pwl(0 0 {step_at} 0 {step_at+200p} {vdd*(floor(code40/16) > 26)} {second_at} {vdd*(floor(code40/16) > 26)} {second_at+200p} {vdd*(floor((code40+second_step)/16) > 26)})
rtherm26 level_therm26 therm26 1k
vtherm27 level_therm27 0 pwl(0 0 {step_at} 0 {step_at+200p} {vdd*(floor(code40/16) > 27)} {second_at} {vdd*(floor(code40/16) > 27)} {second_at+200p} {vdd*(floor((code40+second_step)/16) > 27)})
rtherm27 level_therm27 therm27 1k
vtherm28 level_therm28 0 pwl(0 0 {step_at} 0 {step_at+200p} {vdd*(floor(code40/16) > 28)} {second_at} {vdd*(floor(code40/16) > 28)} {second_at+200p} {vdd*(floor((code40+second_step)/16) > 28)})
rtherm28 level_therm28 therm28 1k
vtherm29 level_therm29 0 pwl(0 0 {step_at} 0 {step_at+200p} {vdd*(floor(code40/16) > 29)} {second_at} {vdd*(floor(code40/16) > 29)} {second_at+200p} {vdd*(floor((code40+second_step)/16) > 29)})
rtherm29 level_therm29 therm29 1k
vtherm30 level_therm30 0 pwl(0 0 {step_at} 0 {step_at+200p} {vdd*(floor(code40/16) > 30)} {second_at} {vdd*(floor(code40/16) > 30)} {second_at+200p} {vdd*(floor((code40+second_step)/16) > 30)})
rtherm30 level_therm30 therm30 1k
vtherm31 level_therm31 0 pwl(0 0 {step_at} 0 {step_at+200p} {vdd*(floor(code40/16) > 31)} {second_at} {vdd*(floor(code40/16) > 31)} {second_at+200p} {vdd*(floor((code40+second_step)/16) > 31)})
rtherm31 level_therm31 therm31 1k
vtherm32 level_therm32 0 pwl(0 0 {step_at} 0 {step_at+200p} {vdd*(floor(code40/16) > 32)} {second_at} {vdd*(floor(code40/16) > 32)} {second_at+200p} {vdd*(floor((code40+second_step)/16) > 32)})
rtherm32 level_therm32 therm32 1k
vtherm33 level_therm33 0 pwl(0 0 {step_at} 0 {step_at+200p} {vdd*(floor(code40/16) > 33)} {second_at} {vdd*(floor(code40/16) > 33)} {second_at+200p} {vdd*(floor((code40+second_step)/16) > 33)})
rtherm33 level_therm33 therm33 1k
vtherm34 level_therm34 0 pwl(0 0 {step_at} 0 {step_at+200p} {vdd*(floor(code40/16) > 34)} {second_at} {vdd*(floor(code40/16) > 34)} {second_at+200p} {vdd*(floor((code40+second_step)/16) > 34)})
rtherm34 level_therm34 therm34 1k
vtherm35 level_therm35 0 pwl(0 0 {step_at} 0 {step_at+200p} {vdd*(floor(code40/16) > 35)} {second_at} {vdd*(floor(code40/16) > 35)} {second_at+200p} {vdd*(floor((code40+second_step)/16) > 35)})
rtherm35 level_therm35 therm35 1k
vtherm36 level_therm36 0 pwl(0 0 {step_at} 0 {step_at+200p} {vdd*(floor(code40/16) > 36)} {second_at} {vdd*(floor(code40/16) > 36)} {second_at+200p} {vdd*(floor((code40+second_step)/16) > 36)})
rtherm36 level_therm36 therm36 1k
vtherm37 level_therm37 0 pwl(0 0 {step_at} 0 {step_at+200p} {vdd*(floor(code40/16) > 37)} {second_at} {vdd*(floor(code40/16) > 37)} {second_at+200p} {vdd*(floor((code40+second_step)/16) > 37)})
rtherm37 level_therm37 therm37 1k
vtherm38 level_therm38 0 pwl(0 0 {step_at} 0 {step_at+200p} {vdd*(floor(code40/16) > 38)} {second_at} {vdd*(floor(code40/16) > 38)} {second_at+200p} {vdd*(floor((code40+second_step)/16) > 38)})
rtherm38 level_therm38 therm38 1k
vtherm39 level_therm39 0 pwl(0 0 {step_at} 0 {step_at+200p} {vdd*(floor(code40/16) > 39)} {second_at} {vdd*(floor(code40/16) > 39)} {second_at+200p} {vdd*(floor((code40+second_step)/16) > 39)})
rtherm39 level_therm39 therm39 1k
vtherm40 level_therm40 0 pwl(0 0 {step_at} 0 {step_at+200p} {vdd*(floor(code40/16) > 40)} {second_at} {vdd*(floor(code40/16) > 40)} {second_at+200p} {vdd*(floor((code40+second_step)/16) > 40)})
rtherm40 level_therm40 therm40 1k
vtherm41 level_therm41 0 pwl(0 0 {step_at} 0 {step_at+200p} {vdd*(floor(code40/16) > 41)} {second_at} {vdd*(floor(code40/16) > 41)} {second_at+200p} {vdd*(floor((code40+second_step)/16) > 41)})
rtherm41 level_therm41 therm41 1k
vtherm42 level_therm42 0 pwl(0 0 {step_at} 0 {step_at+200p} {vdd*(floor(code40/16) > 42)} {second_at} {vdd*(floor(code40/16) > 42)} {second_at+200p} {vdd*(floor((code40+second_step)/16) > 42)})
rtherm42 level_therm42 therm42 1k
vtherm43 level_therm43 0 pwl(0 0 {step_at} 0 {step_at+200p} {vdd*(floor(code40/16) > 43)} {second_at} {vdd*(floor(code40/16) > 43)} {second_at+200p} {vdd*(floor((code40+second_step)/16) > 43)})
rtherm43 level_therm43 therm43 1k
vtherm44 level_therm44 0 pwl(0 0 {step_at} 0 {step_at+200p} {vdd*(floor(code40/16) > 44)} {second_at} {vdd*(floor(code40/16) > 44)} {second_at+200p} {vdd*(floor((code40+second_step)/16) > 44)})
rtherm44 level_therm44 therm44 1k
vtherm45 level_therm45 0 pwl(0 0 {step_at} 0 {step_at+200p} {vdd*(floor(code40/16) > 45)} {second_at} {vdd*(floor(code40/16) > 45)} {second_at+200p} {vdd*(floor((code40+second_step)/16) > 45)})
rtherm45 level_therm45 therm45 1k
vtherm46 level_therm46 0 pwl(0 0 {step_at} 0 {step_at+200p} {vdd*(floor(code40/16) > 46)} {second_at} {vdd*(floor(code40/16) > 46)} {second_at+200p} {vdd*(floor((code40+second_step)/16) > 46)})
rtherm46 level_therm46 therm46 1k
vtherm47 level_therm47 0 pwl(0 0 {step_at} 0 {step_at+200p} {vdd*(floor(code40/16) > 47)} {second_at} {vdd*(floor(code40/16) > 47)} {second_at+200p} {vdd*(floor((code40+second_step)/16) > 47)})
rtherm47 level_therm47 therm47 1k
vtherm48 level_therm48 0 pwl(0 0 {step_at} 0 {step_at+200p} {vdd*(floor(code40/16) > 48)} {second_at} {vdd*(floor(code40/16) > 48)} {second_at+200p} {vdd*(floor((code40+second_step)/16) > 48)})
rtherm48 level_therm48 therm48 1k
vtherm49 level_therm49 0 pwl(0 0 {step_at} 0 {step_at+200p} {vdd*(floor(code40/16) > 49)} {second_at} {vdd*(floor(code40/16) > 49)} {second_at+200p} {vdd*(floor((code40+second_step)/16) > 49)})
rtherm49 level_therm49 therm49 1k
vtherm50 level_therm50 0 pwl(0 0 {step_at} 0 {step_at+200p} {vdd*(floor(code40/16) > 50)} {second_at} {vdd*(floor(code40/16) > 50)} {second_at+200p} {vdd*(floor((code40+second_step)/16) > 50)})
rtherm50 level_therm50 therm50 1k
vtherm51 level_therm51 0 pwl(0 0 {step_at} 0 {step_at+200p} {vdd*(floor(code40/16) > 51)} {second_at} {vdd*(floor(code40/16) > 51)} {second_at+200p} {vdd*(floor((code40+second_step)/16) > 51)})
rtherm51 level_therm51 therm51 1k
vtherm52 level_therm52 0 pwl(0 0 {step_at} 0 {step_at+200p} {vdd*(floor(code40/16) > 52)} {second_at} {vdd*(floor(code40/16) > 52)} {second_at+200p} {vdd*(floor((code40+second_step)/16) > 52)})
rtherm52 level_therm52 therm52 1k
vtherm53 level_therm53 0 pwl(0 0 {step_at} 0 {step_at+200p} {vdd*(floor(code40/16) > 53)} {second_at} {vdd*(floor(code40/16) > 53)} {second_at+200p} {vdd*(floor((code40+second_step)/16) > 53)})
rtherm53 level_therm53 therm53 1k
vtherm54 level_therm54 0 pwl(0 0 {step_at} 0 {step_at+200p} {vdd*(floor(code40/16) > 54)} {second_at} {vdd*(floor(code40/16) > 54)} {second_at+200p} {vdd*(floor((code40+second_step)/16) > 54)})
rtherm54 level_therm54 therm54 1k
vtherm55 level_therm55 0 pwl(0 0 {step_at} 0 {step_at+200p} {vdd*(floor(code40/16) > 55)} {second_at} {vdd*(floor(code40/16) > 55)} {second_at+200p} {vdd*(floor((code40+second_step)/16) > 55)})
rtherm55 level_therm55 therm55 1k
vtherm56 level_therm56 0 pwl(0 0 {step_at} 0 {step_at+200p} {vdd*(floor(code40/16) > 56)} {second_at} {vdd*(floor(code40/16) > 56)} {second_at+200p} {vdd*(floor((code40+second_step)/16) > 56)})
rtherm56 level_therm56 therm56 1k
vtherm57 level_therm57 0 pwl(0 0 {step_at} 0 {step_at+200p} {vdd*(floor(code40/16) > 57)} {second_at} {vdd*(floor(code40/16) > 57)} {second_at+200p} {vdd*(floor((code40+second_step)/16) > 57)})
rtherm57 level_therm57 therm57 1k
vtherm58 level_therm58 0 pwl(0 0 {step_at} 0 {step_at+200p} {vdd*(floor(code40/16) > 58)} {second_at} {vdd*(floor(code40/16) > 58)} {second_at+200p} {vdd*(floor((code40+second_step)/16) > 58)})
rtherm58 level_therm58 therm58 1k
vtherm59 level_therm59 0 pwl(0 0 {step_at} 0 {step_at+200p} {vdd*(floor(code40/16) > 59)} {second_at} {vdd*(floor(code40/16) > 59)} {second_at+200p} {vdd*(floor((code40+second_step)/16) > 59)})
rtherm59 level_therm59 therm59 1k
vtherm60 level_therm60 0 pwl(0 0 {step_at} 0 {step_at+200p} {vdd*(floor(code40/16) > 60)} {second_at} {vdd*(floor(code40/16) > 60)} {second_at+200p} {vdd*(floor((code40+second_step)/16) > 60)})
rtherm60 level_therm60 therm60 1k
vtherm61 level_therm61 0 pwl(0 0 {step_at} 0 {step_at+200p} {vdd*(floor(code40/16) > 61)} {second_at} {vdd*(floor(code40/16) > 61)} {second_at+200p} {vdd*(floor((code40+second_step)/16) > 61)})
rtherm61 level_therm61 therm61 1k
vtherm62 level_therm62 0 pwl(0 0 {step_at} 0 {step_at+200p} {vdd*(floor(code40/16) > 62)} {second_at} {vdd*(floor(code40/16) > 62)} {second_at+200p} {vdd*(floor((code40+second_step)/16) > 62)})
rtherm62 level_therm62 therm62 1k
vbin0 level_bin0 0 pwl(0 0 {step_at} 0 {step_at+200p} {vdd*(floor(code40/1) - 2*floor(code40/2))} {second_at} {vdd*(floor(code40/1) - 2*floor(code40/2))} {second_at+200p} {vdd*(floor((code40+second_step)/1) - 2*floor((code40+second_step)/2))})
rbin0 level_bin0 bin0 1k
vbin1 level_bin1 0 pwl(0 0 {step_at} 0 {step_at+200p} {vdd*(floor(code40/2) - 2*floor(code40/4))} {second_at} {vdd*(floor(code40/2) - 2*floor(code40/4))} {second_at+200p} {vdd*(floor((code40+second_step)/2) - 2*floor((code40+second_step)/4))})
rbin1 level_bin1 bin1 1k
vbin2 level_bin2 0 pwl(0 0 {step_at} 0 {step_at+200p} {vdd*(floor(code40/4) - 2*floor(code40/8))} {second_at} {vdd*(floor(code40/4) - 2*floor(code40/8))} {second_at+200p} {vdd*(floor((code40+second_step)/4) - 2*floor((code40+second_step)/8))})
rbin2 level_bin2 bin2 1k
vbin3 level_bin3 0 pwl(0 0 {step_at} 0 {step_at+200p} {vdd*(floor(code40/8) - 2*floor(code40/16))} {second_at} {vdd*(floor(code40/8) - 2*floor(code40/16))} {second_at+200p} {vdd*(floor((code40+second_step)/8) - 2*floor((code40+second_step)/16))})
rbin3 level_bin3 bin3 1k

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

* Time the edge that enters the line on each cycle, through taps 4, 8 and 12
* to tap 16, so a line of up to two periods is read. The edge entering four
* cycles after the step is held against the mean of the last three edges
* before the second step, and the second step's settled change gives the
* delay of one code.
.options klu
.control
set num_threads=1
save v(tap_p0) v(tap_n0) v(tap_p4) v(tap_n4) v(tap_p8) v(tap_n8) v(tap_p12) v(tap_n12) v(tap_p16) v(tap_n16)
* Run through both steps. Each edge is the first tap 0 crossing after its
* start, followed through every fourth tap, and every result starts at -1,
* because a failed meas keeps its old value.
tran 0.2n 938n 0 100p
let period = 25n
let step_at = 2*period + 1n
let second_at = 24*period + 1n
let start = step_at + 4*period
let t0 = -1
let t4 = -1
let t8 = -1
let t12 = -1
let t16 = -1
meas tran t0 when v(tap_p0)=v(tap_n0) rise=1 td=$&start
meas tran t4 when v(tap_p4)=v(tap_n4) rise=1 td=$&t0
meas tran t8 when v(tap_p8)=v(tap_n8) rise=1 td=$&t4
meas tran t12 when v(tap_p12)=v(tap_n12) rise=1 td=$&t8
meas tran t16 when v(tap_p16)=v(tap_n16) rise=1 td=$&t12
if t0 < 0 or t16 < t0
  echo "error: the after4 edge did not reach tap 16"
  quit 1
end
let d = t16 - t0
set delay_after4 = "$&d"
let start = step_at + 6*period
let t0 = -1
let t4 = -1
let t8 = -1
let t12 = -1
let t16 = -1
meas tran t0 when v(tap_p0)=v(tap_n0) rise=1 td=$&start
meas tran t4 when v(tap_p4)=v(tap_n4) rise=1 td=$&t0
meas tran t8 when v(tap_p8)=v(tap_n8) rise=1 td=$&t4
meas tran t12 when v(tap_p12)=v(tap_n12) rise=1 td=$&t8
meas tran t16 when v(tap_p16)=v(tap_n16) rise=1 td=$&t12
if t0 < 0 or t16 < t0
  echo "error: the after6 edge did not reach tap 16"
  quit 1
end
let d = t16 - t0
set delay_after6 = "$&d"
let start = step_at + 10*period
let t0 = -1
let t4 = -1
let t8 = -1
let t12 = -1
let t16 = -1
meas tran t0 when v(tap_p0)=v(tap_n0) rise=1 td=$&start
meas tran t4 when v(tap_p4)=v(tap_n4) rise=1 td=$&t0
meas tran t8 when v(tap_p8)=v(tap_n8) rise=1 td=$&t4
meas tran t12 when v(tap_p12)=v(tap_n12) rise=1 td=$&t8
meas tran t16 when v(tap_p16)=v(tap_n16) rise=1 td=$&t12
if t0 < 0 or t16 < t0
  echo "error: the after10 edge did not reach tap 16"
  quit 1
end
let d = t16 - t0
set delay_after10 = "$&d"
let start = step_at + 19*period
let t0 = -1
let t4 = -1
let t8 = -1
let t12 = -1
let t16 = -1
meas tran t0 when v(tap_p0)=v(tap_n0) rise=1 td=$&start
meas tran t4 when v(tap_p4)=v(tap_n4) rise=1 td=$&t0
meas tran t8 when v(tap_p8)=v(tap_n8) rise=1 td=$&t4
meas tran t12 when v(tap_p12)=v(tap_n12) rise=1 td=$&t8
meas tran t16 when v(tap_p16)=v(tap_n16) rise=1 td=$&t12
if t0 < 0 or t16 < t0
  echo "error: the settled19 edge did not reach tap 16"
  quit 1
end
let d = t16 - t0
set delay_settled19 = "$&d"
let start = step_at + 20*period
let t0 = -1
let t4 = -1
let t8 = -1
let t12 = -1
let t16 = -1
meas tran t0 when v(tap_p0)=v(tap_n0) rise=1 td=$&start
meas tran t4 when v(tap_p4)=v(tap_n4) rise=1 td=$&t0
meas tran t8 when v(tap_p8)=v(tap_n8) rise=1 td=$&t4
meas tran t12 when v(tap_p12)=v(tap_n12) rise=1 td=$&t8
meas tran t16 when v(tap_p16)=v(tap_n16) rise=1 td=$&t12
if t0 < 0 or t16 < t0
  echo "error: the settled20 edge did not reach tap 16"
  quit 1
end
let d = t16 - t0
set delay_settled20 = "$&d"
let start = step_at + 21*period
let t0 = -1
let t4 = -1
let t8 = -1
let t12 = -1
let t16 = -1
meas tran t0 when v(tap_p0)=v(tap_n0) rise=1 td=$&start
meas tran t4 when v(tap_p4)=v(tap_n4) rise=1 td=$&t0
meas tran t8 when v(tap_p8)=v(tap_n8) rise=1 td=$&t4
meas tran t12 when v(tap_p12)=v(tap_n12) rise=1 td=$&t8
meas tran t16 when v(tap_p16)=v(tap_n16) rise=1 td=$&t12
if t0 < 0 or t16 < t0
  echo "error: the settled21 edge did not reach tap 16"
  quit 1
end
let d = t16 - t0
set delay_settled21 = "$&d"
let start = second_at + 8*period
let t0 = -1
let t4 = -1
let t8 = -1
let t12 = -1
let t16 = -1
meas tran t0 when v(tap_p0)=v(tap_n0) rise=1 td=$&start
meas tran t4 when v(tap_p4)=v(tap_n4) rise=1 td=$&t0
meas tran t8 when v(tap_p8)=v(tap_n8) rise=1 td=$&t4
meas tran t12 when v(tap_p12)=v(tap_n12) rise=1 td=$&t8
meas tran t16 when v(tap_p16)=v(tap_n16) rise=1 td=$&t12
if t0 < 0 or t16 < t0
  echo "error: the second8 edge did not reach tap 16"
  quit 1
end
let d = t16 - t0
set delay_second8 = "$&d"
let start = second_at + 9*period
let t0 = -1
let t4 = -1
let t8 = -1
let t12 = -1
let t16 = -1
meas tran t0 when v(tap_p0)=v(tap_n0) rise=1 td=$&start
meas tran t4 when v(tap_p4)=v(tap_n4) rise=1 td=$&t0
meas tran t8 when v(tap_p8)=v(tap_n8) rise=1 td=$&t4
meas tran t12 when v(tap_p12)=v(tap_n12) rise=1 td=$&t8
meas tran t16 when v(tap_p16)=v(tap_n16) rise=1 td=$&t12
if t0 < 0 or t16 < t0
  echo "error: the second9 edge did not reach tap 16"
  quit 1
end
let d = t16 - t0
set delay_second9 = "$&d"
let start = second_at + 10*period
let t0 = -1
let t4 = -1
let t8 = -1
let t12 = -1
let t16 = -1
meas tran t0 when v(tap_p0)=v(tap_n0) rise=1 td=$&start
meas tran t4 when v(tap_p4)=v(tap_n4) rise=1 td=$&t0
meas tran t8 when v(tap_p8)=v(tap_n8) rise=1 td=$&t4
meas tran t12 when v(tap_p12)=v(tap_n12) rise=1 td=$&t8
meas tran t16 when v(tap_p16)=v(tap_n16) rise=1 td=$&t12
if t0 < 0 or t16 < t0
  echo "error: the second10 edge did not reach tap 16"
  quit 1
end
let d = t16 - t0
set delay_second10 = "$&d"
let settled = ($delay_settled19 + $delay_settled20 + $delay_settled21)/3
let second = ($delay_second8 + $delay_second9 + $delay_second10)/3
let lsb = (second - settled)/8
if lsb >= 0
  echo "error: the line did not shorten with the higher code"
  quit 1
end
let lsb_ps = -lsb*1e12
let settled_ns = settled*1e9
let step4_ps = ($delay_after4 - settled)*1e12
let step6_ps = ($delay_after6 - settled)*1e12
let step10_ps = ($delay_after10 - settled)*1e12
let step4_lsb = step4_ps/lsb_ps
let step10_lsb = step10_ps/lsb_ps
print settled_ns lsb_ps step4_ps step6_ps step10_ps step4_lsb step10_lsb
.endc
.end
