VENV ?= .venv
PYTHON := $(VENV)/bin/python
READY := $(VENV)/ready
KIT ?= sky130
KITS := sky130 sg13g2
JOBS ?= 2
# cells of each kit; SG13G2 has no second MIM to stack
CELLS_sky130 := input_pair chopper mim_cint mim_cint_stack
CELLS_sg13g2 := input_pair chopper mim_cint
CELLS := $(CELLS_$(KIT))
BLOCK := chopper_integrator
DESIGNS := $(wildcard designs/*.toml) $(wildcard views/$(KIT)/*.toml)
SOURCES := $(shell find alosizer -name '*.py' -o -name '*.toml')
CONFIGS := signoff/integrator_sky130.toml signoff/integrator_sg13g2.toml

.PHONY: all cells views characterise measured test pytest signoff signoff-release pending clean

all: $(foreach cell,$(CELLS),build/$(KIT)/$(cell)/$(cell).spice) build/$(KIT)/$(BLOCK)/$(BLOCK).spice

# a fresh machine's python3 may be externally managed, so the project installs into its own environment
$(READY): pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -e '.[test]'
	touch $@

# the cells of both kits, which CI signs off on both
cells: $(foreach kit,$(KITS),$(foreach cell,$(CELLS_$(kit)),build/$(kit)/$(cell)/$(cell).spice))

define cell_rule
build/$(1)/$(2)/$(2).spice: $(SOURCES) $(READY)
	$(PYTHON) -m alosizer build --kit $(1) --cell $(2) --out build
endef
$(foreach kit,$(KITS),$(foreach cell,$(CELLS_$(kit)),$(eval $(call cell_rule,$(kit),$(cell)))))

characterise: $(foreach kit,$(KITS),build/$(kit)/lut/mismatch.json build/narrow/$(kit)/lut/mismatch.json)

# the sizing report also predicts the other kit's budget, so the block needs both kits' tables
build/$(KIT)/$(BLOCK)/$(BLOCK).spice: $(SOURCES) $(DESIGNS) $(wildcard alosizer/templates/benches/*) $(READY) $(foreach kit,$(KITS),build/$(kit)/lut/mismatch.json build/narrow/$(kit)/lut/mismatch.json)
	$(PYTHON) -m alosizer build --kit $(KIT) --cell $(BLOCK) --out build

build/%/lut/mismatch.json: $(READY) alosizer/characterise.py alosizer/spice.py alosizer/kit.py alosizer/kits/%.toml signoff/integrator_%.limits.toml
	$(PYTHON) -m alosizer characterise --kit $* --out build --jobs $(JOBS)

build/narrow/%/lut/mismatch.json: $(READY) alosizer/characterise.py alosizer/spice.py alosizer/kit.py alosizer/kits/%.toml signoff/integrator_%.limits.toml
	$(PYTHON) -m alosizer characterise --kit $* --out build --narrow --jobs $(JOBS)

views: all
	mkdir -p views/$(KIT)
	for cell in $(CELLS) $(BLOCK); do cp build/$(KIT)/$$cell/$$cell.sch views/$(KIT)/$$cell.sch; done
	cp build/$(KIT)/$(BLOCK)/$(BLOCK).md views/$(KIT)/$(BLOCK).md
	cp build/$(KIT)/$(BLOCK)/$(BLOCK).png views/$(KIT)/$(BLOCK).png

# the block's rows on its schematic and after extraction at every corner, for the sizing report;
# rebuild and refresh views after it
measured: all
	$(PYTHON) -m alosizer measured --kit $(KIT)
	$(PYTHON) -m alosizer measured --kit $(KIT) --extracted

pytest: $(READY)
	$(PYTHON) -m pytest -q tests

# CI's run: every check, the offset row's 40 transient runs on the extracted netlist included, and the
# fault other_kit_table; the two offset faults add 40 such runs each and run only in signoff-release
# (doc/layout.rst, Run times)
signoff: all cells
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

signoff-release: all cells
	for config in $(CONFIGS); do signoff run $$config --release || exit 1; done

pending:
	@echo "open rows of signoff/pending:"
	@grep -vE '^\s*(#|$$)' signoff/pending || true

# each stage prints its time, also when it fails
stage = start=$$(date +%s); $(2); status=$$?; echo "stage $(1): $$(( $$(date +%s) - start )) s"; exit $$status

test:
	@$(call stage,characterise,$(MAKE) --no-print-directory characterise)
	@$(call stage,build,$(MAKE) --no-print-directory all cells)
	@$(call stage,pytest,$(MAKE) --no-print-directory pytest)
	@$(call stage,signoff,$(MAKE) --no-print-directory signoff)
	@$(MAKE) --no-print-directory pending

clean:
	rm -rf build $(VENV)
