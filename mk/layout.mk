# ramp_core layout and its plot

LAYOUT_GDS := build/gds/ramp_core.gds
LAYOUT_PNG := doc/ramp_core_layout.png

layout: $(LAYOUT_GDS)

$(LAYOUT_GDS): layout/ramp_core.py mk/layout.mk
	$(PYTHON) layout/ramp_core.py --out $@

# The sign-off of ramp_core reads the drawn GDS
signoff: layout

layout_plot: $(LAYOUT_PNG)

$(LAYOUT_PNG): $(LAYOUT_GDS) layout/plot_ramp_core.py
	$(PYTHON) layout/plot_ramp_core.py --gds $< --out $@

.PHONY: layout layout_plot
