# Gain-cell array layout, its own rule checks and the snapshot

MAGIC ?= magic
PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
MAGICRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_GDS := build/layout/gc_array.gds

# Keep bytecode caches out of the source tree
export PYTHONDONTWRITEBYTECODE = 1

.PHONY: layout layout-check test-layout layout-image

# Draw the array from the netlist
layout:
	@mkdir -p build/layout
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/gc_array.tcl > build/layout/gc_array.log 2>&1 || true
	@grep "^gc_array:" build/layout/gc_array.log
	@grep -q "^gc_array: wrote" build/layout/gc_array.log || { tail -20 build/layout/gc_array.log; exit 1; }

# Run the latch-up and wide-metal checks on the array and on their own cases
layout-check: layout test-layout
	$(PYTHON) tools/layout/latchup.py $(LAYOUT_GDS)
	$(PYTHON) tools/layout/widespace.py $(LAYOUT_GDS)

test-layout:
	$(PYTHON) tests/layout/test_rules.py

# Render the picture in doc/
layout-image: layout
	$(PYTHON) tools/layout/snapshot.py $(LAYOUT_GDS) doc/gc_array_layout.png
