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
SCALED := $(BUILD)/lib/etalonlib_$(CORNER)_ps_ff_ma.lib
# Cells with a current-source model
CSM_CELLS := $(CELLS)

# STEP SOURCES
# Each data-flow step depends on cli.py, on every etalonlib module that its command imports, followed
# through their own imports, and on the deck templates and grammar that those modules name. The lists
# are derived from the package as the Makefile is read, so a moved or added module is followed.
STEPS := kit netlist arcs measure model merge scale csm_build
STEP_SOURCES := $(shell $(PYTHON) -I -S etalonlib/prerequisites.py $(STEPS))
$(if $(filter 0,$(.SHELLSTATUS)),,$(error etalonlib/prerequisites.py failed, so no step knows its sources))
sources = $(patsubst $(1):%,%,$(filter $(1):%,$(STEP_SOURCES)))

# The machine default PDK names another kit.
export PDK := ihp-sg13g2
export OMP_NUM_THREADS := 1

# Measurement runs its own pool of one ngspice per core, so the measure targets run one at a time.
.NOTPARALLEL:

.PHONY: lib check venv kit netlists arcs grids measure model merge scale unseen capcheck omissions mapcheck \
  roundtrip dcalc peer receivercheck ccscheck ccsceff ccsreport defaults histograms decks clean \
  csm csmcheck csmreport ceff ceffreport plots

lib: $(LIB) $(SCALED)

venv: $(VENV)/installed
$(VENV)/installed: pyproject.toml
	test -x $(BIN)/python || $(PYTHON) -m venv $(VENV)
	$(BIN)/python -m pip install --quiet --upgrade pip
	$(BIN)/python -m pip install --quiet -e '.[test]'
	touch $@

# DATA FLOW
# The cell list is a file that changes only when the list does, so that the kit step reruns then. It is
# written as the Makefile is read, not by a rule, because make -n counts a target whose recipe would
# run as changed and would then name every step.
CELL_LIST := $(BUILD)/kit/cells.txt
$(shell mkdir -p $(dir $(CELL_LIST)) && (echo $(CELLS) | cmp -s - $(CELL_LIST) || echo $(CELLS) > $(CELL_LIST)))
$(if $(filter 0,$(.SHELLSTATUS)),,$(error cannot write $(CELL_LIST)))

kit: $(BUILD)/kit/header.json
$(BUILD)/kit/header.json: $(VENV)/installed $(CELL_LIST) $(call sources,kit)
	$(ETALONLIB) --build $(BUILD) --corner $(CORNER) kit $(CELLS)

# The netlist and arcs steps rewrite a file only when its content changed, so a cell whose netlist is
# unchanged runs no new ngspice deck. Each step touches a stamp of its own instead, so that a step that
# changed nothing is not run again by every later make. A measure step that reruns on a changed source
# takes every unchanged deck from the run cache.
.PRECIOUS: $(BUILD)/netlists/%.stamp $(BUILD)/arcs/%.stamp

netlists: $(CELLS:%=$(BUILD)/netlists/%.sp)
$(BUILD)/netlists/%.stamp: $(BUILD)/kit/header.json $(call sources,netlist)
	$(ETALONLIB) --build $(BUILD) --corner $(CORNER) netlist $*
	touch $@
$(BUILD)/netlists/%.sp: $(BUILD)/netlists/%.stamp
	@test -f $@ || { echo "$@ is missing after its step; remove $< and run make again" >&2; exit 1; }

arcs: $(CELLS:%=$(BUILD)/arcs/%.json)
$(BUILD)/arcs/%.stamp: $(BUILD)/kit/header.json $(BUILD)/netlists/%.sp $(call sources,arcs)
	$(ETALONLIB) --build $(BUILD) --corner $(CORNER) arcs $*
	touch $@
$(BUILD)/arcs/%.json: $(BUILD)/arcs/%.stamp
	@test -f $@ || { echo "$@ is missing after its step; remove $< and run make again" >&2; exit 1; }

# Refinement is not part of the build: the refined indices are committed in grids/.
grids: $(CELLS:%=$(BUILD)/arcs/%.json)
	for cell in $(CELLS); do $(ETALONLIB) --build $(BUILD) --corner $(CORNER) grids $$cell --out grids/$(CORNER) || exit 1; done

measure: $(CELLS:%=$(BUILD)/meas/%.json)
$(BUILD)/meas/%.json: $(BUILD)/kit/header.json $(BUILD)/arcs/%.json $(BUILD)/netlists/%.sp grids/$(CORNER)/%.json \
  $(call sources,measure)
	$(ETALONLIB) --build $(BUILD) --corner $(CORNER) measure $* --grids grids/$(CORNER)

model: $(CELLS:%=$(BUILD)/cells/$(CORNER)/%.done)
$(BUILD)/cells/$(CORNER)/%.done: $(BUILD)/kit/header.json $(BUILD)/meas/%.json $(call sources,model)
	$(ETALONLIB) --build $(BUILD) --corner $(CORNER) model $*
	touch $@

merge: $(LIB)
$(LIB): $(CELLS:%=$(BUILD)/cells/$(CORNER)/%.done) $(call sources,merge)
	mkdir -p $(dir $@)
	$(ETALONLIB) --build $(BUILD) --corner $(CORNER) merge $@ $(CELLS:%=$(BUILD)/cells/$(CORNER)/%.lib)

# The merged library written again in ps, fF and mA
scale: $(SCALED)
$(SCALED): $(LIB) $(call sources,scale)
	$(ETALONLIB) --build $(BUILD) --corner $(CORNER) scale $(LIB) -o $@ --time 1ps --capacitance 1fF --current 1mA

# Current-source model: DC current tables and small-signal capacitances of every state and edge
csm: $(CSM_CELLS:%=$(BUILD)/csm/%/models.json)
$(BUILD)/csm/%/models.json: $(BUILD)/kit/header.json $(BUILD)/arcs/%.json $(BUILD)/netlists/%.sp \
  $(call sources,csm_build)
	$(ETALONLIB) --build $(BUILD) --corner $(CORNER) csm build $* --arcs $(BUILD)/arcs/$*.json \
	  --netlist $(BUILD)/netlists/$*.sp -o $(BUILD)/csm/$*

# GATES
unseen: $(LIB)
	$(ETALONLIB) --build $(BUILD) --corner $(CORNER) unseen --lib $(LIB) --grids grids/$(CORNER) \
	  --report $(BUILD)/reports/unseen_$(CORNER).md

capcheck: $(CELLS:%=$(BUILD)/meas/%.json)
	$(ETALONLIB) --build $(BUILD) --corner $(CORNER) capcheck $^ --report $(BUILD)/reports/pincap_$(CORNER).md

# Each written C1 and C2 against a direct run of the kit's cell at the same slew and side state
receivercheck: $(LIB)
	$(ETALONLIB) --build $(BUILD) --corner $(CORNER) receivercheck --lib $(LIB) --meas $(BUILD)/meas \
	  --report $(BUILD)/reports/receiver_$(CORNER).md

# Every arc left out of a cell must stand on signoff/pending by name with its measured error.
omissions: $(LIB)
	$(ETALONLIB) --build $(BUILD) --corner $(CORNER) omissions --pending signoff/pending $(CELLS)

# OpenSTA and Yosys read every written file, and ABC maps synth/alu4.v onto each whole library.
mapcheck: $(LIB) $(SCALED)
	$(ETALONLIB) --build $(BUILD) mapcheck --merged $(LIB) $(SCALED) --cells $(CELLS:%=$(BUILD)/cells/$(CORNER)/%.lib) \
	  --design synth/alu4.v --work $(BUILD)/mapcheck --report $(BUILD)/reports/mapcheck_$(CORNER).md

# Every Liberty file that the build writes is written back byte for byte
roundtrip: $(LIB) $(SCALED)
	mkdir -p $(BUILD)/roundtrip
	for lib in $(CELLS:%=$(BUILD)/cells/$(CORNER)/%.lib) $(LIB) $(SCALED); do \
	  $(ETALONLIB) roundtrip $$lib -o $(BUILD)/roundtrip/$$(basename $$lib) || exit 1; \
	done

# OpenSTA must time every arc alike with a library and with its copy written back by etalonlib: the kit's
# library under the registered alu4, and ours under alu4. Both runs are made before the step fails.
KIT_LIB_typ := $(PDK_ROOT)/$(PDK)/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
dcalc: $(LIB)
	$(ETALONLIB) dcalc --lib $(KIT_LIB_$(CORNER)) --design synth/alu4_reg.v --top alu4_reg --clock clk \
	  --work $(BUILD)/dcalc/kit_$(CORNER) --report $(BUILD)/dcalc/kit_$(CORNER).md; kit=$$?; \
	$(ETALONLIB) dcalc --lib $(LIB) --design synth/alu4.v --top alu4 \
	  --work $(BUILD)/dcalc/$(CORNER) --report $(BUILD)/dcalc/$(CORNER).md; ours=$$?; \
	mkdir -p $(BUILD)/reports && cat $(BUILD)/dcalc/kit_$(CORNER).md $(BUILD)/dcalc/$(CORNER).md \
	  > $(BUILD)/reports/dcalc_$(CORNER).md && test $$kit = 0 && test $$ours = 0

# liberty-parser reads every written file and the kit's own Liberty, and each tree must agree with ours
# group by group. The shell expands the kit's patterns as the target runs, so a missing kit folder
# reaches the command as a pattern that names no file, which fails.
KIT_LIBERTY = $(PDK_ROOT)/ihp-sg13g2/libs.ref
peer: $(LIB) $(SCALED)
	$(ETALONLIB) peer $(CELLS:%=$(BUILD)/cells/$(CORNER)/%.lib) $(LIB) $(SCALED) \
	  $(KIT_LIBERTY)/sg13g2_stdcell/lib/*.lib $(KIT_LIBERTY)/sg13g2_io/lib/*.lib \
	  $(KIT_LIBERTY)/sg13g2_sram/lib/*.lib \
	  --pending signoff/pending --report $(BUILD)/reports/peer_$(CORNER).md

# Every output current vector must carry its load's charge and give the delay and transition tables,
# in the library and in its copy in ps, fF and mA
ccscheck: $(LIB) $(SCALED)
	$(ETALONLIB) ccscheck --lib $(LIB) --report $(BUILD)/reports/ccs_$(CORNER).md
	$(ETALONLIB) ccscheck --lib $(SCALED) --report $(BUILD)/reports/ccs_$(CORNER)_ps_ff_ma.md

# OpenSTA's ccs_ceff must read the current vectors of one arc per cell and agree with NLDM on a pi net
ccsceff: $(LIB)
	$(ETALONLIB) ccsceff --lib $(LIB) --work $(BUILD)/ccsceff --report $(BUILD)/reports/ccsceff_$(CORNER).md

# The CCS figures of the last make check in one report: vectors, their 1 mA copy, ccs_ceff and receivers
ccsreport:
	{ echo "# CCS view of the typical library"; echo; \
	  echo "The sections below are the reports of make ccscheck, make ccsceff and make receivercheck."; echo; \
	  for part in "ccs_$(CORNER):Output current vectors" \
	    "ccs_$(CORNER)_ps_ff_ma:Output current vectors of the copy in ps, fF and mA" \
	    "ccsceff_$(CORNER):OpenSTA ccs_ceff on a pi net" "receiver_$(CORNER):Receiver capacitance"; do \
	    file=$(BUILD)/reports/$${part%%:*}.md; \
	    test -f $$file || { echo "$$file is missing; run make check first" >&2; exit 1; }; \
	    echo "## $${part#*:}"; echo; cat $$file; echo; \
	  done; } > doc/reports/ccs_$(CORNER).md.tmp
	mv doc/reports/ccs_$(CORNER).md.tmp doc/reports/ccs_$(CORNER).md

# Every case of tests/cases/csm played back on the model and on the kit's netlist, within 5 % or 2 ps
csmcheck: $(LIB) $(CSM_CELLS:%=$(BUILD)/csm/%/models.json)
	$(ETALONLIB) --build $(BUILD) --corner $(CORNER) csm check --cases $(CSM_CELLS:%=tests/cases/csm/%.json) \
	  --models $(BUILD)/csm --meas $(BUILD)/meas --runs $(BUILD)/csm/play --pending signoff/pending \
	  --library $(BUILD)/csm/etalonlib_csm_$(CORNER).sp --report $(BUILD)/reports/csm_$(CORNER).md \
	  --json $(BUILD)/csm/check.json

# Charge-matching Ceff, its Thevenin variant and OpenSTA's delay calculators on the same cases, from
# the figures of the last make csmcheck
ceff: $(LIB)
	test -f $(BUILD)/csm/check.json || { echo "$(BUILD)/csm/check.json is missing; run make csmcheck first" >&2; exit 1; }
	$(ETALONLIB) --build $(BUILD) --corner $(CORNER) ceff --cases $(CSM_CELLS:%=tests/cases/csm/%.json) \
	  --models $(BUILD)/csm --runs $(BUILD)/csm/play --played $(BUILD)/csm/check.json --lib $(LIB) --work $(BUILD)/ceff \
	  --report $(BUILD)/reports/ceff_$(CORNER).md --json $(BUILD)/ceff/study.json

ceffreport:
	test -f $(BUILD)/reports/ceff_$(CORNER).md || { echo "run make ceff first" >&2; exit 1; }
	{ echo "# Where NLDM with effective capacitance misses, typical corner"; echo; \
	  cat $(BUILD)/reports/ceff_$(CORNER).md; } > doc/reports/ceff_$(CORNER).md.tmp
	mv doc/reports/ceff_$(CORNER).md.tmp doc/reports/ceff_$(CORNER).md

# The study's errors against the shielding factor as figures in build/plots (not committed)
plots:
	$(BIN)/python -c "import matplotlib" 2>/dev/null || $(BIN)/python -m pip install --quiet -e '.[plots]'
	$(ETALONLIB) plots --study $(BUILD)/ceff/study.json --out $(BUILD)/plots

csmreport:
	test -f $(BUILD)/reports/csm_$(CORNER).md || { echo "run make csmcheck first" >&2; exit 1; }
	{ echo "# Current-source model playback, typical corner"; echo; cat $(BUILD)/reports/csm_$(CORNER).md; } \
	  > doc/reports/csm_$(CORNER).md.tmp
	mv doc/reports/csm_$(CORNER).md.tmp doc/reports/csm_$(CORNER).md

# FINDINGS
# How far the slowest state's delay and the largest transition lie above each default group's copied values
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

# The current-source models are built while the tests that do not read them run, because the
# tests keep one core busy and the model decks the other; tests/test_csm_playback.py runs after.
# The playback gate runs beside the gates that keep one core busy, and the Ceff study beside the
# unseen-point gate, for the same reason.
check: $(VENV)/installed $(LIB) $(SCALED)
	$(MAKE) csm & models=$$!; \
	$(BIN)/pytest -q --ignore=tests/test_csm_playback.py; tests=$$?; \
	wait $$models; built=$$?; \
	test $$tests = 0 && test $$built = 0
	$(BIN)/pytest -q tests/test_csm_playback.py
	$(MAKE) csmcheck & played=$$!; \
	$(MAKE) omissions capcheck receivercheck mapcheck roundtrip dcalc peer ccscheck ccsceff defaults; gates=$$?; \
	wait $$played; csm=$$?; \
	test $$gates = 0 && test $$csm = 0
	$(MAKE) ceff & study=$$!; \
	$(MAKE) unseen; unseen=$$?; \
	wait $$study; ceff=$$?; \
	test $$unseen = 0 && test $$ceff = 0

clean:
	rm -rf $(BUILD)
