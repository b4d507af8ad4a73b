# SAR logic build

RTL_SOURCES := rtl/sar_cosim.sv rtl/sar_logic.sv
COSIM_DIR := build/rtl/cosim
COSIM_LIBRARY := build/rtl/sar_cosim.so

.PHONY: cosim
cosim: $(COSIM_LIBRARY)

# Build the d_cosim library
# "--" keeps ngspice from taking Verilator's options as its own. vlnggen
# names its library after the first .v source, so with .sv sources it writes
# a bare ".so", which is renamed. ngspice exits with 0 even when Verilator
# fails, so the library file itself is tested. The old library is removed
# first, so that no deck runs a stale one after a failed build.
$(COSIM_LIBRARY): $(RTL_SOURCES) rtl/rtl.mk
	@echo "cosim: building $@ with ngspice vlnggen"
	rm -rf $(COSIM_DIR) $@
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && ngspice -- vlnggen --top-module sar_cosim $(abspath $(RTL_SOURCES)) > vlnggen.log 2>&1
	@test -f $(COSIM_DIR)/.so || { tail -n 20 $(COSIM_DIR)/vlnggen.log; echo "cosim: vlnggen built no library, see $(COSIM_DIR)/vlnggen.log"; exit 1; }
	mv $(COSIM_DIR)/.so $@
	@echo "cosim: $@ is ready"
