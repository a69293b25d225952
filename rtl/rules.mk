# QUANTIZER LOGIC

LOGIC_SOURCES := rtl/dhalo_trim_cosim.v rtl/dhalo_logic.sv rtl/dhalo_trim.sv rtl/dhalo_overload.sv rtl/dhalo_encoder.sv
COSIM_DIR := build/cosim
COSIM_LIB := $(COSIM_DIR)/dhalo_trim_cosim.so

.PHONY: cosim

cosim: $(COSIM_LIB)

# vlnggen names the library after the first .v file and writes into the
# current folder, so it runs inside a fresh build folder.
$(COSIM_LIB): $(LOGIC_SOURCES)
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && ngspice vlnggen $(abspath $(LOGIC_SOURCES)) > vlnggen.log 2>&1
	test -f $@ || { cat $(COSIM_DIR)/vlnggen.log; exit 1; }
