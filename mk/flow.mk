# Refresh controller place and route, and its report tests

TCLSH ?= tclsh
FLOW_WORK ?= /tmp/mesogc-flow

.PHONY: flow test-flow

# Run the flow into FLOW_WORK, outside the project, and print its figures
flow:
	$(TCLSH) flow/bench.tcl $(FLOW_WORK)

# Run the report reading tests, no flow needed
test-flow:
	$(TCLSH) tests/suite.tcl flow
