# ci/sample lists every characterised cell with the sessions CI runs for it: full (the whole
# session, written afresh into the library) or holdout (its hold-out grid alone).
CHARACTERISED := $(shell awk '!/^\#/ && NF {print $$1}' ci/sample)
SAMPLE := $(shell awk '!/^\#/ && NF && / full/ {print $$1}' ci/sample)
HOLDOUT_CELLS := $(shell awk '!/^\#/ && NF && / holdout/ {print $$1}' ci/sample)
# The cells that CI plays back: inv_8 from its full session and nand3_2 from its hold-out one.
PLAYBACK_CELLS := inv_8 nand3_2
CELLS ?= $(CHARACTERISED)
# Extraction mode that is signed off: c (ground and coupling capacitance), see doc/extraction.rst
MODE ?= c
KIT := sky130_fd_sc_hd
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

# Outputs go under BUILD; the extraction study points it elsewhere for each mode.
BUILD ?= build
TOOL := build/cmake
IXSAT := $(TOOL)/ixsat
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SOURCES := $(wildcard src/*.cpp src/*.h src/commands/*.cpp src/commands/*.h) CMakeLists.txt
# The planted faults build copies of the project; with the base folder set, ccache serves
# every unchanged file of a copy from the first build.
export CCACHE_DIR := $(CURDIR)/build/ccache
export CCACHE_BASEDIR := $(CURDIR)
# ccache hashes the locale variables, so every build runs in one locale whatever the caller's; a
# fault copy built from a shell without LANG otherwise missed every object of the test phase's build.
export LANG := C
export LC_ALL := C
unexport LC_CTYPE LC_MESSAGES

APT_PACKAGES := cmake g++ make libeigen3-dev libssl-dev libgtest-dev nlohmann-json3-dev python3-matplotlib ccache

.PHONY: all check packages deps library tool test unit extract simulate refine refine-check model holdout-check plots crosscheck flowcheck \
  signoff pending study clean ci-simulate ci-holdout-check ci-library dcalc enablecheck yosysmap pathcheck playback
.DELETE_ON_ERROR:
.NOTINTERMEDIATE:

# Generated files that are committed name the commit whose decks made their records.
RECORDS_COMMIT = $(shell git describe --always --dirty 2>/dev/null || echo unknown)

all: deps library model plots holdout-check
	@mkdir -p liberty model
	cp $(BUILD)/lib/tt/ixsat_tt.lib liberty/ixsat_tt.lib
	cp $(BUILD)/lib/tt/ixsat_tt.states.csv liberty/ixsat_tt.states.csv
	cp $(BUILD)/model/params.json model/params.json

# Installs only what is missing, so a machine that has it all needs no network. The calculator
# needs the packages alone; the flows need the tools as well.
packages:
	@missing=$$(for package in $(APT_PACKAGES); do dpkg -s $$package >/dev/null 2>&1 || echo $$package; done); \
	if [ -n "$$missing" ]; then apt-get update -qq && apt-get install -y -qq $$missing; fi

deps: packages
	@for command in magic ngspice signoff ccache; do command -v $$command >/dev/null || { echo "$$command is not on PATH"; exit 1; }; done

tool: $(IXSAT)

$(TOOL)/CMakeCache.txt: CMakeLists.txt | packages
	cmake -S . -B $(TOOL) -DCMAKE_BUILD_TYPE=Release -DCMAKE_CXX_COMPILER_LAUNCHER=ccache >/dev/null

$(IXSAT): $(SOURCES) $(TOOL)/CMakeCache.txt
	cmake --build $(TOOL) -j $$(nproc) --target ixsat

test: $(IXSAT)
	cmake --build $(TOOL) -j $$(nproc) --target ixsat_tests
	cd $(TOOL) && ctest --output-on-failure -j $$(nproc)

# The model's tests by name, for the planted faults: make unit TOOL=build/fault FILTER=...
# Only that test program and the library it links are built.
unit: $(TOOL)/CMakeCache.txt
	cmake --build $(TOOL) -j $$(nproc) --target ixsat_model_tests
	$(TOOL)/ixsat_model_tests --gtest_filter='$(FILTER)'

# EXTRACTION

define extract_mode
$(BUILD)/extract/$(1)/$(KIT)__%.spice: extract/extract.tcl cells/% | $(IXSAT)
	@mkdir -p $$(@D)/raw
	IXSAT_CELL=$(KIT)__$$* IXSAT_MODE=$(1) IXSAT_OUT=$$(@D)/raw/$(KIT)__$$*.spice \
	  magic -dnull -noconsole -rcfile $(MAGIC_RC) extract/extract.tcl > $$(@D)/raw/$$*.magic.log 2>&1 \
	  || { tail -20 $$(@D)/raw/$$*.magic.log; exit 1; }
	$(IXSAT) netlist --cell $$* --in $$(@D)/raw/$(KIT)__$$*.spice --out $$@
endef
$(foreach mode,c rc rcall,$(eval $(call extract_mode,$(mode))))

$(BUILD)/extract/$(KIT)__%.spice: $(BUILD)/extract/$(MODE)/$(KIT)__%.spice
	cp $< $@

extract: $(foreach cell,$(CELLS),$(BUILD)/extract/$(KIT)__$(cell).spice)

# SIMULATION

# One ngspice session per cell; make -j runs the cells side by side. The frozen grid and the
# hold-out list set the session's points, so they are prerequisites too.
# SESSION=liberty simulates only what the Liberty needs, for the extraction study.
SESSION ?= full
$(BUILD)/run/%/records.csv: $(BUILD)/extract/$(KIT)__%.spice $(IXSAT) decks/comb.sp decks/three_state.sp cells/% \
  tests/cases/grids/%.csv tests/cases/holdout.csv
	$(IXSAT) simulate --cell $* --netlist $< --run $(BUILD)/run/$*/work --records $@ --cache $(BUILD)/cache \
	  $(if $(filter liberty,$(SESSION)),--liberty-only)

# The hold-out grid alone, at the side states that the committed model/params.json names for each
# arc; CI's records of the cells outside the sample.
$(BUILD)/holdout/%/records.csv: $(BUILD)/extract/$(KIT)__%.spice $(IXSAT) decks/comb.sp decks/three_state.sp cells/% \
  tests/cases/grids/%.csv tests/cases/holdout.csv model/params.json
	$(IXSAT) simulate --cell $* --netlist $< --holdout-only --params model/params.json \
	  --run $(BUILD)/holdout/$*/work --records $@ --cache $(BUILD)/cache

simulate: $(foreach cell,$(CELLS),$(BUILD)/run/$(cell)/records.csv)

# Freezes each cell's refined grid in tests/cases/grids, simulating the rounds it needs. Run it
# when a cell, its extraction or the refinement rule changes, and commit the grids.
refine: $(foreach cell,$(CELLS),$(BUILD)/extract/$(KIT)__$(cell).spice) $(IXSAT)
	@for cell in $(CELLS); do \
	  $(IXSAT) refine --cell $$cell --netlist $(BUILD)/extract/$(KIT)__$$cell.spice --run $(BUILD)/run/$$cell/refine \
	    --cache $(BUILD)/cache --write tests/cases/grids/$$cell.csv || exit 1; done

refine-check: simulate
	@for cell in $(CELLS); do \
	  $(IXSAT) refine --cell $$cell --records $(BUILD)/run/$$cell/records.csv \
	    --check tests/cases/grids/$$cell.csv || exit 1; done
	$(IXSAT) holdout --cells $(CELLS) --check tests/cases/holdout.csv

# MODEL

$(BUILD)/model/params.json: $(foreach cell,$(CELLS),$(BUILD)/run/$(cell)/records.csv) $(IXSAT)
	@mkdir -p $(BUILD)/reports
	$(IXSAT) fit --cells $(CELLS) --records-dir $(BUILD)/run --extract-dir $(BUILD)/extract --out $@ \
	  --records-commit $(RECORDS_COMMIT) \
	  --report $(BUILD)/reports/holdout.md --supply-report $(BUILD)/reports/supply.md \
	  --errors $(BUILD)/reports/holdout_errors.csv

model: $(BUILD)/model/params.json

holdout-check: model
	$(IXSAT) holdout-check --cells $(CELLS) --params $(BUILD)/model/params.json \
	  --records-dir $(BUILD)/run --pending signoff/pending

# The core of every arc of the cells as behavioural subcircuits in one ngspice session, at their
# hold-out points, against the C++ core and the records of the cells' sessions. Records made by
# another run are named for the report by PLAYBACK_RECORDS_RUN.
PLAYBACK_RECORDS ?= $(BUILD)/run
PLAYBACK_RECORDS_RUN ?=

playback: $(IXSAT)
	@mkdir -p $(BUILD)/reports
	$(IXSAT) playback --cells $(CELLS) --params model/params.json --records-dir $(PLAYBACK_RECORDS) \
	  --holdout-dir $(BUILD)/holdout --run $(BUILD)/playback --report $(BUILD)/reports/playback.md --commit $(RECORDS_COMMIT) \
	  $(if $(PLAYBACK_RECORDS_RUN),--records-run "$(PLAYBACK_RECORDS_RUN)")

plots: model
	/usr/bin/python3 scripts/plot_errors.py $(BUILD)/reports/holdout_errors.csv $(BUILD)/reports

# A fixed question file over every arc of model/params.json and the calculator's answers to it,
# which a unit test holds to the last printed digit. Run it after model/params.json changes and
# commit both files. ANSWERING_TOOL and ANSWERING_COMMIT name another build whose answers are frozen.
CALCULATOR_CASES := tests/cases/calculator
ANSWERING_TOOL ?= $(IXSAT)
ANSWERING_COMMIT ?= $(RECORDS_COMMIT)

.PHONY: calculator-answers
calculator-answers: $(IXSAT)
	$(IXSAT) questions --params model/params.json --count 1000 --seed 25 --out $(CALCULATOR_CASES)/questions.csv
	@mkdir -p $(BUILD)
	grep -v '^#' $(CALCULATOR_CASES)/questions.csv > $(BUILD)/calculator_questions.csv
	{ echo "# generated by \`make calculator-answers\`: the answers of ixsat predict of commit $(ANSWERING_COMMIT)" \
	  "to $(CALCULATOR_CASES)/questions.csv from model/params.json"; \
	  $(ANSWERING_TOOL) predict --params model/params.json --questions $(BUILD)/calculator_questions.csv; } \
	  > $(BUILD)/calculator_answers.csv
	cp $(BUILD)/calculator_answers.csv $(CALCULATOR_CASES)/answers.csv

# LIBRARY

$(BUILD)/lib/tt/ixsat_tt.lib: $(foreach cell,$(CELLS),$(BUILD)/run/$(cell)/records.csv)
	$(IXSAT) liberty --cells $(CELLS) --records-dir $(BUILD)/run --out $@ --records-commit $(RECORDS_COMMIT) \
	  --states $(BUILD)/lib/tt/ixsat_tt.states.csv

library: $(BUILD)/lib/tt/ixsat_tt.lib

# The checks of the written library build it first, except in CI, which assembles it (ci-library).
LIBRARY_RULE ?= library

crosscheck: $(LIBRARY_RULE)
	@for cell in $(CELLS); do \
	  $(IXSAT) crosscheck --cell $$cell --netlist $(BUILD)/extract/$(KIT)__$$cell.spice \
	    --records $(BUILD)/run/$$cell/records.csv --liberty $(BUILD)/lib/tt/ixsat_tt.lib --params model/params.json \
	    --run $(BUILD)/run/$$cell/check --cache $(BUILD)/cache \
	    --report $(BUILD)/reports/crosscheck_$$cell.md || exit 1; done

# FLOW CHECKS

LIBRARY := $(BUILD)/lib/tt/ixsat_tt.lib
FLOW_LOG := $(BUILD)/reports/flowcheck

# ABC, Yosys and OpenSTA read the written library. Every step fails on a non-zero exit, so a
# crash, a time-out or a missing file fails the check as well. ABC exits 0 on a file it cannot
# open, and -v turns its report off (the flag toggles), so a second read with the report on
# must count every cell. ABC maps no three-state cell, so it must skip exactly those.
THREE_STATE_CELLS = $(notdir $(shell grep -l '^three_state' $(addprefix cells/,$(CELLS)) 2>/dev/null))
ABC_CELLS = $(words $(filter-out $(THREE_STATE_CELLS),$(CELLS)))
ABC_SKIPPED = $(words $(THREE_STATE_CELLS))
flowcheck: $(LIBRARY_RULE)
	@for command in yosys-abc yosys sta timeout; do \
	  command -v $$command >/dev/null || { echo "flowcheck: $$command is not on PATH"; exit 1; }; done
	@mkdir -p $(BUILD)/reports
	@echo "flowcheck: yosys-abc read_lib -v $(LIBRARY)"
	@timeout 300 yosys-abc -c "read_lib -v $(LIBRARY)" > $(FLOW_LOG)_abc.log 2>&1; status=$$?; \
	  cat $(FLOW_LOG)_abc.log; \
	  if [ $$status -ne 0 ]; then echo "flowcheck: ABC exited with $$status"; exit 1; fi
	@timeout 300 yosys-abc -c "read_lib -w $(LIBRARY)" > $(FLOW_LOG)_abc_report.log 2>&1; status=$$?; \
	  if [ $$status -ne 0 ]; then cat $(FLOW_LOG)_abc_report.log; echo "flowcheck: ABC exited with $$status"; exit 1; fi; \
	  grep '^Library ".*" has $(ABC_CELLS) cells' $(FLOW_LOG)_abc_report.log \
	    || { cat $(FLOW_LOG)_abc_report.log; echo "flowcheck: ABC did not read $(ABC_CELLS) cells"; exit 1; }; \
	  if [ $(ABC_SKIPPED) -gt 0 ]; then \
	    grep '^Library ".*" has $(ABC_CELLS) cells ($(ABC_SKIPPED) skipped: 0 seq; $(ABC_SKIPPED) tri-state;' \
	      $(FLOW_LOG)_abc_report.log \
	      || { echo "flowcheck: ABC did not skip exactly the $(ABC_SKIPPED) three-state cell(s)"; exit 1; }; fi
	@echo "flowcheck: yosys read_liberty -lib $(LIBRARY)"
	@timeout 300 yosys -q -p "read_liberty -lib $(LIBRARY)" > $(FLOW_LOG)_yosys.log 2>&1; status=$$?; \
	  if [ $$status -ne 0 ]; then cat $(FLOW_LOG)_yosys.log; echo "flowcheck: Yosys exited with $$status"; exit 1; fi
	@echo "flowcheck: sta sta/limits.tcl"
	@IXSAT_LIBERTY=$(LIBRARY) IXSAT_NETLIST=tests/cases/limits.v \
	  timeout 300 sta -no_init -no_splash -exit sta/limits.tcl > $(FLOW_LOG)_sta.log 2>&1; status=$$?; \
	  cat $(FLOW_LOG)_sta.log; \
	  if [ $$status -ne 0 ]; then echo "flowcheck: OpenSTA exited with $$status"; exit 1; fi; \
	  grep -qx 'flowcheck: pass' $(FLOW_LOG)_sta.log || { echo "flowcheck: OpenSTA stopped before the end of the script"; exit 1; }

# OpenSTA's delay of ebufn_4 A to Z with our library, from a 50 ps edge into 0.5 fF of wire, against
# a direct ngspice run of the extracted cell at the same total load: the wire plus the Z capacitance
# that the frozen grid holds and the library writes.
DCALC_SLEW := 5e-11
DCALC_WIRE := 5e-16
DCALC_RECORDS := $(BUILD)/reports/dcalc_ebufn_4.csv

dcalc: $(LIBRARY_RULE) $(BUILD)/extract/$(KIT)__ebufn_4.spice $(IXSAT)
	@mkdir -p $(BUILD)/reports
	@load=$$(awk -F, -v wire=$(DCALC_WIRE) '$$1 == "own_capacitance_f" {printf "%.9e", $$3 + wire}' tests/cases/grids/ebufn_4.csv); \
	  test -n "$$load" || { echo "dcalc: tests/cases/grids/ebufn_4.csv holds no own capacitance"; exit 1; }; \
	  $(IXSAT) simulate --cell ebufn_4 --netlist $(BUILD)/extract/$(KIT)__ebufn_4.spice --slews $(DCALC_SLEW) \
	    --loads $$load --run $(BUILD)/run/ebufn_4/dcalc --records $(DCALC_RECORDS) --cache $(BUILD)/cache
	@command -v sta >/dev/null || { echo "dcalc: sta is not on PATH"; exit 1; }
	@IXSAT_LIBERTY=$(LIBRARY) IXSAT_NETLIST=tests/cases/ebufn_4_wire.v IXSAT_TOP=ebufn_4_wire \
	  IXSAT_SLEW=$$(awk 'BEGIN {print $(DCALC_SLEW) * 1e9}') IXSAT_WIRE=$$(awk 'BEGIN {print $(DCALC_WIRE) * 1e12}') \
	  IXSAT_FROM=buffer/A IXSAT_TO=buffer/Z \
	  timeout 300 sta -no_init -no_splash -exit sta/dcalc.tcl > $(FLOW_LOG)_dcalc.log 2>&1; status=$$?; \
	  cat $(FLOW_LOG)_dcalc.log; \
	  if [ $$status -ne 0 ]; then echo "dcalc: OpenSTA exited with $$status"; exit 1; fi; \
	  if grep -qi -e warning -e error $(FLOW_LOG)_dcalc.log; then echo "dcalc: OpenSTA warned"; exit 1; fi
	$(IXSAT) dcalc-check --cell ebufn_4 --pin A --records $(DCALC_RECORDS) --report $(FLOW_LOG)_dcalc.log

# A small design mapped by Yosys onto our library alone. ABC's Liberty mappers cannot map onto these
# cells (doc/design_review.rst, IX-36), so abc -g maps onto Yosys's gate types and techmap then
# places our cells with the map that ixsat generates from the library's functions. The mapped
# netlist must be proved equal to the design, and OpenSTA must link it and report a path without a
# warning. Yosys's abc hangs where TERM is unset or dumb and TMPDIR is long, so TMPDIR is /tmp.
YOSYSMAP_DESIGN := tests/cases/alu4.v
YOSYSMAP_TOP := ixsat_alu4
YOSYSMAP := $(BUILD)/yosysmap

yosysmap: $(LIBRARY_RULE) $(IXSAT)
	@for command in yosys yosys-abc sta timeout; do \
	  command -v $$command >/dev/null || { echo "yosysmap: $$command is not on PATH"; exit 1; }; done
	@mkdir -p $(YOSYSMAP) $(BUILD)/reports
	@rm -f $(YOSYSMAP)/techmap.v $(YOSYSMAP)/mapped.v $(YOSYSMAP)/stat.txt
	timeout 300 $(IXSAT) techmap --liberty $(LIBRARY) --out $(YOSYSMAP)/techmap.v
	@echo "yosysmap: yosys -c synth/yosys_map.tcl"
	@IXSAT_LIBERTY=$(LIBRARY) IXSAT_DESIGN=$(YOSYSMAP_DESIGN) IXSAT_TOP=$(YOSYSMAP_TOP) IXSAT_MAP=$(YOSYSMAP)/techmap.v \
	  IXSAT_NETLIST=$(YOSYSMAP)/mapped.v IXSAT_STAT=$(YOSYSMAP)/stat.txt TMPDIR=/tmp \
	  timeout 300 yosys -c synth/yosys_map.tcl > $(FLOW_LOG)_yosysmap.log 2>&1; status=$$?; \
	  if [ $$status -ne 0 ]; then tail -40 $(FLOW_LOG)_yosysmap.log; echo "yosysmap: Yosys exited with $$status"; exit 1; fi; \
	  grep '^yosysmap: abc -g' $(FLOW_LOG)_yosysmap.log; \
	  for file in $(YOSYSMAP)/mapped.v $(YOSYSMAP)/stat.txt; do \
	    test -s $$file || { echo "yosysmap: Yosys wrote no $$file"; exit 1; }; done; \
	  cat $(YOSYSMAP)/stat.txt; \
	  grep -x 'SAT proof finished - no model found: SUCCESS!' $(FLOW_LOG)_yosysmap.log \
	    || { echo "yosysmap: the proof of the mapped netlist did not succeed"; exit 1; }
	@echo "yosysmap: sta sta/yosys_map.tcl"
	@IXSAT_LIBERTY=$(LIBRARY) IXSAT_NETLIST=$(YOSYSMAP)/mapped.v IXSAT_TOP=$(YOSYSMAP_TOP) \
	  timeout 300 sta -no_init -no_splash -exit sta/yosys_map.tcl > $(FLOW_LOG)_yosysmap_sta.log 2>&1; status=$$?; \
	  cat $(FLOW_LOG)_yosysmap_sta.log; \
	  if [ $$status -ne 0 ]; then echo "yosysmap: OpenSTA exited with $$status"; exit 1; fi; \
	  if grep -qi -e warning -e error $(FLOW_LOG)_yosysmap_sta.log; then echo "yosysmap: OpenSTA warned"; exit 1; fi; \
	  grep -qx 'yosysmap: pass' $(FLOW_LOG)_yosysmap_sta.log || { echo "yosysmap: OpenSTA stopped before the end of the script"; exit 1; }

# Use case 3: the six cells of tests/cases/path.csv in a chain, timed by OpenSTA with our Liberty
# and SPEF and with our SDF, against the same chain of extracted netlists in ngspice, on both path
# edges at a fast and a slow slew of the kit's index. Each stage's side inputs sit where its table
# was written from, as the state table beside the library says; CI's assembled library takes the
# committed one, whose cells the sample reproduces.
PATH_STAGES := tests/cases/path.csv
PATH_CELLS = $(shell awk -F, '!/^\#/ && NF == 5 && $$1 != "instance" {print $$2}' $(PATH_STAGES))
PATH_SLEWS := 5.31329e-11 6.50743e-10

pathcheck: $(LIBRARY_RULE) $(foreach cell,$(PATH_CELLS),$(BUILD)/extract/$(KIT)__$(cell).spice) $(IXSAT)
	@for command in sta timeout env; do \
	  command -v $$command >/dev/null || { echo "pathcheck: $$command is not on PATH"; exit 1; }; done
	@mkdir -p $(BUILD)/path $(BUILD)/reports
	$(IXSAT) pathcheck --stages $(PATH_STAGES) --liberty $(LIBRARY) --states $(BUILD)/lib/tt/ixsat_tt.states.csv \
	  --slews $(PATH_SLEWS) --extract-dir $(BUILD)/extract --out $(BUILD)/path --report $(BUILD)/reports/path.md

# ebufn_4's falling enable from the DC state of the disabled cell, at the kit's 282 ps slew with deck
# capacitors of 0.5 fF and 0.93 fF: against each other, where the old transient history stepped
# from 224.4 ps to 33.7 ps, against a hand deck of the same state, and against the first DC-state
# run on commit 006c08d.
ENABLE_SLEW := 2.823108e-10
ENABLE_DECK_LOADS := 5e-16 9.3e-16
ENABLE_REFERENCE := --reference-delay 206.1e-12 --reference-transition 21.1e-12

enablecheck: $(BUILD)/extract/$(KIT)__ebufn_4.spice $(IXSAT)
	@mkdir -p $(BUILD)/reports
	timeout 600 $(IXSAT) enable-check --cell ebufn_4 --netlist $(BUILD)/extract/$(KIT)__ebufn_4.spice \
	  --hand tests/cases/ebufn_4_enable.sp --slew $(ENABLE_SLEW) --deck-loads $(ENABLE_DECK_LOADS) $(ENABLE_REFERENCE) \
	  --run $(BUILD)/run/ebufn_4/enable --cache $(BUILD)/cache --report $(BUILD)/reports/enable_ebufn_4.md

signoff: $(LIBRARY_RULE)
	signoff run signoff/ixsat.toml

pending: $(IXSAT)
	$(IXSAT) pending --file signoff/pending

# EXTRACTION STUDY

STUDY_MODES := c rc rcall

# Signoff empties build/signoff/ixsat on every run, so the modes run one after the other
# and each keeps a copy of its report. A mode whose library fails gets no report, the other
# modes still run, and the summary then fails on the missing report.
study: $(IXSAT)
	@for mode in $(STUDY_MODES); do \
	  rm -f build/study/$$mode/report.json build/study/$$mode/reference.tt.csv; \
	  $(MAKE) -j3 BUILD=build/study/$$mode MODE=$$mode SESSION=liberty library || continue; \
	  signoff run signoff/ixsat.toml -D build=build/study/$$mode --only reference; \
	  cp build/signoff/ixsat/report.json build/signoff/ixsat/models/reference.tt.csv \
	    build/study/$$mode/ || exit 1; \
	done
	python3 scripts/study_medians.py $(foreach mode,$(STUDY_MODES),build/study/$(mode))

# CI'S SAMPLE

# The sample's fresh fit must reproduce the committed parameters of its cells, every arc of the
# committed parameters is loaded and judged on CI's fresh hold-out records, and the library is
# assembled from the sample's fresh cell groups and the committed groups of every other cell.
# fa_1's hold-out session is the longest, so it is listed first and starts beside the sample's.
ci-simulate: $(filter $(BUILD)/holdout/fa_1/records.csv,$(foreach cell,$(HOLDOUT_CELLS),$(BUILD)/holdout/$(cell)/records.csv)) \
  $(foreach cell,$(SAMPLE),$(BUILD)/run/$(cell)/records.csv) \
  $(foreach cell,$(HOLDOUT_CELLS),$(BUILD)/holdout/$(cell)/records.csv)

ci-holdout-check: model
	$(IXSAT) holdout-check --cells $(CHARACTERISED) --params model/params.json --records-dir $(BUILD)/run \
	  --holdout-dir $(BUILD)/holdout --fresh $(BUILD)/model/params.json --sample $(SAMPLE) --pending signoff/pending

ci-library: $(foreach cell,$(SAMPLE),$(BUILD)/run/$(cell)/records.csv) $(IXSAT)
	@mkdir -p $(BUILD)/lib/tt
	$(IXSAT) assemble --cells $(CHARACTERISED) --fresh $(SAMPLE) --records-dir $(BUILD)/run \
	  --committed liberty/ixsat_tt.lib --out $(BUILD)/lib/tt/ixsat_tt.lib
	cp liberty/ixsat_tt.states.csv $(BUILD)/lib/tt/ixsat_tt.states.csv

# The test command: unit tests, the CI sample through signoff, then the open items.
check: deps
	@set -e; mkdir -p $(BUILD)/reports; times=$(BUILD)/reports/check_times.txt; : > $$times; \
	phase() { start=$$(date +%s); $(MAKE) --no-print-directory "$$@"; \
	  echo "phase $$1: $$(( $$(date +%s) - start )) s" | tee -a $$times; }; \
	phase test; \
	phase ci-simulate -j 2; \
	phase refine-check CELLS="$(SAMPLE)"; \
	phase ci-holdout-check CELLS="$(SAMPLE)"; \
	phase playback CELLS="$(PLAYBACK_CELLS)"; \
	phase plots CELLS="$(SAMPLE)"; \
	phase ci-library; \
	phase crosscheck CELLS="$(SAMPLE)" LIBRARY_RULE=; \
	phase flowcheck CELLS="$(CHARACTERISED)" LIBRARY_RULE=; \
	phase dcalc LIBRARY_RULE=; \
	phase enablecheck; \
	phase pathcheck LIBRARY_RULE=; \
	phase yosysmap LIBRARY_RULE=; \
	phase signoff LIBRARY_RULE=; \
	$(MAKE) --no-print-directory pending

clean:
	rm -rf $(BUILD)
