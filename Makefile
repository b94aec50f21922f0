# mesogc

TCLSH ?= tclsh
SIGNOFF ?= signoff
MAIN_CONFIG := signoff/mesogc.toml
BESIDE_CONFIGS := signoff/gc_array.toml
GENERATED := spice/gc_array.spice spice/row_decoder.spice spice/row_decoder_margin.spice
GENERATED += spice/mesogc.spice spice/mesogc_margin.spice spice/mesogc_meter.spice
GENERATED += benches/checkerboard.sp benches/read.sp benches/read_energy.sp benches/read_model.sp
GENERATED += benches/read_disturb.sp

include mk/gmid.mk
include mk/layout.mk
include mk/blocks.mk
include mk/model.mk
include mk/refresh.mk
include mk/flow.mk
include mk/datasheet.mk

.PHONY: all netlists sim read-disturb read-energy test test-meas check-netlists signoff

all: netlists gmid

# Type out the regular netlists and decks
netlists:
	$(TCLSH) spice/gc_array.tcl
	$(TCLSH) spice/row_decoder.tcl
	$(TCLSH) spice/mesogc.tcl
	$(TCLSH) benches/checkerboard.tcl
	$(TCLSH) benches/read.tcl
	$(TCLSH) benches/read_disturb.tcl

# Run the main job: the checkerboard at the typical corner
sim: netlists layout
	@echo "sim: the checkerboard at tt, four runs of the whole macro (both patterns, both modes), about 15 minutes; signoff prints the table at the end"
	$(SIGNOFF) sim signoff/mesogc.toml checkerboard --corner tt

# Read one row on every cycle at fast_hot and print the loss per read
read-disturb: netlists layout
	$(SIGNOFF) sim signoff/mesogc.toml read_disturb --corner fast_hot

# Split the fast read's charge at tt by block, one supply meter a block
read-energy: netlists layout
	@echo "read-energy: the read deck at tt with a meter on each block's supply, about 3 minutes"
	$(SIGNOFF) sim signoff/mesogc.toml read_energy --corner tt

# Run the measurement script tests
test-meas:
	$(TCLSH) tests/cases/meas_cases.tcl
	$(TCLSH) tests/suite.tcl meas

# Fail where a committed generated file differs from its generator's output
check-netlists: netlists
	git diff --exit-code -- $(GENERATED) tests/cases
	@echo "check-netlists: generated files are current"

# Sign off every configuration, on the array drawn from the current netlist
# The array's configuration runs beside the macro's, so that its five reads
# share the cores instead of adding their minutes at the end. Its output is
# kept in build/beside/ and printed once the macro's run is done.
signoff: netlists layout
	@mkdir -p build/beside
	@status=0; runs=""; \
	for config in $(BESIDE_CONFIGS); do \
		log=build/beside/$$(basename $$config .toml).log; \
		echo "signoff run $$config, beside the macro's, into $$log"; \
		$(SIGNOFF) run $$config > $$log 2>&1 & runs="$$runs $$!:$$config"; \
	done; \
	echo "signoff run $(MAIN_CONFIG)"; \
	$(SIGNOFF) run $(MAIN_CONFIG) || status=1; \
	for run in $$runs; do \
		config=$${run#*:}; \
		wait $${run%%:*} || status=1; \
		echo "signoff run $$config"; \
		cat build/beside/$$(basename $$config .toml).log; \
	done; \
	exit $$status

test: test-gmid test-meas test-flow check-netlists check-preamp layout-check
	$(MAKE) signoff
