# Datasheet plots

PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
DATASHEET_VENV ?= build/datasheet/venv
DATASHEET_PYTHON ?= $(DATASHEET_VENV)/bin/python
DATASHEET_READ_RUN ?= build/signoff/mesogc.sim.read
DATASHEET_READ_CORNER ?= tt
DATASHEET_MODEL_RUN ?= build/signoff/mesogc.sim.model
DATASHEET_PARAMS ?= model/fast_hot.params
DATASHEET_WORK ?= build/datasheet/work

.PHONY: datasheet-venv datasheet-plots test-datasheet

# Make a venv with matplotlib for the plots
datasheet-venv:
	$(PYTHON) -m venv $(DATASHEET_VENV)
	$(DATASHEET_VENV)/bin/pip install matplotlib==3.11.2

# Draw doc/datasheet_*.png from existing runs, never from make test
# The read run is signoff sim's read bench at one corner, and the model run is
# its model bench at one corner or all five. The read deck is rerun with wrdata,
# which takes a few minutes, and the model is run every 5 C from 0 to 85 C.
# The committed plots came from the whole CI run on commit 943eb1c: its read
# bench at tt, its model bench at every corner, and model/fast_hot.params.
datasheet-plots:
	$(DATASHEET_PYTHON) tools/datasheet/plots.py \
		--read-run $(DATASHEET_READ_RUN) --read-corner $(DATASHEET_READ_CORNER) \
		--model-run $(DATASHEET_MODEL_RUN) --params $(DATASHEET_PARAMS) \
		--work $(DATASHEET_WORK) --out doc

# Run the reader tests, standard library only
test-datasheet:
	$(PYTHON) tests/datasheet/test_readers.py

test: test-datasheet
