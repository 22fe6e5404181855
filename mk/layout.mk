# Leaf cell layouts

# The venv's python3 has no klayout module, so the drawing script runs on the tools' Python.
LAYOUT_PYTHON ?= $(firstword $(PYTHON_EXE) $(wildcard /opt/eda/bin/python3) python3)
LAYOUT_CELLS := tavio_hbridge tavio_start_switches tavio_comp tavio_pulsegen
LAYOUT_GDS := $(LAYOUT_CELLS:%=build/gds/%.gds)

.PHONY: layout

layout: $(LAYOUT_GDS)

build/gds/%.gds: layout/tavio_layout.py
	$(LAYOUT_PYTHON) layout/tavio_layout.py build/gds $*

# Snapshots for the documentation
.PHONY: layout-png

layout-png: $(LAYOUT_GDS)
	for cell in $(LAYOUT_CELLS); do \
	  $(LAYOUT_PYTHON) layout/render.py build/gds/$$cell.gds doc/$$cell.png 1000 || exit $$?; \
	done
