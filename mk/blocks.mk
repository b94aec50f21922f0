# Block testbenches at one corner or crossing

TCLSH ?= tclsh
BENCH ?= bias
CORNER ?= tt
MISMATCH ?=

.PHONY: block test-blocks

# Run one block deck: make block BENCH=column CORNER=slow_cold
block:
	$(TCLSH) tools/bench/block.tcl $(BENCH) $(CORNER) $(if $(MISMATCH),-mismatch)

# Run the runner tests, no simulator needed
test-blocks:
	$(TCLSH) tests/suite.tcl blocks

test: test-blocks

# Crossings of the specification's ranges outside the locked corners
# Each block's shortest deck runs once at each crossing, and the column,
# which writes a cell, also at the write-level crossings.
CROSSING_BENCHES := bias sense_amp wl_shifter control column
CROSSINGS := \
	"-name ss_cold -process ss -vdd 1.08 -temp 0 -vpp 3.0" \
	"-name ff_hot_low -process ff -vdd 1.08 -temp 85 -vpp 3.0" \
	"-name ss_passives_bcs -process ss -vdd 1.08 -temp 0 -res bcs -cap bcs -vpp 3.0" \
	"-name ff_passives_wcs -process ff -vdd 1.32 -temp 85 -res wcs -cap wcs -vpp 3.6"
WRITE_CROSSINGS := \
	"-name write_hot -process ss -vdd 1.32 -temp 85 -res wcs -cap wcs -vpp 3.0" \
	"-name write_cold -process ss -vdd 1.32 -temp 0 -res wcs -cap wcs -vpp 3.0"

.PHONY: crossings

# Run every crossing one after another and fail at the end if any run failed
crossings:
	@status=0; \
	for bench in $(CROSSING_BENCHES); do \
		for crossing in $(CROSSINGS); do \
			$(TCLSH) tools/bench/block.tcl $$bench $$crossing || status=1; \
		done; \
	done; \
	for crossing in $(WRITE_CROSSINGS); do \
		$(TCLSH) tools/bench/block.tcl column $$crossing || status=1; \
	done; \
	exit $$status
