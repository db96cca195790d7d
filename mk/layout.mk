# Drawn layout of the column pair (scripts/draw_colpair.py), and its picture in doc/.
# The script takes a second, so layout always runs it: a patched script or plan is never stale.
LAYOUT_DIR := build/layout
LAYOUT_GDS := $(LAYOUT_DIR)/levwake_colpair.gds
LAYOUT_PNG := doc/levwake_colpair_layout.png

.PHONY: layout layout-png

layout:
	mkdir -p $(LAYOUT_DIR)
	$(PYTHON) scripts/draw_colpair.py $(LAYOUT_GDS)

layout-png: layout
	$(PYTHON) scripts/plot_layout.py $(LAYOUT_GDS) $(LAYOUT_PNG)
