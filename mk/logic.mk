# Loop logic builds

LOGIC_RTL := rtl/clock_gate.sv rtl/dll_ctrl.sv

.PHONY: rtl synth gates logic-test

rtl: build/logic/dll_ctrl_cosim.vvp

build/logic/dll_ctrl_cosim.vvp: rtl/dll_ctrl_cosim.sv $(LOGIC_RTL)
	mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ -s dll_ctrl_cosim $^

synth: build/synth/dll_ctrl.spice

# kit-cell logic for the supply bench's co-simulation, with the kit's functional models
KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog

gates: build/logic/dll_ctrl_gates_cosim.vvp

build/logic/dll_ctrl_gates_cosim.sv: build/synth/dll_ctrl.v caytapdll/gates_cosim.py
	mkdir -p $(@D)
	python3 -m caytapdll.gates_cosim $< -o $@

build/logic/dll_ctrl_gates_cosim.vvp: build/logic/dll_ctrl_gates_cosim.sv build/synth/dll_ctrl.v
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -o $@ -s dll_ctrl_gates_cosim $^ \
	  $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v

build/synth/dll_ctrl.v: scripts/synth.tcl $(LOGIC_RTL)
	mkdir -p $(@D)
	yosys -q -l build/synth/synth.log -c scripts/synth.tcl

build/synth/dll_ctrl.spice: build/synth/dll_ctrl.v caytapdll/verilog_spice.py
	python3 -m caytapdll.verilog_spice $< -o $@

logic-test:
	python3 tests/logic/run_logic.py
