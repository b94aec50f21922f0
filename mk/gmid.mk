# gm/ID tables, tests and preamp check

TCLSH ?= tclsh

.PHONY: gmid test-gmid check-preamp sim-preamp

# Sweep every corner into build/gmid
gmid:
	$(TCLSH) tools/gmid/sweep.tcl

# Run the unit tests, no simulator needed
test-gmid:
	$(TCLSH) tests/gmid/all.tcl

# Size the preamp and compare the netlist with it
check-preamp: gmid
	$(TCLSH) tools/gmid/preamp.tcl
	$(TCLSH) tools/gmid/check_preamp.tcl spice/sense_amp.spice

# Simulate the pair in the sense amplifier at every corner
sim-preamp: gmid
	$(TCLSH) tools/gmid/direct.tcl
