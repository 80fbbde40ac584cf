CONFIG := signoff/ocaqps.toml
BENCH ?= gain
CORNER ?= tt

.PHONY: all sim bench test pytest signoff datasheet-runs datasheet-plots startup-ramps psrr-mismatch psrr-terms layout layout-png
.PHONY: gates logic-flow logic-sim logic-reset
all: cosim layout gates

include rtl/cosim.mk

# Calibration with the logic at tt, printing the chosen code, the lag, the gain and the calibration time
sim: cosim layout
	signoff sim $(CONFIG) calibrate --corner tt

# One bench at one corner while designing
bench: cosim layout gates
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

pytest:
	python3 -m pytest -q tests

# The drawn core's configuration runs first. The main and crossings configurations then run side by
# side, and the crossings' log is printed once both have ended. The main run takes every core and the
# crossings three eighths more, because the crossings end first and would otherwise leave their cores
# idle for the main run's last half hour. Every configuration runs even when another fails, and the
# exit status is the worst of the three.
CORES := $(shell nproc)
MAIN_CORES := $(CORES)
CROSSING_CORES := $(shell expr $(CORES) \* 3 / 8 \| 1)
CROSSING_LOG := build/signoff_crossings.log

signoff: cosim layout gates
	mkdir -p build; status=0; worst() { [ $$1 -gt $$status ] && status=$$1; return 0; }; \
	signoff run signoff/apf_core.toml || worst $$?; \
	signoff run signoff/ocaqps_crossings.toml -j $(CROSSING_CORES) > $(CROSSING_LOG) 2>&1 & crossings=$$!; \
	signoff run $(CONFIG) -j $(MAIN_CORES) || worst $$?; \
	wait $$crossings || worst $$?; \
	cat $(CROSSING_LOG); exit $$status

# What CI runs
test: pytest signoff
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# DATASHEET RUNS, OUTSIDE CI
# Lag and gain at all 32 codes at the three CI corners, the small-signal response, supply rejection
# and noise at tt, and one calibration at tt. plots writes the datasheet's PNGs from these runs.
DATASHEET := build/datasheet
LEAVES := ["apf_core", "out_buf", "bias_tree", "cap_bank", "sample_hold", "comparator", "drivers", "dc_servo"]

datasheet-runs: cosim layout
	mkdir -p $(DATASHEET)
	printf 'include = "signoff/ocaqps.toml"\n[[bench]]\nname = "codesweep"\ncommand = "python3 -m ocaqps.codesweep --workers 2 --table-dir $(DATASHEET)"\ncell = $(LEAVES)\n[[bench]]\nname = "response"\ndeck = "benches/response.sp"\n' > $(DATASHEET)/datasheet.toml
	signoff sim $(DATASHEET)/datasheet.toml codesweep --corner tt,ss_cold,ff_hot -j 3 --out $(DATASHEET)/codesweep
	signoff sim $(DATASHEET)/datasheet.toml response --corner tt --out $(DATASHEET)/response
	signoff sim $(CONFIG) calibrate --corner tt --out $(DATASHEET)/calibrate

datasheet-plots:
	python3 -m ocaqps.plots --codes $(DATASHEET) --response $(DATASHEET)/response/spec/response/tt \
	  --calibrate $(DATASHEET)/calibrate/spec/calibrate/tt --out doc

# Start-up from supply ramps of 1 us and 100 us at every CI corner, outside CI
startup-ramps: cosim layout
	mkdir -p build
	printf 'include = "signoff/ocaqps.toml"\n' > build/ramps.toml
	for ramp in 1 100; do \
	  printf '[[bench]]\nname = "startup_ramp%s"\ndeck = "benches/startup.sp"\npost = "python3 -m ocaqps.measure startup --stop-us %s --ramp-end %se-6"\n' \
	    $$ramp $$((ramp + 70)) $$ramp >> build/ramps.toml; \
	done
	for ramp in 1 100; do \
	  signoff sim build/ramps.toml startup_ramp$$ramp --corner tt,ss_cold,ff_hot --at ramp=$${ramp}u -j 2 \
	    --out build/ramps/ramp$$ramp || exit 1; \
	done

# Supply rejection over 10 mismatch samples at tt, outside CI (CI runs them at ss_cold)
psrr-mismatch: cosim layout
	signoff sim $(CONFIG) psrr --corner tt --samples 10 -j 2 --out build/psrr_mismatch

# Each block's supply term at 159 kHz at the CI corners and the two crossings where supply rejection
# is least, outside CI. The table goes into the note on supply terms.
TERMS := build/psrr_terms
TERMS_CORNERS := tt ss_cold ff_hot ff_hot_low_supply ss_hot_passives_low

psrr-terms: cosim layout
	mkdir -p $(TERMS)
	printf 'include = "signoff/ocaqps.toml"\n[[bench]]\nname = "psrr_terms"\ncommand = "python3 -m ocaqps.psrr_terms run"\ncell = $(LEAVES)\n' > $(TERMS)/terms.toml
	printf '[[corner]]\nname = "ff_hot_low_supply"\nprocess = "ff"\nvdd = 1.62\ntemp = 70\nres = "low"\ncap = "low"\n' >> $(TERMS)/terms.toml
	printf '[[corner]]\nname = "ss_hot_passives_low"\nprocess = "ss"\nvdd = 1.62\ntemp = 70\nres = "low"\ncap = "low"\n' >> $(TERMS)/terms.toml
	signoff sim $(TERMS)/terms.toml psrr_terms --corner $(shell echo $(TERMS_CORNERS) | tr ' ' ',') -j 2 --out $(TERMS)/runs
	python3 -m ocaqps.psrr_terms table $(TERMS)/runs $(TERMS_CORNERS)

# Logic testbenches in Icarus, built in the run's own folder under signoff
LOGIC_DIR ?= $(or $(SIGNOFF_DIR),build/logic)
LOGIC_SOURCES := rtl/ocaqps_ctrl.sv benches/ocaqps_chain_model.sv
IVERILOG := iverilog -g2012 -Wall -Wno-timescale -I benches

logic-sim:
	mkdir -p $(LOGIC_DIR)
	$(IVERILOG) -s ocaqps_ctrl_tb -o $(LOGIC_DIR)/logic_sim.vvp $(LOGIC_SOURCES) benches/ocaqps_ctrl_tb.sv
	vvp -N $(LOGIC_DIR)/logic_sim.vvp

logic-reset:
	mkdir -p $(LOGIC_DIR)
	$(IVERILOG) -s ocaqps_ctrl_reset_tb -o $(LOGIC_DIR)/logic_reset.vvp $(LOGIC_SOURCES) benches/ocaqps_ctrl_reset_tb.sv
	vvp -N $(LOGIC_DIR)/logic_reset.vvp

# Routed gate netlist of the logic, for transistor-level benches
# The synthesised netlist has no clock tree, and its flops raced each other on the bench's 2 ns clock
# edge (failure note on the gate-level logic's clock edges), so the benches take the routed one.
GATES := build/logic/ocaqps_ctrl_gates.spice
ROUTED := build/flow/results/sky130hd/ocaqps_ctrl/base/6_final.v

gates: $(GATES)

# The flow runs once, here, with the machine to itself, so it takes every core. The logic_flow
# testbench judges this run's reports.
$(ROUTED): rtl/ocaqps_ctrl.sv flow/config.mk flow/ocaqps_ctrl.sdc flow/corner_slack.tcl flow/logic_flow.py
	python3 flow/logic_flow.py --work build/flow --cores $(CORES)

$(GATES): $(ROUTED) rtl/ocaqps_ctrl_cosim.spice flow/gates.py
	python3 flow/gates.py --routed $(ROUTED) --out $@

# The logic through the OpenROAD flow, as the logic_flow bench runs it
logic-flow:
	python3 flow/logic_flow.py

# Drawn apf_core: Magic's device generator writes each device, then the script places and wires them
PYTHON_KLAYOUT ?= $(or $(PYTHON_EXE),python3)
CELLS ?= cells
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/apf_core.gds

build/layout/apf_core.gds: layout/apf_core.py $(addprefix $(CELLS)/,apf_core.spice ddcc_int.spice ddcc_gain.spice)
	rm -rf build/layout && mkdir -p build/layout/devices
	$(PYTHON_KLAYOUT) layout/apf_core.py devices build/layout/devices.tcl build/layout/devices $(CELLS)
	magic -dnull -noconsole -rcfile $(MAGICRC) build/layout/devices.tcl > build/layout/devices.log 2>&1
	$(PYTHON_KLAYOUT) layout/apf_core.py draw build/layout/devices $@ $(CELLS)

# The layout picture in doc/, regenerated by hand after a layout change
layout-png: build/layout/apf_core.gds
	klayout -zz -r layout/render.py -rd gds=build/layout/apf_core.gds -rd png=doc/apf_core_layout.png
