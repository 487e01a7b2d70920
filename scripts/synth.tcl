# Logic synthesis onto sky130_fd_sc_hd

yosys -import

set root    [file normalize [file join [file dirname [info script]] ..]]
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out_dir [file join $root build synth]
file mkdir $out_dir

# Read the kit cells as black boxes, then the RTL
read_liberty -lib $liberty
read_slang -D SYNTHESIS --top dll_ctrl \
  [file join $root rtl clock_gate.sv] \
  [file join $root rtl dll_ctrl.sv]
hierarchy -check -top dll_ctrl

# Map onto kit cells
# Low-power isolation and probe cells are left out, as in the kit's own flow.
set dont_use {-dont_use *lpflow* -dont_use *probe*}
synth -top dll_ctrl -flatten
dfflibmap -liberty $liberty {*}$dont_use
abc -liberty $liberty {*}$dont_use
opt_clean -purge

# Tie constants and buffer port-to-port nets
setundef -zero
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
splitnets -ports
insbuf -buf sky130_fd_sc_hd__buf_1 A X
opt_clean -purge

# Report and write the netlist
check -assert
tee -o [file join $out_dir dll_ctrl.stat] stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec [file join $out_dir dll_ctrl.v]
