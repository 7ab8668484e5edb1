PYTHON ?= $(if $(wildcard .venv/bin/python),.venv/bin/python,python3)
CASES := switch_pair switch_pair_oneside switch_pair_pmos switch_pair_core
GDS := $(CASES:%=build/gds/%.gds)

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

.PHONY: all gds test klvs signoff clean

all: gds

gds: $(GDS)

build/gds/%.gds: tests/cases/%/layout.toml $(wildcard katrf/*.py)
	$(PYTHON) -m katrf.build $< --out build/gds

test: gds klvs
	$(PYTHON) -m pytest -q tests

klvs: $(CASES:%=build/klvs/%/done)

# the schematic path holds the stem twice, and make fills in only the first %
.SECONDEXPANSION:
build/klvs/%/done: build/gds/%.gds tests/cases/$$*/$$*.spice katrf/klvs.py
	$(PYTHON) -m katrf.klvs $* build/gds/$*.gds tests/cases/$*/$*.spice build/klvs/$*
	touch $@

signoff: gds
	signoff run signoff/primitives.toml
	signoff run signoff/cmcd_pa.toml

clean:
	rm -rf build
