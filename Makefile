PYTHON ?= python3
PYTHON_EXE ?= python3
SIGNOFF ?= signoff
MAGIC ?= magic
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER ?= tt
SIGNOFF_BENCHES := load tune gilbert bias buf div ctrl loop kick pd start

.PHONY: all setup ctrl layout layout-png gen test unit signoff pending clean bench-ind $(addprefix bench-,$(SIGNOFF_BENCHES))

all: ctrl layout

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check pytest numpy

# CONTROL LOGIC
ctrl: build/ctrl/catsy_ctrl.spice

build/ctrl/catsy_ctrl.spice: rtl/catsy_ctrl.sv scripts/ctrl_synth.ys scripts/ctrl_netlist.py
	mkdir -p build/ctrl
	ln -sf $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib build/ctrl/sky130_fd_sc_hd_tt.lib
	yosys -q -l build/ctrl/synth.log -s scripts/ctrl_synth.ys
	$(PYTHON) scripts/ctrl_netlist.py build/ctrl/catsy_ctrl.json $@

# MIXER CORE LAYOUT
# The script prints its DRC count and route resistances as lines that start with CATSY.
layout: build/layout/catsy_core.gds

build/layout/catsy_core.gds: layout/catsy_core.tcl
	mkdir -p build
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/catsy_core.tcl < /dev/null > build/layout.log 2>&1
	grep '^CATSY' build/layout.log
	test -s $@

# The picture in doc/ is committed; it is made from the built GDS.
layout-png: build/layout/catsy_core.gds
	$(PYTHON_EXE) scripts/layout_png.py build/layout/catsy_core.gds doc/catsy_core.png

# MAIN JOB: THE WHOLE GENERATOR AT TYPICAL
gen: ctrl
	$(SIGNOFF) sim signoff/catsy.toml gen --corner tt

# TESTS
test: setup ctrl unit signoff pending

unit:
	$(PYTHON) -m pytest -q tests

signoff: ctrl layout
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

pending:
	@echo "Pending (signoff/pending):"; grep -v '^\s*$$' signoff/pending

# BLOCK BENCHES
# Each runs through signoff at one corner: make bench-load CORNER=ss_cold
$(addprefix bench-,$(SIGNOFF_BENCHES)): bench-%: ctrl
	$(SIGNOFF) sim signoff/catsy.toml $* --corner $(CORNER) --samples 0 --out build/blocks/$*-$(CORNER)

# The inductor model needs no kit, and its bench sweeps temperature itself.
bench-ind:
	mkdir -p build/blocks/ind
	cd build/blocks/ind && ngspice -b $(CURDIR)/benches/blocks/ind.sp > run.log 2>&1
	grep -E '^q_[a-z0-9]+ = ' build/blocks/ind/run.log

clean:
	rm -rf build
