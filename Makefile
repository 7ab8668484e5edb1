PYTHON ?= $(if $(wildcard .venv/bin/python),.venv/bin/python,python3)
# the benches' post scripts are modules of katrf, so signoff runs with the project's environment first
SIGNOFF := $(if $(wildcard .venv/bin/python),PATH="$(CURDIR)/.venv/bin:$$PATH" signoff,signoff)
CASES := switch_pair switch_pair_oneside switch_pair_pmos switch_pair_core guard_ring cap_array resistor \
         mirror_nmos mirror_nmos_separate mirror_pmos resistor_one_bend cap_array_narrow mirror_long transistor
GDS := $(CASES:%=build/gds/%.gds)

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

.PHONY: all gds examples test klvs check-guards check-nets check-latchup check-ground signoff characterise clean

all: gds examples build/extracted/cmcd_pa.merged.spice

gds: $(GDS) build/gds/cmcd_pa.gds

# the core is drawn by its own script from the primitives
build/gds/cmcd_pa.gds: layout/cmcd_pa.py $(wildcard katrf/*.py)
	$(PYTHON) -m katrf.build $< --out build/gds

# the example of the guide (doc/using.rst), a cell of one's own drawn from the primitives; it stays
# out of gds, because tests/test_kit.py runs make gds on a copy without examples/
examples: build/gds/pair_mirror.gds

build/gds/pair_mirror.gds: examples/pair_mirror/layout.py $(wildcard katrf/*.py)
	$(PYTHON) -m katrf.build $< --out build/gds

# the paths hold the stem twice, and make fills in only the first %
.SECONDEXPANSION:

# a test cell is drawn from its parameters (layout.toml) or by its own script (layout.py)
build/gds/%.gds: $$(wildcard tests/cases/$$*/layout.*) $(wildcard katrf/*.py)
	$(PYTHON) -m katrf.build $< --out build/gds

# Magic's netlist of the core, its parallel fingers joined, is the one that signoff simulates
build/extracted/cmcd_pa.merged.spice: build/gds/cmcd_pa.gds cells/cmcd_pa.spice katrf/netlist.py
	$(SIGNOFF) extract signoff/cmcd_pa.toml cmcd_pa -D extracted=
	$(PYTHON) -m katrf.netlist build/extracted/cmcd_pa.spice --out $@

test: gds examples klvs check-guards check-nets check-latchup check-ground
	$(PYTHON) -m pytest -q tests

# resistor_one_bend is left out because the kit's deck reads a bent rppd longer than its PCell's l
# (listed miss katrf:resistor-bent-klvs)
KLVS_CASES := $(filter-out resistor_one_bend,$(CASES))

klvs: $(KLVS_CASES:%=build/klvs/%/done) build/klvs/cmcd_pa/done build/klvs/pair_mirror/done

check-guards: gds examples
	@status=0; for cell in $(CASES); do \
	  $(PYTHON) -m katrf.checks.guard_rings build/gds/$$cell.gds --groups tests/cases/$$cell/rings.toml || status=1; \
	done; \
	$(PYTHON) -m katrf.checks.guard_rings build/gds/cmcd_pa.gds --groups layout/cmcd_pa.rings.toml || status=1; \
	$(PYTHON) -m katrf.checks.guard_rings build/gds/pair_mirror.gds --groups examples/pair_mirror/rings.toml || status=1; \
	exit $$status

# metal, vias and poly alone: every labelled net and the metal on each substrate or well's taps in one piece
check-nets: gds examples
	@status=0; for gds in $(GDS) build/gds/cmcd_pa.gds build/gds/pair_mirror.gds; do \
	  $(PYTHON) -m katrf.checks.nets $$gds || status=1; \
	done; \
	exit $$status

# every part of the N+ diffusion in the p-well within the kit's LU.b distance of a contacted substrate tie,
# which the kit's deck checks only for some part of each shape
check-latchup: gds examples
	@status=0; for gds in $(GDS) build/gds/cmcd_pa.gds build/gds/pair_mirror.gds; do \
	  $(PYTHON) -m katrf.checks.latchup $$gds || status=1; \
	done; \
	exit $$status

# the core's vss between every two pins, and from the switch pair's source bus to its nearest pin: from
# Magic's resistance extraction, whose network joins the tap regions through the substrate, and from the metal
# and vias alone, which hold the source bus within 0.1 ohm
RC := build/rc
SOURCE_BUS := -2,-14.14,2,-8.33
check-ground: build/gds/cmcd_pa.gds
	rm -rf $(RC) && mkdir -p $(RC)
	sed -e 's/^parasitics = "c"/parasitics = "rc"/' signoff/cmcd_pa.toml > $(RC)/cmcd_pa_rc.toml
	$(SIGNOFF) extract $(RC)/cmcd_pa_rc.toml cmcd_pa -D extracted= --out $(RC)/log --to $(RC)/out
	$(PYTHON) -m katrf.measure.ground --netlist $(RC)/out/cmcd_pa.spice \
	  --resext $(RC)/log/cells/cmcd_pa/rc/flat.res.ext --gds build/gds/cmcd_pa.gds --net vss \
	  --point source_bus=$(SOURCE_BUS) > $(RC)/ground_magic.txt; \
	  status=$$?; cat $(RC)/ground_magic.txt; exit $$status
	$(PYTHON) -m katrf.measure.ground_metal --gds build/gds/cmcd_pa.gds --net vss \
	  --point source_bus=TopMetal2:$(SOURCE_BUS) --max-point 0.1 > $(RC)/ground_metal.txt; \
	  status=$$?; cat $(RC)/ground_metal.txt; exit $$status

build/klvs/cmcd_pa/done: build/gds/cmcd_pa.gds cells/cmcd_pa.spice katrf/klvs.py
	$(PYTHON) -m katrf.klvs cmcd_pa build/gds/cmcd_pa.gds cells/cmcd_pa.spice build/klvs/cmcd_pa
	touch $@

build/klvs/pair_mirror/done: build/gds/pair_mirror.gds examples/pair_mirror/pair_mirror.spice katrf/klvs.py
	$(PYTHON) -m katrf.klvs pair_mirror build/gds/pair_mirror.gds examples/pair_mirror/pair_mirror.spice \
	  build/klvs/pair_mirror
	touch $@

build/klvs/%/done: build/gds/%.gds tests/cases/$$*/$$*.spice katrf/klvs.py
	$(PYTHON) -m katrf.klvs $* build/gds/$*.gds tests/cases/$*/$*.spice build/klvs/$*
	touch $@

signoff: gds examples
	$(SIGNOFF) run signoff/primitives.toml
	$(SIGNOFF) run signoff/cmcd_pa.toml

# the full input sweep of the core, outside CI
characterise:
	$(SIGNOFF) sim signoff/characterise.toml sweep --schematic

clean:
	rm -rf build
