mismatch: threshold sensitivity of one line stage and one tap buffer
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/dll_line.spice
.param fref=32e6 ictl=20u

* supply through its source impedance
vsup vsup 0 {vdd}
rsup vsup vdd 2

* reference through 50 ohm with 1 ns edges, one rise and one fall
vref refs 0 pulse(0 {vdd} 1n 1n 1n 10n 24n)
rref refs ref 50

* control current from a bench source with its source impedance, in place of the IDAC
iictl vsup ictl {ictl}
rictl ictl 0 20meg
xbias vdd 0 ictl pbias nbuf pbuf 0 line_bias

* splitter as in the line
xpi1 refb ref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xni1 refb ref 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xpi2 spa refb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xni2 spa refb 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xpt spb 0 refb vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xnt spb vdd refb 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Run the edge through two stages before the one under test (x2), so its input
* slope is the line's own, and two after it, so its output sees a real load.
* Bias pairs as in the line: the halves of stages 1 to 4 run from ictl and pbias.
xsw spa spb da db vdd 0 nbuf pbuf nbuf pbuf line_stage
xdsa da vdd 0 line_dummy
xdsb db vdd 0 line_dummy
xdsc da vdd 0 line_dummy
xdsd db vdd 0 line_dummy
x0 da db s0a s0b vdd 0 nbuf pbuf nbuf pbuf line_stage
xt0 s0a s0b t0a t0b vdd 0 nbuf pbuf line_taps
x1 s0a s0b s1a s1b vdd 0 ictl pbias nbuf pbuf line_stage
xt1 s1a s1b t1a t1b vdd 0 nbuf pbuf line_taps
* Supply the stage under test through its own ammeter.
vstage vdd vstage 0
x2 s1a s1b s2a s2b vstage 0 ictl pbias nbuf pbuf line_stage
xt2 s2a s2b tap_p tap_n vdd 0 nbuf pbuf line_taps
x3 s2a s2b s3a s3b vdd 0 ictl pbias nbuf pbuf line_stage
xt3 s3a s3b t3a t3b vdd 0 nbuf pbuf line_taps
x4 s3a s3b s4a s4b vdd 0 ictl pbias nbuf pbuf line_stage
xt4 s4a s4b t4a t4b vdd 0 nbuf pbuf line_taps
xld s4a s4b lda ldb vdd 0 nbuf pbuf nbuf pbuf line_stage
xlda lda vdd 0 line_load
xldb ldb vdd 0 line_load

* Wiring of each stage output from the drawn line's extraction: a fifth of it couples the
* two halves, which switch against each other.
cwda da 0 4.4f
cwdb db 0 4.6f
cwdadb da db 1.55f
cws0a s0a 0 4.4f
cws0b s0b 0 4.6f
cws0as0b s0a s0b 1.55f
cws1a s1a 0 4.4f
cws1b s1b 0 4.6f
cws1as1b s1a s1b 1.55f
cws2a s2a 0 4.4f
cws2b s2b 0 4.6f
cws2as2b s2a s2b 1.55f
cws3a s3a 0 4.4f
cws3b s3b 0 4.6f
cws3as3b s3a s3b 1.55f
cws4a s4a 0 4.4f
cws4b s4b 0 4.6f
cws4as4b s4a s4b 1.55f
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

* next-stage input on the tap ports
cnp tap_p 0 10f
cnn tap_n 0 10f

.options klu reltol=1e-4 noinit
.control
set num_threads=1
save v(vdd) v(s0a) v(s0b) v(s4a) v(s4b) v(tap_p) v(tap_n) i(vstage)
let tstop = 27e-9

* Time the rising and falling edge of the outputs of stage 0 and stage 4
* and of the tap port of stage 2. Scale the current twice, so one stage
* delays a sixteenth of 31.25 ns as at lock at 32 MHz.
set current = 20e-6
let pass = 0
while pass < 2
  alterparam ictl = $current
  reset
  tran 5p 40n 0 20p
  let r0 = -1
  let r4 = -1
  meas tran r0 when v(s0a)=v(s0b) rise=1
  meas tran r4 when v(s4a)=v(s4b) rise=1
  if r0 < 0 or r4 < 0
    echo "error: the edge did not reach stage 4 at $current A"
    quit 1
  end
  let stage = (r4 - r0)/4
  let scaled = $current*stage/(1/32e6/16)
  set current = "$&scaled"
  let pass = pass + 1
end

* nominal edges
alterparam ictl = $current
reset
tran 5p $&tstop 0 20p
let r0 = -1
let f0 = -1
let r4 = -1
let f4 = -1
let rt = -1
let ft = -1
meas tran r0 when v(s0a)=v(s0b) rise=1
meas tran f0 when v(s0a)=v(s0b) fall=1
meas tran r4 when v(s4a)=v(s4b) rise=1
meas tran f4 when v(s4a)=v(s4b) fall=1
meas tran rt when v(tap_p)=v(tap_n) rise=1
meas tran ft when v(tap_p)=v(tap_n) fall=1
if r0 < 0 or f0 < 0 or r4 < 0 or f4 < 0 or rt < 0 or ft < 0
  echo "error: an edge of the nominal run was lost"
  quit 1
end
let rise_stage = r4 - r0
let fall_stage = f4 - f0
let rise_tap = rt - r0
let fall_tap = ft - f0
set rise_stage = "$&rise_stage"
set fall_stage = "$&fall_stage"
set rise_tap = "$&rise_tap"
set fall_tap = "$&fall_tap"
let stage_ns = (rise_stage + fall_stage)/8*1e9
let ictl_ua = $current*1e6

* Take the charge that the stage draws in the run, one rising output of
* each half with its crowbar and keeper share, as twice the node capacitance.
let charge = integ(i(vstage))
let node_ff = charge[length(charge)-1]/(2*mean(v(vdd)))*1e15
print ictl_ua stage_ns node_ff

* Move each device of half a, its keeper and the true tap buffer by one
* threshold sigma of the kit's mismatch model (A/sqrt(WL), times the size
* factor of nfet_01v8), one at a time. Half b and its keeper see the other
* edge, so each device's share of a stage is the root sum of its rise and
* fall shifts.
set devices = ( x2.xa.xp x2.xa.xn x2.xa.xps x2.xa.xns1 x2.xa.xns2 x2.xka.xp x2.xka.xn x2.xka.xps x2.xka.xns xt2.xta.xp xt2.xta.xn xt2.xta.xps xt2.xta.xns xt2.xta.xpo xt2.xta.xno )
set models = ( msky130_fd_pr__pfet_01v8_lvt msky130_fd_pr__nfet_01v8 msky130_fd_pr__pfet_01v8 msky130_fd_pr__nfet_01v8 msky130_fd_pr__nfet_01v8 msky130_fd_pr__pfet_01v8 msky130_fd_pr__nfet_01v8 msky130_fd_pr__pfet_01v8 msky130_fd_pr__nfet_01v8 msky130_fd_pr__pfet_01v8 msky130_fd_pr__nfet_01v8 msky130_fd_pr__pfet_01v8 msky130_fd_pr__nfet_01v8 msky130_fd_pr__pfet_01v8 msky130_fd_pr__nfet_01v8 )
set kinds = ( 2 0 1 0 0 1 0 1 0 1 0 1 0 1 0 )
set labels = ( switch_p switch_n source_p source_n1 source_n2 keeper_switch_p keeper_switch_n keeper_source_p keeper_source_n buffer_switch_p buffer_switch_n buffer_source_p buffer_source_n buffer_output_p buffer_output_n )
set stage_sum = 0
set buffer_sum = 0
set index = 0
foreach device $devices
  let next = $index + 1
  set index = "$&next"
  set path = m.{$device}.{$models[$index]}

  * read the size and the corner's own threshold shift
  let w = -1
  let w = @{$path}[w]*1e6
  if w < 0
    echo "error: no device $path; the model list must follow the line"
    quit 1
  end
  let l = @{$path}[l]*1e6
  let base = @{$path}[delvto]
  if $kinds[$index] = 0
    let sigma = 3.356e-3/sqrt(w*l)*(0.064/l + 0.992)*(0.245/w + 0.965)*(0.056/(w*l) + 0.999)
  end
  if $kinds[$index] = 1
    let sigma = 5.856e-3/sqrt(w*l)
  end
  if $kinds[$index] = 2
    let sigma = 10.89e-3/sqrt(w*l)
  end
  let moved = base + sigma
  set sigma = "$&sigma"
  set base = "$&base"
  alter @{$path}[delvto] = moved

  tran 5p $&tstop 0 20p
  let r0 = -1
  let f0 = -1
  let r4 = -1
  let f4 = -1
  let rt = -1
  let ft = -1
  meas tran r0 when v(s0a)=v(s0b) rise=1
  meas tran f0 when v(s0a)=v(s0b) fall=1
  meas tran r4 when v(s4a)=v(s4b) rise=1
  meas tran f4 when v(s4a)=v(s4b) fall=1
  meas tran rt when v(tap_p)=v(tap_n) rise=1
  meas tran ft when v(tap_p)=v(tap_n) fall=1
  if r0 < 0 or f0 < 0 or r4 < 0 or f4 < 0 or rt < 0 or ft < 0
    echo "error: an edge was lost with $device moved"
    quit 1
  end
  let base = $base
  alter @{$path}[delvto] = base

  * stage devices move tap 4, buffer devices their own tap
  if $index < 10
    let rise = (r4 - r0) - $rise_stage
    let fall = (f4 - f0) - $fall_stage
    let share = (rise^2 + fall^2)/(1/32e6/16)^2
    let total = $stage_sum + share
    set stage_sum = "$&total"
  else
    let rise = (rt - r0) - $rise_tap
    let fall = (ft - f0) - $fall_tap
    let share = (rise^2 + fall^2)/(1/32e6/16)^2
    let total = $buffer_sum + share
    set buffer_sum = "$&total"
  end
  let {$labels[$index]}_sigma_mv = $sigma*1e3
  let {$labels[$index]}_rise_ps = rise*1e12
  let {$labels[$index]}_fall_ps = fall*1e12
  let {$labels[$index]}_pct = 100*sqrt(share)
  print {$labels[$index]}_sigma_mv {$labels[$index]}_rise_ps {$labels[$index]}_fall_ps {$labels[$index]}_pct
end

let stage_sigma_pct = 100*sqrt($stage_sum)
let buffer_sigma_pct = 100*sqrt($buffer_sum)
print stage_sigma_pct buffer_sigma_pct
.endc
.end
