# RHOTA build targets

COSIM_DIR := build/cosim
COSIM_LIB := $(COSIM_DIR)/rhota_trim_cosim.so
COSIM_SOURCES := cosim/rhota_trim_cosim.v rtl/rhota_trim.sv
SMOKE_DIR := build/cosim-smoke

.PHONY: cosim cosim-smoke

cosim: $(COSIM_LIB)

# Build the d_cosim library
# vlnggen names the library after its first .v argument and exits 0 even when
# Verilator fails, so the recipe starts clean and checks for the library.
$(COSIM_LIB): $(COSIM_SOURCES)
	@echo "cosim: building $@ with vlnggen"
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && ngspice vlnggen -- --build-jobs 2 ../../cosim/rhota_trim_cosim.v ../../rtl/rhota_trim.sv
	@test -f $@ || { echo "cosim: $@ was not built"; exit 1; }
	@echo "cosim: built $@"

# Run the search through d_cosim
# ngspice carries on with zero outputs when d_cosim cannot load the library,
# so the log is checked for that message as well as for the found code.
SMOKE_DECK := tests/cases/cosim_smoke.sp
# The deck's target index is 21, which is code 5.
SMOKE_CODE := 5

cosim-smoke: $(COSIM_LIB)
	@echo "cosim-smoke: running $(SMOKE_DECK)"
	mkdir -p $(SMOKE_DIR)
	ngspice -b $(SMOKE_DECK) > $(SMOKE_DIR)/smoke.log 2>&1
	@grep '^smoke\.' $(SMOKE_DIR)/smoke.log
	@! grep -q 'd_cosim failed to load simulation binary' $(SMOKE_DIR)/smoke.log || { echo "cosim-smoke: d_cosim did not load $(COSIM_LIB)"; exit 1; }
	@grep -qx 'smoke.code = $(SMOKE_CODE)' $(SMOKE_DIR)/smoke.log || { echo "cosim-smoke: expected code $(SMOKE_CODE)"; exit 1; }
	@grep -qx 'smoke.done_early = 0' $(SMOKE_DIR)/smoke.log || { echo "cosim-smoke: DONE rose before the fifth decision"; exit 1; }
	@grep -qx 'smoke.done = 1' $(SMOKE_DIR)/smoke.log || { echo "cosim-smoke: DONE did not rise"; exit 1; }
	@echo "cosim-smoke: pass, code $(SMOKE_CODE)"
