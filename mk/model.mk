# Real-number model and its testbenches

MODEL_SOURCES := model/lysramp_model_pkg.sv model/model_params_pkg.sv model/sampler_model.sv model/comparator_model.sv \
	model/ramp_model.sv model/lysramp_model.sv rtl/lysramp_ctrl.sv
MODEL_BINARIES := build/model/model_tb build/model/logic_tb

# Every delay in the model and the testbenches is skipped when it would be
# zero, so the scheduler can leave out its #0 handling.
MODEL_VERILATOR := verilator --binary --timing --no-sched-zero-delay -j 2 -O3

model: $(MODEL_BINARIES)

$(MODEL_BINARIES): build/model/%: bench/%.sv $(MODEL_SOURCES) mk/model.mk
	rm -rf build/model/$*.dir
	mkdir -p build/model
	$(MODEL_VERILATOR) --top-module $* --Mdir build/model/$*.dir -o ../$* \
		$(MODEL_SOURCES) $< > build/model/$*.log 2>&1 || { cat build/model/$*.log; exit 1; }

.PHONY: model
