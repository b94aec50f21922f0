# Refresh controller bench and its tests

TCLSH ?= tclsh

.PHONY: refresh-sim test-refresh

# Run the refresh bench around the macro model into build/refresh
refresh-sim:
	$(TCLSH) benches/refresh/run.tcl build/refresh

# Run the figure and runner tests, no simulator needed
test-refresh:
	$(TCLSH) tests/suite.tcl refresh

test: test-refresh
