# ---------------------------------------------------------------------------
# Makefile: build, tests, runs and sign-off of nevlock
# ---------------------------------------------------------------------------
SHELL      := /bin/bash
PYTHON_SYS ?= /usr/bin/python3
VENV       := .venv
PY         := $(VENV)/bin/python
export PDK_ROOT ?= /opt/pdk
export PDK      := ihp-sg13g2
export TMPDIR   := /tmp

CORNER ?= typ_1p20V_27C
RUN    := build/runs/$(CORNER)

.PHONY: all setup build layout extracted layout-plot ring test lock-run lock-long oscillator freerun idac-start bias-filter oscillator-crossing idac-step idac-carries drift phase-noise-plot signoff clean

all: setup lock-run

# ---------------------------------------------------------------- setup
setup: $(VENV)/.done build

$(VENV)/.done:
	$(PYTHON_SYS) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet numpy scipy matplotlib pytest cocotb
	touch $@

build: cosim layout extracted

# ---------------------------------------------------------------- drawn ring
# PYTHON_EXE is the machine's Python with the klayout module.
PYTHON_EXE ?= /opt/eda/bin/python3
GDS        := build/gds/vco.gds

layout: $(GDS)

$(GDS): layout/vco.py
	$(PYTHON_EXE) layout/vco.py

# The sign-off's extraction with its identical parallel fingers merged by m,
# which every bench simulates.
EXTRACTED := build/extracted/vco_parallel.spice

extracted: $(EXTRACTED)

$(EXTRACTED): $(GDS) layout/parallel.py
	signoff extract signoff/vco.toml vco
	$(PYTHON_SYS) layout/parallel.py build/extracted/vco.spice $@

layout-plot: $(GDS)
	$(PYTHON_EXE) layout/plot.py $(GDS) doc/plots/vco_layout.png

# The extracted ring at band 7 and code 255 at CORNER and TEMP (default the
# corner's own), outside CI. The sign-off's ring bench runs the same deck.
RING_RUN := $(RUN)/ring$(if $(TEMP),_$(TEMP))
ring: setup
	signoff extract signoff/vco.toml vco
	mkdir -p $(RING_RUN)
	cp benches/lib/spiceinit $(RING_RUN)/.spiceinit
	$(PY) benches/lib/header.py $(CORNER) $(if $(TEMP),--temp $(TEMP)) > $(RING_RUN)/header.spice
	cp benches/ring.sp $(RING_RUN)/
	echo ".include $(PDK_ROOT)/$(PDK)/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice" > $(RING_RUN)/stdcells.spice
	cat ip/bias.sp ip/idac.sp ip/taps.sp > $(RING_RUN)/schematics.spice
	cp build/extracted/vco.spice $(RING_RUN)/cells.spice
	cd $(RING_RUN) && ngspice -b ring.sp > ring.log 2>&1
	! grep -iE "^error|failed|aborted" $(RING_RUN)/ring.log
	$(PY) benches/ring.py --read $(RING_RUN)

# ---------------------------------------------------------------- sign-off benches
# Benches that the sign-off runs go through signoff sim, so that a run here
# has the sign-off's own header (seed, method and kit includes). The
# environment passes through to the bench, which reads NEVLOCK_PLOT as the
# default of its --plot option.
SIM      := signoff sim signoff/nevlock.toml
PLOT_DIR := $(abspath build/plots)

lock-run: setup
	mkdir -p $(PLOT_DIR)
	NEVLOCK_PLOT=$(PLOT_DIR)/lock_transient.png $(SIM) loop --corner $(CORNER)

# Two microseconds of settling, twenty transistor cycles, 1.5 us acquisition
# runs and the 600 MHz power run at the chosen corner: about three times CI's
# loop bench, in a run folder of its own.
lock-long: setup
	LOOP_SETTLE_US=2.0 LOOP_CHECK_CYCLES=20 LOOP_ACQUIRE_US=1.5 LOOP_EXTRA_CORNER=$(CORNER) \
		$(SIM) loop --corner $(CORNER) --out build/signoff/nevlock.sim.loop_long

# The sign-off runs the oscillator bench at -40 and 125 C only, and both runs
# would write one plot, so the tuning curves come from a third run at the
# corner's own temperature, read from the lock's corner list.
CORNER_TEMP = $(shell $(PYTHON_SYS) -c 'import tomllib; print(next(c["temp"] for c in \
	tomllib.load(open("signoff/nevlock.limits.toml", "rb"))["corner"] if c["name"] == "$(CORNER)"))')

oscillator: setup
	$(SIM) oscillator --corner $(CORNER)
	mkdir -p $(PLOT_DIR)
	test -n "$(CORNER_TEMP)"
	NEVLOCK_PLOT=$(PLOT_DIR)/tuning.png $(SIM) oscillator --corner $(CORNER) --at temp=$(CORNER_TEMP) \
		--out build/signoff/nevlock.sim.oscillator_plot

# The oscillator bench at a crossing outside the lock's corners, outside CI.
# POINT is one of benches/drift.py's points (ff_bcs_low, ss_bcs, ff_wcs) and
# CROSSING_TEMP its temperature. SPLIT=1 adds pushing runs that move the ring's
# supply alone and the bias and DAC's alone.
CROSSING_TEMP ?= 125
SPLIT         ?=
CROSSING_RUN := build/runs/crossing_$(POINT)_$(CROSSING_TEMP)
oscillator-crossing: setup
	mkdir -p $(CROSSING_RUN)
	$(PY) -c 'import sys; sys.path[:0] = ["benches", "benches/lib"]; import drift, header; \
		corner, opts = drift.POINTS["$(POINT)"]; \
		sys.stdout.write(header.header(corner, $(CROSSING_TEMP), opts.get("vdd"), opts.get("process"), \
		opts.get("res"), opts.get("cap")))' > $(CROSSING_RUN)/header.spice
	cat ip/bias.sp ip/idac.sp ip/vco.sp ip/taps.sp > $(CROSSING_RUN)/cells.spice
	SIGNOFF_HEADER=$(CROSSING_RUN)/header.spice SIGNOFF_NETLIST=$(CROSSING_RUN)/cells.spice \
		SIGNOFF_DIR=$(CROSSING_RUN) $(PY) benches/oscillator.py $(if $(SPLIT),--split) \
		| tee $(CROSSING_RUN)/figures.txt; test $${PIPESTATUS[0]} -eq 0

# The settling deck at the acquisition gain for CYCLES reference cycles at
# CORNER, TEMP (default the corner's own) and N = NDIV, outside CI. Each run
# starts at the preset search's lock code plus one of OFFSETS (LSB), and
# WORKERS runs them side by side. A stopped run is read again with
# `$(PY) benches/acquire_long.py --read FOLDER --data acquire_part.txt`.
NDIV    ?= 12
CYCLES  ?= 400
OFFSETS ?= 0
ACQUIRE_RUN := $(RUN)/acquire_long_n$(NDIV)_c$(CYCLES)$(if $(TEMP),_$(TEMP))
.PHONY: acquire-long
acquire-long: setup
	mkdir -p $(ACQUIRE_RUN)
	$(PY) benches/lib/header.py $(CORNER) $(if $(TEMP),--temp $(TEMP)) > $(ACQUIRE_RUN)/header.spice
	cat $(EXTRACTED) $(foreach cell,bias idac taps dffr refbuf divider detector pump sampler clkbuf,ip/$(cell).sp) \
		> $(ACQUIRE_RUN)/cells.spice
	$(PY) benches/acquire_long.py --header $(ACQUIRE_RUN)/header.spice --netlist $(ACQUIRE_RUN)/cells.spice \
		--dir $(ACQUIRE_RUN) --n-div $(NDIV) --cycles $(CYCLES) --offsets $(OFFSETS) --workers $(WORKERS) \
		| tee $(ACQUIRE_RUN)/figures.txt; test $${PIPESTATUS[0]} -eq 0

# ---------------------------------------------------------------- hand decks
$(RUN)/header.spice: signoff/nevlock.limits.toml benches/lib/header.py
	mkdir -p $(RUN)
	$(PY) benches/lib/header.py $(CORNER) > $@

# 1 us of the free-running ring and taps, outside CI
freerun: $(RUN)/header.spice
	mkdir -p $(RUN)/freerun
	cp benches/lib/spiceinit $(RUN)/freerun/.spiceinit
	cp $(RUN)/header.spice benches/vco_freerun.sp $(RUN)/freerun/
	echo ".include $(PDK_ROOT)/$(PDK)/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice" > $(RUN)/freerun/stdcells.spice
	cat ip/vco.sp ip/taps.sp > $(RUN)/freerun/cells.spice
	cd $(RUN)/freerun && ngspice -b vco_freerun.sp > freerun.log 2>&1
	! grep -iE "^error|failed|aborted" $(RUN)/freerun/freerun.log
	grep -E "^[a-z0-9_]+ = " $(RUN)/freerun/freerun.log

# control current at code 128 after rst_n release, outside CI
idac-start: $(RUN)/header.spice
	mkdir -p $(RUN)/idac_start
	cp benches/lib/spiceinit $(RUN)/idac_start/.spiceinit
	cp $(RUN)/header.spice benches/idac_start.sp $(RUN)/idac_start/
	echo ".include $(PDK_ROOT)/$(PDK)/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice" > $(RUN)/idac_start/stdcells.spice
	cat ip/bias.sp ip/idac.sp ip/pump.sp > $(RUN)/idac_start/cells.spice
	cd $(RUN)/idac_start && ngspice -b idac_start.sp > idac_start.log 2>&1
	! grep -iE "^error|failed|aborted" $(RUN)/idac_start/idac_start.log
	grep -E "^[a-z0-9_]+ = " $(RUN)/idac_start/idac_start.log

# filtered bias line at code 128, at the corner's temperature or at TEMP, outside CI
TEMP ?=
FILTER_RUN := $(RUN)/bias_filter$(if $(TEMP),_$(TEMP))
bias-filter:
	mkdir -p $(FILTER_RUN)
	cp benches/lib/spiceinit $(FILTER_RUN)/.spiceinit
	$(PY) benches/lib/header.py $(CORNER) $(if $(TEMP),--temp $(TEMP)) > $(FILTER_RUN)/header.spice
	cp benches/bias_filter.sp $(FILTER_RUN)/
	echo ".include $(PDK_ROOT)/$(PDK)/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice" > $(FILTER_RUN)/stdcells.spice
	cat ip/bias.sp ip/idac.sp > $(FILTER_RUN)/cells.spice
	cd $(FILTER_RUN) && ngspice -b bias_filter.sp > bias_filter.log 2>&1
	! grep -iE "^error|failed|aborted" $(FILTER_RUN)/bias_filter.log
	grep -E "^[a-z0-9_]+ = " $(FILTER_RUN)/bias_filter.log

idac-step: setup
	$(PY) benches/idac_step.py --corner $(CORNER)

idac-carries: setup
	$(SIM) idac_carries --corner $(CORNER)

# POINT is typ, slow, fast, ff_bcs_low, ss_bcs or ff_wcs
POINT ?= typ
drift: setup
	$(PY) benches/drift.py --point $(POINT)

MODEL_RUN := build/signoff/nevlock.sim.model/spec/model/$(CORNER)

phase-noise-plot: setup
	$(SIM) model --corner $(CORNER)
	$(PY) doc/plots/phase_noise.py $(MODEL_RUN)/model_params.json \
		--run "signoff sim signoff/nevlock.toml model --corner $(CORNER), schematic"

# Sampler decisions over a whole reference period at 30, 70 and 50% duty,
# outside CI. WORKERS is 1 or 2.
WORKERS ?= 1
.PHONY: detector-duty
detector-duty: setup
	$(PY) benches/detector_duty.py --corner $(CORNER) --workers $(WORKERS)

.PHONY: detector-bench
detector-bench: setup
	$(SIM) detector --corner $(CORNER)

# The kit's OpenROAD flow on the logic, read as the sign-off reads it. The
# flow's own tree lands under the run folder's work/.
.PHONY: flow
flow: setup
	$(SIM) flow --corner typ_1p20V_27C

# ---------------------------------------------------------------- tests and sign-off
test: setup
	$(PY) -m pytest tests -q

signoff: setup
	signoff run signoff/nevlock.toml
	signoff run signoff/vco.toml

clean:
	rm -rf build

include rtl/Makefile.inc
