# ----------------------------------------------------------------------------
# Makefile  set-up, characterisation targets and tests
# ----------------------------------------------------------------------------
PYTHON  ?= .venv/bin/python
KERF    ?= $(PYTHON) -m kerf.cli
CORNERS := tt_025C_1v80 ss_125C_1v60
CELLS   := kerf__inv_1 kerf__nand2_1 kerf__nor2_1 kerf__buf_1 kerf__dfntg_1 kerf__dfnnand_1 \
           kerf__dfrtntg_1 kerf__dlxtg_1

# flops and latches, with reports and benches
STORAGE := kerf__dfntg_1 kerf__dfnnand_1 kerf__dfrtntg_1 kerf__dlxtg_1

# CI sample: fixed cells at one corner, every arc
SAMPLE_CELLS  := kerf__dlxtg_1
SAMPLE_CORNER := tt_025C_1v80
SAMPLE        := build/sample

SOURCES  := $(wildcard kerf/*.py kerf/*/*.py decks/*.sp) cells/cells.toml
RESULTS  := $(foreach corner,$(CORNERS),$(foreach cell,$(CELLS),results/$(corner)/$(cell).json))

.PHONY: setup library liberty netlists sample report bench steps offgrid test clean
.DELETE_ON_ERROR:

setup: .venv/.installed

.venv/.installed: pyproject.toml
	python3.11 -m venv .venv
	.venv/bin/pip install --quiet --upgrade pip
	.venv/bin/pip install --quiet -e ".[test]"
	touch $@

# ----------------------------------------------------------------------------
# characterisation, one resumable target per cell and corner
# ----------------------------------------------------------------------------
# Run as make -jN library: the targets share make's N job slots, one for each
# ngspice process, so several cells and corners fill the machine.
# A change to the package, a deck or a cell runs the target again; the deck
# cache keeps every unchanged run free.
results/%.json: $(SOURCES) $(wildcard cells/*.spice) | setup
	$(KERF) characterise $(notdir $*) --corner $(patsubst %/,%,$(dir $*))

# t_cq,min, setup and hold of each flop and latch under every starting history,
# which decide whether its constraints are the greatest over them
results/%.histories.json: $(SOURCES) $(wildcard cells/*.spice) | setup
	$(KERF) histories $(notdir $*) --corner $(patsubst %/,%,$(dir $*))

STORED := $(foreach corner,$(CORNERS),$(foreach cell,$(STORAGE),results/$(corner)/$(cell).json))
$(STORED): results/%.json: results/%.histories.json

library: $(RESULTS)
	$(MAKE) liberty
	$(MAKE) report
	$(MAKE) offgrid

# a point in every interval pair of the constraint tables against direct searches,
# where the table's bend predicts the largest error
offgrid: netlists
	$(foreach corner,$(CORNERS),$(foreach cell,$(STORAGE),$(KERF) verify offgrid $(cell) \
	  --corner $(corner) --survey --output reports/offgrid_$(cell)_$(corner).txt &&)) true

netlists: | setup
	$(KERF) netlist $(CELLS)

# every committed Liberty written again from the committed results; a per-cell
# file of a cell that cells.toml no longer names stops the merge until it is deleted
liberty: netlists
	$(KERF) liberty write $(addprefix --corner ,$(CORNERS))
	$(KERF) liberty merge $(addprefix --corner ,$(CORNERS))

sample: netlists
	rm -rf $(SAMPLE)
	$(foreach cell,$(SAMPLE_CELLS),$(KERF) characterise $(cell) --corner $(SAMPLE_CORNER) \
	  --results $(SAMPLE)/results &&) true
	$(KERF) liberty write $(SAMPLE_CELLS) --corner $(SAMPLE_CORNER) --results $(SAMPLE)/results \
	  --lib $(SAMPLE)/lib

report: | setup
	$(KERF) report $(STORAGE)
	$(KERF) report --flops

# kerf's search beside a plain bisection, at tt
bench: netlists
	$(KERF) bench

# the figures of the reference points at the sweep step and at the chosen steps
# against a 1 ps step, every flop and latch at both corners
steps: netlists
	$(KERF) steps $(STORAGE)

test: | setup
	$(PYTHON) -m pytest -q

clean:
	rm -rf build
