# thicap build and checks

CELLS := thicap_gm thicap_rtri thicap_buf thicap_bias thicap_servo
BENCHES := ac step thd noise toggle stability
PYTHON ?= python3
SIGNOFF ?= signoff
JOBS ?= $(shell nproc)

XSCHEM_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/%.spice)

.PHONY: all netlist typical test unit signoff corners mismatch crossing dcsweep plots clean

all: netlist typical

# LEAF NETLISTS
netlist: $(NETLISTS) build/thicap.spice

build/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build
	@mkdir -p "$$HOME/.xschem"
	PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile xschem/xschemrc \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build -N $*.spice $<
	@! grep -q 'IS MISSING' $@ || { echo "$@: xschem left a symbol out" >&2; rm -f $@; exit 1; }

# Whole filter in one file, for the drawn-cell configuration
build/thicap.spice: netlist/thicap.spice $(NETLISTS)
	cat $^ > $@

# TYPICAL CORNER
typical: netlist
	$(SIGNOFF) sim signoff/thicap.toml $(BENCHES) --corner tt --samples 0 -j $(JOBS)

# CHECKS
test: netlist unit signoff

unit: netlist
	$(PYTHON) -m pytest -q tests

signoff: netlist
	@echo "open items (signoff/pending):"
	@sed 's/^/  /' signoff/pending
	$(SIGNOFF) run signoff/thicap.toml -j $(JOBS)
	$(SIGNOFF) run signoff/thicap_layout.toml -j $(JOBS)

# RECORDED RUNS
# Longer sweeps, run by hand and written up in doc/.
corners: netlist
	$(SIGNOFF) sim signoff/thicap.toml $(BENCHES) --samples 0 -j $(JOBS) --out build/corners

mismatch: netlist
	$(SIGNOFF) sim signoff/thicap.toml ac --corner ss_cold,ff_hot,ff_cold,ss_hot -j $(JOBS) --out build/mismatch

crossing: netlist
	$(SIGNOFF) sim signoff/thicap.toml ac thd noise stability --corner ff_hot --at vdd=3.0 --samples 0 -j $(JOBS) --out build/crossing

# Datasheet plot, written by doc/plot_response.py from the ac testbench
plots: netlist
	$(SIGNOFF) sim signoff/thicap.toml ac --samples 0 -j $(JOBS) --out build/plots
	$(PYTHON) doc/plot_response.py build/plots/spec/ac doc/response.png

clean:
	rm -rf build

dcsweep: netlist
	$(SIGNOFF) sim signoff/thicap.toml dcsweep --corner ss_cold --samples 0 -j $(JOBS) --out build/dcsweep
