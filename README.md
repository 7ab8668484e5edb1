# katrf-primitives

katrf is a Python layout library for the thick-oxide devices of IHP SG13G2
(sg13_hv_nmos, sg13_hv_pmos, cap_cmim and rppd). It draws with klayout.db, places
the kit's SG13_dev PCells and adds what RF layout needs on top of them: gate
contacts on both ends of every finger, drain and source straps sized by current
density, interdigitated ratioed mirrors, closed guard rings and MIM capacitor
arrays. A 2.4 GHz current-mode class-D driver and output stage, built from these
primitives, is the proof of the library. It is signed off on Magic's capacitance
extraction; with resistance extracted as well it misses pout and power gain at tt
and ss and drain efficiency at ss (signoff/pending).

## Quick start

On a fresh machine, from the repository root:

    make        # builds every layout and the core's extracted netlist into build/
    make test   # the test command, which CI calls

`make` needs Python 3.11 or newer with the packages of pyproject.toml
(`pip install -e .` in a virtual environment; `.ci/run` makes one in `.venv`),
and the kit under `$PDK_ROOT/ihp-sg13g2`. katrf refuses to draw when PDK names
another kit, so PDK must be unset or ihp-sg13g2 (the Makefile sets it). `make test` also runs the kit's KLayout
LVS deck on every test cell and on the core (`make klvs`), the guard-ring
check (`make check-guards`), the net check (`make check-nets`, metal, vias and
poly alone) and the latch-up check (`make check-latchup`, every part of the N+
diffusion within the kit's 20 um of a substrate tie) on every layout, and the
core's ground resistance from Magic's
resistance extraction (`make check-ground`). `make signoff` runs both sign-off
configurations. `make characterise` runs the full input sweep of the core, from
20 dB below to 6 dB above the rated drive at tt, ss and ff, outside CI.

## Running one bench

A bench of the core runs alone, on the extracted netlist and at one corner, with

    . .venv/bin/activate
    make
    signoff sim signoff/cmcd_pa.toml tran --corner tt

which prints every figure of the bench and the rows that it holds; `--schematic`
runs the schematic instead. `make` draws the core and extracts it: signoff's
Magic extraction writes build/extracted/cmcd_pa.spice, and `python -m
katrf.netlist` joins its parallel fingers into build/extracted/cmcd_pa.merged.spice,
the netlist that signoff simulates. The post
scripts are modules of katrf (for example `python3 -m katrf.measure.tran`), so
the environment that holds the project must come first on the PATH. `.ci/run`
sets it, and `make signoff` and `make characterise` put `.venv/bin` first when
`.venv` exists. Each run leaves its deck, log and
records under build/signoff/cmcd_pa.sim.tran/spec/, and the figures of all its
runs in spec/table.md and spec/values.csv there. `make characterise` leaves its
table in build/signoff/characterise.sim.sweep/spec/table.md, with the output
power, drive margin and common-mode purity at every level.

The core's vss resistance can also be read from its metal and vias alone, with
no extraction run, by

    python -m katrf.measure.ground_metal --gds build/gds/cmcd_pa.gds --net vss \
      --point source_bus=TopMetal2:-2,-14.14,2,-8.33

It prints the table of `make check-ground` from KLayout's own resistance
extractor, with the sheet and per-cut resistances of the kit's Magic rules. Magic's
figures are lower, because its network joins the taps of vss through the substrate.

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off: DRC, LVS, extraction and the benches on the extracted netlists, configured in signoff/*.toml |
| KLayout 0.30 and its Python module | drawing, the kit's PCells and the kit's DRC and LVS decks |
| Magic and Netgen | extraction and LVS, run by signoff |
| ngspice 45 | every bench, with the kit's models |

`signoff run signoff/NAME.toml` runs every check of a configuration. Its last line
is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item stands in signoff/pending with its reason, which CI prints.

Every package that pyproject.toml names (klayout, numpy, scipy, scikit-rf, matplotlib,
pytest) is served by the package index, so none is replaced. psutil is listed
too, because the kit's PCell library imports it.

## Layout

| Path | Contents |
|---|---|
| katrf/ | kit access, strap sizing, the primitives and the hand analysis (katrf/hand.py) |
| katrf/route.py | wires, via stacks and pin look-up for layout scripts |
| katrf/netlist.py | joins the parallel fingers of Magic's netlist of the core |
| katrf/checks/ | the guard-ring check and the net check |
| katrf/measure/ | post scripts of the benches, the study's measurements and the ground resistance |
| tests/cases/ | test cells: layout parameters or scripts, ring groups and hand-written schematics |
| tests/faults/ | deliberate test bugs that signoff's fault entries plant |
| cells/ | the hand-written schematic of the core, cmcd_pa |
| layout/ | the core's layout script, drawn from the primitives, and its ring groups |
| benches/ | ngspice decks of the core, run by signoff |
| models/ | the Q = 10 inductor model of the benches, never placed in a signed-off cell |
| signoff/ | sign-off configurations, the copied locked limits and the pending list |
| doc/ | design notes, the design review and the guide to drawing a cell of one's own (doc/using.rst) |
| examples/ | the guide's example, a cell drawn by a script of its own from the primitives |

The locked limits in signoff/*.limits.toml are copies of the locked files and are
never edited here.
