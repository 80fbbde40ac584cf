COSIM_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
COSIM_DIR := $(COSIM_ROOT)/build/cosim
COSIM_LIB := $(COSIM_DIR)/ocaqps_ctrl.so
COSIM_SOURCES := $(COSIM_ROOT)/rtl/ocaqps_ctrl_cosim.sv $(COSIM_ROOT)/rtl/ocaqps_ctrl.sv

# Verilator starts rst_n at 0, so without --x-initial-edge the asynchronous reset waits for the
# first clock edge and the bank reads code 0 until then.
COSIM_FLAGS := --top-module ocaqps_ctrl_cosim --x-initial-edge

.PHONY: cosim
cosim: $(COSIM_LIB)

# vlnggen names its library and object folder after the first source ending in .v, and makes a
# nameless .so from .sv sources, so the wrapper goes in through a link named ocaqps_ctrl.v.
# It exits 0 when Verilator fails, hence the build into a fresh folder and the test.
# ngspice runs with -n because a .spiceinit that resets sourcepath would hide vlnggen's sources.
$(COSIM_LIB): $(COSIM_SOURCES) $(lastword $(MAKEFILE_LIST))
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	ln -s $(COSIM_ROOT)/rtl/ocaqps_ctrl_cosim.sv $(COSIM_DIR)/ocaqps_ctrl.v
	cd $(COSIM_DIR) && ngspice -n vlnggen -- $(COSIM_FLAGS) ocaqps_ctrl.v $(COSIM_ROOT)/rtl/ocaqps_ctrl.sv
	test -f $@
