# Tests and sign-off

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: all
	$(PYTHON) -m pytest -v tests

signoff: all
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

check: test signoff

.PHONY: check

# One conversion of 1.70 V at typical
convert: all
	signoff sim signoff/lysramp.toml conv1 --corner tt

.PHONY: convert
