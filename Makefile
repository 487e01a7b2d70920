# caytapdll: builds, tests and sign-off

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all lock test unit signoff pending clean supply-compare layout lock-band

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

# lock bench across the band and at two reference duty cycles, outside CI (about 5 CPU hours)
# Each point is corner-fref or corner-fref-duty, runs in its own folder, and up to eight run at once.
BAND_DIR := build/lock-band
BAND_POINTS := $(foreach corner,tt ss_cold ff_hot,$(corner)-28e6 $(corner)-36e6) tt-40e6-0.4 tt-40e6-0.6
band_field = $(word $(1),$(subst -, ,$(2)))

.PHONY: band-points $(BAND_POINTS:%=band-%)

lock-band: all
	rm -rf $(BAND_DIR)
	$(MAKE) -k -j8 band-points
	$(PYTHON) scripts/lock_band.py $(BAND_DIR) $(BAND_POINTS)

band-points: $(BAND_POINTS:%=band-%)

# a point that fails still leaves its log, and the table reports it
$(BAND_POINTS:%=band-%): band-%:
	mkdir -p $(BAND_DIR)/$*
	signoff sim signoff/dll.toml lock --corner $(call band_field,1,$*) \
	  --at fref=$(call band_field,2,$*) $(if $(call band_field,3,$*),--at duty=$(call band_field,3,$*)) \
	  --out $(BAND_DIR)/$*/run > $(BAND_DIR)/$*/signoff.log 2>&1 \
	  || echo "signoff sim exited with code $$?" >> $(BAND_DIR)/$*/signoff.log

# drawn core of the line, for its sign-off configuration
layout:
	$(PYTHON) layout/dll_line.py

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
