PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
VIN ?= 0.25

.PHONY: all build tables unit signoff test modulator clean

all: build

include rtl/rules.mk

build: cosim tables

tables:
	$(PYTHON) sizing/gmid.py --out build/sizing
	$(PYTHON) sizing/delay.py --out build/sizing

unit: build
	$(PYTHON) -m pytest -q tests

# Every configuration is run whole; the last line of each run is its verdict.
signoff: build
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; exit $$status

test: unit signoff

modulator: build
	signoff sim signoff/dhalo.toml modulator --corner $(CORNER) --at vin=$(VIN) --out build/signoff/modulator-$(CORNER)

clean:
	rm -rf build/cosim build/sizing build/signoff build/flow
