# ============================================================================
# cosim.mk  Verilator build of the controller for ngspice d_cosim
# ============================================================================

COSIM_DIR     := build/cosim
COSIM_LIB     := $(COSIM_DIR)/hailux_ctrl.so
COSIM_SOURCES := rtl/hailux_ctrl.sv rtl/hailux_ctrl_cosim.sv

.PHONY: cosim

cosim: $(COSIM_LIB)

# vlnggen names its output after the first source ending in .v and finds
# none here, so it writes .so, which is renamed.
$(COSIM_LIB): $(COSIM_SOURCES) mk/cosim.mk
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && ngspice vlnggen -- --top-module hailux_ctrl_cosim \
		$(addprefix $(CURDIR)/,$(COSIM_SOURCES)) > vlnggen.log 2>&1
	test -f $(COSIM_DIR)/.so || { cat $(COSIM_DIR)/vlnggen.log; exit 1; }
	mv $(COSIM_DIR)/.so $@
