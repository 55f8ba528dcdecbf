PYTHON_BASE ?= python3.11
VENV := .venv
PYTHON := $(VENV)/bin/python
KITS := sky130 sg13g2
SOURCES := $(shell find hawkwake -name '*.py') pyproject.toml

SIZED := sky130 sg13g2

.PHONY: all test signoff sizes sizes-check symbols rules mc-full clean $(KITS)

all: $(KITS)

$(VENV)/installed: pyproject.toml
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e '.[test]'
	touch $@

$(KITS): %: build/%/built

# the stamps are reached through the pattern rule of the netlists, which would delete them
.PRECIOUS: build/%/built

build/%/built: $(VENV)/installed $(SOURCES) design/%/sizes.toml
	$(PYTHON) -m hawkwake.build $*
	touch $@

# the oscillator schematic, netlisted by xschem and joined with the cells it instantiates
sky130: build/sky130/spice/wakeosc.spice

sg13g2: build/sg13g2/spice/wakeosc.spice

build/%/spice/wakeosc.spice: build/%/built design/wakeosc.sch $(wildcard design/symbols/*.sym)
	$(PYTHON) -m hawkwake.netlist $* --schematic design/wakeosc.sch --out $@

symbols: $(VENV)/installed
	$(PYTHON) -m hawkwake.symbols sky130

sizes: $(VENV)/installed
	for kit in $(SIZED); do $(PYTHON) -m hawkwake.sizing $$kit --cases tests/cases/sizing/$$kit || exit 1; done

sizes-check: $(VENV)/installed
	for kit in $(SIZED); do $(PYTHON) -m hawkwake.sizing $$kit --check || exit 1; done

# the guard-ring rule on every built cell; a cell whose table sets ring must mark its devices
rules: all
	status=0; \
	for kit in $(KITS); do $(PYTHON) -m hawkwake.rules.guardring --kit $$kit --table design/$$kit/sizes.toml --layout build/$$kit/layout || status=1; done; \
	$(if $(filter sg13g2,$(KITS)),$(PYTHON) -m hawkwake.rules.lu_b --table design/sg13g2/sizes.toml --layout build/sg13g2/layout || status=1;) \
	exit $$status

test: $(VENV)/installed
	$(PYTHON) -m pytest -q

# 300 mismatch samples of the osc bench on KIT's schematic, outside CI; JOBS cores for signoff sim
KIT ?= sky130
JOBS ?= 2
mc-full: $(KIT)
	$(PYTHON) studies/mc_full.py --kit $(KIT) --jobs $(JOBS)

# the osc and startup benches at the corners of studies/crossings_$(KIT).toml, outside CI
.PHONY: crossings
crossings: $(KIT)
	$(PYTHON) studies/crossings.py --kit $(KIT) --jobs $(JOBS)

signoff: all
	status=0; for kit in $(KITS); do signoff run signoff/wakeosc_$$kit.toml || status=1; done; exit $$status

clean:
	rm -rf build
