PYTHON ?= python3
VENV := build/venv

# Benches run python3 through signoff, so the environment's interpreter comes first on PATH.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
VIN ?= 0.25

.PHONY: all setup build tables loop unit signoff test modulator model crossed tone clean

all: build

setup: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

include rtl/rules.mk
include layout/rules.mk

build: setup cosim tables layout

# SIZING TABLES
SIZING_DIR := build/sizing
SIZING_CORNERS := tt ss_cold ss_hot ff_cold
KIT_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice
MOS_MODELS := $(wildcard $(KIT_SPICE)/.spiceinit $(KIT_SPICE)/osdi/psp103.osdi \
  $(addprefix $(KIT_SPICE)/models/,cornerMOSlv.lib sg13g2_moslv_mod.lib sg13g2_moslv_parm.lib))
PASSIVE_MODELS := $(wildcard $(KIT_SPICE)/osdi/r3_cmc.osdi \
  $(addprefix $(KIT_SPICE)/models/,cornerRES.lib resistors_mod.lib cornerCAP.lib capacitors_mod.lib))
GMID_TABLES := $(foreach corner,$(SIZING_CORNERS),$(SIZING_DIR)/nmos_$(corner).csv $(SIZING_DIR)/pmos_$(corner).csv)
DELAY_TABLE := $(SIZING_DIR)/comparator_delay.csv

tables: $(GMID_TABLES) $(DELAY_TABLE)

$(GMID_TABLES) &: sizing/gmid.py $(MOS_MODELS) | $(VENV)/installed
	$(PYTHON) sizing/gmid.py --out $(SIZING_DIR)

$(DELAY_TABLE): sizing/delay.py circuit/dhalo_comparator.spice circuit/dhalo_clock.spice \
  $(MOS_MODELS) $(PASSIVE_MODELS) | $(VENV)/installed
	$(PYTHON) sizing/delay.py --out $(SIZING_DIR)

# Behavioural coefficient scan, outside CI (about a minute)
loop: setup
	$(PYTHON) sizing/loop.py --out build/sizing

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

model: build
	signoff sim signoff/dhalo.toml model --corner $(CORNER) --out build/signoff/model-$(CORNER)

# Crossed corners, outside CI: each block's shortest bench and the modulator at -250 and +250 mV.
# Every run writes its own log under build/crossed.
CROSSED_CORNERS := ss_rclow ff_rchigh ss_highv_hot ff_lowv_hot
CROSSED_BENCHES := bias ota1 ota2 latency preamp_step dac_gain hold
JOBS ?= 8

crossed: build
	mkdir -p build/crossed
	printf '%s\n' $(foreach corner,$(CROSSED_CORNERS),$(foreach bench,$(CROSSED_BENCHES),$(bench),$(corner),) \
	  modulator,$(corner),vin=-0.25 modulator,$(corner),vin=0.25) | \
	  xargs -P $(JOBS) -I{} sh -c 'set -- $$(echo {} | tr , " "); \
	    run=build/crossed/$$1-$$2$${3:+-$$3}; \
	    signoff sim crossed/dhalo_crossed.toml $$1 -j 1 --corner $$2 $${3:+--at $$3} --out $$run > $$run.log 2>&1; \
	    ! grep -v "^row model_agreement" $$run.log | grep -q "exited with\|gave no value\|not measured" || echo "$$run: a run failed, see $$run.log"'
	grep -h "^row\|: " build/crossed/*.log | grep -v "^Not a sign-off" > build/crossed/summary.txt
	cat build/crossed/summary.txt

# A -3 dBFS tone through the modulator on transistors, outside CI: two slow corners, three tones.
# Every run writes its own folder and log under build/tone.
TONE_CORNERS := ss_cold ss_hot
TONE_MHZ := 2.5 3.5 4.5

tone: build
	mkdir -p build/tone
	printf '%s\n' $(foreach corner,$(TONE_CORNERS),$(foreach mhz,$(TONE_MHZ),$(corner),$(mhz))) | \
	  xargs -P $(JOBS) -I{} sh -c 'set -- $$(echo {} | tr , " "); \
	    run=build/tone/$$1-$$2; \
	    signoff sim tone/dhalo_tone.toml tone -j 1 --corner $$1 --at tone_mhz=$$2 --out $$run > $$run.log 2>&1; \
	    ! grep -q "exited with\|gave no value\|not measured" $$run.log || echo "$$run: a run failed, see $$run.log"'
	@status=0; $(PYTHON) tone/summary.py build/tone $(TONE_CORNERS) --tones $(TONE_MHZ) > build/tone/summary.txt 2>&1 || status=1; \
	  cat build/tone/summary.txt; exit $$status

clean:
	rm -rf build/cosim build/sizing build/signoff build/flow build/crossed build/tone
