# Drawn OTA core: the GDS, its picture and the mirror check of the extraction

LAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
LAYOUT_GDS := build/layout/ota.gds

.PHONY: layout coupling

# always redrawn, so that a patched script in a copy of the project is never skipped
layout:
	$(LAYOUT_PYTHON) layout/ota.py --output $(LAYOUT_GDS)
	$(LAYOUT_PYTHON) layout/plot.py $(LAYOUT_GDS) doc/ota_layout.png

coupling: layout
	signoff extract signoff/ota.toml ota
	$(PYTHON) layout/coupling.py build/extracted/ota.spice
