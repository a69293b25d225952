# COMPARATOR LAYOUT

LAYOUT_DIR := build/layout
PYTHON_EXE ?= /opt/eda/bin/python3
PYTHON ?= python3

.PHONY: layout layout-plot

layout: $(LAYOUT_DIR)/dhalo_comparator.gds $(LAYOUT_DIR)/dhalo_comparator.pex.spice

$(LAYOUT_DIR)/dhalo_comparator.gds: layout/dhalo_comparator.py
	mkdir -p $(LAYOUT_DIR)
	$(PYTHON_EXE) layout/dhalo_comparator.py $@

# Magic gives every finger its own device, which slowed the modulator, so the decks take the
# extraction with parallel fingers joined again. signoff matches it against the schematic.
$(LAYOUT_DIR)/dhalo_comparator.pex.spice: $(LAYOUT_DIR)/dhalo_comparator.gds circuit/dhalo_comparator.spice layout/merge_fingers.py
	signoff extract signoff/comparator.toml dhalo_comparator
	$(PYTHON) layout/merge_fingers.py build/extracted/dhalo_comparator.spice $@

# The committed picture of the cell: make layout-plot, then commit doc/comparator_layout.png.
layout-plot: $(LAYOUT_DIR)/dhalo_comparator.gds
	$(PYTHON_EXE) layout/plot.py $< doc/comparator_layout.png
