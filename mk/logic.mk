# Loop logic builds

LOGIC_RTL := rtl/clock_gate.sv rtl/dll_ctrl.sv

.PHONY: rtl synth logic-test

rtl: build/logic/dll_ctrl_cosim.vvp

build/logic/dll_ctrl_cosim.vvp: rtl/dll_ctrl_cosim.sv $(LOGIC_RTL)
	mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ -s dll_ctrl_cosim $^

synth: build/synth/dll_ctrl.spice

build/synth/dll_ctrl.v: scripts/synth.tcl $(LOGIC_RTL)
	mkdir -p $(@D)
	yosys -q -l build/synth/synth.log -c scripts/synth.tcl

build/synth/dll_ctrl.spice: build/synth/dll_ctrl.v caytapdll/verilog_spice.py
	python3 -m caytapdll.verilog_spice $< -o $@

logic-test:
	python3 tests/logic/run_logic.py
