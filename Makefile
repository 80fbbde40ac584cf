CONFIG := signoff/ocaqps.toml
BENCH ?= gain
CORNER ?= tt

.PHONY: all sim bench test pytest signoff datasheet-runs datasheet-plots startup-ramps psrr-mismatch layout layout-png
.PHONY: gates logic-flow logic-sim logic-reset
all: cosim layout gates

include rtl/cosim.mk

# Trim search at the typical corner, printing the chosen code, lag and gain
sim: cosim layout
	signoff sim $(CONFIG) trim --corner tt

# One bench at one corner while designing
bench: cosim layout gates
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

pytest:
	python3 -m pytest -q tests

# Every configuration runs even when an earlier one fails
signoff: cosim layout gates
	status=0; for config in signoff/apf_core.toml $(CONFIG) signoff/ocaqps_crossings.toml; do \
	  signoff run $$config || status=1; \
	done; exit $$status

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
	    $$ramp $$((ramp + 45)) $$ramp >> build/ramps.toml; \
	done
	for ramp in 1 100; do \
	  signoff sim build/ramps.toml startup_ramp$$ramp --corner tt,ss_cold,ff_hot --at ramp=$${ramp}u -j 2 \
	    --out build/ramps/ramp$$ramp || exit 1; \
	done

# Supply rejection over 10 mismatch samples at tt, outside CI
psrr-mismatch: cosim layout
	mkdir -p build
	printf 'include = "signoff/ocaqps.toml"\n[[spec]]\nname = "psrr_mismatch"\nfigure = "psrr.psrr_db"\nmin = 30\nunit = "dB"\nsamples = 10\ncorners = ["tt"]\nreason = "run once outside CI"\n' > build/psrr_mismatch.toml
	signoff sim build/psrr_mismatch.toml psrr --corner tt -j 2 --out build/psrr_mismatch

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

$(ROUTED): rtl/ocaqps_ctrl.sv flow/config.mk flow/ocaqps_ctrl.sdc flow/logic_flow.py
	python3 flow/logic_flow.py --work build/flow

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

build/layout/apf_core.gds: layout/apf_core.py $(wildcard $(CELLS)/*.spice)
	rm -rf build/layout && mkdir -p build/layout/devices
	$(PYTHON_KLAYOUT) layout/apf_core.py devices build/layout/devices.tcl build/layout/devices $(CELLS)
	magic -dnull -noconsole -rcfile $(MAGICRC) build/layout/devices.tcl > build/layout/devices.log 2>&1
	$(PYTHON_KLAYOUT) layout/apf_core.py draw build/layout/devices $@ $(CELLS)

# The layout picture in doc/, regenerated by hand after a layout change
layout-png: build/layout/apf_core.gds
	klayout -zz -r layout/render.py -rd gds=build/layout/apf_core.gds -rd png=doc/apf_core_layout.png
