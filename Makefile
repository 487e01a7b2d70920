# caytapdll: builds, tests and sign-off

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all lock test unit signoff pending clean supply-compare layout

all: rtl synth gates layout

include mk/logic.mk

# main job: the whole loop locking at typical, 32 MHz
lock: all
	signoff sim signoff/dll.toml lock --corner tt --at fref=32e6

# everything CI runs: build, unit and logic tests, sign-off of every configuration
test: all unit signoff pending

unit: all
	$(PYTHON) -m pytest -q tests

signoff: all
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# one-time check of the split supply bench against the whole run with kit-cell logic (over an hour)
supply-compare: all
	signoff sim signoff/dll.toml supply --corner tt --at fref=40e6
	signoff sim mk/supply_whole.toml supply_whole --corner tt --at fref=40e6

# drawn core of the line, for its sign-off configuration
layout:
	$(PYTHON) layout/dll_line.py

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
