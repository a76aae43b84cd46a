PYTHON ?= python3
PYTHON_EXE ?= python3
SIGNOFF ?= signoff
MAGIC ?= magic
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER ?= tt
# the scripts under scripts/ import the catsy package
export PYTHONPATH := $(CURDIR)
SIGNOFF_BENCHES := load tune gilbert bias buf div ctrl loop kick pd start switching
# Every bench that simulates the core needs the control netlist and the core's merged extraction,
# which in turn needs the layout.
CORE_BUILT := build/ctrl/catsy_ctrl.spice build/merged/catsy_core.spice
# --at vdd and temp for a corner of a configuration file: make gen and the targets outside CI pass
# the corner's own supply and temperature, so that the idd row's 1.8 V, 27 C point falls on the
# same run and no second run is made.
CORNER_AT = $(PYTHON) -c 'import sys, tomllib; corner = {c["name"]: c for c in tomllib.load(open(sys.argv[1], "rb"))["corner"]}[sys.argv[2]]; print("--at vdd=%(vdd)s --at temp=%(temp)s" % corner)'

.PHONY: all setup ctrl layout extract layout-png gen gen-long gen-epsilon model model-codes model-mismatch test unit signoff pending clean bench-ind crossings \
	crossing-runs $(addprefix bench-,$(SIGNOFF_BENCHES))

all: ctrl layout extract

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check pytest numpy

# CONTROL LOGIC
ctrl: build/ctrl/catsy_ctrl.spice

build/ctrl/catsy_ctrl.spice: rtl/catsy_ctrl.sv scripts/ctrl_synth.ys scripts/ctrl_netlist.py
	mkdir -p build/ctrl
	ln -sf $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib build/ctrl/sky130_fd_sc_hd_tt.lib
	yosys -q -l build/ctrl/synth.log -s scripts/ctrl_synth.ys
	$(PYTHON) scripts/ctrl_netlist.py build/ctrl/catsy_ctrl.json $@

# CONTROL LOGIC CHECKS
# The self-checking bench with the power-up test, and the flow, each through signoff
.PHONY: logic flow

logic:
	$(SIGNOFF) sim signoff/catsy.toml logic --corner tt

flow:
	$(SIGNOFF) sim signoff/catsy.toml flow --corner tt

# MIXER CORE LAYOUT
# The script prints its DRC count and route resistances as lines that start with CATSY.
layout: build/layout/catsy_core.gds

build/layout/catsy_core.gds: layout/catsy_core.tcl
	mkdir -p build
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/catsy_core.tcl < /dev/null > build/layout.log 2>&1
	grep '^CATSY' build/layout.log
	test -s $@

# The core's extraction with each device's fingers merged, which every bench simulates
extract: build/merged/catsy_core.spice

build/merged/catsy_core.spice: build/layout/catsy_core.gds layout/catsy_core_extract.toml cells/catsy_core.spice cells/catsy_gilbert.spice \
		cells/catsy_pnr.spice cells/catsy_caparray.spice scripts/merge_fingers.py
	$(SIGNOFF) extract layout/catsy_core_extract.toml catsy_core
	mkdir -p build/merged
	$(PYTHON) scripts/merge_fingers.py build/extracted/catsy_core.spice $@

# The picture in doc/ is committed; it is made from the built GDS.
layout-png: build/layout/catsy_core.gds
	$(PYTHON_EXE) scripts/layout_png.py build/layout/catsy_core.gds doc/catsy_core.png

# MAIN JOB: THE WHOLE GENERATOR ONCE
# One run at band centre and typical by default: make gen CORNER=ss_cold FVCO=3.30667e9
FVCO ?= 3.25333e9
gen: $(CORE_BUILT)
	@at=$$($(CORNER_AT) signoff/catsy.limits.toml $(CORNER)) && \
	echo "gen at $(CORNER), fvco $(FVCO), $$at" && \
	$(SIGNOFF) sim signoff/catsy.toml gen --corner $(CORNER) --samples 0 --at fvco=$(FVCO) $$at -j 1 --out build/gen/$(CORNER)

# The same deck over 250 ns at every corner and band point, to show that CI's record (120 ns at
# ss, 100 ns at tt and ff) ends on a settled tank. Figures land in build/long/CORNER/.
# A corner where a row misses still leaves its figures, so every corner runs and the target fails
# at the end.
gen-long: $(CORE_BUILT)
	mkdir -p build/long
	status=0; for corner in tt ss_cold ss_hot ff_hot; do \
	  $(SIGNOFF) sim signoff/catsy.toml gen --corner $$corner --samples 0 --at tstop=250n -j 4 \
	    --out build/long/$$corner > build/long/$$corner.log || { status=1; tail -3 build/long/$$corner.log; }; \
	  grep '^gen ' build/long/$$corner.log; \
	done; exit $$status

# MODEL
# The model bench at tt, as CI runs it: block runs, the fit, one gen run, and the comparison.
model: $(CORE_BUILT)
	$(SIGNOFF) sim signoff/catsy.toml model --corner tt --samples 0 -j 1 --out build/model/compare

# Every code across the band at each corner, from block runs at that corner. Figures land in
# build/model/codes-CORNER/ and the tables in build/model/codes.txt. Run with make -j3.
MODEL_CORNERS := tt ss_cold ss_hot ff_hot
model-codes: $(foreach corner,$(MODEL_CORNERS),build/model/codes-$(corner).done)
	$(PYTHON) scripts/model_tables.py build/model $(MODEL_CORNERS) | tee build/model/codes.txt

build/model/codes-%.done: $(CORE_BUILT)
	mkdir -p build/model
	$(SIGNOFF) sim signoff/catsy.toml model_codes --corner $* --samples 0 -j 1 --out build/model/codes-$* \
		> build/model/codes-$*.log 2>&1 || { tail -5 build/model/codes-$*.log; exit 1; }
	touch $@

# Long mismatch statistics: sigmas from block runs with mismatch samples at tt, then the model's
# draws with a fixed seed. Figures land in build/model/mismatch.txt.
MISMATCH_SAMPLES := 20
MISMATCH_BENCHES := div gilbert tune
model-mismatch: build/model/codes-tt.done $(foreach bench,$(MISMATCH_BENCHES),build/model/mismatch-$(bench).done)
	$(PYTHON) -m catsy.mismatch build/model/codes-tt/spec/model_codes/tt/parameters.json \
		$(foreach bench,$(MISMATCH_BENCHES),build/model/mismatch-$(bench)) | tee build/model/mismatch.txt

build/model/mismatch-%.done: $(CORE_BUILT)
	mkdir -p build/model
	$(SIGNOFF) sim signoff/catsy.toml $* --corner tt --samples $(MISMATCH_SAMPLES) -j 3 --out build/model/mismatch-$* \
		> build/model/mismatch-$*.log 2>&1 || { tail -5 build/model/mismatch-$*.log; exit 1; }
	touch $@

# The drive stepped by plus and minus 1 dB in gen at band centre: epsilon of the loaded tank,
# to hold against the load bench's. A bench current of +6.1 or -5.4 uA on the divider's 50 uA
# mirror line moves its tails, and with them the f/4, by 1 dB.
gen-epsilon: $(CORE_BUILT)
	mkdir -p build/epsilon
	for corner in tt ss_cold ff_hot; do \
	  $(SIGNOFF) sim signoff/catsy.toml gen_step --corner $$corner --samples 0 --at drive_ua=0,6.1,-5.4 -j 3 \
	    --out build/epsilon/$$corner > build/epsilon/$$corner.log || { tail -5 build/epsilon/$$corner.log; exit 1; }; \
	done
	$(PYTHON) scripts/gen_epsilon.py build/epsilon tt ss_cold ff_hot | tee build/epsilon/epsilon.txt

# TESTS
test: setup ctrl layout extract unit signoff pending

unit:
	$(PYTHON) -m pytest -q tests

signoff: ctrl layout extract
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

pending:
	@echo "Pending (signoff/pending):"; grep -v '^\s*$$' signoff/pending

# BLOCK BENCHES
# Each runs through signoff at one corner: make bench-load CORNER=ss_cold
$(addprefix bench-,$(SIGNOFF_BENCHES)): bench-%: $(CORE_BUILT)
	$(SIGNOFF) sim signoff/catsy.toml $* --corner $(CORNER) --samples 0 --out build/blocks/$*-$(CORNER)

# The inductor model needs no kit, and its bench sweeps temperature itself.
bench-ind:
	mkdir -p build/blocks/ind
	cd build/blocks/ind && ngspice -b $(CURDIR)/benches/blocks/ind.sp > run.log 2>&1
	grep -E '^q_[a-z0-9]+ = ' build/blocks/ind/run.log

# CROSSINGS
# Every block bench once at each corner of the crossing configuration, outside CI. Three runs at
# a time, each on one core. The kick bench runs at code 0 alone.
CROSSING_CONFIG := crossings/catsy_crossings.toml
CROSSING_BENCHES := bias div gilbert load buf ctrl loop tune kick
CROSSING_CORNERS = $(shell sed -n 's/^name = "\(.*\)"$$/\1/p' $(CROSSING_CONFIG))
CROSSING_RUNS = $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSING_CORNERS),build/crossings/$(bench)-$(corner).status))
CROSSING_AT_kick := --at code=0
# signoff stops a bench at its own time-out; this one only catches a hung signoff
CROSSING_TIMEOUT := 60m

crossings: $(CORE_BUILT)
	rm -rf build/crossings
	mkdir -p build/crossings
	git describe --always --dirty > build/crossings/commit
	date -u +%s > build/crossings/start
	$(MAKE) --no-print-directory -j3 crossing-runs
	date -u +%s > build/crossings/stop
	$(PYTHON) scripts/crossings_table.py $(CROSSING_CONFIG) build/crossings doc/crossings.md $(CROSSING_BENCHES)

crossing-runs: $(CROSSING_RUNS)

# A run that fails still writes its status, so that every case reaches the table.
build/crossings/%.status:
	@bench=$(word 1,$(subst -, ,$*)); corner=$(word 2,$(subst -, ,$*)); start=$$(date +%s); \
	echo "$$bench at $$corner"; \
	timeout $(CROSSING_TIMEOUT) $(SIGNOFF) sim $(CROSSING_CONFIG) $$bench --corner $$corner --samples 0 -j 1 \
		$(CROSSING_AT_$(word 1,$(subst -, ,$*))) --out build/crossings/$* > build/crossings/$*.log 2>&1; \
	status=$$?; echo "exit $$status seconds $$(( $$(date +%s) - start ))" > $@

# GEN AT THE CROSSINGS
# gen at each crossing corner and both band edges, outside CI. Three runs at a time, each on one
# core, at the corner's own supply and temperature. A run that fails still writes its status, and
# the table marks its figures as missing.
GEN_EDGES := low high
GEN_FVCO_low := 3.2e9
GEN_FVCO_high := 3.30667e9
GEN_CROSSING_RUNS = $(foreach corner,$(CROSSING_CORNERS),$(foreach edge,$(GEN_EDGES),build/gen-crossings/$(corner)-$(edge).status))

.PHONY: gen-crossings gen-crossing-runs

gen-crossings: $(CORE_BUILT)
	rm -rf build/gen-crossings
	mkdir -p build/gen-crossings
	git describe --always --dirty > build/gen-crossings/commit
	$(MAKE) --no-print-directory -j3 gen-crossing-runs
	$(PYTHON) scripts/gen_crossings_table.py $(CROSSING_CONFIG) build/gen-crossings doc/gen-crossings.md

gen-crossing-runs: $(GEN_CROSSING_RUNS)

build/gen-crossings/%.status:
	@corner=$(word 1,$(subst -, ,$*)); edge=$(word 2,$(subst -, ,$*)); start=$$(date +%s); \
	echo "gen at $$corner, $$edge band edge"; \
	at=$$($(CORNER_AT) $(CROSSING_CONFIG) $$corner) && \
	timeout $(CROSSING_TIMEOUT) $(SIGNOFF) sim $(CROSSING_CONFIG) gen --corner $$corner --samples 0 -j 1 \
		--at fvco=$(GEN_FVCO_$(word 2,$(subst -, ,$*))) --at tstop=120n $$at --out build/gen-crossings/$* > build/gen-crossings/$*.log 2>&1; \
	status=$$?; echo "exit $$status seconds $$(( $$(date +%s) - start ))" > $@

# WAKE AFTER A SLEEP AND WITH A LATE LO
# rewake at band centre at every locked corner after each sleep, and gen at 2.40 GHz with the LO
# running well before EN, starting as gen starts it, at EN and 5 ns after it, at tt, ff_hot and the
# two fast crossings at 1.98 V. Each run at the corner's own supply and temperature on one core, six
# at a time. The table lands in doc/wake.md; a run that fails still writes its status.
WAKE_CORNERS := tt ss_cold ss_hot ff_hot
WAKE_SLEEPS := 1 2 3 4 6 20 100
LO_CORNERS := tt ff_hot ff_cold_1v98_high_rc ff_hot_1v98_high_rc
LO_STARTS := ahead gen at_en late5
LO_AT_ahead := --at ten=40n
LO_AT_gen :=
LO_AT_at_en := --at lo_start=2n
LO_AT_late5 := --at lo_start=7n
WAKE_RUNS = $(foreach sleep,$(WAKE_SLEEPS),$(foreach corner,$(WAKE_CORNERS),build/wake/rewake-$(corner)-$(sleep).status)) \
	$(foreach start,$(LO_STARTS),$(foreach corner,$(LO_CORNERS),build/wake/lo-$(corner)-$(start).status))
# a corner of the crossing configuration has its supply in its name
wake_config = $(if $(findstring _1v,$(1)),$(CROSSING_CONFIG),signoff/catsy.toml)
wake_limits = $(if $(findstring _1v,$(1)),$(CROSSING_CONFIG),signoff/catsy.limits.toml)

.PHONY: wake-table wake-runs

wake-table: $(CORE_BUILT)
	rm -rf build/wake
	mkdir -p build/wake
	git describe --always --dirty > build/wake/commit
	$(MAKE) --no-print-directory -j6 wake-runs
	$(PYTHON) scripts/wake_table.py build/wake doc/wake.md "$(WAKE_CORNERS)" "$(WAKE_SLEEPS)" "$(LO_CORNERS)" "$(LO_STARTS)"

wake-runs: $(WAKE_RUNS)

build/wake/rewake-%.status:
	@corner=$(word 1,$(subst -, ,$*)); sleep=$(word 2,$(subst -, ,$*)); start=$$(date +%s); \
	echo "rewake at $$corner after $$sleep ns"; \
	at=$$($(CORNER_AT) signoff/catsy.limits.toml $$corner) && \
	timeout $(CROSSING_TIMEOUT) $(SIGNOFF) sim signoff/catsy.toml rewake --corner $$corner --samples 0 -j 1 \
		--at fvco=3.25333e9 --at tsleep=$${sleep}n $$at --out build/wake/rewake-$* > build/wake/rewake-$*.log 2>&1; \
	status=$$?; echo "exit $$status seconds $$(( $$(date +%s) - start ))" > $@

build/wake/lo-%.status:
	@corner=$(word 1,$(subst -, ,$*)); lo=$(word 2,$(subst -, ,$*)); start=$$(date +%s); \
	echo "gen at $$corner with the LO $$lo"; \
	at=$$($(CORNER_AT) $(call wake_limits,$(word 1,$(subst -, ,$*))) $$corner) && \
	timeout $(CROSSING_TIMEOUT) $(SIGNOFF) sim $(call wake_config,$(word 1,$(subst -, ,$*))) gen --corner $$corner --samples 0 -j 1 \
		--at fvco=3.2e9 $(LO_AT_$(word 2,$(subst -, ,$*))) $$at --out build/wake/lo-$* > build/wake/lo-$*.log 2>&1; \
	status=$$?; echo "exit $$status seconds $$(( $$(date +%s) - start ))" > $@

# LO AND COUPLING TOLERANCES
# gen at ss_cold and both band edges with one change to the LO (lo2.sp's parameters) or a coupling
# K between the tank inductors (gen_coupled adds it to a copy of gen's deck), and 20 mismatch samples at the
# upper edge. The nominal and K = 0 cases must agree with each other. K takes both signs, because
# the outputs' quadrature rose with K = +0.3 % while the tanks' fell. Figures land in
# build/tolerances/ and the table in doc/tolerances.md. Three runs at a time.
TOLERANCE_CORNER := ss_cold
TOLERANCE_SAMPLES := 20
TOLERANCE_CHANGES := nominal_0 lo_duty_0.49 lo_duty_0.51 lo_offset_0.01 lo_offset_-0.01 lo_shift_0.05 lo_shift_-0.05 \
	coupling_0 coupling_0.001 coupling_0.003 coupling_0.01 coupling_-0.001 coupling_-0.003 coupling_-0.01
TOLERANCE_CASES = $(foreach change,$(TOLERANCE_CHANGES),$(foreach edge,$(GEN_EDGES),$(change)_$(edge)))
TOLERANCE_RUNS = $(foreach case,$(TOLERANCE_CASES) mismatch,build/tolerances/$(case).status)

.PHONY: tolerances tolerance-runs

tolerances: $(CORE_BUILT)
	rm -rf build/tolerances
	mkdir -p build/tolerances
	git describe --always --dirty > build/tolerances/commit
	$(MAKE) --no-print-directory -j3 tolerance-runs
	$(PYTHON) scripts/tolerances_table.py signoff/catsy.toml build/tolerances doc/tolerances.md $(TOLERANCE_CASES)

tolerance-runs: $(TOLERANCE_RUNS)

# A case's name is PARAMETER_VALUE_EDGE; nominal_0 sets nothing.
build/tolerances/mismatch.status:
	@start=$$(date +%s); echo "gen at $(TOLERANCE_CORNER) with $(TOLERANCE_SAMPLES) mismatch samples"; \
	at=$$($(CORNER_AT) signoff/catsy.limits.toml $(TOLERANCE_CORNER)) && \
	$(SIGNOFF) sim signoff/catsy.toml gen --corner $(TOLERANCE_CORNER) --samples $(TOLERANCE_SAMPLES) -j 3 \
		--at fvco=$(GEN_FVCO_high) $$at --out build/tolerances/mismatch > build/tolerances/mismatch.log 2>&1; \
	status=$$?; echo "exit $$status seconds $$(( $$(date +%s) - start ))" > $@

build/tolerances/%.status:
	@case=$*; edge=$${case##*_}; change=$${case%_*}; value=$${change##*_}; parameter=$${change%_*}; \
	bench=gen; [ $$parameter = coupling ] && bench=gen_coupled; \
	setting="--at $$parameter=$$value"; [ $$parameter = nominal ] && setting=; \
	fvco=$(GEN_FVCO_low); [ $$edge = high ] && fvco=$(GEN_FVCO_high); \
	start=$$(date +%s); echo "$$bench at $(TOLERANCE_CORNER), $$edge band edge, $$parameter $$value"; \
	at=$$($(CORNER_AT) signoff/catsy.limits.toml $(TOLERANCE_CORNER)) && \
	$(SIGNOFF) sim signoff/catsy.toml $$bench --corner $(TOLERANCE_CORNER) --samples 0 -j 1 \
		--at fvco=$$fvco $$setting $$at --out build/tolerances/$* > build/tolerances/$*.log 2>&1; \
	status=$$?; echo "exit $$status seconds $$(( $$(date +%s) - start ))" > $@

# DATASHEET RUNS AND PLOTS
# gen over five band points and tune, at every locked corner, three corners at a time, gen on two
# cores each. A run that fails still writes its status, and the data script marks its rows as
# failed. gen runs at the corner's own supply and temperature, so the idd row's 1.8 V, 27 C point
# falls on the same runs.
DATASHEET_CORNERS := tt ss_cold ss_hot ff_hot
DATASHEET_FVCO := 3.2e9,3.22667e9,3.25333e9,3.28e9,3.30667e9
DATASHEET_RUNS = $(foreach bench,gen tune,$(foreach corner,$(DATASHEET_CORNERS),build/datasheet/$(bench)-$(corner).status))
DATASHEET_AT_gen := --at fvco=$(DATASHEET_FVCO)
PLOT_ARGS ?=

.PHONY: datasheet-runs datasheet-sims datasheet-plots

# The folder is kept between runs because the model's band file is placed there.
datasheet-runs: $(CORE_BUILT)
	mkdir -p build/datasheet
	rm -f build/datasheet/*.status build/datasheet/summary.csv build/datasheet/codes.csv
	{ git describe --always --dirty; date -u '+%Y-%m-%d %H:%M UTC'; } > build/datasheet/commit
	$(MAKE) --no-print-directory -j3 datasheet-sims
	$(PYTHON) scripts/datasheet_data.py build/datasheet --corners "$(DATASHEET_CORNERS)" --fvco $(DATASHEET_FVCO)

datasheet-sims: $(DATASHEET_RUNS)

build/datasheet/%.status:
	@bench=$(word 1,$(subst -, ,$*)); corner=$(word 2,$(subst -, ,$*)); start=$$(date +%s); \
	echo "$$bench at $$corner"; \
	at=; [ $$bench = gen ] && at=$$($(CORNER_AT) signoff/catsy.limits.toml $$corner); \
	$(SIGNOFF) sim signoff/catsy.toml $$bench --corner $$corner --samples 0 -j 2 $(DATASHEET_AT_$(word 1,$(subst -, ,$*))) \
		$$at --out build/datasheet/$* > build/datasheet/$*.log 2>&1; \
	status=$$?; echo "exit $$status seconds $$(( $$(date +%s) - start ))" > $@

# The plots need matplotlib, which CI does not install. PLOT_ARGS=--no-model plots the transistor
# runs alone while the model's band file is missing.
datasheet-plots:
	$(PYTHON) scripts/datasheet_plots.py build/datasheet doc $(PLOT_ARGS)

clean:
	rm -rf build

# PNR LOADS COMPARED
# The loads bench at every locked corner, and gen on the schematic core with each load at every
# locked corner and band point, each at the corner's own supply and temperature. gen runs in a copy
# of the tree per load (build/load-compare/tree-LOAD), whose gen probes the schematic's hierarchy and
# whose core holds catsy_pnr4 for the four-device load. Three runs at a time, each on one core. The
# table lands in doc/load-compare.md; a run that fails still writes its status.
LOAD_COMPARE_CORNERS := tt ss_cold ss_hot ff_hot
LOAD_COMPARE_FVCO := 3.2e9 3.25333e9 3.30667e9
LOAD_COMPARE_RUNS = $(foreach corner,$(LOAD_COMPARE_CORNERS),build/load-compare/loads-$(corner).status) \
	$(foreach load,present four,$(foreach corner,$(LOAD_COMPARE_CORNERS),$(foreach fvco,$(LOAD_COMPARE_FVCO),\
	build/load-compare/gen-$(load)-$(corner)-$(fvco).status)))

.PHONY: load-compare load-compare-runs

load-compare: build/ctrl/catsy_ctrl.spice
	rm -rf build/load-compare
	mkdir -p build/load-compare
	{ git describe --always --dirty; date -u '+%Y-%m-%d %H:%M UTC'; } > build/load-compare/commit
	$(PYTHON) scripts/load_compare.py tree . build/load-compare/tree-present present
	$(PYTHON) scripts/load_compare.py tree . build/load-compare/tree-four four
	$(MAKE) --no-print-directory -j3 load-compare-runs
	$(PYTHON) scripts/load_compare.py table build/load-compare doc/load-compare.md

load-compare-runs: $(LOAD_COMPARE_RUNS)

build/load-compare/loads-%.status:
	@start=$$(date +%s); echo "loads at $*"; \
	$(SIGNOFF) sim signoff/catsy.toml loads --corner $* --samples 0 -j 1 --out build/load-compare/loads-$* \
		> build/load-compare/loads-$*.log 2>&1; \
	status=$$?; echo "exit $$status seconds $$(( $$(date +%s) - start ))" > $@

# A case's name is gen-LOAD-CORNER-FVCO.
build/load-compare/gen-%.status:
	@load=$(word 1,$(subst -, ,$*)); corner=$(word 2,$(subst -, ,$*)); fvco=$(word 3,$(subst -, ,$*)); \
	start=$$(date +%s); echo "gen with the $$load load at $$corner, fvco $$fvco"; \
	at=$$($(CORNER_AT) signoff/catsy.limits.toml $$corner) && \
	cd build/load-compare/tree-$$load && \
	$(SIGNOFF) sim signoff/catsy.toml gen --schematic --corner $$corner --samples 0 --at fvco=$$fvco $$at -j 1 \
		--out $(CURDIR)/build/load-compare/gen-$* > $(CURDIR)/build/load-compare/gen-$*.log 2>&1; \
	status=$$?; echo "exit $$status seconds $$(( $$(date +%s) - start ))" > $(CURDIR)/build/load-compare/gen-$*.status
