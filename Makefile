# mesogc

TCLSH ?= tclsh
SIGNOFF ?= signoff
CONFIGS := signoff/mesogc.toml
GENERATED := spice/gc_array.spice spice/row_decoder.spice spice/mesogc.spice benches/checkerboard.sp benches/read.sp

include mk/gmid.mk

.PHONY: all netlists sim test test-meas check-netlists signoff

all: netlists gmid

# Type out the regular netlists and decks
netlists:
	$(TCLSH) spice/gc_array.tcl
	$(TCLSH) spice/row_decoder.tcl
	$(TCLSH) spice/mesogc.tcl
	$(TCLSH) benches/checkerboard.tcl
	$(TCLSH) benches/read.tcl

# Run the main job: the checkerboard at the typical corner
sim: netlists
	$(SIGNOFF) sim signoff/mesogc.toml checkerboard --corner tt

# Run the measurement script tests
test-meas:
	$(TCLSH) tests/cases/meas_cases.tcl
	$(TCLSH) tests/meas/all.tcl

# Fail where a committed generated file differs from its generator's output
check-netlists: netlists
	git diff --exit-code -- $(GENERATED) tests/cases
	@echo "check-netlists: generated files are current"

# Sign off every configuration
signoff: netlists
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

test: test-gmid test-meas check-netlists check-preamp
	$(MAKE) signoff
