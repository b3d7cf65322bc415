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
CELLS  := bias idac vco taps dffr refbuf divider detector pump sampler clkbuf
RUN    := build/runs/$(CORNER)

.PHONY: all setup build test lock-run oscillator idac-step idac-carries drift signoff clean

all: setup lock-run

# ---------------------------------------------------------------- setup
setup: $(VENV)/.done build

$(VENV)/.done:
	$(PYTHON_SYS) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet numpy scipy matplotlib pytest
	touch $@

build: cosim

# ---------------------------------------------------------------- corner inputs
$(RUN)/header.spice: signoff/nevlock.limits.toml benches/lib/header.py
	mkdir -p $(RUN)
	$(PY) benches/lib/header.py $(CORNER) > $@

$(RUN)/cells.spice: $(addprefix ip/,$(addsuffix .sp,$(CELLS)))
	mkdir -p $(RUN)
	cat $^ > $@

CORNER_ENV = SIGNOFF_HEADER=$(abspath $(RUN)/header.spice) SIGNOFF_NETLIST=$(abspath $(RUN)/cells.spice) \
	SIGNOFF_CORNER=$(CORNER)

# ---------------------------------------------------------------- runs
lock-run: setup $(RUN)/header.spice $(RUN)/cells.spice
	mkdir -p $(RUN)/loop build/plots
	$(CORNER_ENV) SIGNOFF_DIR=$(abspath $(RUN)/loop) $(PY) benches/loop.py --plot build/plots/lock_transient.png

oscillator: setup $(RUN)/header.spice $(RUN)/cells.spice
	mkdir -p $(RUN)/oscillator build/plots
	$(CORNER_ENV) SIGNOFF_DIR=$(abspath $(RUN)/oscillator) $(PY) benches/oscillator.py --plot build/plots/tuning.png

idac-step: setup
	$(PY) benches/idac_step.py --corner $(CORNER)

idac-carries: setup
	$(PY) benches/idac_step.py --carries --corner $(CORNER)

# POINT is typ, slow, fast, ff_bcs_low, ss_bcs or ff_wcs
POINT ?= typ
drift: setup
	$(PY) benches/drift.py --point $(POINT)

# ---------------------------------------------------------------- tests and sign-off
test: setup
	$(PY) -m pytest tests -q

signoff: setup
	signoff run signoff/nevlock.toml

clean:
	rm -rf build

include rtl/Makefile.inc
