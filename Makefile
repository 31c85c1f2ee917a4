# ------------------------------------------------------------------------------
# Makefile  build, test and demo targets of the channel
# ------------------------------------------------------------------------------
IVERILOG ?= iverilog
VVP      ?= vvp
YOSYS    ?= yosys
PYTHON   ?= python3
SIGNOFF  ?= signoff

RTL_DIR  := build/rtl
LOGIC_DIR := build/logic
LOGIC_PARAMS := tests/cases/model/ph_channel_tt.params
LAYOUT_DIR := build/layout
DEMO_DIR := build/demo
VENV     := build/venv
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CHANNEL_RUN := build/signoff/channel.sim.channel/spec/channel/tt
READOUT_GDS := build/layout/readout.gds

CROSSING_DIR     := build/crossings
CROSSING_BENCHES := shifter mux dac comp esd span operating
CROSSING_CORNERS := tt,ss_cold,ff_hot_low,ss_hot,ff_cold_high,sf_typ,fs_typ,ss_cold_rc_low,ff_hot_rc_high

.PHONY: all rtl layout picture test test-meas test-rtl synth-rtl logic-bench reset-bench signoff demo \
        kit-rules crossings datasheet

all: rtl layout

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

# The command benches of signoff's logic rows, run by hand.
logic-bench: | $(LOGIC_DIR)
	$(PYTHON) -m meas.logic bench $(LOGIC_PARAMS) $(LOGIC_DIR)

reset-bench: | $(LOGIC_DIR)
	$(PYTHON) -m meas.logic reset $(LOGIC_DIR)

$(RTL_DIR) $(LOGIC_DIR) $(DEMO_DIR):
	mkdir -p $@

# ------------------------------------------------------------------------------
# readout layout
# ------------------------------------------------------------------------------
# The script takes about a second, so it always runs and a patched copy of
# it can never leave an older GDS behind.
layout:
	$(PYTHON) layout/readout.py $(LAYOUT_DIR)/readout.gds

picture: layout
	$(PYTHON) layout/picture.py $(LAYOUT_DIR)/readout.gds doc/readout_layout.png 1400

# ------------------------------------------------------------------------------
# kit rules on the drawn readout
# ------------------------------------------------------------------------------
kit-rules: layout
	@test -f $(READOUT_GDS) || { echo "kit-rules: $(READOUT_GDS) is missing" >&2; exit 1; }
	$(PYTHON) layout/kit_rules.py $(READOUT_GDS) readout

# ------------------------------------------------------------------------------
# tests
# ------------------------------------------------------------------------------
test-meas:
	$(PYTHON) -m unittest discover -s tests -t .

# Every configuration is run whole. OPEN passes here because every open item
# stands in signoff/pending, which is printed at the end.
signoff: rtl layout
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

test: test-meas test-rtl synth-rtl layout kit-rules signoff
	@echo "== signoff/pending"
	@cat signoff/pending

# ------------------------------------------------------------------------------
# main job: the whole channel at tt
# ------------------------------------------------------------------------------
$(VENV)/bin/python:
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet matplotlib

demo: rtl layout $(VENV)/bin/python | $(DEMO_DIR)
	$(SIGNOFF) sim signoff/channel.toml channel --corner tt
	$(VENV)/bin/python -m meas.demo $(CHANNEL_RUN) $(DEMO_DIR)/channel_tt.png

# ------------------------------------------------------------------------------
# crossings, outside CI
# ------------------------------------------------------------------------------
# The table is printed even where a row is missed, and the target then fails
# with the simulation's status.
crossings: rtl layout
	@status=0; \
	$(SIGNOFF) sim crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) \
	  --samples 0 -j 6 --out $(CROSSING_DIR) || status=$$?; \
	echo "== crossings: row figures by corner"; \
	$(PYTHON) -m meas.crossings $(CROSSING_DIR)/spec/values.csv $(CROSSING_CORNERS) || status=1; \
	exit $$status

# ------------------------------------------------------------------------------
# datasheet curves, outside CI
# ------------------------------------------------------------------------------
# The PNGs in doc/ are written by meas/datasheet.py from these runs.
DATASHEET_DIR     := build/datasheet
DATASHEET_CORNERS := tt,ss_cold,ff_hot

# signoff sim exits non-zero where a row is missed, and the offset rows are
# missed by design, so the target fails only where the plot script finds a
# run's data missing or garbled.
datasheet: rtl layout $(VENV)/bin/python
	@$(SIGNOFF) sim signoff/channel.toml transfer drift settle --corner $(DATASHEET_CORNERS) \
	  -j 6 --out $(DATASHEET_DIR)/run || echo "datasheet: signoff sim of the channel benches ended with $$?"
	@$(SIGNOFF) sim datasheet/datasheet.toml offsets --corner $(DATASHEET_CORNERS) \
	  -j 3 --out $(DATASHEET_DIR)/offsets || echo "datasheet: signoff sim of the offsets bench ended with $$?"
	$(VENV)/bin/python -m meas.datasheet $(DATASHEET_DIR)/run $(DATASHEET_DIR)/offsets doc
