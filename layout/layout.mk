# Drawn core: build/gds/core.gds and its picture for the README

PYTHON ?= python3

.PHONY: layout layout-png

# The script takes about a second, so it always runs.
layout:
	mkdir -p build/gds
	$(PYTHON) layout/core.py build/gds/core.gds

layout-png: layout
	$(PYTHON) layout/plot.py build/gds/core.gds doc/core_layout.png
