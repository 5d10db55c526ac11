# Drawn blocks and their plots

LAYOUT_BLOCKS := ramp_core sampler comparator ramp_source
LAYOUT_GDS := $(LAYOUT_BLOCKS:%=build/gds/%.gds)
LAYOUT_PNG := $(LAYOUT_GDS:build/gds/%.gds=doc/%_layout.png)

layout: $(LAYOUT_GDS)

build/gds/%.gds: layout/%.py layout/draw.py mk/layout.mk
	$(PYTHON) layout/$*.py --out $@

# The sign-off of the drawn blocks reads their GDS
signoff: layout

layout_plot: $(LAYOUT_PNG)

doc/%_layout.png: build/gds/%.gds layout/plot_layout.py
	$(PYTHON) layout/plot_layout.py --gds $< --out $@

.PHONY: layout layout_plot
