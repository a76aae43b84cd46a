PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BLOCK_BENCHES := $(basename $(notdir $(wildcard benches/blocks/*.sp)))
CORNER ?= tt

.PHONY: all setup ctrl gen test unit signoff pending benches clean $(addprefix bench-,$(BLOCK_BENCHES))

all: ctrl

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check pytest numpy

# CONTROL LOGIC
ctrl: build/ctrl/catsy_ctrl.spice

build/ctrl/catsy_ctrl.spice: rtl/catsy_ctrl.sv scripts/ctrl_synth.ys scripts/ctrl_netlist.py
	mkdir -p build/ctrl
	ln -sf $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib build/ctrl/sky130_fd_sc_hd_tt.lib
	yosys -q -l build/ctrl/synth.log -s scripts/ctrl_synth.ys
	$(PYTHON) scripts/ctrl_netlist.py build/ctrl/catsy_ctrl.json $@

# MAIN JOB: THE WHOLE GENERATOR AT TYPICAL
gen: ctrl
	$(SIGNOFF) sim signoff/catsy.toml gen --corner tt

# TESTS
test: setup ctrl unit signoff pending

unit:
	$(PYTHON) -m pytest -q tests

signoff: ctrl
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

pending:
	@echo "Pending (signoff/pending):"; grep -v '^\s*$$' signoff/pending

# BLOCK BENCHES, PLAIN NGSPICE, ONE FOLDER EACH
benches: $(addprefix bench-,$(BLOCK_BENCHES))

# The kit's models need ngspice's HSPICE compatibility, set in each run folder.
$(addprefix bench-,$(BLOCK_BENCHES)): bench-%: ctrl
	mkdir -p build/blocks/$*
	printf 'set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n' > build/blocks/$*/.spiceinit
	cd build/blocks/$* && ngspice -b $(CURDIR)/benches/blocks/$*.sp > run.log 2>&1; status=$$?; \
	grep -E '^[a-z_0-9]+ *= ' run.log; exit $$status

clean:
	rm -rf build
