# Own measurement of LU.b and the wide-line spacing rules on the drawn ramp core

rules: layout
	$(PYTHON) layout/rule_check.py $(LAYOUT_GDS)

.PHONY: rules
