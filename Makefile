CONFIG := signoff/ocaqps.toml
BENCH ?= gain
CORNER ?= tt

.PHONY: all sim bench test pytest signoff
all: cosim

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
