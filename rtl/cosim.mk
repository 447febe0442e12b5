# REGISTER IMAGE FOR D_COSIM
BUILD ?= build
COSIM_SOURCES := rtl/dac_ctrl_cosim_top.sv rtl/dac_ctrl.sv

.PHONY: cosim logic

cosim: $(BUILD)/cosim/dac_ctrl.vvp

# dac_ctrl carries no timescale of its own and takes the wrapper's, so that
# warning is turned off. Icarus runs it inside ngspice through ivlng.
$(BUILD)/cosim/dac_ctrl.vvp: $(COSIM_SOURCES)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -Wno-timescale -s dac_ctrl_cosim_top -o $@ $(COSIM_SOURCES)

# RTL BENCH AND RESET TEST
logic:
	bash benches/logic.sh
