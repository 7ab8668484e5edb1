Drawing a cell of one's own
===========================

A cell of one's own is drawn from the public classes of katrf, either from the
parameters of one primitive in a layout.toml or by a layout script that places
several primitives, draws guard rings around them and joins them. Beside its
drawing the cell has a hand-written schematic and its ring groups (rings.toml).
The kit's KLayout LVS deck, the guard-ring check, the net check and signoff
judge the three together.

examples/pair_mirror is such a cell. It holds a 2:5 nmos mirror of 4 um fingers
and a switch pair of two nmos of four 2 um fingers side by side, each group in a
ptap ring of its own, inside an outer ptap ring, all on vss. ``make`` draws it into
build/gds/pair_mirror.gds, and ``make test`` runs the kit's KLayout LVS deck, the
guard-ring check and the net check on it.

Building
--------

``python -m katrf.build FILE [FILE ...] --out DIR`` draws each layout.toml or
layout.py into DIR/CELL.gds, where CELL is the name of the top cell, and prints
the time taken and the sizing report. DIR is build/gds when ``--out`` is left
out. A refused parameter is printed on one line with its file, the parameter and
its value, and the command then exits with 1. katrf draws for ihp-sg13g2 only, and
refuses to draw when the environment sets PDK to any other kit.

A layout script defines ``draw(layout)``. It is handed a layout in which the
kit's PCell library is loaded (``katrf.kit.new_layout()``), draws the top cell
and everything below it there, and returns the top cell. The build prints the
script's own ``report()`` when it has one, and otherwise the report of every
primitive that the script binds to a name at module level, as examples/pair_mirror
does with MIRROR and PAIR. Every cell of the layout needs a name of its own, and
a primitive drawn without a name takes its default name, or that name with _2,
_3 and on when the default is taken. A primitive's ``draw(layout, name)`` makes the cell
``name`` and a few below it whose names begin with it, and ``GuardRing.draw``
makes ``CELL_ring``, then ``CELL_ring2`` and on, in the cell that it draws in.

Parameters of one primitive
---------------------------

A layout.toml draws one primitive as the top cell and the rings around it.

.. list-table::
   :header-rows: 1

   * - Key
     - Meaning
   * - ``cell``
     - name of the top cell and of the GDS file
   * - ``primitive``
     - ``SwitchPair``, ``RatioedMirror``, ``Transistor``, ``CapArray`` or
       ``Resistor``
   * - any parameter of that class
     - as in the tables below, ``names`` as an array of strings, any other key
       refused
   * - ``[currents]``
     - ``drain``, ``source`` and ``gate`` of a SwitchPair in mA RMS, which a
       SwitchPair must give
   * - ``[[ring]]``
     - one GuardRing with its parameters, drawn around all that is drawn before
       it, so that a second ring encloses the first. The first ring around a
       SwitchPair is joined in metal to the pair's tie, and must be of the tie's
       kind (ptap for nmos, ntap for pmos) and on the source net. A second ring
       of a kind already drawn is refused.

A primitive drawn this way is the top cell, so its pins are already where LVS
reads ports. tests/cases/switch_pair/layout.toml is a pair in one ptap ring.

Taps on separate pieces of metal meet only through the substrate or their well,
and both LVS decks take that as a join, so neither can tell a missing strap. The
build therefore joins the first ring to a SwitchPair's tie itself, and refuses a
ring that it cannot join. A second ptap ring around the first, for example, must be
drawn and joined by a layout script. ``python -m katrf.checks.nets GDS`` follows
metal, vias and poly alone and reports taps that lie on more than one piece of
metal.

Primitives
----------

Every primitive is a dataclass whose constructor checks and sizes it. A value
that the kit or the current refuses raises an error that names the parameter,
before anything is drawn. ``draw(layout, name)`` then draws the primitive into a
new cell and returns it, and ``report()`` gives its sizing. Lengths are in um on
the 5 nm grid, finger widths on the 10 nm grid and at least 0.3 um, and currents
in mA RMS. The limits of each parameter stand in the Design notes, in each
primitive's section.

SwitchPair
~~~~~~~~~~

``katrf.switch_pair.SwitchPair`` draws two switches, the second the mirror image
of the first, which share one source bus and one substrate tie.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Unit
     - Meaning
   * - ``kind``
     - nmos
     -
     - nmos or pmos, drawn as nmosHV or pmosHV
   * - ``fingers``
     - 24
     -
     - fingers of each device, an even number of at least 2
   * - ``finger_width``
     - 5.0
     - um
     - width of one finger
   * - ``length``
     - the kit's least
     - um
     - gate length, at least 0.45 um for nmos and 0.4 um for pmos
   * - ``currents``
     - 10.0, 10.0, 1.0
     - mA
     - ``Currents(drain, source, gate)`` of one device
   * - ``gate_contacts``
     - both
     -
     - gates contacted at both ends of every finger, or ``one`` end
   * - ``gap``
     - 4.0
     - um
     - space between the two devices' gate rows
   * - ``bus_width``
     - 4.0
     - um
     - widest drain and source bus
   * - ``max_strip_width``
     - the finger pitch less Mn.b
     - um
     - widest source and drain strip
   * - ``max_gate_bus_width``
     - 2.0
     - um
     - widest gate row and gate link
   * - ``names``
     - outp, outn, gatep, gaten, vss
     -
     - the two drains, the two gates and the common source

A ring drawn around the pair is joined to its tie with ``join_ring``.

.. list-table::
   :header-rows: 1

   * - Method
     - Meaning
   * - ``draw(layout, name)``
     - draws the pair into a new cell and returns it
   * - ``join_ring(layout, cell, ring, trans=None)``
     - draws a 1 um Metal1 strap in ``cell`` from the middle of the tie to the
       nearest inner edge of the innermost ring of ``ring``, a GuardRing drawn in
       ``cell`` around the pair, and returns the strap's box in um. ``trans``
       places the pair's cell in ``cell``, as ``katrf.route.place`` returns it
   * - ``check_ring(ring)``
     - refuses a ring that ``join_ring`` cannot join, one of another tap kind than
       ``tie_kind`` (ptap for nmos, ntap for pmos) or on a net other than the source

``join_ring`` also refuses a pair or a ring that is not drawn yet, and a ring whose
inner edge does not enclose the tie.

RatioedMirror
~~~~~~~~~~~~~

``katrf.mirror.RatioedMirror`` draws a current mirror whose units of two fingers
are interdigitated in one row.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Unit
     - Meaning
   * - ``kind``
     - nmos
     -
     - nmos or pmos
   * - ``finger_width``
     - 5.0
     - um
     - width of one finger
   * - ``length``
     - the kit's least
     - um
     - gate length of the mirror
   * - ``reference``, ``output``
     - 2, 16
     -
     - units of the reference and of the output, whose ratio is the mirror's
   * - ``legs``, ``leg_units``
     - 0, 0
     -
     - switched legs and units in each, taken from the output
   * - ``dummies``
     - 1
     -
     - dummy fingers at each end of a row
   * - ``cascode``
     - false
     -
     - a cascode for each output section
   * - ``cascode_length``
     - ``length``
     - um
     - gate length of the cascodes
   * - ``cascode_finger_width``
     - ``finger_width``
     - um
     - finger width of the cascodes
   * - ``current``
     - 0.5
     - mA
     - reference current
   * - ``arrangement``
     - interdigitated
     -
     - or ``separate``, the reference as a block of its own
   * - ``gap``
     - 5.0
     - um
     - between the blocks of the separate form
   * - ``names``
     - ref, out, src, cas
     -
     - reference, output, source and cascode gate

Transistor
~~~~~~~~~~

``katrf.transistor.Transistor`` draws one device with strapped source, drain and
gate.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Unit
     - Meaning
   * - ``kind``
     - nmos
     -
     - nmos or pmos
   * - ``width``
     - 1.0
     - um
     - total gate width, which the fingers share equally
   * - ``fingers``
     - 1
     -
     - finger count
   * - ``length``
     - the kit's least
     - um
     - gate length
   * - ``current``
     - 0.5
     - mA
     - drain current
   * - ``names``
     - d, g, s
     -
     - drain, gate and source, a gate equal to the drain making a diode

CapArray
~~~~~~~~

``katrf.cap_array.CapArray`` draws two mirrored halves of cmim units.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Unit
     - Meaning
   * - ``w``, ``l``
     - 10.0, 10.0
     - um
     - size of one unit
   * - ``rows``, ``columns``
     - 2, 2
     -
     - units of each half
   * - ``current``
     - 20.0
     - mA
     - current of each half
   * - ``gap``
     - 2.0
     - um
     - space between the halves
   * - ``max_bus_width``
     - 4.0
     - um
     - widest bus
   * - ``names``
     - pa, na, pb, nb
     -
     - top and bottom of half A, top and bottom of half B, the two bottoms
       allowed one net

Resistor
~~~~~~~~

``katrf.resistor.Resistor`` draws one rppd with strapped heads.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Unit
     - Meaning
   * - ``width``
     - 2.0
     - um
     - width of the body
   * - ``length``
     - 10.0
     - um
     - length of one stripe
   * - ``bends``
     - 0
     -
     - bends of the body
   * - ``current``
     - 1.0
     - mA
     - current through the resistor
   * - ``max_strap_width``
     - 2.0
     - um
     - deepest strap
   * - ``names``
     - a, b
     -
     - the nets of the first and the last head

GuardRing
~~~~~~~~~

``katrf.guard_ring.GuardRing`` is drawn by ``draw(layout, cell, enclose)`` in
``cell`` around ``enclose``, which is a box (x0, y0, x1, y1) in um, a cell, an
instance or a list of cells and instances. The ring is a subcell of ``cell``.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Unit
     - Meaning
   * - ``kind``
     - ptap
     -
     - ptap around nmos and passives, ntap around pmos
   * - ``width``
     - 0.5
     - um
     - width of the ring, at least 0.3 um
   * - ``clearance``
     - 1.0
     - um
     - from the enclosed device layers to the ring
   * - ``double``
     - false
     -
     - a second ring of the other kind outside the first
   * - ``spacing``
     - 1.0
     - um
     - between the rings of a double ring
   * - ``well``
     - true
     -
     - an ntap ring's NWell covers all that it encloses
   * - ``names``
     - vss
     -
     - the ring's net, and for a double ring the outer ring's net after it

Pins and places
~~~~~~~~~~~~~~~

Each primitive labels its ports on metal in its own cell, and after ``draw()`` its
``geometry`` gives places in um in that cell's coordinates.

.. list-table::
   :header-rows: 1

   * - Primitive
     - Pins
     - ``geometry`` and other results
   * - SwitchPair
     - drains at the middle of each drain bus and the source at the middle of the
       source bus on TopMetal1, gates on the outer gate links on Metal2
     - ``tie``, the substrate tie's box, and the buses of the left device
   * - RatioedMirror
     - reference and drain buses on Metal3, cascode gates on Metal1, source bus on
       Metal2
     - ``left``, ``right``, ``source_bus``, ``buses`` by net, ``top``
   * - Transistor
     - drain bus, source bus and gate pad on Metal2
     - ``drain``, ``source``, ``gate`` and ``outline``
   * - CapArray
     - top plates' buses on TopMetal1, bottom plates' buses on Metal5
     - ``top_bus`` and ``bottom_bus`` of half A, ``plan["width"]`` of a half
   * - Resistor
     - each strap on Metal2
     -
   * - GuardRing
     - the middle of each ring's lower side on Metal1, in ``cell``
     - ``outline``, the outermost ring's outer box, and ``inner_edges``, each
       ring's inner box

katrf.route serves the script that joins placed cells. ``place`` places a cell,
mirrored or turned, and returns its transformation. ``pin`` and ``pins`` read the
labelled pin boxes of a cell, moved by that transformation, and ``moved`` moves
any box of ``geometry``. ``wire`` draws a path of horizontal and vertical boxes,
and ``stack`` a box on every metal between two with full via arrays.

A script of one's own
---------------------

examples/pair_mirror/layout.py draws each group as a cell that holds the
primitive's cell and a GuardRing drawn around it. The mirror's ring is joined in
Metal1 to the mirror's source bus, and the pair's ring to the pair's tie by
``join_ring``. The pair's group lies 2 um to the right of the mirror's, the lower
edges of the two rings level. The outer ring is drawn around both groups, and a Metal1 bar joins
each group's ring to it.

The port labels of a placed primitive stay in its subcell, and so do those of a
ring drawn in a group cell. LVS reads ports in the top cell only. A script that
places primitives must therefore end with ``katrf.draw.lift_labels(layout,
top)``, which copies every pin shape and label of the cells below into the top
cell, or draw its own pins there with ``Canvas.pin``. After lifting, labels of
one name are one port, so they must lie on one net.

Schematic
---------

The schematic is a SPICE subcircuit of the top cell's name, kept in simulation
form. Each device is one line with its whole width and its finger count, such
as ``XO out ref vss vss sg13_hv_nmos w=40u l=0.45u ng=10`` for the example's five
output units. A SwitchPair is two such lines. A RatioedMirror has one line for
the reference and one for each output section and each cascode, and one more for
all its dummy fingers, every terminal on the source.

signoff's LVS reads ptap1 and ntap1 as wires, and the kit's KLayout deck extracts
a tap device only where a PCell tap lies. The schematic holds the tap lines that
the KLayout deck needs, and ``katrf.klvs`` turns their w and l into the area and
perimeter that the deck compares (Design notes, section LVS decks and tap
devices).

.. list-table::
   :header-rows: 1

   * - In the layout
     - In the schematic
   * - a SwitchPair's tie, joined in metal to no ring
     - ``XT1 vss sub ptap1 w=W l=0.78u``, the devices' bodies on ``sub``
   * - a SwitchPair's tie joined in metal to a ptap ring
     - ``XT1 vss vss ptap1 w=W l=0.78u``
   * - a pmos SwitchPair's tie
     - ``XT1 vdd well ntap1 w=W l=0.78u``, the bodies on ``well``
   * - a ptap ring
     - no line
   * - an ntap ring in a well that no PCell tap lies in
     - no line, the pmos bodies on the ring's net
   * - an ntap ring in the well of a pmos SwitchPair's tie
     - ``XT2 vdd well ntap1 a=A p=P``, the ring's area and perimeter

Of the primitives only a SwitchPair places a PCell tap, under its source bus.
Its width W depends on the fingers and the currents, and is read from the
``tie`` box after ``draw()``::

    from katrf import kit
    from katrf.switch_pair import Currents, SwitchPair

    pair = SwitchPair(fingers=4, finger_width=2.0, currents=Currents(2.0, 2.0, 0.5))
    pair.draw(kit.new_layout(), "scratch")
    x0, _, x1, _ = pair.geometry["tie"]
    print(f"w={x1 - x0:.3f}u l=0.78u")

This pair, the example's, has a tie of 14.1 um. The core-size pair of
tests/cases/switch_pair_core has 221.3 um, which the core's schematic gives as
``XT1 vss vss ptap1 w=221.3u l=0.78u``. The area and perimeter of an ntap ring
come from the KLayout deck's own netlist, RUN_DIR/CELL_extracted.cir after
``python -m katrf.klvs``. It holds one ntap1 for the well, the pair's tie and the
ring together, and the ring's share is that less the tie's w l and 2 (w + l).

Ring groups
-----------

rings.toml states what the guard-ring check must find in the layout, kept apart
from the script that draws it. ``katrf.checks.guard_rings`` reads these keys and
refuses a file with any other.

.. list-table::
   :header-rows: 1

   * - Key
     - Meaning
   * - ``devices``
     - MOS devices in the layout, each a diffusion island crossed by poly
   * - ``passives``
     - cap_cmim and rppd devices in the layout
   * - ``[[group]]``
     - one group, with ``name``, ``cell`` and ``tap``, and ``outer`` for a
       double ring
   * - ``name``
     - the group's name in the findings
   * - ``cell``
     - the cell whose every placement must lie in a closed ring of its own
       around its devices and no other
   * - ``tap``
     - ``ptap`` or ``ntap``, the kind of that ring
   * - ``outer``
     - the other kind, for a double ring, whose outer ring must then enclose
       the inner ring and the group's devices and no other device

.. list-table::
   :header-rows: 1

   * - Primitive
     - Devices
     - Passives
   * - SwitchPair
     - 2
     - 0
   * - RatioedMirror
     - 1 for each row, block and cascode row
     - 0
   * - Transistor
     - 1
     - 0
   * - CapArray
     - 0
     - 2 rows columns
   * - Resistor
     - 0
     - 1

Every device must also lie in a ring of its own tap, a MOS device near enough to
it, and one ptap ring must enclose everything (Design notes, section Guard-ring
check). A single primitive in one ring declares no group. The example
declares its two group cells, pair_mirror_mirror and pair_mirror_pair, and three
devices.

Checks
------

``python -m katrf.klvs CELL GDS SCHEMATIC RUN_DIR`` runs the kit's KLayout LVS
deck and passes only when its log says that the netlists match. ``python -m
katrf.checks.guard_rings GDS --groups rings.toml`` prints every finding with its
place and exits with 1 when there is one. ``python -m katrf.checks.nets GDS``
follows metal, vias and poly alone and exits with 1 when a net labelled in the top
cell lies on more than one piece of metal, when two names lie on one piece, or when
the metal on the taps of the substrate or of one NWell is more than one piece,
each finding with where its pieces lie. Both LVS decks join such pieces through
the substrate and pass them, so a ring that is not joined in metal to the
devices' ground is found only here. ``python -m katrf.checks.latchup GDS`` exits
with 1 when some part of the N+ diffusion in the p-well lies farther than the
kit's 20 um (LU.b) from a contacted substrate tie, each finding with the box of
that part and its distance. The kit's DRC deck passes a shape when any part of it
is near enough, so a wide row in a large ring is found only here. The Makefile
runs all four on the example. Its target ``examples`` draws
build/gds/pair_mirror.gds, ``make klvs`` runs the deck into
build/klvs/pair_mirror, ``make check-guards`` checks the rings with
examples/pair_mirror/rings.toml, ``make check-nets`` checks its nets, and ``make
check-latchup`` its ties. A cell of one's own in this tree is added by the same
five rules.

signoff judges a configuration's cells with the kit's DRC, Magic's extraction
compared by netgen, and every ``[[spec]]`` row at every corner on the extracted
netlist. A run that finds no row ends SIGNOFF FAIL, so a configuration of one's
own holds at least one bench and one row. ``--only drc,lvs`` runs the checks of
the layout alone and ends SIGNOFF PARTIAL. A configuration of the example reads
as follows, with the deck after it as benches/pair_mirror.sp::

    include = "signoff/primitives.limits.toml"

    [[cell]]
    name = "pair_mirror"
    layout = "build/gds/pair_mirror.gds"
    schematic = "examples/pair_mirror/pair_mirror.spice"
    parasitics = "rc"

    [[bench]]
    name = "mirror"
    deck = "benches/pair_mirror.sp"

    [[spec]]
    name = "ratio_error"
    figure = "mirror.ratio_error_pct"
    max = 1.0
    unit = "%"
    cell = "pair_mirror"
    about = "output current against 2.5 times the reference, the output at the reference's voltage"

::

    2:5 mirror ratio of pair_mirror

    xdut ref out outp outn gatep gaten vss pair_mirror
    vss vss 0 0
    iref 0 ref dc 0.4m
    eout out 0 ref 0 1
    vp outp 0 0
    vn outn 0 0
    vgp gatep 0 0
    vgn gaten 0 0

    .control
    op
    let ratio = -i(eout) / 0.4e-3
    let error = 100 * abs(ratio - 2.5) / 2.5
    echo "ratio_error_pct = $&error"
    .endc
    .end

The included file gives the kind, the kit and the corners tt, ss and ff. With
``parasitics = "rc"`` the extraction holds the wiring's resistance besides its
capacitance, so that the row judges the drawn mirror and not its devices alone.
Several cells whose files follow one pattern are listed in ``[library]``
instead, with ``cells`` and the paths ``layout = "build/gds/{cell}.gds"`` and
``schematic = "cells/{cell}.spice"``. ``signoff run CONFIG`` runs from the
project's root.
