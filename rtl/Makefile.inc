# ---------------------------------------------------------------------------
# Makefile.inc: logic bench and d_cosim build of the integral path
# ---------------------------------------------------------------------------
PYTHON      ?= .venv/bin/python
IVERILOG    ?= iverilog
VVP         ?= vvp
NGSPICE     ?= ngspice
PDK_ROOT    ?= /opt/pdk

RTL_SOURCES := rtl/reset_synchronizer.sv rtl/decision_synchronizer.sv \
               rtl/integral_accumulator.sv rtl/dac_driver.sv rtl/nevlock_core.sv
RTL_DIR     ?= build/rtl
COSIM_DIR   ?= build/cosim
COSIM_START ?= 131072

.PHONY: rtl-bench cosim cosim-demo

# ---------------------------------------------------------------- bench
$(RTL_DIR)/nevlock_core_tb.vvp: $(RTL_SOURCES) tests/rtl/nevlock_core_tb.sv
	mkdir -p $(RTL_DIR)
	$(IVERILOG) -g2012 -Wall -s nevlock_core_tb -o $@ $^

rtl-bench: $(RTL_DIR)/nevlock_core_tb.vvp
	$(VVP) -n $<

# ---------------------------------------------------------------- d_cosim
# Always rebuilt, because COSIM_START (the accumulator's value out of reset,
# in 1/1024 LSB) is compiled in and a stale build would keep the old one.
cosim:
	mkdir -p $(COSIM_DIR)
	$(IVERILOG) -g2012 -Wall -s nevlock_cosim -Pnevlock_cosim.START=$(COSIM_START) \
	    -o $(COSIM_DIR)/nevlock_cosim.vvp $(RTL_SOURCES) benches/cosim/nevlock_cosim.sv

# The deck runs inside COSIM_DIR, where d_cosim finds nevlock_cosim.vvp.
cosim-demo: cosim
	cp benches/lib/spiceinit $(COSIM_DIR)/.spiceinit
	$(PYTHON) benches/lib/header.py typ_1p20V_27C > $(COSIM_DIR)/hdr.inc
	rm -f $(COSIM_DIR)/demo.txt
	cd $(COSIM_DIR) && PDK_ROOT=$(PDK_ROOT) $(NGSPICE) -b $(CURDIR)/benches/cosim/demo.sp > demo.log 2>&1
	test -s $(COSIM_DIR)/demo.txt
