# ---------------------------------------------------------------------------
# Makefile.inc: logic benches and d_cosim build of the integral path
# ---------------------------------------------------------------------------
PYTHON      ?= .venv/bin/python
IVERILOG    ?= iverilog
VVP         ?= vvp
NGSPICE     ?= ngspice
PDK_ROOT    ?= /opt/pdk

RTL_SOURCES := rtl/reset_synchronizer.sv rtl/decision_synchronizer.sv \
               rtl/integral_accumulator.sv rtl/dac_driver.sv rtl/nevlock_core.sv
LOGIC_SOURCES := $(RTL_SOURCES) rtl/bit_synchronizer.sv rtl/gray_synchronizer.sv \
                 rtl/feedback_counter.sv rtl/reference_watchdog.sv rtl/register_block.sv \
                 rtl/duty_search.sv rtl/sequencer.sv rtl/nevlock_logic.sv
RTL_DIR     ?= build/rtl
LOGIC_DIR   ?= build/logic
COSIM_DIR   ?= build/cosim
COSIM_START ?= 131072
PLANT       ?= tests/cases/logic/plant_typ.json
CORNER      ?= typ_1p20V_27C
SIM         ?= signoff sim signoff/nevlock.toml

.PHONY: rtl-bench logic-bench logic-reset lock-time cosim cosim-demo

# ---------------------------------------------------------------- bench
$(RTL_DIR)/nevlock_core_tb.vvp: $(RTL_SOURCES) tests/rtl/nevlock_core_tb.sv
	mkdir -p $(RTL_DIR)
	$(IVERILOG) -g2012 -Wall -s nevlock_core_tb -o $@ $^

rtl-bench: $(RTL_DIR)/nevlock_core_tb.vvp
	$(VVP) -n $<

# ---------------------------------------------------------------- whole logic
# the sign-off's own logic bench: the cases around the plant and the reset test
logic-bench:
	$(SIM) logic --corner $(CORNER)

$(LOGIC_DIR)/reset.vvp: $(LOGIC_SOURCES) tests/rtl/nevlock_logic_reset_tb.sv
	mkdir -p $(LOGIC_DIR)
	$(IVERILOG) -g2012 -Wall -s nevlock_logic_reset_tb -o $@ $^

logic-reset: $(LOGIC_DIR)/reset.vvp
	$(VVP) -n $< > $(LOGIC_DIR)/reset.log
	grep '^reset_unknowns = ' $(LOGIC_DIR)/reset.log
	grep -q '^reset_unknowns = 0$$' $(LOGIC_DIR)/reset.log

lock-time:
	$(PYTHON) benches/lock_time.py --params $(PLANT)

# ---------------------------------------------------------------- d_cosim
# Verilator through ngspice's vlnggen. Icarus under d_cosim hung in its
# start-up handshake in about one run in three when several ran side by side.
# ngspice's own option parser takes any -G, so START (the accumulator's value
# out of reset, in 1/1024 LSB) is written into a copy of the wrapper instead.
# Always rebuilt, because a stale build would keep the old START.
cosim:
	rm -rf $(COSIM_DIR)/nevlock_cosim_obj_dir $(COSIM_DIR)/nevlock_cosim.so
	mkdir -p $(COSIM_DIR)
	sed "s/START = 18'h20000/START = 18'd$(COSIM_START)/" benches/cosim/nevlock_cosim.sv > $(COSIM_DIR)/nevlock_cosim.v
	grep -q "START = 18'd$(COSIM_START)" $(COSIM_DIR)/nevlock_cosim.v
	cd $(COSIM_DIR) && $(NGSPICE) vlnggen nevlock_cosim.v $(abspath $(RTL_SOURCES)) > vlnggen.log 2>&1
	test -f $(COSIM_DIR)/nevlock_cosim.so

# The deck runs inside COSIM_DIR, where d_cosim finds nevlock_cosim.so.
cosim-demo: cosim
	cp benches/lib/spiceinit $(COSIM_DIR)/.spiceinit
	$(PYTHON) benches/lib/header.py typ_1p20V_27C > $(COSIM_DIR)/hdr.inc
	rm -f $(COSIM_DIR)/demo.txt
	cd $(COSIM_DIR) && PDK_ROOT=$(PDK_ROOT) $(NGSPICE) -b $(CURDIR)/benches/cosim/demo.sp > demo.log 2>&1
	test -s $(COSIM_DIR)/demo.txt

# ---------------------------------------------------------------- duty and phase sweep
# 100 phases of the reference at 30, 50 and 70% duty with a 1% preset error
# either way, outside CI; DUTY_PHASES=10 for a short run
.PHONY: logic-duty
logic-duty:
	$(PYTHON) benches/logic_duty.py
