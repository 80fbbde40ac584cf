CONFIG := signoff/ocaqps.toml
BENCH ?= gain
CORNER ?= tt

.PHONY: all sim bench test pytest signoff code-sweep layout
all: cosim layout

include rtl/cosim.mk

# Trim search at the typical corner, printing the chosen code, lag and gain
sim: cosim
	signoff sim $(CONFIG) trim --corner tt

# One bench at one corner while designing
bench: cosim
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

pytest:
	python3 -m pytest -q tests

signoff: cosim
	signoff run $(CONFIG)

# What CI runs
test: pytest signoff
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# Lag and gain at all 32 codes (about 32 runs of 6 periods), with the datasheet's plot
code-sweep: cosim
	mkdir -p build
	printf 'include = "signoff/ocaqps.toml"\n[[bench]]\nname = "codesweep"\ncommand = "python3 -m ocaqps.codesweep --plot doc/lag_vs_code_$(CORNER).png"\ncell = ["ddcc_int", "ddcc_gain", "out_buf", "bias_tree", "cap_bank", "sample_hold", "comparator", "drivers"]\n' > build/codesweep.toml
	signoff sim build/codesweep.toml codesweep --corner $(CORNER)

# Drawn apf_core: Magic's device generator writes each device, then the script places and wires them
PYTHON_KLAYOUT ?= $(or $(PYTHON_EXE),python3)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/apf_core.gds

build/layout/apf_core.gds: layout/apf_core.py
	rm -rf build/layout && mkdir -p build/layout/devices
	$(PYTHON_KLAYOUT) layout/apf_core.py devices build/layout/devices.tcl build/layout/devices
	magic -dnull -noconsole -rcfile $(MAGICRC) build/layout/devices.tcl > build/layout/devices.log 2>&1
	$(PYTHON_KLAYOUT) layout/apf_core.py draw build/layout/devices $@
