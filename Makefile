PYTHON ?= $(PYTHON_EXE)
JOBS ?= $(shell nproc)
CELLS := INV_X1 NAND2_X1 TAP
LOGIC_CELLS := INV_X1 NAND2_X1
CORNERS := tt ss
BUILD := build
PIXGEN := $(BUILD)/cmake/pixgen
TIMED := bash scripts/timed
AGREEMENT_BUILD ?= $(BUILD)/cmake
AGREEMENT_CELLS := cells/INV_X1 cells/NAND2_X1 tests/cases/placement/MUX2_X1 tests/cases/placement/STACK8
ROUTING_SUITE := tests/cases/routing

# COMPILER CACHE
# The cache is kept in the build folder, so that signoff's copy of the project carries it to the fault builds.
# ccache rewrites absolute paths under CCACHE_BASEDIR into relative ones, which is what lets the copy hit.
export CCACHE_DIR := $(abspath $(BUILD)/ccache)
export CCACHE_TEMPDIR := $(CCACHE_DIR)/tmp
export CCACHE_BASEDIR := $(CURDIR)
CMAKE_OPTIONS := -G "Unix Makefiles" -DCMAKE_BUILD_TYPE=Release -DCMAKE_CXX_COMPILER_LAUNCHER=ccache

# FILES
PACKAGES_DONE := $(BUILD)/packages.done
CMAKE_CONFIGURED := $(BUILD)/cmake/configured
CMAKE_DONE := $(BUILD)/cmake/built
CXX_SOURCES := CMakeLists.txt $(wildcard src/*.cpp src/*.hpp src/tests/*.cpp)
CHAR_SOURCES := char/characterise.py char/measure.py char/spice.py char/boolexpr.py
RESULTS := $(BUILD)/char/results

GDS := $(CELLS:%=$(BUILD)/gds/%.gds)
BUILT_LEF := $(CELLS:%=$(BUILD)/lef/%.lef)
DUMPS := $(CELLS:%=$(BUILD)/dump/%.json)
BUILT_TECH := $(BUILD)/tech/pixcount_site.lef $(BUILD)/tech/make_tracks.tcl
EXTRACTED := $(CELLS:%=$(BUILD)/extracted/%.spice)
CELL_RESULTS := $(CELLS:%=$(RESULTS)/%.json)
LIBERTY := $(CORNERS:%=$(BUILD)/lib/pixcount_%.lib)
BUILT_VERILOG := $(foreach cell,$(LOGIC_CELLS),$(BUILD)/cells/$(cell)/$(cell).v)
VERILOG_COPIED := $(LOGIC_CELLS:%=$(BUILD)/cells/%/copied)
ROUTING_REPORT := $(BUILD)/routing_suite/routing_suite.md

.PHONY: all packages pixgen cells extract liberty verilog views tech check unit agreement routing-suite sd-study \
        interpolation pytest signoff fault-build clean
.DELETE_ON_ERROR:

# The steps run their own work in parallel (JOBS) and share run folders, so make runs one recipe at a time.
.NOTPARALLEL:

# LIBRARY
all: views tech

# PACKAGES
# The same script as CI, run every time by make check and once by the library build
packages:
	PYTHON_EXE=$(PYTHON) bash scripts/packages.sh
	@mkdir -p $(BUILD) && touch $(PACKAGES_DONE)

$(PACKAGES_DONE): scripts/packages.sh
	PYTHON_EXE=$(PYTHON) bash scripts/packages.sh
	@mkdir -p $(BUILD) && touch $@

# GENERATOR
pixgen: $(CMAKE_DONE)

$(CMAKE_CONFIGURED): Makefile | $(PACKAGES_DONE)
	cmake -S . -B $(BUILD)/cmake $(CMAKE_OPTIONS)
	@touch $@

# cmake relinks a program only when its own sources change, and a cell is generated again only then
$(CMAKE_DONE): $(CMAKE_CONFIGURED) $(CXX_SOURCES)
	cmake --build $(BUILD)/cmake -j $(JOBS)
	@touch $@

$(PIXGEN): $(CMAKE_DONE)
	@test -x $@ || cmake --build $(BUILD)/cmake -j $(JOBS) --target pixgen

# CELLS
cells: $(GDS) $(BUILT_LEF) $(DUMPS) $(BUILT_TECH)

define cell_rules
$(BUILD)/gds/$(1).gds $(BUILD)/lef/$(1).lef $(BUILD)/dump/$(1).json &: cells/$(1)/$(1).cdl cells/$(1)/$(1).cell.toml \
    tech/template.toml $(PIXGEN)
	$(PIXGEN) --template tech/template.toml --cell cells/$(1) \
	  --gds $(BUILD)/gds/$(1).gds --lef $(BUILD)/lef/$(1).lef --dump $(BUILD)/dump/$(1).json

$(BUILD)/extracted/$(1).spice: $(BUILD)/gds/$(1).gds cells/$(1)/$(1).cdl signoff/pixcount.toml \
    signoff/pixcount.limits.toml
	signoff extract signoff/pixcount.toml $(1)

$(RESULTS)/$(1).json: $(BUILD)/extracted/$(1).spice cells/$(1)/$(1).cell.toml tech/template.toml \
    signoff/pixcount.limits.toml $(CHAR_SOURCES)
	$(PYTHON) char/characterise.py --cells $(1) --corners $(CORNERS) --results $(RESULTS) --jobs $(JOBS)
endef
$(foreach cell,$(CELLS),$(eval $(call cell_rules,$(cell))))

$(BUILT_TECH) &: tech/template.toml tech/make_tech.py | $(PACKAGES_DONE)
	mkdir -p $(BUILD)/tech
	$(PYTHON) tech/make_tech.py --out-dir $(BUILD)/tech

# CHARACTERISATION
extract: $(EXTRACTED)

# Each cell is characterised on its own and the Liberty of every corner is merged from the cells' results
liberty: $(LIBERTY)

$(LIBERTY) &: $(CELL_RESULTS) char/characterise.py char/liberty_write.py signoff/pixcount.limits.toml
	$(PYTHON) char/characterise.py --merge $(RESULTS) --cells $(CELLS) --corners $(CORNERS) --out $(BUILD)/lib

verilog: $(BUILT_VERILOG)

define verilog_rules
$(BUILD)/cells/$(1)/$(1).v: $(BUILD)/lib/pixcount_tt.lib cells/$(1)/$(1).v char/specify.py char/liberty_read.py
	$(PYTHON) char/specify.py --lib $(BUILD)/lib/pixcount_tt.lib --verilog cells/$(1)/$(1).v --out $$@

# The committed Verilog is also the template of the built one, so a copy keeps the built file's time and
# leaves the built file up to date.
$(BUILD)/cells/$(1)/copied: $(BUILD)/cells/$(1)/$(1).v
	cmp -s $$< cells/$(1)/$(1).v || cp -p $$< cells/$(1)/$(1).v
	@touch $$@
endef
$(foreach cell,$(LOGIC_CELLS),$(eval $(call verilog_rules,$(cell))))

# COMMITTED VIEWS
# The committed views are copies of the rebuilt ones, and signoff compares the two.
views: $(CELLS:%=lef/%.lef) $(CORNERS:%=lib/pixcount_%.lib) $(VERILOG_COPIED)

tech: tech/pixcount_site.lef tech/make_tracks.tcl

lef/%.lef: $(BUILD)/lef/%.lef
	cp $< $@

lib/%.lib: $(BUILD)/lib/%.lib
	cp $< $@

tech/pixcount_site.lef tech/make_tracks.tcl: tech/%: $(BUILD)/tech/%
	cp $< $@

# CHECKS
check:
	@$(TIMED) "packages" $(MAKE) --no-print-directory packages
	@$(TIMED) "C++ build and unit tests" $(MAKE) --no-print-directory unit
	@$(TIMED) "z3, CP-SAT and pixenum agreement" $(MAKE) --no-print-directory agreement
	@$(TIMED) "generation of $(words $(CELLS)) cells" $(MAKE) --no-print-directory cells
	@$(TIMED) "routing suite" $(MAKE) --no-print-directory routing-suite
	@$(TIMED) "extraction and characterisation" $(MAKE) --no-print-directory verilog
	@$(TIMED) "interpolation check" $(MAKE) --no-print-directory interpolation
	@$(TIMED) "S/D study" $(MAKE) --no-print-directory sd-study
	@$(TIMED) "pytest" $(MAKE) --no-print-directory pytest
	@$(TIMED) "signoff run" $(MAKE) --no-print-directory signoff

unit: $(CMAKE_DONE)
	ctest --test-dir $(BUILD)/cmake --output-on-failure -j $(JOBS)

# No prerequisite, so that a fault's own build folder is used as it is
agreement:
	$(PYTHON) scripts/agreement.py --build $(AGREEMENT_BUILD) --suite $(ROUTING_SUITE) $(AGREEMENT_CELLS)

# A score: cases that miss are listed, and only a failure to run fails
routing-suite: $(ROUTING_REPORT)

$(ROUTING_REPORT): $(PIXGEN) scripts/routing_suite.py $(wildcard $(ROUTING_SUITE)/*/*) signoff/routing_suite.toml \
    cells/TAP/TAP.cdl cells/TAP/TAP.cell.toml tech/template.toml tech/pixcount_site.lef
	$(PYTHON) scripts/routing_suite.py --pixgen $(PIXGEN) --cases $(ROUTING_SUITE) --jobs $(JOBS)

# The rebuilt tables against ngspice between their entries. A miss fails unless signoff/pending lists it.
interpolation: $(LIBERTY) $(EXTRACTED)
	$(PYTHON) char/interpolation.py --cells $(LOGIC_CELLS) --corners $(CORNERS) --lib-dir $(BUILD)/lib \
	  --work $(BUILD)/interpolation --report $(BUILD)/interpolation/report.md --jobs $(JOBS)

# The kit's LVS deck and pixcmp on every S/D variant, and on the shared-diffusion case
sd-study: $(GDS) $(CMAKE_DONE)
	$(PYTHON) scripts/sd_study.py --jobs $(JOBS)

pytest: $(GDS) $(DUMPS) $(EXTRACTED) $(ROUTING_REPORT) $(CMAKE_DONE)
	$(PYTHON) -m pytest -q -rx tests

signoff: $(GDS) $(BUILT_LEF) $(BUILT_TECH) $(LIBERTY) $(BUILT_VERILOG)
	signoff run signoff/pixcount.toml

# FAULT BUILDS
# Run by signoff's faults in its copy of the project. A patch to C++ needs a fresh CMake folder, because a copied
# one points at the original source. The folder lies as deep as build/cmake, so that the relative paths of its
# compiles equal those of the main build and hit the cache that the copy carries. The statistics are those of
# this build alone.
FAULT_BUILD := $(BUILD)/fault-cmake
FAULT_TARGETS := pixgen

fault-build:
	ccache --zero-stats > /dev/null
	cmake -S . -B $(FAULT_BUILD) $(CMAKE_OPTIONS) > /dev/null
	cmake --build $(FAULT_BUILD) -j $(JOBS) --target $(FAULT_TARGETS) > /dev/null
	@echo "ccache in $(CCACHE_DIR):"
	@ccache --show-stats

clean:
	rm -rf $(BUILD)
