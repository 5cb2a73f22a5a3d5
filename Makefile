PYTHON ?= $(PYTHON_EXE)
JOBS ?= $(shell nproc)
CELLS := INV_X1 TAP
BUILD := build
PIXGEN := $(BUILD)/cmake/pixgen
TIMED := bash scripts/timed

.PHONY: all pixgen cells views tech check unit pytest signoff clean

# LIBRARY
all: views tech

pixgen:
	cmake -S . -B $(BUILD)/cmake -G "Unix Makefiles" -DCMAKE_BUILD_TYPE=Release
	cmake --build $(BUILD)/cmake -j $(JOBS)

cells: pixgen
	@for cell in $(CELLS); do \
	  $(PIXGEN) --template tech/template.toml --cell cells/$$cell \
	    --gds $(BUILD)/gds/$$cell.gds --lef $(BUILD)/lef/$$cell.lef --dump $(BUILD)/dump/$$cell.json || exit 1; \
	done
	mkdir -p $(BUILD)/tech
	$(PYTHON) tech/make_tech.py --out-dir $(BUILD)/tech

# The committed LEF is a copy of the rebuilt one, and signoff compares the two.
views: cells
	@for cell in $(CELLS); do cp $(BUILD)/lef/$$cell.lef lef/$$cell.lef; done

tech:
	$(PYTHON) tech/make_tech.py

# CHECKS
check:
	@$(TIMED) "C++ build and unit tests" $(MAKE) --no-print-directory unit
	@$(TIMED) "generation of $(words $(CELLS)) cells" $(MAKE) --no-print-directory cells
	@$(TIMED) "pytest" $(MAKE) --no-print-directory pytest
	@$(TIMED) "signoff run" $(MAKE) --no-print-directory signoff

unit: pixgen
	ctest --test-dir $(BUILD)/cmake --output-on-failure -j $(JOBS)

pytest: cells
	$(PYTHON) -m pytest -q tests

signoff: cells
	signoff run signoff/pixcount.toml

clean:
	rm -rf $(BUILD)
