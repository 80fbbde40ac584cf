CONFIG := signoff/ocaqps.toml
BENCH ?= gain
CORNER ?= tt

.PHONY: all sim bench test pytest signoff code-sweep startup-ramps psrr-mismatch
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

# Lag and gain at all 32 codes (about 32 runs of 6 periods), with the datasheet's plot
code-sweep: cosim
	mkdir -p build
	printf 'include = "signoff/ocaqps.toml"\n[[bench]]\nname = "codesweep"\ncommand = "python3 -m ocaqps.codesweep --plot doc/lag_vs_code_$(CORNER).png"\ncell = ["ddcc_int", "ddcc_gain", "out_buf", "bias_tree", "cap_bank", "sample_hold", "comparator", "drivers"]\n' > build/codesweep.toml
	signoff sim build/codesweep.toml codesweep --corner $(CORNER)

# Start-up from supply ramps of 1 us and 100 us at every CI corner, outside CI
startup-ramps: cosim
	mkdir -p build
	printf 'include = "signoff/ocaqps.toml"\n' > build/ramps.toml
	for ramp in 1 100; do \
	  printf '[[bench]]\nname = "startup_ramp%s"\ndeck = "benches/startup.sp"\npost = "python3 -m ocaqps.measure startup --stop-us %s --ramp-end %se-6"\n' \
	    $$ramp $$((ramp + 30)) $$ramp >> build/ramps.toml; \
	done
	for ramp in 1 100; do \
	  signoff sim build/ramps.toml startup_ramp$$ramp --corner tt,ss_cold,ff_hot --at ramp=$${ramp}u -j 2 \
	    --out build/ramps/ramp$$ramp || exit 1; \
	done

# Supply rejection over 10 mismatch samples at tt, outside CI
psrr-mismatch: cosim
	mkdir -p build
	printf 'include = "signoff/ocaqps.toml"\n[[spec]]\nname = "psrr_mismatch"\nfigure = "psrr.psrr_db"\nmin = 30\nunit = "dB"\nsamples = 10\ncorners = ["tt"]\nreason = "run once outside CI"\n' > build/psrr_mismatch.toml
	signoff sim build/psrr_mismatch.toml psrr --corner tt -j 2 --out build/psrr_mismatch
