# Real-number model of the macro in Icarus

TCLSH ?= tclsh
MODEL_PARAMS ?=

.PHONY: test-model model-run

# Run the model tests, Icarus and tcltest only
test-model:
	$(TCLSH) tests/model/all.tcl

# Print the model testbench figures for one parameter file: make model-run MODEL_PARAMS=FILE
model-run:
	@test -n "$(MODEL_PARAMS)" || { echo "model-run: give MODEL_PARAMS=FILE"; exit 1; }
	$(TCLSH) tools/model/run.tcl $(MODEL_PARAMS) build/run/model/bench

test: test-model
