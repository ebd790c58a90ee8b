# SAR LOGIC FOR NGSPICE
COSIM_DIR := build/cosim
COSIM_LIBRARY := $(COSIM_DIR)/sar_cosim.so
COSIM_SOURCES := rtl/sar_cosim.sv rtl/sar.sv

.PHONY: cosim
cosim: $(COSIM_LIBRARY)

# vlnggen names the library after its first argument ending in .v, so the wrapper is copied
# under that name and Verilator is told to read it as SystemVerilog. ngspice exits 0 even when
# the script gives up, so the library itself is the test of success.
$(COSIM_LIBRARY): $(COSIM_SOURCES) rtl/rtl.mk
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cp rtl/sar_cosim.sv $(COSIM_DIR)/sar_cosim.v
	cd $(COSIM_DIR) && ngspice vlnggen -- -sv -Wall --top-module sar_cosim sar_cosim.v $(CURDIR)/rtl/sar.sv \
		< /dev/null > vlnggen.log 2>&1
	test -f $@ || { cat $(COSIM_DIR)/vlnggen.log; exit 1; }
