pd: phase detector offset in time
.include ../spice/dll_pd.spice
.param vdd=1.8 period=20n vernier=10p start=-100p edge=0.6n

* supply through its source impedance
vsup vsup 0 {vdd}
rsup vsup vdd 2

* clock and complementary data from pulse sources through kit inverters, the data period longer by the vernier
vclk clks 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})
vdata datas 0 pulse(0 {vdd} {period/2+start} {edge} {edge} {period/4} {period+vernier})
vdatb datbs 0 pulse({vdd} 0 {period/2+start} {edge} {edge} {period/4} {period+vernier})
rclk clks clka 50
rdata datas data 50
rdatb datbs datb 50
xic clka 0 0 vdd vdd clkb sky130_fd_sc_hd__inv_2
xic2 clkb 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2
xid data 0 0 vdd vdd datan sky130_fd_sc_hd__inv_2
xid2 datan 0 0 vdd vdd inp sky130_fd_sc_hd__inv_2
xib datb 0 0 vdd vdd datbn sky130_fd_sc_hd__inv_2
xib2 datbn 0 0 vdd vdd inn sky130_fd_sc_hd__inv_2

* phase detector, loaded by a logic input
xpd vdd 0 clk inp inn late dll_pd
xload late 0 0 vdd vdd lateq sky130_fd_sc_hd__buf_1

* a 5 ps step: coarser steps stop on the pulse breakpoints of the vernier
.control
save v(clk) v(inp) v(inn) v(late)
tran 5p 660n
meas tran tclk0 when v(clk)=0.9 rise=1
meas tran tdat0 when v(inp)=v(inn) rise=1
meas tran tflip when v(late)=0.9 rise=1 td=15n

* convert the flipping cycle into the skew between data and clock there; period and vernier
* repeat the .param values, which the control section cannot read
let period = 20e-9
let vernier = 10e-12
let cycle = floor((tflip - tclk0) / period)
let skew0 = tdat0 - tclk0
let pd_offset_ps = (skew0 + (cycle - 0.5) * vernier) * 1e12
print pd_offset_ps
.endc
.end
