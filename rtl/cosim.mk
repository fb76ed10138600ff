# make -f rtl/cosim.mk, from the project's root, or include it from the Makefile

COSIM_DIR := build/cosim
COSIM_LIB := $(COSIM_DIR)/calibration_cosim.so
COSIM_SOURCES := rtl/calibration_cosim.sv rtl/calibration.sv

.PHONY: cosim
cosim: $(COSIM_LIB)

# vlnggen names its output after a source ending in .v, so with .sv sources it
# writes a bare .so that is renamed here. It also ends with status 0 when
# Verilator fails, so the library is checked for by name.
$(COSIM_LIB): $(COSIM_SOURCES) rtl/thresholds.svh rtl/cosim.mk
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && ngspice vlnggen -- --x-initial-edge --build-jobs 2 \
		--top-module calibration_cosim -I$(CURDIR)/rtl \
		$(addprefix $(CURDIR)/,$(COSIM_SOURCES)) < /dev/null > vlnggen.log 2>&1 \
		|| { cat vlnggen.log; exit 1; }
	@test -s $(COSIM_DIR)/.so || { cat $(COSIM_DIR)/vlnggen.log; exit 1; }
	mv $(COSIM_DIR)/.so $@

BENCH_DIR := build/logic/bench
BENCH_BIN := $(BENCH_DIR)/calibration_tb

.PHONY: logic_bench
logic_bench: $(BENCH_BIN)
	$(BENCH_BIN) +verilator+quiet > $(BENCH_DIR)/run.log
	cat $(BENCH_DIR)/run.log
	tail -n 1 $(BENCH_DIR)/run.log | grep -qx "BENCH PASS"

# --x-initial-edge turns the start value of rst_n into a reset edge, as in an
# event-driven simulator, so the power-up case sees reset flops
$(BENCH_BIN): rtl/calibration_tb.sv rtl/calibration.sv rtl/thresholds.svh rtl/cosim.mk
	rm -rf $(BENCH_DIR)
	mkdir -p $(BENCH_DIR)
	verilator --binary --timing --x-initial-edge --build-jobs 2 -Wno-ZERODLY \
		--top-module calibration_tb -Irtl --Mdir $(BENCH_DIR) -o calibration_tb \
		rtl/calibration_tb.sv rtl/calibration.sv > $(BENCH_DIR)/build.log 2>&1 \
		|| { cat $(BENCH_DIR)/build.log; exit 1; }
