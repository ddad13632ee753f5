PYTHON ?= $(shell command -v python3.11 || command -v python3)
VENV := .venv
BIN := $(VENV)/bin
# The package is run from this tree, so that a patched copy of the project runs its own code.
ETALONLIB := PYTHONPATH=$(CURDIR) $(BIN)/etalonlib
CORNER := typ
BUILD := build
CELLS := sg13g2_inv_2 sg13g2_buf_8 sg13g2_nand2_1 sg13g2_nor2_1 sg13g2_nand4_1 sg13g2_a21oi_1 \
  sg13g2_mux2_1 sg13g2_xnor2_1
LIB := $(BUILD)/lib/etalonlib_$(CORNER).lib
# The writer's sources: a change to them writes every cell's Liberty again, from the cached measurements
WRITER := etalonlib/model.py etalonlib/arcs.py etalonlib/omissions.py $(wildcard etalonlib/liberty/*.py)

# The machine default PDK names another kit.
export PDK := ihp-sg13g2
export OMP_NUM_THREADS := 1

# Measurement runs its own pool of one ngspice per core, so the measure targets run one at a time.
.NOTPARALLEL:

.PHONY: lib check venv kit netlists arcs grids measure model merge unseen capcheck omissions mapcheck \
  defaults histograms decks clean FORCE

lib: $(LIB)

venv: $(VENV)/installed
$(VENV)/installed: pyproject.toml
	test -x $(BIN)/python || $(PYTHON) -m venv $(VENV)
	$(BIN)/python -m pip install --quiet --upgrade pip
	$(BIN)/python -m pip install --quiet -e '.[test]'
	touch $@

# DATA FLOW
# The cell list is a file that changes only when the list does, so that the kit step reruns then.
$(BUILD)/kit/cells.txt: FORCE
	@mkdir -p $(dir $@)
	@echo $(CELLS) | cmp -s - $@ || echo $(CELLS) > $@
FORCE:

kit: $(BUILD)/kit/header.json
$(BUILD)/kit/header.json: $(VENV)/installed $(BUILD)/kit/cells.txt
	$(ETALONLIB) --build $(BUILD) --corner $(CORNER) kit $(CELLS)

# The netlist and arcs steps rewrite a file only when its content changed, so an unchanged cell is not
# measured again.
netlists: $(CELLS:%=$(BUILD)/netlists/%.sp)
$(BUILD)/netlists/%.sp: $(BUILD)/kit/header.json etalonlib/kit.py
	$(ETALONLIB) --build $(BUILD) --corner $(CORNER) netlist $*

arcs: $(CELLS:%=$(BUILD)/arcs/%.json)
$(BUILD)/arcs/%.json: $(BUILD)/kit/header.json $(BUILD)/netlists/%.sp
	$(ETALONLIB) --build $(BUILD) --corner $(CORNER) arcs $*

# Refinement is not part of the build: the refined indices are committed in grids/.
grids: $(CELLS:%=$(BUILD)/arcs/%.json)
	for cell in $(CELLS); do $(ETALONLIB) --build $(BUILD) --corner $(CORNER) grids $$cell --out grids/$(CORNER) || exit 1; done

measure: $(CELLS:%=$(BUILD)/meas/%.json)
$(BUILD)/meas/%.json: $(BUILD)/arcs/%.json $(BUILD)/netlists/%.sp grids/$(CORNER)/%.json
	$(ETALONLIB) --build $(BUILD) --corner $(CORNER) measure $* --grids grids/$(CORNER)

model: $(CELLS:%=$(BUILD)/cells/$(CORNER)/%.done)
$(BUILD)/cells/$(CORNER)/%.done: $(BUILD)/meas/%.json $(WRITER)
	$(ETALONLIB) --build $(BUILD) --corner $(CORNER) model $*
	touch $@

merge: $(LIB)
$(LIB): $(CELLS:%=$(BUILD)/cells/$(CORNER)/%.done)
	mkdir -p $(dir $@)
	$(ETALONLIB) --build $(BUILD) --corner $(CORNER) merge $@ $(CELLS:%=$(BUILD)/cells/$(CORNER)/%.lib)

# GATES
unseen: $(LIB)
	$(ETALONLIB) --build $(BUILD) --corner $(CORNER) unseen --lib $(LIB) --grids grids/$(CORNER) \
	  --report $(BUILD)/reports/unseen_$(CORNER).md

capcheck: $(CELLS:%=$(BUILD)/meas/%.json)
	$(ETALONLIB) --build $(BUILD) --corner $(CORNER) capcheck $^ --report $(BUILD)/reports/pincap_$(CORNER).md

# Every arc left out of a cell must stand on signoff/pending by name with its measured error.
omissions: $(LIB)
	$(ETALONLIB) --build $(BUILD) --corner $(CORNER) omissions --pending signoff/pending $(CELLS)

# OpenSTA and Yosys read every written file, and ABC maps synth/alu4.v onto each whole library.
mapcheck: $(LIB)
	$(ETALONLIB) --build $(BUILD) mapcheck --merged $(LIB) --cells $(CELLS:%=$(BUILD)/cells/$(CORNER)/%.lib) \
	  --design synth/alu4.v --work $(BUILD)/mapcheck --report $(BUILD)/reports/mapcheck_$(CORNER).md

# FINDINGS
# How far each default group's written transition lies below the largest over its states
defaults: $(LIB)
	$(ETALONLIB) --build $(BUILD) --corner $(CORNER) defaults $(CELLS) \
	  --report $(BUILD)/reports/default_groups_$(CORNER).md

# Error histograms against the kit, from the reference check of the last sign-off run
histograms:
	$(ETALONLIB) --build $(BUILD) --corner $(CORNER) histograms \
	  $(BUILD)/signoff/etalonlib/models/reference.$(CORNER).csv --lib $(LIB) --meas $(BUILD)/meas \
	  --arcs $(BUILD)/arcs --report doc/reports/reference_$(CORNER).md

decks:
	$(ETALONLIB) --build $(BUILD) decks

check: $(VENV)/installed $(LIB)
	$(BIN)/pytest -q
	$(MAKE) omissions capcheck mapcheck unseen defaults

clean:
	rm -rf $(BUILD)
