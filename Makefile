# sonde-tally build

CELLS := $(patsubst cells/%.sch,%,$(wildcard cells/*.sch))
NETLISTS := $(CELLS:%=build/%.spice)
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup netlists cosim layout extracted flow convert crossings model-ideal test clean

all: netlists cosim layout extracted flow

# Install the Python packages that the scripts import
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# Netlist every leaf cell with xschem
netlists: $(NETLISTS)

build/%.spice: cells/%.sch
	@mkdir -p build $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) -o build --tcl 'set undo_type memory; set top_is_subckt 1' $<
	@test -s $@

# Build the DWA logic for d_cosim
cosim: build/dwa_cosim.so

build/dwa_cosim.so: rtl/dwa.sv rtl/dwa_cosim.v
	@mkdir -p build
	rm -rf build/dwa_cosim_obj_dir build/dwa_cosim.so
	cd build && ngspice vlnggen -- --top-module dwa_cosim ../rtl/dwa_cosim.v ../rtl/dwa.sv
	@test -s $@

# Take the DWA logic through the stock OpenROAD flow on sky130hd, in build/flow
# The flow starts afresh whenever one of its inputs changes. Its routed netlist becomes the
# gate-level subcircuit on the kit's hd cells that the sleep bench simulates.
FLOW_WORK := build/flow
FLOW_RESULTS := $(FLOW_WORK)/results/sky130hd/dwa/base
FLOW_INPUTS := rtl/dwa.sv flow/config.mk flow/dwa.sdc flow/post_cts.tcl flow/corners.tcl
HD_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
HD_LEF := $(FLOW_HOME)/platforms/sky130hd/lef/sky130_fd_sc_hd_merged.lef

flow: build/dwa_gates.spice

$(FLOW_RESULTS)/6_final.v: $(FLOW_INPUTS)
	rm -rf $(FLOW_WORK)
	mkdir -p $(FLOW_WORK)
	$(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(CURDIR)/$(FLOW_WORK) \
		PROJECT_ROOT=$(CURDIR) NUM_CORES=2
	@test -s $(FLOW_WORK)/reports/sky130hd/dwa/base/dwa_corners.rpt
	@test -s $@

build/dwa_gates.spice: $(FLOW_RESULTS)/6_final.v scripts/gates_to_spice.py
	$(PYTHON) scripts/gates_to_spice.py $< $(FLOW_RESULTS)/6_final.def $(HD_SPICE) $(HD_LEF) $@

# Draw each layout script's cell into build/layout
# A script writes NAME.mag and NAME.gds into its working folder and quits.
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	# Draw from scratch, since a script paints on any NAME.mag left in its folder
	rm -f build/layout/$*.mag
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl </dev/null
	@test -s $@

# Extract the drawn OTA and merge its parallel fingers for the whole-modulator rows
# Magic's netlist has a device for every finger and dummy, and a tt conversion on it took 14 minutes
# of one core, against 10 with the fingers merged.
extracted: build/merged/ota.spice

build/merged/ota.spice: build/layout/ota.gds build/ota.spice scripts/merge_extracted.py
	signoff extract signoff/ota.toml ota
	$(PYTHON) scripts/merge_extracted.py build/extracted/ota.spice $@

# Run the typical conversion
# signoff sim exits 1 while a row of the bench has no figure yet, so the rows are read from its log.
convert: setup all
	signoff sim signoff/sonde_tally.toml convert --corner tt --samples 0 | tee build/convert.log || true
	$(PYTHON) scripts/convert_rows.py build/convert.log

# Run convert and wake at the crossings of the specification's ranges, outside CI
# Each bench prints its figures against the rows, which hold at the sign-off corners only.
CROSSINGS := slow_hot,fast_cold,fast_hot_low_supply,slow_passives_low,fast_passives_high

crossings: setup all
	-signoff sim crossings/crossings.toml convert --corner $(CROSSINGS) --at dcin=-0.7,0.7 --samples 0 --out build/crossings/convert | tee build/crossings-convert.log
	-signoff sim crossings/crossings.toml wake --corner $(CROSSINGS) --out build/crossings/wake | tee build/crossings-wake.log

# Print the ideal model's SQNR for a -3 dBFS 1 kHz tone, DWA on
model-ideal: setup
	$(PYTHON) scripts/model_ideal.py

# Run the unit tests and the whole sign-off
test: setup all
	$(PYTHON) -m pytest -q tests
	@echo "Pending items, from signoff/pending:"
	@cat signoff/pending
	@status=0; for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || status=1; done; \
	echo "Run times, from the run folders under build/signoff:"; $(PYTHON) scripts/run_times.py build/signoff || status=1; \
	exit $$status

clean:
	rm -rf build
