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
# signoff sim prints only when it ends, so the run folder is watched meanwhile.
CONVERT_OUT := build/signoff/convert
convert: all
	@echo "make convert: a trim search of two to four ramp runs (about 15 s each), then one"
	@echo "transistor conversion of 1.70 V at tt (about 3 minutes on one core)"
	$(PYTHON) bench/watch.py $(CONVERT_OUT)/spec/conv1/tt -- \
		signoff sim signoff/lysramp.toml conv1 --corner tt --out $(CONVERT_OUT)

.PHONY: convert

# Top of the range at the hot corners, outside CI because each run takes four conversions
overrange: all
	signoff sim signoff/lysramp.toml overrange --corner slow_hot --out build/signoff/overrange_slow_hot
	signoff sim signoff/lysramp.toml overrange --corner fast_cold --at vdd=3.0 --at temp=125 --out build/signoff/overrange_ff_hot

.PHONY: overrange

# Back-to-back frames without reset at tt and slow_cold, outside CI because each run takes six conversions
frames: all
	signoff sim signoff/lysramp.toml frames --corner tt,slow_cold -j 2 --out build/signoff/frames

.PHONY: frames

# A change of channel between frames without reset, both ways, at tt and slow_cold, outside CI
channels: all
	signoff sim signoff/lysramp.toml channels --corner tt,slow_cold -j 2 --out build/signoff/channels

# The whole calibration from the supply edge at tt and slow_cold, outside CI because each run takes
# seven frames
calibrate: all
	signoff sim signoff/lysramp.toml calibrate --corner tt,slow_cold -j 2 --out build/signoff/calibrate

.PHONY: channels calibrate

# Each block's short benches at the corner crossings, outside CI
CROSSING_BENCHES := level_up comparator sampler int_loop vtoi_loop startup ramp comp_noise
crossings: all
	signoff sim bench/crossings.toml $(CROSSING_BENCHES) --corner fast_hot_low,slow_bcs,fast_wcs -j 3 --out build/signoff/crossings

.PHONY: crossings
