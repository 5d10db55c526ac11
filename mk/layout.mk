# Drawn blocks and their plots

LAYOUT_BLOCKS := ramp_core sampler comparator ramp_source level_down bias vtoi level_up
LAYOUT_GDS := $(LAYOUT_BLOCKS:%=build/gds/%.gds)
LAYOUT_PNG := $(LAYOUT_GDS:build/gds/%.gds=doc/%_layout.png)

# The converter simulates each drawn block from Magic's extraction with each transistor's
# fingers merged into one device, which signoff checks against the schematic
LAYOUT_EXTRACTED := $(LAYOUT_BLOCKS:%=build/extracted/%.merged.spice)

layout: $(LAYOUT_GDS)

extracted: $(LAYOUT_EXTRACTED)

build/gds/%.gds: layout/%.py layout/draw.py mk/layout.mk
	$(PYTHON) layout/$*.py --out $@

build/extracted/%.merged.spice: build/gds/%.gds cells/%.spice signoff/%.toml scripts/merge_fingers.py
	signoff extract signoff/$*.toml $*
	$(PYTHON) scripts/merge_fingers.py build/extracted/$*.spice --out $@

# The sign-off of the drawn blocks reads their GDS, and the converter's their merged extractions
all: extracted
signoff: layout extracted

layout_plot: $(LAYOUT_PNG)

doc/%_layout.png: build/gds/%.gds layout/plot_layout.py
	$(PYTHON) layout/plot_layout.py --gds $< --out $@

.PHONY: layout extracted layout_plot
