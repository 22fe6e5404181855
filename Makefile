# Tavio build, benches and tests

VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export TMPDIR ?= /tmp
SIGNOFF := signoff
BURST_RUN := build/signoff/tavio.sim.burst/spec/burst/tt

.PHONY: all setup seq burst test unit signoff pending pmos_sweep clean

all: seq

setup: $(VENV)/.ready

$(VENV)/.ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --requirement requirements.txt
	touch $@

include mk/seq.mk
include mk/layout.mk
include mk/cases.mk

seq: build/seq/tavio_seq.spice build/seq/tavio_seq_cosim.vvp

# one burst at typical, its figures and plot
burst: setup seq layout
	$(SIGNOFF) sim signoff/tavio.toml burst --corner tt --samples 0
	python3 -m tavio.plot $(BURST_RUN) build/burst_tt.png "Burst at tt"

unit: setup
	python3 -m pytest -q tests

# what CI runs: unit tests, then sign-off of every configuration
test: unit seq layout
	bash scripts/signoff_all.sh

pending:
	@cat signoff/pending

# bridge PMOS width against efficiency at tt, outside CI; writes doc/pmos_sweep.md
pmos_sweep: setup seq
	python3 scripts/pmos_sweep.py

clean:
	rm -rf build
