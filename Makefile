# thicap build and checks

CELLS := thicap_gm thicap_rtri thicap_buf thicap_bias thicap_servo
BENCHES := ac step thd noise toggle stability startup overload supply rangedc
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
SIGNOFF ?= signoff
JOBS ?= $(shell nproc)
CONFIGS := $(basename $(notdir $(filter-out %.limits.toml,$(wildcard signoff/*.toml))))

XSCHEM_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
NETLISTS := $(CELLS:%=build/%.spice)
LAYOUT := $(wildcard layout/*.tcl) layout/extblock.py

.PHONY: all netlist gds typical test unit signoff corners mismatch crossing soa dcsweep plots records clean

all: netlist gds typical

# LEAF NETLISTS
netlist: $(NETLISTS) build/thicap.spice

build/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build
	@mkdir -p "$$HOME/.xschem"
	PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile xschem/xschemrc \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build -N $*.spice $<
	@! grep -q 'IS MISSING' $@ || { echo "$@: xschem left a symbol out" >&2; rm -f $@; exit 1; }

# Whole filter in one file
build/thicap.spice: netlist/thicap.spice $(NETLISTS)
	cat $^ > $@

# The same without the estimated wire loads, for the drawn cell's comparison
build/thicap_lvs.spice: build/thicap.spice
	grep -v '^Cw' $< > $@

# LAYOUT
# Magic draws the filter in build/layout and writes its LEF abstract there,
# then EXTBlock is added over R1, which Magic leaves out of the GDS.
gds: build/thicap.gds build/thicap_lvs.spice

build/thicap.gds: $(LAYOUT)
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGIC_RC) ../../layout/thicap.tcl </dev/null > magic.log 2>&1 \
	  || { tail -20 magic.log >&2; exit 1; }
	test -s build/layout/thicap.gds || { tail -20 build/layout/magic.log >&2; echo "no GDS written" >&2; exit 1; }
	$(KLAYOUT_PYTHON) layout/extblock.py build/layout/thicap.gds
	cp build/layout/thicap.lef build/thicap.lef
	cp build/layout/thicap.gds $@

# TYPICAL CORNER
# signoff sim fails on any miss, pending or not, so the rows of these benches
# are cut down to tt in a configuration of their own and judged by signoff
# run, which applies signoff/pending and exits 0 when only pending rows miss.
# A pending row that is met at tt but missed elsewhere fails here as one to
# remove, because this run sees tt alone.
typical: netlist build/typical.toml
	$(SIGNOFF) run build/typical.toml --only spec -v -j $(JOBS) --out build/typical

build/typical.toml: benches/corner_config.py signoff/thicap.toml signoff/thicap.limits.toml Makefile
	@mkdir -p build
	$(PYTHON) benches/corner_config.py signoff/thicap.toml --corner tt --bench $(BENCHES) --out $@

# CHECKS
test: netlist gds unit signoff

unit: netlist
	$(PYTHON) -m pytest -q tests

# Every configuration runs at once under the release bars, so that the
# serial steps of one (DRC, LVS, extraction, the long model runs) overlap the
# benches of another. Each log is printed whole when all have ended, then the
# time of every bench.
signoff: netlist gds
	@echo "open items (signoff/pending):"
	@sed 's/^/  /' signoff/pending
	@mkdir -p build
	@status=0; pids=""; \
	for config in $(CONFIGS); do \
	  echo "$(SIGNOFF) run signoff/$$config.toml --release -j $(JOBS)"; \
	  $(SIGNOFF) run signoff/$$config.toml --release -j $(JOBS) > build/signoff_$$config.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do echo "== signoff run signoff/$$config.toml --release"; cat build/signoff_$$config.log; done; \
	$(PYTHON) benches/runtimes.py $(CONFIGS:%=build/signoff/%) || status=1; \
	exit $$status

# RECORDED RUNS
# Longer sweeps, run by hand and written up in doc/.
corners: netlist
	$(SIGNOFF) sim signoff/thicap.toml $(BENCHES) --samples 0 -j $(JOBS) --out build/corners

mismatch: netlist
	$(SIGNOFF) sim signoff/thicap.toml ac --corner ss_cold,ff_hot,ff_cold,ss_hot -j $(JOBS) --out build/mismatch

# Passives against typical transistors, and fast and hot at 3.0 V
crossing: netlist
	$(SIGNOFF) sim benches/crossing.toml $(BENCHES) --samples 0 -j $(JOBS) --out build/crossing

# The kit's safe-operating-area warnings at 3.6 V, counted by device
soa: netlist
	$(SIGNOFF) sim benches/soa.toml toggle startup --samples 0 -j $(JOBS) --out build/soa
	grep -h 'has exceeded' build/soa/spec/*/*/run.log | sed -E 's/.*PSP103VA: (V[a-z]+)=.*/\1/' | sort | uniq -c

# Datasheet plots: the response from the ac testbench at each corner and the
# pole against temperature, both on the extracted layout, and the layout
# itself. Matplotlib is needed and is not in CI's venv.
plots: netlist gds
	$(SIGNOFF) sim signoff/thicap_layout.toml ac --samples 0 -j $(JOBS) --out build/plots
	$(PYTHON) doc/plot_response.py build/plots/spec/ac doc/response.png
	$(SIGNOFF) sim signoff/thicap_layout.toml ac --corner tt,ss_cold,ff_cold --samples 0 \
	  --at temp=-40,0,27,85,125 -j $(JOBS) --out build/pole_sweep
	$(PYTHON) doc/plot_pole.py build/pole_sweep doc/pole.png
	$(KLAYOUT_PYTHON) doc/plot_layout.py build/thicap.gds doc/layout.png

# MODEL RECORDS
# THD against amplitude in both ranges at every corner and a long spectrum at
# tt, from the model with each corner's parameters, then the transistors' THD
# at six amplitudes at tt and ss_cold. Matplotlib draws the plots.
CHECK_VPP := 20m,30m,40m,50m,64.43263m,111.4274m

records: netlist
	$(SIGNOFF) sim signoff/thicap.toml model --samples 0 -j $(JOBS) --out build/records_model
	$(PYTHON) model/records.py records build/records_model
	# The THD rows miss at the larger amplitudes on purpose, so signoff sim exits
	# non-zero here; records.py check then fails on any run without a figure.
	-$(SIGNOFF) sim signoff/thicap.toml thd --corner tt,ss_cold --samples 0 -j $(JOBS) \
	  --at amp_vpp=$(CHECK_VPP) --out build/records_thd
	$(PYTHON) model/records.py check build/records_model build/records_thd
	$(PYTHON) doc/plot_thd.py build/records/thd_sweep.csv doc/thd.png build/records/check.csv
	$(PYTHON) doc/plot_spectrum.py build/records/spectrum.csv doc/spectrum.png

clean:
	rm -rf build

dcsweep: netlist
	$(SIGNOFF) sim signoff/thicap.toml dcsweep --corner ss_cold --samples 0 -j $(JOBS) --out build/dcsweep
