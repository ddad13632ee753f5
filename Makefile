PYTHON ?= $(shell command -v python3.11 || command -v python3)
VENV := .venv
BIN := $(VENV)/bin
ETALONLIB := $(BIN)/etalonlib
CORNER := typ
BUILD := build
CELLS := sg13g2_inv_2 sg13g2_buf_8 sg13g2_nand4_1
LIB := $(BUILD)/lib/etalonlib_$(CORNER).lib

# The machine default PDK names another kit.
export PDK := ihp-sg13g2
export OMP_NUM_THREADS := 1

# Measurement runs its own pool of one ngspice per core, so the measure targets run one at a time.
.NOTPARALLEL:

.PHONY: lib check venv kit arcs grids measure model merge unseen capcheck omissions decks clean

lib: $(LIB)

venv: $(VENV)/installed
$(VENV)/installed: pyproject.toml
	test -x $(BIN)/python || $(PYTHON) -m venv $(VENV)
	$(BIN)/python -m pip install --quiet --upgrade pip
	$(BIN)/python -m pip install --quiet -e '.[test]'
	touch $@

# DATA FLOW
kit: $(BUILD)/kit/header.json
$(BUILD)/kit/header.json: $(VENV)/installed
	$(ETALONLIB) --build $(BUILD) --corner $(CORNER) kit $(CELLS)

arcs: $(CELLS:%=$(BUILD)/arcs/%.json)
$(BUILD)/arcs/%.json: $(BUILD)/kit/header.json
	$(ETALONLIB) --build $(BUILD) --corner $(CORNER) arcs $*

# Refinement is not part of the build: the refined indices are committed in grids/.
grids: $(CELLS:%=$(BUILD)/arcs/%.json)
	for cell in $(CELLS); do $(ETALONLIB) --build $(BUILD) --corner $(CORNER) grids $$cell --out grids/$(CORNER) || exit 1; done

measure: $(CELLS:%=$(BUILD)/meas/%.json)
$(BUILD)/meas/%.json: $(BUILD)/arcs/%.json grids/$(CORNER)/%.json
	$(ETALONLIB) --build $(BUILD) --corner $(CORNER) measure $* --grids grids/$(CORNER)

model: $(CELLS:%=$(BUILD)/cells/$(CORNER)/%.done)
$(BUILD)/cells/$(CORNER)/%.done: $(BUILD)/meas/%.json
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

decks:
	$(ETALONLIB) --build $(BUILD) decks

check: $(VENV)/installed $(LIB)
	$(BIN)/pytest -q
	$(MAKE) omissions capcheck unseen

clean:
	rm -rf $(BUILD)
