# Tavio build, benches and tests

VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export TMPDIR ?= /tmp
SIGNOFF := signoff
BURST_RUN := build/signoff/tavio.sim.burst/spec/burst/tt

.PHONY: all setup seq burst test unit signoff pending clean

all: seq

setup: $(VENV)/.ready

$(VENV)/.ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --requirement requirements.txt
	touch $@

include mk/seq.mk
include mk/cases.mk

seq: build/seq/tavio_seq.spice

# one burst at typical, its figures and plot
burst: setup seq
	$(SIGNOFF) sim signoff/tavio.toml burst --corner tt --samples 0
	python3 -m tavio.plot $(BURST_RUN) build/burst_tt.png "Burst at tt (schematic)"

unit: setup
	python3 -m pytest -q tests

# what CI runs: unit tests, then sign-off of every configuration
test: unit seq
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit $$?; \
	done

pending:
	@cat signoff/pending

clean:
	rm -rf build
