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

.PHONY: all packages pixgen cells extract liberty verilog views tech check unit agreement routing-suite sd-study pytest signoff clean

# LIBRARY
all: views tech

# The same script as CI, and a no-op when every package is there
packages:
	PYTHON_EXE=$(PYTHON) bash scripts/packages.sh

pixgen: packages
	cmake -S . -B $(BUILD)/cmake -G "Unix Makefiles" -DCMAKE_BUILD_TYPE=Release
	cmake --build $(BUILD)/cmake -j $(JOBS)

cells: pixgen
	@for cell in $(CELLS); do \
	  $(PIXGEN) --template tech/template.toml --cell cells/$$cell \
	    --gds $(BUILD)/gds/$$cell.gds --lef $(BUILD)/lef/$$cell.lef --dump $(BUILD)/dump/$$cell.json || exit 1; \
	done
	mkdir -p $(BUILD)/tech
	$(PYTHON) tech/make_tech.py --out-dir $(BUILD)/tech

# CHARACTERISATION
extract: cells
	signoff extract signoff/pixcount.toml

liberty: extract
	$(PYTHON) char/characterise.py --cells $(CELLS) --corners $(CORNERS) --out $(BUILD)/lib --jobs $(JOBS)

verilog: liberty
	@for cell in $(LOGIC_CELLS); do \
	  $(PYTHON) char/specify.py --lib $(BUILD)/lib/pixcount_tt.lib --verilog cells/$$cell/$$cell.v \
	    --out $(BUILD)/cells/$$cell/$$cell.v || exit 1; \
	done

# The committed views are copies of the rebuilt ones, and signoff compares the two.
views: cells verilog
	@for cell in $(CELLS); do cp $(BUILD)/lef/$$cell.lef lef/$$cell.lef; done
	@for cell in $(LOGIC_CELLS); do cp $(BUILD)/cells/$$cell/$$cell.v cells/$$cell/$$cell.v; done
	mkdir -p lib
	cp $(BUILD)/lib/*.lib lib/

tech: packages
	$(PYTHON) tech/make_tech.py

# CHECKS
check:
	@$(TIMED) "packages" $(MAKE) --no-print-directory packages
	@$(TIMED) "C++ build and unit tests" $(MAKE) --no-print-directory unit
	@$(TIMED) "z3, CP-SAT and pixenum agreement" $(MAKE) --no-print-directory agreement
	@$(TIMED) "generation of $(words $(CELLS)) cells" $(MAKE) --no-print-directory cells
	@$(TIMED) "routing suite" $(MAKE) --no-print-directory routing-suite
	@$(TIMED) "extraction and characterisation" $(MAKE) --no-print-directory verilog
	@$(TIMED) "S/D study" $(MAKE) --no-print-directory sd-study
	@$(TIMED) "pytest" $(MAKE) --no-print-directory pytest
	@$(TIMED) "signoff run" $(MAKE) --no-print-directory signoff

unit: pixgen
	ctest --test-dir $(BUILD)/cmake --output-on-failure -j $(JOBS)

# No prerequisite, so that a fault's own build folder is used as it is
agreement:
	$(PYTHON) scripts/agreement.py --build $(AGREEMENT_BUILD) --suite $(ROUTING_SUITE) $(AGREEMENT_CELLS)

# A score: cases that miss are listed, and only a failure to run fails
routing-suite: pixgen
	$(PYTHON) scripts/routing_suite.py --pixgen $(PIXGEN) --cases $(ROUTING_SUITE) --jobs $(JOBS)

# The kit's LVS deck and pixcmp on every S/D variant, and on the shared-diffusion case
sd-study: cells
	$(PYTHON) scripts/sd_study.py --jobs $(JOBS)

pytest: extract
	$(PYTHON) -m pytest -q -rx tests

signoff: cells
	signoff run signoff/pixcount.toml

clean:
	rm -rf $(BUILD)
