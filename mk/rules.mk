# Own measurement of LU.b and the wide-line spacing rules on every drawn block

rules: layout
	@for gds in $(LAYOUT_GDS); do \
		$(PYTHON) layout/rule_check.py $$gds || exit 1; \
	done

.PHONY: rules
