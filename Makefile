# ------------------------------------------------------------------------------
# Makefile  build and test targets of the channel
# ------------------------------------------------------------------------------
IVERILOG ?= iverilog
VVP      ?= vvp
YOSYS    ?= yosys

RTL_DIR  := build/rtl

.PHONY: rtl test-rtl synth-rtl

# ------------------------------------------------------------------------------
# trim logic
# ------------------------------------------------------------------------------
# The compiled image is loaded by ngspice's d_cosim (ivlng) in the benches.
rtl: $(RTL_DIR)/trim_ctrl.vvp

$(RTL_DIR)/trim_ctrl.vvp: rtl/trim_ctrl.sv | $(RTL_DIR)
	$(IVERILOG) -g2012 -Wall -o $@ $<

$(RTL_DIR)/trim_ctrl_tb.vvp: tests/trim_ctrl_tb.sv rtl/trim_ctrl.sv | $(RTL_DIR)
	$(IVERILOG) -g2012 -Wall -o $@ $^

test-rtl: $(RTL_DIR)/trim_ctrl_tb.vvp
	$(VVP) -n $<

synth-rtl: rtl/trim_ctrl.sv | $(RTL_DIR)
	$(YOSYS) -q -l $(RTL_DIR)/trim_ctrl.yosys.log \
	  -p "read_slang $<; synth -top trim_ctrl; check -assert; stat"

$(RTL_DIR):
	mkdir -p $@
