# Cells characterised by default; ci/sample names the CI subset.
CELLS ?= inv_8 nand3_2
ALL_CELLS := inv_8 nand3_2 a21oi_1 mux2i_1 ebufn_4 fa_1
# Extraction mode that is signed off: c (ground and coupling capacitance), see doc/extraction.rst
MODE ?= c
KIT := sky130_fd_sc_hd
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

BUILD := build
IXSAT := $(BUILD)/cmake/ixsat
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SOURCES := $(wildcard src/*.cpp src/*.h) CMakeLists.txt

.PHONY: all library tool test extract simulate refine-check signoff study clean
.DELETE_ON_ERROR:
.SECONDARY:

all: library

tool: $(IXSAT)

$(IXSAT): $(SOURCES) $(wildcard tests/*.cpp)
	cmake -S . -B $(BUILD)/cmake -DCMAKE_BUILD_TYPE=Release >/dev/null
	cmake --build $(BUILD)/cmake -j $$(nproc)

test: $(IXSAT)
	cd $(BUILD)/cmake && ctest --output-on-failure -j $$(nproc)

# EXTRACTION

define extract_mode
$(BUILD)/extract/$(1)/$(KIT)__%.spice: extract/extract.tcl $(IXSAT) cells/%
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

# One ngspice session per cell; make -j runs the cells side by side.
$(BUILD)/run/%/records.csv: $(BUILD)/extract/$(KIT)__%.spice $(IXSAT) decks/comb.sp cells/%
	$(IXSAT) simulate --cell $* --netlist $< --run $(BUILD)/run/$*/work --records $@ --cache $(BUILD)/cache

simulate: $(foreach cell,$(CELLS),$(BUILD)/run/$(cell)/records.csv)

refine-check: simulate
	@for cell in $(CELLS); do \
	  $(IXSAT) refine --cell $$cell --records $(BUILD)/run/$$cell/records.csv \
	    --check tests/cases/grids/$$cell.csv || exit 1; done

# LIBRARY

$(BUILD)/lib/tt/ixsat_tt.lib: simulate $(foreach cell,$(CELLS),tests/cases/grids/$(cell).csv)
	$(IXSAT) liberty --cells $(CELLS) --records-dir $(BUILD)/run --out $@

library: $(BUILD)/lib/tt/ixsat_tt.lib

signoff: library
	signoff run signoff/ixsat.toml

clean:
	rm -rf $(BUILD)
