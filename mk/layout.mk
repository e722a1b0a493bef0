KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)

.PHONY: layout layout_plot rules

layout: build/gds/core.gds build/extracted/core_sim.spice

# core.py also runs the kit's pcells under klayout into build/devices/, when the device table changes
build/gds/core.gds: layout/core.py
	$(PYTHON) layout/core.py

# signoff's own extraction, for simulation without the shorted dummies and with hbt self-heating off
build/extracted/core_sim.spice: build/gds/core.gds spice/core.spice layout/extracted.py
	$(SIGNOFF) extract layout/extract.toml core
	$(PYTHON) layout/extracted.py build/extracted/core.spice $@

rules: build/gds/core.gds
	$(PYTHON) layout/rules.py build/gds/core.gds core

layout_plot: build/gds/core.gds
	$(KLAYOUT_PYTHON) layout/plot.py build/gds/core.gds doc/core_layout.png
