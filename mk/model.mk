# Real-number model of the macro in Icarus

TCLSH ?= tclsh
MODEL_PARAMS ?=

.PHONY: test-model model-run model-params

# Run the model tests, Icarus and tcltest only
test-model:
	$(TCLSH) tests/cases/model/fit_cases.tcl
	$(TCLSH) tests/suite.tcl model

# Print the model testbench figures for one parameter file: make model-run MODEL_PARAMS=FILE
model-run:
	@test -n "$(MODEL_PARAMS)" || { echo "model-run: give MODEL_PARAMS=FILE"; exit 1; }
	$(TCLSH) tools/model/run.tcl $(MODEL_PARAMS) build/run/model/bench

test: test-model

# Write the refresh bench's fast_hot parameters from the model's block runs
MODEL_RUN = build/signoff/mesogc.sim.model/spec/model/fast_hot
model-params: netlists layout
	$(SIGNOFF) sim signoff/mesogc.toml model --corner fast_hot
	$(TCLSH) tools/model/keep_params.tcl $(MODEL_RUN)/model.params model/fast_hot.params \
		"signoff sim on commit $$(git rev-parse --short HEAD), $$(date -u +%Y-%m-%d), extracted array, schematic periphery"
