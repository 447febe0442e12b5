PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
BUILD := build
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)
STIMULI := $(addprefix benches/stimulus/,function.spice settling.spice supply.spice ramp.spice gate_drive.spice carry.spice)

.PHONY: all netlists test function plots yield carry signoff clean
.DELETE_ON_ERROR:

all: netlists $(STIMULI) cosim layout

include rtl/cosim.mk
include layout/layout.mk
include flow/flow.mk

netlists: $(NETLISTS)

# stimuli, typed out by their script
$(STIMULI) &: benches/make_stimulus.py
	python3 $<

# xschem exits 1 without a netlist where HOME has no .xschem, and several
# starts in one second can cut a netlist short without undo_type memory
$(BUILD)/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(abspath $(@D)) -N $(notdir $@) $(notdir $<) >/dev/null
	@grep -q '^\.ends' $@ || { echo "netlist $@ is incomplete"; rm -f $@; exit 1; }

test:
	python3 -m pytest -q tests

function: all
	signoff sim signoff/coqladder.toml function --corner tt

# curves in doc/, from runs at tt under build/plots, or from the run folders of a
# signoff run with RUN=build/signoff/coqladder
plots: all
	python3 doc/plot_curves.py $(if $(RUN),--run $(RUN))

# the error model drawn 1000 times at each corner, from ten mismatch samples of the
# model bench there, into doc/yield.md
yield: all
	python3 -m coqladder.model_yield

# the carry rows on 5 pF at tt and ss_hot, outside CI for their time; the run is
# recorded in doc/design_notes.md
carry: all
	signoff sim benches/design.toml carry --corner tt,ss_hot

signoff: all
	signoff run signoff/r2r_core.toml
	signoff run signoff/coqladder.toml
	signoff run signoff/coqladder_crossings.toml

clean:
	rm -rf $(BUILD)
