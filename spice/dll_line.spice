* dll_line: 16-phase pseudo-differential current-starved delay line

* starved inverter, one half of a stage
.subckt line_half in out vdd vss nbias pbias
* Sources long for matching. The pfet source is 5.8/1.8, a W/L of 3.2, because
* 4/2.5 needed a source-gate voltage above 1.62 V at the slow cold corner and
* starved every rising edge there. Two 4/2.5 units held the headroom but
* doubled the gate area on pbias and slowed its settling to 52 ns. The nfet
* source is two 1/2.9 units, so ictl sits low enough for the pbias leg.
xps sp pbias vdd vdd sky130_fd_pr__pfet_01v8 w=5.8 l=1.8 ad=1.68 as=1.68 pd=12.18 ps=12.18
* The switch that turns off sets the edge, so its threshold is a direct delay
* term. The nfet is widened and lengthened to 0.25 um, because at 0.42/0.15
* the model multiplies its mismatch by about 4. Longer switches limited the
* current.
xp out in sp vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn out in sn vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.25 ad=0.348 as=0.348 pd=2.98 ps=2.98
xns1 sn nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2.9 ad=0.29 as=0.29 pd=2.58 ps=2.58
xns2 sn nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2.9 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends line_half

* weak inverter of the cross-coupled pair, starved at an eighth of the half's current
.subckt line_keeper in out vdd vss nbias pbias
xps sp pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.72 l=1.8 ad=0.209 as=0.209 pd=2.02 ps=2.02
* The keeper flips while the halves cross, so its switches weigh on the
* edge as much as the main ones and are lengthened too.
xp out in sp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn out in sn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.122 as=0.122 pd=1.42 ps=1.42
xns sn nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4.9 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends line_keeper

* One stage: two halves and the keepers between their outputs. Stages 1 to 16
* run their keepers from ictl and pbias (nkeep, pkeep), because on the slowly
* settling buffer pair the keepers' lag kept the line delay moving for hundreds
* of ns after a code step, and the search ended 19 LSB short.
.subckt line_stage ina inb outa outb vdd vss nbias pbias nkeep pkeep
xa ina outa vdd vss nbias pbias line_half
xb inb outb vdd vss nbias pbias line_half
xka outa outb vdd vss nkeep pkeep line_keeper
xkb outb outa vdd vss nkeep pkeep line_keeper
.ends line_stage

* tap, sense and clock buffer front end: starved inverter, then a plain one
.subckt line_buffer in out vdd vss nbias pbias
* starved at half the stage current, so its delay tracks the line and a slow input edge draws no crowbar current
xps sp pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2.9 l=1.8 ad=0.841 as=0.841 pd=6.38 ps=6.38
* Wide switches: at the slow cold corner a 0.55 um pfet switch turned on late
* and weakly, and its threshold set 1.85 % of a tap.
xp mid in sp vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.25 ad=0.348 as=0.348 pd=2.98 ps=2.98
xn mid in sn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26
xns sn nbias vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=3.5 ad=0.348 as=0.348 pd=2.98 ps=2.98
* Output inverter: drives 10 fF and a sampler. The nfet is lengthened
* because its threshold over the slope of mid was 0.8 % of a tap at 0.15 um.
xpo out mid vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.3 ad=0.348 as=0.348 pd=2.98 ps=2.98
xno out mid vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.4 ad=0.174 as=0.174 pd=1.78 ps=1.78
.ends line_buffer

* sense buffer of the phase detector
* Its output is a ramp for the strongARM and is never squared up. The nfet side is starved to about
* a quarter of the pfet current, so the pfet switch alone starts the ramp.
.subckt line_sense in out vdd vss nbias pbias
* source at three times a half's current for a 1.4 ns ramp at 40 MHz, long for matching
xps sp pbias vdd vdd sky130_fd_pr__pfet_01v8 w=17.4 l=1.8 ad=5.05 as=5.05 pd=35.38 ps=35.38
* Minimum switches: every stage carries a gate dummy of them, and at 2/0.5 and 1/0.5 the
* dummies with the drawn wiring slowed the line beyond the IDAC's range.
xp out in sp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn out in sn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* weak pull-down, which only has to return the ramp within half a period
xns sn nbias vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=3.5 ad=0.464 as=0.464 pd=3.78 ps=3.78
.ends line_sense

* Gate-only dummy of the sense buffer's input. It must carry the same switches
* as line_sense, because stage 16 holds a sense buffer where every other
* stage holds this dummy.
.subckt line_dummy in vdd vss
xp vdd in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn vss in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends line_dummy

* Gate-only load of one stage output: the next stage's switches and keeper,
* a tap buffer and a dummy. The load-only stage drives it, so stage 16 sees a
* next stage that switches like every other.
.subckt line_load in vdd vss
xps vdd in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
xns vss in vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.25 ad=0.348 as=0.348 pd=2.98 ps=2.98
xpk vdd in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnk vss in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpb vdd in vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.25 ad=0.348 as=0.348 pd=2.98 ps=2.98
xnb vss in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26
xd in vdd vss line_dummy
.ends line_load

* loads of one stage output: a tap buffer and a dummy of the sense or clock buffer on each half
.subckt line_taps outa outb tapa tapb vdd vss nbias pbias
xta outa tapa vdd vss nbias pbias line_buffer
xtb outb tapb vdd vss nbias pbias line_buffer
xda outa vdd vss line_dummy
xdb outb vdd vss line_dummy
.ends line_taps

* Stage 16 loads: the sense buffer on the falling half, so the detector sees
* a rising ramp, and a clock buffer with an open output on the other, so both
* end stages carry exactly the loads of stage 0. A gate-only dummy there left
* 35 ps of half asymmetry between the two ends.
.subckt line_taps_sense outa outb tapa tapb sense vdd vss nbias pbias
xta outa tapa vdd vss nbias pbias line_buffer
xtb outb tapb vdd vss nbias pbias line_buffer
xca outa clkd vdd vss nbias pbias line_clkbuf
xsb outb sense vdd vss nbias pbias line_sense
.ends line_taps_sense

* stage 0 loads: the same sense buffer, and the logic clock buffer on the true half
.subckt line_taps_clock outa outb tapa tapb sense clk vdd vss nbias pbias
xta outa tapa vdd vss nbias pbias line_buffer
xtb outb tapb vdd vss nbias pbias line_buffer
xca outa clk vdd vss nbias pbias line_clkbuf
xsb outb sense vdd vss nbias pbias line_sense
.ends line_taps_clock

* Clock buffer for the logic: the sense buffer's starved front end, so stage
* 0 carries the same input on both halves as every stage carries its dummies,
* then three inverters.
.subckt line_clkbuf in out vdd vss nbias pbias
xf in ramp vdd vss nbias pbias line_sense
xp0 mid ramp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn0 mid ramp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp1 midb mid vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1 midb mid vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
* last inverter: drives the clock gate and samplers of the logic
xp2 out midb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2 out midb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends line_clkbuf

* Drive of the buffer pair's nfet line. A diode unit holds nbuf, fed by a
* pfet on pbias that follows every code step at once, and a servo trims the
* feed until nbuf sits at the voltage of ictl. Its only load on ictl and pbias
* is gates. The servo is biased from ictl, so its speed follows the line
* current at every code.
.subckt line_nservo vdd vss ictl pbias nbuf sense
* Diode and coarse feed. The feed gives 60 to 75 % of a diode unit's current
* at every corner, so the trim always conducts.
xnd nbuf nbuf vss vss sky130_fd_pr__nfet_01v8 w=1 l=2.9 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpf nbuf pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=1.8 ad=0.464 as=0.464 pd=3.78 ps=3.78
* trim
xpt nbuf o vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32

* Servo tail at about an eighth of a diode unit's current
xt tail ictl vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=11.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
* input pair, the sensed nbuf on the diode side
xa ca sense tail vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb cb ictl tail vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Cascodes with their gates on ictl. Their low threshold leaves the input
* pair 0.2 V of drain voltage at 1.62 V, and the first stage's gain of some
* thousands keeps the trim's own offset under 0.1 mV.
xca d ictl ca vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcb o ictl cb vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* self-cascoded mirror
xla la d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xua d d la vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlb lb d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xub o d lb vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Dominant pole at o, about 0.8 pF: 57 to 78 degrees of margin against the diode's pole
xco vss o vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends line_nservo

* Bias mirror of the line. ictl is the nfet diode and pbias the pfet one;
* they bias the halves and keepers of stages 1 to 16 and nothing else. Every source kicks its gate line
* when its switch opens or closes, and 16 stages at lock hold exactly two
* edges at all times, so the kicks sum to a constant. The buffers, stage 0 and
* the three dummy stages run from a separate pair, nbuf and pbuf, which takes
* no charge from ictl or pbias.
.subckt line_bias vdd vss ictl pbias nbuf pbuf boost
* Four source units in the nfet diode against the two of each half source,
* so a half carries half the diode current.
xnd1 ictl ictl vss vss sky130_fd_pr__nfet_01v8 w=1 l=2.9 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnd2 ictl ictl vss vss sky130_fd_pr__nfet_01v8 w=1 l=2.9 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnd3 ictl ictl vss vss sky130_fd_pr__nfet_01v8 w=1 l=2.9 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnd4 ictl ictl vss vss sky130_fd_pr__nfet_01v8 w=1 l=2.9 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Supply-tracking share: about 100 kohm of high-resistance poly from vdd into
* the diode. It also carries most of the diode current at code 0, so it sets
* the slow end of the range together with the IDAC's base cell.
xr1 vdd tr1 vss sky130_fd_pr__res_high_po w=0.35 l=27
xr2 tr1 tr2 vss sky130_fd_pr__res_high_po w=0.35 l=27
xr3 tr2 tr3 vss sky130_fd_pr__res_high_po w=0.35 l=27
xr4 tr3 ictl vss sky130_fd_pr__res_high_po w=0.35 l=27

* pbias leg once the search has ended: two nfet units into one pfet diode
* unit, so the pfet unit carries a half's current. It reaches pbias through
* switches that are always on, so it sees the same drop as the boost units
* and pbias keeps its level when they go off. Tracking waits four cycles a
* step, which is long enough for this leg.
xnm1 pan ictl vss vss sky130_fd_pr__nfet_01v8 w=1 l=2.9 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnm2 pan ictl vss vss sky130_fd_pr__nfet_01v8 w=1 l=2.9 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd1 pap pbias vdd vdd sky130_fd_pr__pfet_01v8 w=5.8 l=1.8 ad=1.68 as=1.68 pd=12.18 ps=12.18
xsan pan vdd pbias vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsap pap vdd pbias vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Boost units, on while boost is high during the search, which bring the leg
* to twice the diode current. At the diode current alone pbias settled with
* 34 ns at tt and the 40 MHz search misjudged its trials. nfet and pfet units
* switch together, so pbias keeps its level and tracking re-centres what
* mismatch moves. The switches are nfets, because pbias sits at 0.21 V at
* the slow cold corner.
xnm3 pbn ictl vss vss sky130_fd_pr__nfet_01v8 w=1 l=2.9 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnm4 pbn ictl vss vss sky130_fd_pr__nfet_01v8 w=1 l=2.9 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnm5 pbn ictl vss vss sky130_fd_pr__nfet_01v8 w=1 l=2.9 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnm6 pbn ictl vss vss sky130_fd_pr__nfet_01v8 w=1 l=2.9 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnm7 pbn ictl vss vss sky130_fd_pr__nfet_01v8 w=1 l=2.9 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnm8 pbn ictl vss vss sky130_fd_pr__nfet_01v8 w=1 l=2.9 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd2 pbp pbias vdd vdd sky130_fd_pr__pfet_01v8 w=5.8 l=1.8 ad=1.68 as=1.68 pd=12.18 ps=12.18
xpd3 pbp pbias vdd vdd sky130_fd_pr__pfet_01v8 w=5.8 l=1.8 ad=1.68 as=1.68 pd=12.18 ps=12.18
xpd4 pbp pbias vdd vdd sky130_fd_pr__pfet_01v8 w=5.8 l=1.8 ad=1.68 as=1.68 pd=12.18 ps=12.18
xsbn pbn boost pbias vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsbp pbp boost pbias vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* pbuf: a copy of the leg's always-on units and switches, so it sits at
* exactly the leg's voltages. Its diode also takes the net charge that the
* buffers' sources kick into pbuf once the line runs. Fed through 200 kohm,
* pbuf sat 12 mV off pbias 400 ns into a held run.
xnr1 rbn ictl vss vss sky130_fd_pr__nfet_01v8 w=1 l=2.9 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnr2 rbn ictl vss vss sky130_fd_pr__nfet_01v8 w=1 l=2.9 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpr rbp pbuf vdd vdd sky130_fd_pr__pfet_01v8 w=5.8 l=1.8 ad=1.68 as=1.68 pd=12.18 ps=12.18
xsrn rbn vdd pbuf vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrp rbp vdd pbuf vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* nbuf from its servo
xservo vdd vss ictl pbias nbuf nbuf line_nservo
.ends line_bias

.subckt dll_line vdd vss ref ictl
+ tap_p0 tap_p1 tap_p2 tap_p3 tap_p4 tap_p5 tap_p6 tap_p7 tap_p8 tap_p9 tap_p10 tap_p11 tap_p12 tap_p13 tap_p14 tap_p15 tap_p16
+ tap_n0 tap_n1 tap_n2 tap_n3 tap_n4 tap_n5 tap_n6 tap_n7 tap_n8 tap_n9 tap_n10 tap_n11 tap_n12 tap_n13 tap_n14 tap_n15 tap_n16
+ s0 s16 clk_s boost

* bias mirror
xbias vdd vss ictl pbias nbuf pbuf boost line_bias

* input buffer and splitter: the pass gate matches the second inverter's delay
xpi1 refb ref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xni1 refb ref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xpi2 spa refb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xni2 spa refb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xpt spb vss refb vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xnt spb vdd refb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Two switching dummy stages with the taps' loads, so stage 0 gets an input
* edge like every other stage. With one, the splitter's sharp edge still left
* stage 1 2.5 % short at ss_cold. The first swaps its inputs to keep the
* polarity of the line.
xsw1 spb spa dsa dsb vdd vss nbuf pbuf nbuf pbuf line_stage
xtsw1 dsa dsb dtap1a dtap1b vdd vss nbuf pbuf line_taps
xsw dsa dsb da db vdd vss nbuf pbuf nbuf pbuf line_stage
xtsw da db dtapa dtapb vdd vss nbuf pbuf line_taps

* stages 0 to 16; the true phase is half a on even stages and half b on odd ones
* stage 0 runs from the buffer pair: its delay comes before tap 0 and so
* before every tap and both sense outputs
x0 da db s0a s0b vdd vss nbuf pbuf nbuf pbuf line_stage
x1 s0a s0b s1a s1b vdd vss ictl pbias ictl pbias line_stage
x2 s1a s1b s2a s2b vdd vss ictl pbias ictl pbias line_stage
x3 s2a s2b s3a s3b vdd vss ictl pbias ictl pbias line_stage
x4 s3a s3b s4a s4b vdd vss ictl pbias ictl pbias line_stage
x5 s4a s4b s5a s5b vdd vss ictl pbias ictl pbias line_stage
x6 s5a s5b s6a s6b vdd vss ictl pbias ictl pbias line_stage
x7 s6a s6b s7a s7b vdd vss ictl pbias ictl pbias line_stage
x8 s7a s7b s8a s8b vdd vss ictl pbias ictl pbias line_stage
x9 s8a s8b s9a s9b vdd vss ictl pbias ictl pbias line_stage
x10 s9a s9b s10a s10b vdd vss ictl pbias ictl pbias line_stage
x11 s10a s10b s11a s11b vdd vss ictl pbias ictl pbias line_stage
x12 s11a s11b s12a s12b vdd vss ictl pbias ictl pbias line_stage
x13 s12a s12b s13a s13b vdd vss ictl pbias ictl pbias line_stage
x14 s13a s13b s14a s14b vdd vss ictl pbias ictl pbias line_stage
x15 s14a s14b s15a s15b vdd vss ictl pbias ictl pbias line_stage
x16 s15a s15b s16a s16b vdd vss ictl pbias ictl pbias line_stage

* load-only dummy stage: stage 16 sees a next stage like every other
xld s16a s16b lda ldb vdd vss nbuf pbuf nbuf pbuf line_stage
xlda lda vdd vss line_load
xldb ldb vdd vss line_load

* tap buffers with sense and clock dummies, on the buffer pair
xt0 s0a s0b tap_p0 tap_n0 s0 clk_s vdd vss nbuf pbuf line_taps_clock
xt1 s1a s1b tap_n1 tap_p1 vdd vss nbuf pbuf line_taps
xt2 s2a s2b tap_p2 tap_n2 vdd vss nbuf pbuf line_taps
xt3 s3a s3b tap_n3 tap_p3 vdd vss nbuf pbuf line_taps
xt4 s4a s4b tap_p4 tap_n4 vdd vss nbuf pbuf line_taps
xt5 s5a s5b tap_n5 tap_p5 vdd vss nbuf pbuf line_taps
xt6 s6a s6b tap_p6 tap_n6 vdd vss nbuf pbuf line_taps
xt7 s7a s7b tap_n7 tap_p7 vdd vss nbuf pbuf line_taps
xt8 s8a s8b tap_p8 tap_n8 vdd vss nbuf pbuf line_taps
xt9 s9a s9b tap_n9 tap_p9 vdd vss nbuf pbuf line_taps
xt10 s10a s10b tap_p10 tap_n10 vdd vss nbuf pbuf line_taps
xt11 s11a s11b tap_n11 tap_p11 vdd vss nbuf pbuf line_taps
xt12 s12a s12b tap_p12 tap_n12 vdd vss nbuf pbuf line_taps
xt13 s13a s13b tap_n13 tap_p13 vdd vss nbuf pbuf line_taps
xt14 s14a s14b tap_p14 tap_n14 vdd vss nbuf pbuf line_taps
xt15 s15a s15b tap_n15 tap_p15 vdd vss nbuf pbuf line_taps
xt16 s16a s16b tap_p16 tap_n16 s16 vdd vss nbuf pbuf line_taps_sense
.ends dll_line
