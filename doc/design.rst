Design notes
============

Switch pair
-----------

``katrf.switch_pair.SwitchPair`` draws the two switches of the CMCD output stage
from the kit's ``nmosHV`` PCell (``pmosHV`` for a pmos pair). The second device is
the mirror image of the first about the vertical centre line, so every strap, via
and bus of one switch has an equal twin in the other. Each half holds one PCell
with all its fingers, and the library adds everything around it:

* gate poly extended past both ends of every finger, with a column of contacts at
  each end (one end only when ``gate_contacts = "one"``);
* a gate row on Metal1 and Metal2 above and below the channel, joined by Metal2
  links on both sides of the device, with Via1 along the whole row;
* source and drain strips on Metal1, Metal2 and Metal3 over every diffusion strip;
* drain strips rising on Metal3 over the upper gate row to a drain bus, source
  strips falling to a common source bus below the lower gate row;
* drain and source buses stacked on Metal4, Metal5 and TopMetal1;
* a substrate tie (``ptap1``, or ``ntap1`` in a common NWell for pmos) under the
  source bus, strapped to the source strips;
* port labels on metal: drains on TopMetal1, gates on Metal2, the common source on
  TopMetal1.

A ring drawn around the pair is joined to the tie by ``join_ring``, a Metal1 strap
1 um wide from the middle of the tie to the ring's nearest inner edge. Without it
the ring and the tie would meet only through the substrate (or, for a pmos pair,
through the well), which both LVS decks take as a join, so a missing strap would
pass them. ``join_ring`` refuses a ring of the other tap kind, a ring on a net
other than the source, and a ring that does not enclose the tie.

Strap sizing
~~~~~~~~~~~~

``katrf.straps`` sizes every strap and via array from the RMS current of its net,
with the limits of the SG13G2 Process Specification, section 2.15 (11 years at
105 C):

.. list-table::
   :header-rows: 1

   * - Layer
     - Narrow line
     - Wide line
   * - Metal1
     - 0.36 mA for 0.16 to 0.36 um
     - 1 mA/um
   * - Metal2 to Metal5
     - 0.6 mA for 0.2 to 0.3 um
     - 2 mA/um
   * - TopMetal1
     -
     - 15 mA/um
   * - TopMetal2
     -
     - 16 mA/um

Each contact carries 0.3 mA, Via1 to Via4 0.4 mA, TopVia1 1.4 mA and TopVia2
10 mA. Layers stacked at one width share a current in proportion to their sheet
conductance, with the typical sheet resistances of section 2.13 (110 mohm/sq on
Metal1, 88 mohm/sq on Metal2 to Metal5, 18 mohm/sq on TopMetal1), and every layer
of the stack must meet its own limit. A strap shared by several nets is sized for
the largest of them. Where the current needs more width or more cuts than the
room given, sizing raises ``SizingError`` before anything is drawn. The message
gives the net, the current and the layer of the stack that needs the most width,
whether its current or its own least width sets that need.

The currents that the pair is sized for are given per device: the drain and
source RMS current and the gate RMS current. Each diffusion strip carries the
device current divided by half the finger count. Above the channel a drain strip
continues on Metal3 alone, so the strip is also sized for the whole strip current
on Metal3. The gate pin feeds one row, so every gate row and link is sized for the
whole gate current. The common source bus carries the source current of both
devices.

Kit access
~~~~~~~~~~

``katrf.kit`` registers the kit's SG13_dev library in plain Python (the klayout
module) and inside ``klayout -zz``, and reads design rules from the kit's
sg13g2_tech.json. Finger widths under 0.3 um or off the 10 nm grid are refused
with an error naming the value, because the kit's PCells draw such devices without
contacts.

The kit's PCell library preprocesses each PCell module into the temp folder under
a fixed name (``<module>_pre.py``), imports it and deletes it. Two builds that
share a temp folder therefore delete each other's files, and one of them stops
with FileNotFoundError. signoff builds its fault copies side by side and users run
``make -j``, so ``kit.load_pcells`` points Python's temp folder at a new folder of
its own for the import alone, then restores the caller's and removes the new one.
The kit is left as installed, because every machine takes it from the PDK. The
tests start eight builds of different cells together on one temp folder in three
rounds, and ``make -j8 gds`` from an empty build folder, and each time find the
temp folder empty afterwards.

Test cells
~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Cell
     - Devices
     - Sized for (per device)
     - Purpose
   * - switch_pair
     - 2 x sg13_hv_nmos, 24 fingers of 5 um, L = 0.45 um
     - 10 mA drain and source, 2.5 mA gate
     - a fifth of the core's 600 um switch, contacted at both ends
   * - switch_pair_oneside
     - as switch_pair
     - as switch_pair
     - the same fingers contacted at one end, for the gate-resistance study
   * - switch_pair_pmos
     - 2 x sg13_hv_pmos, 24 fingers of 5 um, L = 0.4 um
     - 5 mA drain and source, 2.5 mA gate
     - the pmos form, common source on vdd
   * - switch_pair_core
     - 2 x sg13_hv_nmos, 120 fingers of 5 um, L = 0.45 um
     - 40 mA drain and source, 16 mA gate
     - the core's switch pair at full size
   * - guard_ring
     - 2 x sg13_hv_nmos and 2 x sg13_hv_pmos, 4 fingers of 2 um
     - 2 mA drain and source, 0.5 mA gate
     - a double ring, a well ring and an outer ring, and the guard-ring faults
   * - cap_array
     - 2 x 4 cap_cmim of 10 um x 10 um
     - 23 mA a half
     - a piece of the core's tank capacitor
   * - resistor
     - 1 x rppd, 2 um x 15.205 um
     - 1 mA
     - the core's 2 kohm gate bias resistor
   * - cap_array_narrow
     - 2 x 4 cap_cmim of 1.14 um x 1.15 um
     - 4 mA a half
     - units narrower than TopMetal1, with widened straps
   * - resistor_one_bend
     - 1 x rppd, 1 um x 3 um, one bend
     - 0.9 mA
     - both heads at one end, with pulled-in Metal2

The core-size cell is sized from the plan's study point (13.3 dBm at 56 % drain
efficiency at VDD_PA = 1.0 V), which draws about 38 mA from VDD_PA, so each switch
carries about 27 mA RMS. Sizing for 40 mA leaves room for VDD_PA = 1.1 V and a
wider switch. The gate current is that of about 1.4 pF of gate and Miller
capacitance driven with 1.1 V at 2.4 GHz, 16 mA RMS.

Each cell has its layout parameters (layout.toml) or its layout script
(layout.py), its ring groups (rings.toml) and a hand-written schematic in
tests/cases. The nmos pairs, the array and the resistor lie in a ptap ring on vss,
and each nmos pair's ring is joined in Metal1 to the pair's own tap by the build.
The pmos pair lies in an ntap ring on vdd, joined in Metal1 to the pair's own tap,
inside a ptap ring on vss. All nine are clean in signoff's DRC, LVS and
extraction and in the guard-ring check, and all but resistor_one_bend in the kit's
KLayout LVS deck (see Resistor). The four mirror cells are listed with their
primitive under Ratioed mirror.

Characterisation
~~~~~~~~~~~~~~~~

The bench benches/switch_pair.sp holds both gates at 2.1 V, the peak of the
planned gate waveform (1.0 V of bias and 1.1 V of amplitude), with 50 mV across
each switch, and reads the on-resistance of each. An AC analysis at 2.4 GHz then
reads the gate input admittance Y of one switch, with its drain and source held at
AC ground, and gives Rg = Re(1/Y), Cg = Im(Y) / (2 pi f) and the gate corner
1 / (2 pi Rg Cg). benches/switch_pair_pmos.sp reads the pmos pair's on-resistance
at VSG = 2.5 V.

The rows in signoff/primitives.toml are limits of the project:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Reason
   * - ron_match
     - at most 1 %
     - systematic difference of the two switches after extraction, which a
       mirrored layout must keep near zero
   * - ron_match_mismatch
     - at most 1 % in every one of 30 mismatch samples
     - a difference d between the switches makes the two half-sine drain
       voltages differ by about d Ron / (R + Ron); with Ron about 3 ohm for a
       600 um switch and R = 50 ohm per side, 1 % gives about 0.06 %, an even
       harmonic near -65 dBc, far inside the -30 dBc second-harmonic row
   * - gate_corner
     - at least 24 GHz
     - ten times the carrier, so that the gate RC does not slow the switching
       edges
   * - ron_match_pmos, ron_match_core
     - at most 1 %
     - as ron_match, for the pmos pair and the core-size pair
   * - gate_corner_core
     - at least 24 GHz
     - as gate_corner, for the core-size pair
   * - gate_resistance_ratio
     - at least 2 (stretch)
     - the gate-resistance study below

Results of ``signoff run signoff/primitives.toml`` on 2026-12-23 (SIGNOFF PASS),
read from its run logs under build/signoff/primitives/spec:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 27 C
     - ss, 85 C
     - ff, -40 C
   * - Ron of each switch of switch_pair (ohm)
     - 18.39
     - 24.06
     - 13.47
   * - ron_match (%)
     - 4.1e-6
     - 3.4e-6
     - 4.9e-6
   * - Rg of switch_pair, both ends (ohm)
     - 2.51
     - 2.49
     - 2.54
   * - Rg of switch_pair_oneside, one end (ohm)
     - 2.99
     - 2.98
     - 3.01
   * - Cg of switch_pair (fF)
     - 305
     - 294
     - 318
   * - gate_corner (GHz)
     - 207.6
     - 217.7
     - 197.6
   * - Ron of each switch of switch_pair_core (ohm)
     - 4.09
     - 5.22
     - 3.10
   * - Rg and Cg of switch_pair_core (ohm, pF)
     - 0.561, 1.71
     - 0.555, 1.65
     - 0.568, 1.77
   * - gate_corner_core (GHz)
     - 166.1
     - 173.8
     - 158.4
   * - Ron of each switch of switch_pair_pmos (ohm)
     - 49.71
     - 67.34
     - 36.71

Over 30 mismatch samples at tt the largest ron_match was 0.93 % (sample 10), close
to the 1 % bound.
Without wiring the devices give 16.65 ohm (120 um) and 3.33 ohm (600 um) at tt
(tests/cases/switch_study/ron_intrinsic.sp), so the extracted wiring adds 1.74 ohm
(10 %) to each switch of the small pair and 0.76 ohm (23 %) to each switch of the
core-size pair. The ports of the test cells sit at the middle of each drain bus and
of the common source bus. The core layout should join its tank and chokes to the
drain buses along their length rather than at one point, because the bus
resistance is a large part of that 0.76 ohm.

Gate resistance
~~~~~~~~~~~~~~~

A finger fed from one end is a distributed RC line and presents a third of its
poly resistance, R_sheet W_f / (3 L). Fed from both ends it presents a twelfth,
R_sheet W_f / (12 L). ``katrf.hand.gate_resistance`` gives these figures for a
device of many fingers.

.. list-table::
   :header-rows: 1

   * - Source
     - Both ends (ohm)
     - One end (ohm)
   * - Hand, poly over the channel at 7 ohm/sq (salicided poly, SG13G2 Process
       Specification, section 2.7), 24 fingers of 5 um, L = 0.45 um
     - 0.27
     - 1.08
   * - Hand, as above, with three contacts of 15 ohm at each contacted end
       (section 2.14)
     - 0.37
     - 1.29
   * - Kit model alone, one instance with ngcon = 2 or 1
       (tests/cases/switch_study/psp_ngcon.sp)
     - 36.08
     - 38.35
   * - Extracted test cells at tt (signoff bench above)
     - 2.51
     - 2.99

Extraction does not show the one-end penalty of the poly over the channel. Magic
extracts one device for each finger, and the kit's sg13_hv_nmos subcircuit calls
its model with ngcon = 2 whatever the drawing, so both cells are simulated as if
contacted at both ends. What extraction does see is the wiring: the poly outside
the channel, the contacts and the metal rows, about 0.17 ohm for the pair against
0.65 ohm for one-end contacting, beside the 2.34 ohm that the model adds for 24
separate fingers (tests/cases/switch_study/psp_fingers.sp). The stretch row gate_resistance_ratio therefore reads 1.19 and is
listed as a miss. The model's own channel term, 2.27 ohm between ngcon = 1 and 2
for 24 fingers, agrees with the hand figure at the model's sheet resistance of
20 ohm/sq (2.31 ohm) within 2 %, which pytest checks in tests/test_hand.py. Added
to the extracted one-end cell it gives about 5.3 ohm against 2.51 ohm, a ratio
of 2.1.

Note that one instance with many fingers (ng = 24) carries the model's fixed gate
resistance rgo = 35 ohm once, undivided, while the extracted layout carries it
once for every finger. A schematic of the core that draws a switch as one
instance with ng = 120 would therefore see a gate resistance near 36 ohm instead
of under 1 ohm, so the core schematic must draw its switches finger by finger to
match the layout.

Guard rings
-----------

``GuardRing`` (katrf/guard_ring.py) draws a closed ring of tap diffusion around a
box or around a list of cells and instances. A ptap ring carries pSD with the
kit's 0.03 um enclosure (pSD.c1), and an ntap ring lies in NWell with 0.24 um of
enclosure (NW.e). Metal1 covers the whole ring, and one row of contacts runs along
its centre line at the kit's pitch (Cnt.a plus Cnt.b) or up to 5 nm wider, so that
every side ends in a corner contact. The terminal is labelled on Metal1 at the
middle of the lower side, in the cell that the ring encloses.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Rule
   * - kind
     - ptap
     - ptap around NMOS, ntap around PMOS
   * - width
     - 0.5 um
     - at least 0.30 um, one contact and its diffusion enclosure on both sides (Cnt.a and twice Cnt.c)
   * - clearance
     - 1.0 um
     - from the enclosed shapes on Activ, GatPoly, Cont, pSD, Metal1, ThickGateOx and Substrate, and on NWell for a ptap ring
   * - double
     - off
     - adds a ring of the other kind outside the first, with its own net name
   * - spacing
     - 1.0 um
     - between the two rings of a double ring, at least 0.48 um (NW.e and NW.f)
   * - well
     - on
     - an ntap ring's NWell covers all that it encloses; the outer ntap ring of a double ring gets a band of NWell only

An ntap ring shares the NWell of the PMOS that it encloses, so NWell is not
cleared. The buses on Metal2 and above pass over a ring. A ring narrower than the
kit allows, a width, clearance or spacing off the 5 nm grid, an empty box, an
empty list or cells with no shapes on those layers raise ``RingError`` before
anything is drawn.

The pytest cases (tests/test_guard_ring.py) hold the pSD of a ptap ring over all
of its Activ with the 0.03 um enclosure, and the contacts at the kit's spacing on a
side where the 5 nm of margin decides between ten and eleven cuts. The kit's DRC
does not flag a pSD that stops short of the ring's diffusion, because pSD.c1
measures only the Activ inside pSD. The kit's DRC deck (run_drc.py without
density) passed a ring around a 2 um box with the right end of its top pSD box,
or the outer edge of its right one, drawn 0.03 um inside the ring's outer edge
instead of 0.03 um outside it, in runs of 2026-12-23. That part of the tap is
then left without its p+ implant, and only the pytest case finds it.

Guard-ring check
~~~~~~~~~~~~~~~~

``python -m katrf.checks.guard_rings GDS --groups rings.toml`` reads the flattened
top cell. A MOS device is a diffusion island crossed by GatPoly, and it is a PMOS
when its gates lie in NWell. A cap_cmim is a MIM shape and an rppd a PolyRes
shape. Tap diffusion is the rest of Activ, ptap with pSD and
outside NWell, ntap in NWell without pSD. A ring is closed when two loops run
around the same hole of its tap diffusion under Metal1: its contacts, each grown
by half the contact gap and clipped to that tap, and a band of that tap no
narrower than the least ring width, 0.30 um (``katrf.guard_ring.min_width()``,
Cnt.a and twice Cnt.c). The contact loop's hole is the ring's inside. The check
prints each finding with its place in um and exits with 1, and it exits with 2 on
a layout or group file that it cannot read, a layout with no top cell or several,
or a group file with an unknown key or a wrong outer.

The band is what is left of the tap under Metal1 once it is sized down by
149.5 nm, half a database unit under half the least width (the sizing runs at
twice the scale): a side of 0.30 um keeps a sliver, and one of 0.295 um, the next
on the grid, is gone. Four bars of tap that touch only at their corners merge
into one polygon with a hole, and so does the chain of their contacts, so the
contact loop alone passed them as a closed ring; the sizing parts them at the
corners, as it cuts a side narrowed under 0.30 um. The tap is not sized back up,
as in an opening, because the bars would then touch at their corners again and
merge.

The group file gives ``devices`` and ``passives``, the numbers of MOS and of
passive devices, and a ``[[group]]`` table for each group cell with ``name``,
``cell`` and ``tap``, the kind of the ring around the group. A group drawn in a
double ring also gives ``outer``, the kind of the second ring around the first,
which is the other kind (``tap = "ptap"`` with ``outer = "ntap"``). An outer that
is not ptap or ntap or is the kind of its tap, and any other key, are refused. A
file without outer reads as before.

.. list-table::
   :header-rows: 1

   * - Finding
     - Rule
   * - device count
     - the layout holds exactly the numbers of MOS and of passive devices that the group file states
   * - open ring
     - a tap shape whose outline holds a device but that has no hole, whose contacts leave a gap wider than 0.5 um, or that is narrower than 0.30 um somewhere along it or whose sides meet only at a corner
   * - device ring
     - every NMOS, cap_cmim and rppd lies inside a closed ptap ring and every PMOS inside a closed ntap ring
   * - distance
     - the innermost such ring of a MOS device lies at most 10 um from its diffusion
   * - group ring
     - every placement of a declared group cell has a closed ring of its declared tap kind around its devices and no other device
   * - double ring
     - a group that gives outer also has a closed ring of that kind around its tap ring and its devices alone, and no placement's cell draws more closed rings around its devices alone than its group declares
   * - outer ring
     - one closed ptap ring encloses every device and every other closed ring

The contact gap of 0.5 um passes the evenly spaced rows that ``GuardRing`` draws
(at most 0.19 um between contact edges in the seven test cells, read from their
GDS on 2026-12-23, and under 0.5 um on any side longer than 1 um) and fails a row
with one contact missing,
which leaves at least 2 Cnt.b plus Cnt.a, 0.52 um. The distance limit of 10 um is
half the kit's latch-up limits (LU.a, LU.b) and clears the 8.4 um of the
core-size pair, whose gate rows of 16 mA are 7 um wide on each side. It finds a
group ring that is missing only where the next ring out lies farther than that,
so each group is also declared in the layout's rings.toml, kept apart from the
layout script. The group rule then finds a small group whose devices lie within
10 um of the outer ring once its own ring is gone (case 3 of the second review),
and a group of passives, which has no distance rule, once its ring is gone.

``make check-guards`` runs the check on every test cell with its
tests/cases/CELL/rings.toml. In the run of 2026-12-23 every cell passed, and in
that of 2026-12-24, with the width band and the outer ring of guard_ring's nmos
group declared, every test cell and the core passed again. The
devices of switch_pair, switch_pair_oneside and switch_pair_pmos lie 2.4 um inside
their innermost ring of the right kind, those of switch_pair_core 8.4 um and those
of guard_ring 1.88 um. The pytest cases (tests/test_guard_rings.py, layouts drawn
by tests/cases/guard_check/draw.py) cover a closed ring, a ring cut over one
contact pitch, one missing contact at the gap limit, a missing ring, nested rings
with the outer or one group ring removed, the small group of the second review, a
PMOS in an ntap ring and in a ptap ring only, two devices at unequal distances in
both orders and both placements, the distance limit, passives with and without a
ring, a resistor group with its ring removed, and missing, empty, garbled and
cell-less layouts and broken group files. For the width band they cover four bars
touching at their corners, corner joints and a narrowed side of 0.30 um (pass)
and 0.295 um (fail), and a ring drawn at 0.30 um. For double rings they cover a
group declared with its outer ring and drawn in full, without its ntap ring, with
its ntap ring cut into four bars apart or touching at their corners, and with its
ptap ring cut; the full double ring declared as a single ring; a single ring
declared in the older form; the guard_ring cell with its group file; and a wrong,
misspelt or listed outer.

Latch-up check
~~~~~~~~~~~~~~

The kit's rule LU.b asks that every part of the N+ diffusion in the p-well lie
within 20 um of a substrate tie. The kit's DRC deck, which signoff's drc runs,
flags a shape only when no part of it comes within that distance, so a wide shape
passes when one end is near a tie. ``make check-latchup``
(katrf/checks/latchup.py) measures every part, on every test cell, the core and
the example, and fails on any part beyond the limit.

The check derives its layers as the deck does. The p-well is the top cell's box
outside NWell and PWell:block, N+ diffusion is Activ outside pSD and nSD:block,
and a tie is Activ under pSD in the p-well. A tie counts only when it holds a
contact. The deck's digisub gap is left out, because no layout here draws
digisub. Each tie is grown by a polygon of 256 sides with its corners on a circle
of the limit's radius, rounded to the nm, which is exact along the axes and within
2 nm of the circle in other directions. For every N+ shape that the grown ties do
not cover, the check bisects the distance at which they would, and prints it to
5 nm above with the box of the part beyond the limit. ``python -m
katrf.checks.latchup GDS`` exits with 1 on a finding and with 2 on a layout that
it cannot read, and ``--limit`` gives another distance in um.

The pytest cases (tests/test_latchup.py, layouts drawn by
tests/cases/latchup/draw.py) cover an edge at exactly 20 um (pass) and 20.005 um
(fail) along an axis, a corner at 19.99 and 20.01 um off the axes, a shape 60 um
wide with a tie 2 um from one end, which the deck's form passes and the check
fails at the hand figure of 62 um, the nearer of two ties at unequal distances
drawn in both orders, two shapes at unequal distances in both orders, a ptap
without a contact, a tie in an NWell and an N+ tap in an NWell, a layout with no
N+ diffusion, and missing, empty, garbled, blank and ambiguous layouts and bad
limits.

In the CI run of a clean clone of commit f5eebdf every layout passed. On that
commit's core the check at ``--limit 16`` reads 16.03 um for the farthest part of
the N+ diffusion, the middle of the top edge of each driver mirror's diffusion,
and passes at 16.03 um. The hand figure is the same, from the mirror's diffusion
edge at y = -161.21 um to the top of the ptap bar under it at -177.24 um (section
Layout of the core).

Guard-ring test cell
~~~~~~~~~~~~~~~~~~~~

guard_ring (tests/cases/guard_ring/layout.py) holds two groups, each a subcell, in
an outer ptap ring on vss. The nmos group is a pair of sg13_hv_nmos (4 fingers of
2 um) in a double ring, ptap on vss inside and ntap on vdd outside. The pmos group
is a pair of sg13_hv_pmos of the same size in an ntap ring on vdd. Each group's
inner ring is joined in Metal1 to the pair's own tap by ``join_ring``, and a Metal1
strap joins the two vdd rings. A Metal2 bridge 1 um wide, with Via1 on the nmos
group's ptap ring and on the outer ring, crosses the ntap half and joins the two
ptap rings, so that every vss tap lies on one piece of metal. The group file
declares both groups, the nmos group with both halves of its double ring
(``tap = "ptap"``, ``outer = "ntap"``). The cell is clean in signoff's DRC, LVS
and extraction and in the kit's KLayout LVS deck. signoff has no substrate model,
so the ring's isolation is not measured and the cell has no characterisation row.

Two fault entries in signoff/primitives.toml plant the ring faults of the plan in
copies of this layout script. tests/faults/guard_ring_outer.patch leaves out the
outer ring and its Metal2 bridge, and ``make check-guards`` prints the outer-ring
finding. tests/faults/guard_ring_group.patch leaves out the nmos group's rings
while its devices stay inside the outer ring, and the group-ring finding is
printed. The distance rule alone does not see the second fault, because the outer
ring then lies within 10 um of the nmos devices. Both were caught in the
``signoff run signoff/primitives.toml`` of 2026-12-23.

Two more entries plant the misses of the guard-ring issue.
tests/faults/guard_ring_outer_corners.patch cuts the corner squares out of the
outer ring, so that its four sides touch only at their corners, and the open-ring
finding of the width band is printed. tests/faults/guard_ring_double_ntap.patch
draws the nmos group's ring without its ntap half, and without the vdd strap to
it, and the finding of the missing ntap ring is printed. The check as it was
before the width band and the outer key passed both. All four entries were caught
in the ``signoff run signoff/primitives.toml --only faults`` of 2026-12-24, and
again in a whole run of the same day with the patches written anew for the bridge.

Capacitor array
---------------

``CapArray`` (katrf/cap_array.py) draws the tank capacitor of the output stage as two
halves of unit MIM capacitors, each unit a ``cmim`` PCell of the kit. Half B is the
mirror image of half A about the vertical centre line, so that every plate, strap
and bus of one half has an equal twin in the other. The halves can be
cross-joined, half A's top plate and half B's bottom plate to one drain and the
other two to the other, so that each drain sees the same top-plate and
bottom-plate parasitics, or they can share their bottom net. The core uses the
shared bottom, with the top plates on outp and outn and both bottoms on the
centre tap ctm.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
   * - ``w``, ``l``
     - unit size in um, on the 5 nm grid, each at least 1.14 um (Mim_a), with an
       area from 1.3 um2 (Mim_f) to 5625 um2 (Mim_g)
   * - ``rows``, ``columns``
     - units of each half, at least 1 each
   * - ``current``
     - RMS current of each half in mA
   * - ``gap``
     - space between the halves in um, at least 1.64 um (TM1_b)
   * - ``max_bus_width``
     - widest bus allowed in um
   * - ``names``
     - top of A, bottom of A, top of B, bottom of B, all different except that
       the two bottoms may share a net (a centre-tapped tank)

Each half holds its units in rows and columns. A TopMetal1 strap covers every
column of top plates and runs into a TopMetal1 bus above the units. Where a unit
is narrower than the 1.64 um minimum of TopMetal1, the strap is widened and the
columns are spaced to keep TM1_b between straps and MIM.e to the next unit. The
bottom plates of a half are one Metal5 sheet that reaches down to a bus below the
units. That bus is Metal5 alone where Metal5 meets the current within
``max_bus_width``, and otherwise Metal5 and TopMetal1 joined by a TopVia1 array.
The ports are labelled on metal at the middle of each bus, the top plates on
TopMetal1 and the bottom plates on Metal5. Where the bottoms share a net, both
bottom buses carry its label, and the layout around the array joins them.

Sizing follows the strap rules above. The top bus is sized for the whole current
of the half, and so is the bottom bus, with its TopVia1 count where it is stacked.
The Metal5 sheet must carry the whole current across its width into the bus. A
current that no strap meets within the allowed width raises ``SizingError`` before
anything is drawn, and so do bad sizes, counts, gaps and names.

Test cell
~~~~~~~~~

tests/cases/cap_array holds 2 x 2 units of 10 um x 10 um a half, 0.6064 pF, with
four ports (pa, na, pb, nb) so that each half can be measured alone, inside a ptap
ring on a fifth port, vss. It is sized
for 23 mA. A 3.5 V peak differential swing at 2.4 GHz drives 37.3 mA RMS per pF,
which is 22.6 mA for the half. The top bus is 1.64 um of TopMetal1. The bottom bus
is 1.96 um of Metal5 and TopMetal1 with 26 TopVia1, 17 of which the current needs.

tests/cases/cap_array_narrow holds 2 x 2 units of 1.14 um x 1.15 um a half, near
the kit's least side and area (Mim_a, Mim_f), sized for 4 mA. Its plates are
narrower than TopMetal1's 1.64 um, so each strap is widened about the middle of
its plate and the kit's decks judge that form too.

The nominal value of a unit is that of the kit model, 1.5 fF/um2 of area and
0.04 fF/um of perimeter (cmim_caspec and cmim_cpspec), so a 10 um unit is 150 fF +
1.6 fF = 151.6 fF.

Characterisation
~~~~~~~~~~~~~~~~

The bench benches/cap_array.sp drives the top plate of each half with 1 V AC at
2.4 GHz while the other three terminals and vss are held at ground. It reads C = Im(Y) /
(2 pi f) and Q = Im(Y) / Re(Y) from the admittance Y at the driven port, and
compares C with the nominal 0.6064 pF. The capacitance seen this way includes the
wiring of the driven plate to ground, to its own bottom plate and to the other
half.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Reason
   * - cap_error
     - at most 12 %
     - the cap_wcs and cap_bcs corners move the area term by 10 %, which is 9.9 %
       of the nominal value because the perimeter term does not move, and the
       temperature coefficients add under 0.03 % between -40 and 85 C. The plate
       wiring adds capacitance at every corner. A hand count with Magic's
       coefficients for the drawn straps and buses gives 11.9 fF (2.0 %) from the
       straps over the Metal5 sheet, the top bus over the substrate and the
       coupling to the other half, and 13.6 fF (2.2 %) with the sidewall between
       the strap ends and the bottom bus. The bound allows 2 % for the wiring.
   * - cap_match
     - at most 0.07 %
     - the kit's mismatch model gives a unit a 1-sigma spread of 1 % over the
       square root of its area in um2, 0.1 % for 100 um2, so two halves of four
       units differ by 0.07 % (1 sigma). The layout must add less than that.
   * - cap_match_mismatch
     - at most 0.25 % in every one of 30 mismatch samples
     - 3.5 sigma of the difference above, 0.0707 %, so that a layout that keeps the
       halves equal passes all 30 fixed-seed samples with a probability of 0.99
   * - cap_q
     - at least 100
     - the chokes have Q = 10, and a capacitor with Q of 100 or more keeps its loss
       under a tenth of theirs

Results of ``signoff run signoff/primitives.toml`` on 2026-12-23 (SIGNOFF PASS),
read from its run logs, with the schematic figures from
``signoff sim signoff/primitives.toml cap_array --schematic`` at each corner:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 27 C
     - ss, 85 C
     - ff, -40 C
   * - C of each half, extracted (pF)
     - 0.6163
     - 0.6764
     - 0.5562
   * - C of each half, schematic (pF)
     - 0.6064
     - 0.6665
     - 0.5463
   * - cap_error (%)
     - 1.63
     - 11.55
     - 8.28 (low)
   * - cap_match (%)
     - 3.6e-14
     - 1.6e-14
     - 0
   * - Q of each half, extracted
     - 2928
     - 2665
     - 3250
   * - Q of each half, schematic
     - 7953
     - 7236
     - 8829

The extracted wiring adds 9.9 fF to each half at tt (1.6 %), under the hand count.
Among the wiring capacitances, 6.7 fF is between the top and bottom plates of the
half, 2.0 fF is to the substrate and 1.1 fF is to the other half. The cap_cmim
model puts 55 mohm in series with each unit, 13.8 mohm for four. The extracted
straps add 23 mohm, so they set most of the loss, and Q falls from 7953 to 2928 at
tt. Magic gives each plate net only two to four resistors, and a hand estimate of
the bus and sheet resistance is nearer 60 mohm, which would give Q near 1300 at
ss. That is still far above the bound. The halves match to rounding because half
B is the same cell mirrored, so cap_match shows only that the layout keeps the
symmetry. Over the 30 mismatch samples at tt the largest difference was 0.179 %
(sample 15) and the root mean square 0.079 %, beside the 0.0707 % of the kit's
model for two halves of four 100 um2 units.

The cap_error row passes at ss with 0.45 points to spare, and the fuller hand
count of the wiring (2.2 %) would leave none, so a larger array with longer buses
can fail it. The cross-join of the halves in the core is not drawn here.

Resistor
--------

``Resistor`` (katrf/resistor.py) places the kit's ``rppd`` PCell with width w, length l
and b bends, at the kit's default poly space of 0.18 um between stripes, and
straps both of its Metal1 heads. A strap is a bar of Metal1 and Metal2 laid across
its head and running outward from the body, with an array of Via1 between the two
metals. Its depth is the largest of four figures: the height of the head, the
stack width that the RMS current needs (``straps.stack_width``), the rows of Via1
that the current needs at 0.4 mA each, and the least Metal2 area. Each strap
carries the pin and label of its terminal on Metal2. The first name goes to the
first contact of the PCell and the second to the last. When an odd bend count
brings both heads to the same side, the Metal2 of each strap is pulled in by
10 nm, because the heads are 0.22 um apart and Mn.e needs 0.24 um beside lines
that are wide and long (over 0.39 um wide, side by side for over 1 um). The straps
of the one-bend test cell below run side by side for only 0.77 um, so the kit's
DRC deck passed that cell with the pull-in reversed (0.22 um) in a run of
2026-12-23. The pull-in is drawn at every depth, and
tests/test_resistor.py::test_side_by_side_pins_keep_the_wide_metal_space holds it.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Refused when
   * - width
     - 2.0 um
     - under rppd_minW (0.5 um), over rppd_maxW (1 mm) or off the 5 nm grid
   * - length
     - 10.0 um
     - under rppd_minL (0.5 um), over rppd_maxL (1 mm) or off the 5 nm grid
   * - bends
     - 0
     - not a whole number, or outside rppd_minB to rppd_maxB (0 to 100)
   * - current
     - 1.0 mA RMS
     - negative, not finite, or over the rating of the rppd
   * - max_strap_width
     - 2.0 um
     - under the 0.3 um head, or narrower than the current needs
   * - names
     - ("a", "b")
     - not two different names

Every refusal is raised by the constructor, before anything is drawn. A current
that the straps cannot carry within max_strap_width raises ``SizingError``, which
names the net, the current and the layer.

The kit rates the rppd body at 1.2 mA per um of width (rppdG2_ipspec) and each
contact across a head at 0.3 mA (rppdG2_ikspec). The PCell's Imax counts only the
body. The primitive takes the lesser of the two, and for every width that is the
contacts, floor((w - 0.14 um + 0.18 um) / 0.34 um) of them. A resistor 2 um wide
is therefore rated for 1.8 mA rather than 2.4 mA.

Design value
~~~~~~~~~~~~

The design value is the resistance that the kit's ngspice model gives at tt and
27 C::

    R = R_sh ((b + 1) l + (2 w' / kappa + ps) b) / (w' + x_w) + 2 r_z / w

Here w' = w + 6 nm (rppdG2_lwd), the width that the rppd subcircuit passes to its
r3_cmc model, and the model card adds its own x_w = 6 nm on top. R_sh is
260 ohm/sq (rppdG2_rspec, and rsh_rppd of res_typ), kappa = 1.85 and r_z =
35 ohm um at each end (rppd_rzspec). The model does not use the SG13G1 values
rppd_rspec (250 ohm/sq) and rppd_lwd (20 nm). The PCell writes the same formula in
its label but leaves x_w out, so the label reads high. For w = 1 um and l = 5 um it
gives 1362.247 ohm, against 1354.59 ohm from ngspice. For the test cell it gives
2005.738 ohm, against 1999.861 ohm.

Test cell
~~~~~~~~~

tests/cases/resistor is the core's gate bias resistor: w = 2 um, l = 15.205 um,
no bends, 1999.861 ohm, inside a ptap ring on vss, which is also the rppd's body
terminal. The bias resistor carries almost no DC, so its straps are
sized for 1 mA RMS of RF current, which gives 0.45 um straps with 4 Via1 each
(3 needed). Its rating is 1.8 mA.

tests/cases/resistor_one_bend is a narrow rppd with one bend (w = 1 um, l = 3 um,
0.9 mA), so that its heads lie side by side and the pulled-in Metal2 of its straps
is judged by the kit's decks. Its straps are 0.77 um deep with 4 Via1 each
(3 needed). It is clean in signoff's DRC, LVS and extraction and in the
guard-ring check. The kit's KLayout LVS deck reads its rppd as l = 4 um against
the PCell's 3 um, so ``make klvs`` leaves it out, and
tests/test_resistor.py::test_klvs_one_bend_cell runs the deck on it as a listed
miss (katrf:resistor-bent-klvs).

A strap with fewer rows of Via1 than its current needs is no DRC fault. The kit's
DRC deck passed this resistor drawn straight with one row too few (a 0.63 um strap
and 2 Via1 at 0.9 mA) in a run of 2026-12-23, so
tests/test_resistor.py::test_strap_holds_the_vias_of_its_current is what finds it.

Characterisation
~~~~~~~~~~~~~~~~

benches/resistor.sp applies 0.1 V across the cell and reads R = V / I and its
error against the design value. An AC analysis at 2.4 GHz with terminal b at
ground reads the impedance at a, which shows the capacitance of the body and
straps.

The res_error row bounds the error at 11.8 %, which was derived from the kit
before any corner was simulated. The sheet resistance is 286 ohm/sq at res_wcs
and 234 ohm/sq at res_bcs. With tc1 = 170e-6 /K and tc2 = 0.4e-6 /K2 about 27 C,
the body changes by a factor of 1.1123 at ss (85 C) and 0.8914 at ff (-40 C),
which is +11.23 % and -10.86 %. The end term (tc1rc = -950e-6 /K) moves against
the body at both corners, so the body alone bounds the device. Magic adds
4.83 ohm of wiring at each terminal, and 9.66 ohm is 0.48 % of the design value.
The sum, 11.72 %, is rounded up to 11.8 %.

Results of ``signoff run signoff/primitives.toml`` on 2026-12-23 (SIGNOFF PASS),
read from its run logs, with the schematic figures from
``signoff sim signoff/primitives.toml resistor --schematic`` at each corner:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 27 C
     - ss, 85 C, res_wcs
     - ff, -40 C, res_bcs
   * - R, extracted (ohm)
     - 2005.02
     - 2224.05
     - 1793.51
   * - R, schematic (ohm)
     - 1999.9
     - 2218.6
     - 1788.6
   * - res_error (%)
     - 0.258
     - 11.210
     - 10.318
   * - Re Z at 2.4 GHz, extracted (ohm)
     - 1997.47
     - 2213.72
     - 1788.12
   * - Im Z at 2.4 GHz, extracted (ohm)
     - -122.3
     - -150.7
     - -97.7

The schematic gives 1999.86 ohm at tt (ngspice, tests/test_resistor.py). The
extracted netlist calls the model with postsim = 1, which removes 2.25 ohm from
each end term (rqrc / w) and leaves the contact to extraction, and Magic then
adds 4.83 ohm at each terminal. The net +5.16 ohm is the 0.26 % seen at tt. At
2.4 GHz the cell behaves as 2 kohm with about 2 fF at the driven end. Magic places
the body's 4.35 fF to the substrate on a separate net (net_0_0, coupled by
0.14 fF to each terminal), so the model's own body capacitance and that net both
load the terminals.

The test cell is clean in the kit's KLayout DRC, signoff's DRC, LVS and
extraction, and the kit's KLayout LVS. The kit's KLayout LVS deck reads a bent
rppd as longer than its PCell's l, so ``make klvs`` cannot check a bent Resistor
against a schematic that gives the PCell's l. signoff's LVS accepts it.

Transistor
----------

``Transistor`` (katrf/transistor.py) draws one device of the kit's ``nmosHV`` or
``pmosHV`` PCell, for the many small devices of the core, such as the power-down
pulls, the inverters, the leg switches, the beta-multiplier reference and the
start-up devices. It is one PCell with ``ng`` set to the finger count. The
diffusion strips are counted from the left and the even ones are the source, so a
single finger has its source on the left and its drain on the right. The PCell
marks neither, and both LVS decks take the two as interchangeable.

The gates are contacted in one row above the channel and joined by a Metal1 bar,
which runs out to the left to a pad of Metal1, Via1 and Metal2. A router thus
reaches the gate on Metal2 without crossing the drain risers. The source strips
drop on Metal1 to a source bus below the channel, and the drain strips rise on
Metal2 over the gate row to a drain bus above it. When the gate net is the drain
net the device is a diode, and a Via1 joins every drain strip to the gate bar. A
pmos gets an NWell over the device, as a mirror row does. Its bulk is the ntap
ring or tap that the user draws around it, and the bulk of an nmos is the
substrate.

The three pins are on Metal2, on the drain bus, the source bus and the gate pad,
each labelled with its net. After ``draw()``, ``geometry`` gives the box
(x0, y0, x1, y1) in um of each pin's metal under ``drain``, ``source`` and
``gate``, the layer of each pin under ``layers``, and under ``outline`` the box of
everything drawn, the well of a pmos included. ``report()`` gives the finger
width, the strip width, the two bus widths and the current of one strip.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Unit
     - Meaning
   * - ``kind``
     - nmos
     -
     - nmos or pmos, drawn as nmosHV or pmosHV for the models sg13_hv_nmos and
       sg13_hv_pmos
   * - ``width``
     - 1.0
     - um
     - total gate width
   * - ``fingers``
     - 1
     -
     - finger count, a whole number of at least 1, so that the finger width is
       the width over this count
   * - ``length``
     - the kit's least
     - um
     - gate length on the 5 nm grid, at least 0.45 um for nmos and 0.4 um for pmos
   * - ``current``
     - 0.5
     - mA
     - RMS drain current, which sizes the strips and buses
   * - ``names``
     - d, g, s
     -
     - the drain, gate and source nets, where a gate equal to the drain makes a
       diode

.. list-table::
   :header-rows: 1

   * - Layer
     - Use
   * - GatPoly and Cont
     - every gate contacted in a row above the channel
   * - Metal1
     - the gate bar and its run-out to the pad, widened strips over every
       diffusion strip, and the source bus
   * - Via1
     - along each drain strip, across the source bus, in the gate pad, and for a
       diode where each drain strip crosses the gate bar
   * - Metal2
     - drain strips rising over the gate row to the drain bus, the drain bus, the
       source bus with Metal1, and the gate pad
   * - NWell
     - over a pmos

An inner strip serves the fingers on both sides of it, so every strip is sized
for the current of two fingers, or for all of it in a single finger. A drain strip
is Metal1 and Metal2 over its finger and Metal2 alone over the gate row, and a
source strip is Metal1 alone. Each is at least 0.29 um wide and leaves 0.21 um of
metal space within the finger pitch. A drain strip then grows in 50 nm steps
until the Via1 that its current needs fit along the finger. The source bus is
Metal1 and Metal2 and the drain bus Metal2, each at least 0.5 um and sized by
``katrf.straps`` for the whole current. The contacts that the PCell puts on one
diffusion strip are counted too. A 0.5 um finger holds one contact of 0.3 mA, so
the core's 0.5 um start-up pmos must be given its own current, under the 0.5 mA
default. A current that no strip, bus or row of cuts holds raises
``SizingError``. A parameter outside the table's limits, or a width that does not
give a finger width the kit accepts (a multiple of 10 nm and at least 0.3 um),
raises ``TransistorError`` with the parameter and its value before anything is
drawn.

Every device size of the core draws. The nmos sizes are 1, 2 and 4 um in one
finger, 10 um in two, and at L = 1 um 54 um in five and 220 um in 22. The pmos
sizes are 0.5 um in one finger at L = 10 um, 2 and 4 um in one finger, 20 um in
two, 46 and 50 um in five, and at L = 1 um 70 um in seven and 250 um in 25. The
core's first figures of 216 um in 22 and 74 um in seven give finger widths off the
10 nm grid, which the kit's PCells draw broken.

Test cell
~~~~~~~~~

tests/cases/transistor holds an nmos of 4 um in two fingers, an nmos diode of
10 um in two fingers and a pmos of 4 um in one finger at L = 1 um, each on nets of
its own. The pmos has its source on vdd, in an ntap ring on vdd joined to its
source bus. The three stand 2 um apart inside a ptap ring on vss. The cell is
clean in signoff's DRC and LVS, the kit's KLayout LVS deck and the guard-ring
check. The kit's DRC, as signoff runs it, also passed every size above in a row
3 um apart, both plain and as diodes, each pmos in an ntap ring of its own, all
inside one ptap ring. With the same devices 2 um apart and no ntap rings, it
found only LU.a, the well tie that a pmos needs within 20 um.

Ratioed mirror
--------------

``RatioedMirror`` (katrf/mirror.py) draws a current mirror from the kit's ``nmosHV``
or ``pmosHV`` PCell. Its unit is two fingers around one drain strip, so every unit
holds one finger of each current direction and all units are alike. The units of
the reference and of each output section are interdigitated in one row of one
PCell, every gate in the same orientation, with dummy fingers at both ends whose
gates and outer strips are tied to the sources. The row is mirror symmetric, so
that every device's centroid is the middle of the row, when no device has an odd
unit count, or when one has and the total is odd. Otherwise the units are spread
evenly and the row is not common centroid, which ``report()`` states with the
centroid offsets. Within each half, a device with few units is placed near the
middle of the half (oooorooooooooroooo for 2 and 16 units).

The output can be split into a fixed part and equal switched legs, as the power
control of the core needs. Each section then has a cascode with as many fingers,
whose width and length may differ from the mirror's, and its gate is a port of
its own (cas for the fixed part, cas0 to cas6 for the legs), so the cascode is
also the leg switch. The cascodes share one row of one PCell above the mirror,
drain strips shared between sections.

.. list-table::
   :header-rows: 1

   * - Layer
     - Use
   * - GatPoly and Cont
     - active gates contacted in a row above the channel, dummy gates in the source
       bus below it
   * - Metal1
     - the gate row, widened strips over every diffusion strip, and the source bus
   * - Metal2
     - drain strips, rising over the gate row to their buses; a Via1 joins each
       reference drain strip to the gate row, so the diode is made at every
       reference unit
   * - Metal3
     - one drain bus for each drain net above the gate row (the reference lowest),
       the source bus, and the cascode sources over their diffusion
   * - Metal4
     - cascode sources dropping to their drain buses, and the output bus with
       Metal3
   * - NWell
     - over each row of a pmos mirror

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Meaning
   * - ``kind``
     - nmos
     - nmos or pmos
   * - ``finger_width``, ``length``
     - 5.0 um, the kit's least length
     - size of a finger; ``cascode_length`` for the cascodes
   * - ``cascode_finger_width``
     - ``finger_width``
     - finger width of the cascode row in um, which keeps two fingers a unit
   * - ``reference``, ``output``
     - 2, 16
     - units of two fingers, so the ratio is output over reference
   * - ``legs``, ``leg_units``
     - 0, 0
     - switched legs and units a leg, taken from the output; the rest is the fixed
       part
   * - ``dummies``
     - 1
     - dummy fingers at each end of a row
   * - ``cascode``
     - off
     - a cascode for each output section
   * - ``current``
     - 0.5 mA
     - reference current, which sizes every strip and bus
   * - ``arrangement``
     - interdigitated
     - or separate, the study's two-block form below
   * - ``gap``
     - 5.0 um
     - between the blocks of the separate form, at least 3 um plus the source
       bus, which the gate tab, the source run-out and its via stack need (the
       kit's DRC passed at 4.45 um and found V3.a at 3 um for the test cell's
       devices)
   * - ``names``
     - ref, out, src, cas
     - the reference (drain and gate), output, source and cascode gate nets

Every strip carries one unit's current and must leave 0.21 um of metal space within
the finger pitch. The drain buses are Metal3 for their section's current, the
source bus Metal1 to Metal3 for the current of the reference and the output
together, and the output bus Metal3 and Metal4, each sized by ``katrf.straps``.
A bus then grows in 50 nm steps until the Via2 (and for cascodes the Via3) that
one strip needs into it fit where the strip crosses it. The plan gives the current
that each drain bus is sized for (``plan["currents"]``). A bus sized for less
than its section carries is no DRC fault. The kit's DRC deck passed a 2:8 mirror
with two cascoded legs of 4 units whose leg buses were sized for 0.25 mA instead
of 4 mA, in a run of 2026-12-23, so
tests/test_mirror.py::test_leg_buses_carry_their_own_current is what finds it.
A count that is not a whole number, a reference or output of no units, legs that
need more units than the output holds, legs without units, a finger width or
length that the kit refuses, a gap too small for the links of the separate form
and a current past the strips' room raise
``MirrorError`` or ``SizingError`` in the constructor, before anything is drawn.

Test cells
~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Cell
     - Devices
     - Purpose
   * - mirror_nmos
     - sg13_hv_nmos, fingers of 5 um by 0.45 um: 2 reference units, a fixed part of
       2 units and seven legs of 2 units, each output section cascoded
     - a 1:8 mirror sized as the plan's driver mirror, 0.5625 mA of reference and
       4.5 mA of output, in a ptap ring on vss
   * - mirror_nmos_separate
     - the same devices
     - the reference drawn as a block of its own, turned a quarter, beside the
       output block (the study below)
   * - mirror_pmos
     - sg13_hv_pmos, fingers of 5 um by 0.4 um: 2 reference and 2 output units
     - a 1:1 mirror at 0.5 mA with its sources on vdd, in an ntap ring on vdd
       joined to the source bus, inside a ptap ring on vss
   * - mirror_long
     - sg13_hv_nmos, fingers of 5 um by 0.6 um: 2 reference and 2 output units
     - a 1:1 mirror at 0.5 mA with gates longer than the kit's least, where a
       gate takes one contact across rather than two, in a ptap ring on vss

All four are clean in signoff's DRC, LVS and extraction, in the kit's KLayout
LVS deck and in the guard-ring check. The kit's KLayout DRC passed on them and on
four other forms drawn once outside the test cells (a cascoded pmos mirror with
legs, an nmos 1:3 row that is not common centroid, a separate pmos mirror, and
legs without cascodes at L = 0.6 um).

Characterisation
~~~~~~~~~~~~~~~~

benches/mirror_nmos.sp feeds each nmos mirror its 0.5625 mA reference, holds the
output at 2.5 V and steps the leg code from 0 (the fixed part alone) to 7 (every
leg on). The cascode bias comes from two diode-connected units in a stack at the
unit current, as the core's bias will, so the mirror's drain stays near its
reference voltage at every corner. benches/mirror_pmos.sp holds the pmos output at
the reference's own voltage with a voltage-controlled source. The post script
``python3 -m katrf.measure.mirror`` reads the currents from the run log and gives
the ratio, its error against the drawn ratio, and the least leg step and the
spread of the steps, each over the mean step.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Reason
   * - mirror_ratio_error
     - at most 1 %
     - 0.09 dB of driver gain and under a twelfth of a leg step
   * - mirror_ratio_spread
     - sigma from 0.85 to 1.96 % over 30 mismatch samples
     - the kit's mismatch model, below
   * - mirror_leg_step
     - at least 90 % in every one of 30 mismatch samples
     - every code adds at least nine tenths of its share of the output
   * - mirror_pmos_ratio_error
     - at most 1 %
     - as mirror_ratio_error
   * - mirror_pmos_ratio_spread
     - sigma from 0.63 to 1.45 % over 30 mismatch samples
     - the kit's mismatch model, below
   * - mirror_separate_ratio_error, mirror_separate_ratio_spread
     - as mirror_ratio_error and mirror_ratio_spread (stretch)
     - the study below

The fault entry mirror_output_halved plants tests/faults/mirror_output_halved.patch,
which halves every output section of mirror_nmos in its layout parameters and its
schematic together, so that LVS stays clean and the ratio falls to 4. signoff must
then see mirror_ratio_error fail.

The kit's mismatch library gives every instance a threshold shift of
7 mV um (4.5 mV um for pmos) and a mobility factor of 0.5 % um (0.4 % um) over the
root of its gate area, and a width and a length each 3 nm from drawn, which do not
scale with area. Magic extracts every finger as an instance of its own, so every
finger draws its own mismatch. At a fixed gate voltage the spread of one finger's
current is::

    sigma_f^2 = (gm/Id sigma_Vt)^2 + sigma_u^2 + s_W^2 + s_L^2

and a mirror of N_r reference and N_o output fingers has a ratio spread of
sigma_f (1 / N_r + 1 / N_o)^(1/2). gm/Id and the current's change for 3 nm of
width and length (s_W and s_L) come from the operating point of one unit
(tests/cases/mirror_study/unit_sensitivity.sp, ngspice at tt, 27 C):

.. list-table::
   :header-rows: 1

   * - Term
     - nmos, 5 um by 0.45 um
     - pmos, 5 um by 0.4 um
   * - gm/Id at the unit current (1/V)
     - 4.439
     - 2.508
   * - gm/Id sigma_Vt (%)
     - 2.072
     - 0.798
   * - sigma_u (%)
     - 0.333
     - 0.283
   * - s_W for 3 nm (%)
     - 0.051
     - 0.057
   * - s_L for 3 nm (%)
     - 1.538
     - 1.170
   * - sigma_f (%)
     - 2.602
     - 1.446
   * - fingers, reference and output
     - 4 and 32
     - 4 and 4
   * - ratio sigma (%)
     - 1.380
     - 1.022

The length term is larger than 1/L alone would give (0.67 % and 0.75 %), because
a longer gate also raises the threshold of these short thick-oxide devices. A
sample sigma of 30 samples lies between 0.613 and 1.419 times the true sigma
with a probability of 0.998 (the 0.1 % and 99.9 % points of chi-square with 29
degrees of freedom, by the Wilson-Hilferty form in ``katrf.hand``), which gives the
two limits of each spread row. tests/test_mirror.py runs the deck and holds the
rows to this derivation.

Results of ``signoff run signoff/primitives.toml`` on 2026-12-23 (SIGNOFF PASS),
read from its spec table and run logs:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 27 C
     - ss, 85 C
     - ff, -40 C
   * - mirror_nmos ratio, every leg on
     - 7.9988
     - 7.9937
     - 8.0049
   * - mirror_ratio_error (%)
     - 0.015
     - 0.078
     - 0.061
   * - least leg step over the mean step (%)
     - 99.94
     - 99.95
     - 99.93
   * - mirror_pmos_ratio_error (%)
     - 0.058
     - 0.051
     - 0.066

The schematic gives 0.076, 0.003 and 0.166 % for mirror_nmos
(``signoff sim signoff/primitives.toml mirror_nmos --schematic``), so the
extracted wiring moves the ratio by less than 0.11 points. Over the 30 mismatch
samples at tt the ratio error of mirror_nmos had a sigma of 1.281 % against the
hand figure of 1.380 %, a mean of 0.19 % and a range from -2.00 to 3.02 %. The
least leg step was 96.5 % (sample 16). mirror_pmos had a sigma of 0.965 % against
1.022 %. The schematic, which draws each device as one instance with one width
and length draw for all its fingers, gives larger spreads, 1.82 % and 1.41 %,
beside the 1.98 % and 1.76 % that the same hand formula gives for that form.

Two blocks against one row
~~~~~~~~~~~~~~~~~~~~~~~~~~

mirror_nmos_separate holds the same devices, drawn by the same code with
``arrangement = "separate"``. The reference is a row of its own, turned a
quarter, 5 um to the left of the output row, whose sections lie side by side in
unit order as a flow that places each device as one block would draw them. The
gate net runs on Metal5 from a tab of the output row's gate row to the end of the
reference's drain bus, and the source net on Metal4 from the output row's source
bus to the reference's. Both cells are measured in the same runs of
benches/mirror_nmos.sp.

.. list-table::
   :header-rows: 1

   * - Figure (extracted)
     - one row
     - two blocks
   * - ratio error at tt, ss, ff (%)
     - -0.015, -0.078, 0.061
     - 1.980, 1.626, 2.458
   * - sigma over 30 samples at tt (%)
     - 1.281
     - 1.110
   * - mean and range over 30 samples at tt (%)
     - 0.19, -2.00 to 3.02
     - 1.95, -0.81 to 3.60
   * - gate-source voltage of the outputs over the reference's at tt (mV)
     - 0.04
     - 4.27
   * - distance between the reference's and the output's centroids (um)
     - 0
     - 23.5
   * - area (um2)
     - 936
     - 1146

The two-block layout carries a systematic error of 1.6 to 2.5 %, which moves with
the corner, where the single row carries under 0.08 %. The cause is the wiring and
not the orientation. ``python -m katrf.measure.device_bias`` on the tt run folder
gives each finger's gate and source voltage from the extracted netlist. The
output fingers of the two-block layout see a gate 2.66 mV higher than the
reference's, because their gate net lands on the reference's drain bus, upstream
of the drain strips and vias that carry the reference current down to the diode,
and their sources lie 1.61 mV lower, because the reference current returns to the
source port through the Metal4 link. The 4.27 mV difference times gm/Id of 4.44
/V is 1.90 %, against 1.98 % simulated. In the single row every reference unit
makes its own diode into the gate row that the outputs share, and the reference
units sit on the source bus among the outputs, so both terms vanish.

The mismatch spreads of the two layouts agree within the spread of a 30-sample
estimate (0.87 of each other, where 0.61 to 1.42 holds for one estimate), as they
must, because the kit's mismatch model has no term for position or orientation.
The simulation therefore cannot show the part of matching that common centroid
buys, the cancellation of a gradient across the die. By hand, a threshold gradient
g along the line between the centroids shifts the ratio by gm/Id g d, which is
0.0104 % for each mV/mm at d = 23.5 um and exactly zero to first order in the
single row, whatever the gradient's direction. Stress and orientation effects of
the turned block are not in the kit's model either and are not estimated here.

So the runs answer the claim as follows. A ratioed mirror drawn as two blocks is
not predictable after extraction: its ratio is 2 % off and moves by 0.8 points
over the corners, set by how the routing carries the reference current. The
interdigitated row holds the ratio to 0.08 % at every corner. Its random matching
is the kit model's own, the same in both layouts.

Hand analysis and measurement
-----------------------------

``katrf.hand`` gives the figures that the core's design starts from, and each is
compared at one point with a simulation of a small deck from the kit's devices
(tests/test_hand_simulation.py, decks in tests/cases/hand). Eq. 2 and Eq. 7 are
those of the reference "Current-Mode Amp Powers 2.4 GHz". pi VDD_PA and the load
formula are derived here from the half-sine drain that its Fig. 2 draws, since
the reference gives neither.

.. list-table::
   :header-rows: 1

   * - Function
     - Figure
     - Second simulation
     - Hand
     - Simulated
   * - ``peak_drain_voltage``
     - pi VDD_PA
     - cmcd_stage.sp, 600 um switches with ideal gate pulses and a tank of
       loaded Q near 10, drain peak over the last 5 of 40 cycles
     - 3.142 V
     - 3.192 V (+1.6 %)
   * - ``load_resistance``
     - pi^2 VDD_PA^2 / (2 Pout), differential
     - the same stage with the 246.74 ohm that 20 mW needs, FFT fundamental of
       the load voltage
     - 20 mW
     - 18.29 mW (-0.39 dB)
   * - ``driver_output_voltage``
     - Eq. 2, (W2/W1) i_in Z_p
     - mirror_ac.sp, a 1:8 nmos mirror of 10 um units at 300 uA, 100 ohm Z_p,
       AC at 100 MHz
     - 8.00 mV
     - 7.52 mV (-6.0 %)
   * - ``mirror_current_ratio``
     - gm2 / \|gm1 + 1/R1 + j w C\|
     - the same mirror at 2.4 GHz with its output at AC ground, gm and C from
       the operating point
     - 3.62
     - 3.64 (+0.5 %)
   * - ``switching_energy``
     - Eq. 7, 1/2 C v^2
     - switch_energy.sp, a 50 um switch closing on a 40 by 40 um cap_cmim
       precharged to 1 V and 2 V, energy as the integral of vds id
     - 1.203 pJ, 4.813 pJ
     - 1.202 pJ, 4.809 pJ (-0.1 %)

The figures are those of a run of the tests on 2026-12-23 at tt. The stage of
the first two rows has 100 nH chokes, so that the tank alone (1.6 nH at a Q of
100 and 2.2 pF) sets the waveform. Its tank capacitor sits 0.35 pF below the
value that the off switch's small-signal drain capacitance predicts, because the
drains cross zero at the gate crossing only there in the transient. The -6 % of
Eq. 2 at 100 MHz comes from gds of the diode (2.9 %) and the output resistance of
the output device beside Z_p (3 %). At 2.4 GHz the ratio with the input pole
holds only when C is the whole input node (Cgs and overlap of both devices, the
gate-bulk terms and the output's Cgd, 168 fF). With Cgs1 + Cgs2 alone (133 fF)
it comes out 19 % high, and with the output swinging across Z_p the output's Cgd
counts 1 + gm2 Z_p times (3.22 by hand against 3.12).

The first two rows hold for the ideal stage of those decks. The core does not
reach them. The first schematic, with 1.8 nH chokes at Q = 10, peaked at about
2.1 times VDD_PA (peak_vds 2.27 V at tt and VDD_PA = 1.1 V, the figure of the
fourth review) and delivered 13.28 dBm at tt (section Common-mode stability)
against the 16.93 dBm that the formula gives for its 100 ohm drain load. The
present schematic peaks at 2.05 V at tt and 1.1 V and delivers 12.31 dBm. The loss split of the CMCD core (section Loss split, run on
the first schematic) accounts for the difference. The switches take 28.4 % of
the VDD_PA power, because they conduct together over the crossover, which also
holds the drain under the half sine, and the chokes take 15.3 %. The drain's
amplitude ratio of about 2.1 / pi alone is 3.5 dB of the 3.65 dB.

models/inductor_q10.spice is the inductor of every bench, an ideal L with
R = 2 pi (2.4 GHz) L / 10 in series. It carries that R at DC too. It never appears
in a signed-off cell.

Measurement code
~~~~~~~~~~~~~~~~

Each bench writes a waveform or S-parameter record with ngspice's wrdata
(``set wr_singlescale``, ``set wr_vecnames`` and ``set numdgt=12``, after
``linearize`` for a transient), and its post script in ``katrf.measure`` reads
that record from the run folder and prints figures as ``name = number``. A post
script exits with status 1 and one line on stderr on a record it cannot trust, so
signoff counts the run as failed and never judges a figure from it.

.. list-table::
   :header-rows: 1

   * - Command
     - Figures
     - Refuses
   * - ``python3 -m katrf.measure.tran``
     - pout_dbm (FFT fundamental of the differential load voltage), pout_vi_dbm
       (mean of v i at the load), pout_fft_vs_vi_db, drain_eff_pct, gain_db
       (over the available power of the 50 ohm source), pae_pct (over both
       supplies), h2_dbc, vds_peak, vdg_peak, settle_drift_db
     - a step that is not uniform or does not divide the period, fewer than 32
       periods, over 1 % of the load power between the carrier's harmonics, halves
       of the record more than 0.05 dB apart, a v i power that is not positive
   * - ``python3 -m katrf.measure.zvs``
     - vds_on_ratio, the greatest drain voltage at a rising crossing of the gate
       through VTH over the greatest drain voltage
     - a switch with no turn-on in the window, a peak that is not positive
   * - ``python3 -m katrf.measure.steps``
     - min_step_db, the least rise of output power from one code to the next
     - a missing code, one code alone
   * - ``python3 -m katrf.measure.mc``
     - pass, 1 when the sample's pout_dbm and drain_eff_pct keep the floors of
       the mc_yield row, which signoff sets in SIGNOFF_POUT_FLOOR_DBM and
       SIGNOFF_EFF_FLOOR_PCT (seen in a probe run of ``signoff sim``)
     - a missing floor, and every record that tran refuses
   * - ``python3 -m katrf.measure.stability``
     - k_min and b1f_min over 1 to 20 GHz, and the frequency of each
     - a missing S_i_j, a band not covered, \|S12 S21\| = 0
   * - ``python3 -m katrf.measure.settle``
     - later_drift_db, output power of a run settled one bias time constant
       longer over that of the bench's own settle
     - a drift over 0.05 dB
   * - ``python3 -m katrf.measure.stress``
     - device_voltage, the greatest of device_voltage_gs, _gd, _ds, _db and _sb
       over every MOS of the block's schematic netlist, and with ``--group code``
       device_voltage_codeN for each code in the record's v(code)
     - a node of a MOS missing from the record, an instance of a model that is
       neither a kit MOS nor a kit passive, a MOS with other than four nodes, a
       netlist with no such subcircuit or no MOS, a group vector that is not a
       whole number
   * - ``python -m katrf.measure.ground``
     - the DC resistance of one net between every two pins and from each named
       box to its nearest pin, on Magic's resistance network (the .res.ext and the
       netlist of one ``signoff extract`` run)
     - a node of the net in the netlist that the .res.ext lacks, a pin or box
       with no node inside, no resistive path, fewer than two pins, an unparsed
       line
   * - ``python -m katrf.measure.ground_metal``
     - the same figures on the net's metal and vias alone, through KLayout's
       resistance extractor with the sheet and per-cut figures of the kit's Magic
       extraction rules
     - a net in more than one piece, a pin or box on no metal of the net, a cut
       that is not the kit's size, a missing or garbled rule file

Every command also refuses a missing or empty file, a row with the wrong number of
columns, a word that is not a number and a value that is not finite, and names
the file once in its line. A coherent window needs at least three samples a
period, because at two the fundamental falls in the Nyquist bin, where a sine of
amplitude A reads 2 A \|cos phi\| (1.41 for a 1 V sine at 45 degrees, 0 for one
sampled at its zero crossings). tests/test_boundaries.py pins each boundary of the
measurement code and the hand analysis that a fault draw over 50 lines found
unpinned (the fourth review's fault draw), and all its cases pass. The record's
vector names are options, with defaults that follow the plan's port names
(``v(loadp)``, ``i(vload)`` for a 0 V source in series with the load,
``i(vpa)`` and ``i(vdrv)`` for the supplies, ``v(emfp)`` and ``v(emfn)`` for the
source EMF, ``v(outp)`` and ``v(gatep)`` for a switch).

K and B1f follow the reference "A 2.4 GHz Fully-Integrated CMOS Class-AB Power
Amplifier", section III.B (Eq. 2 to Eq. 4). The sp bench's ports 1 and 2 are
the positive and negative input and ports 3 and 4 the positive and negative
output, all at one z0. scikit-rf's ``se2gmm`` pairs ports (1, 2) and (3, 4) in
that order, and the differential two-port has a reference of 2 z0. A sweep
written as ``sp dec 10 1g 20g`` ends at 19.95 GHz and is refused, so the sweep
must end above 20 GHz.

The tests give each kind of figure a second source: a sine of known amplitude
into a resistor, harmonics added to the record that move the v i power and not
the FFT power, efficiency, gain and PAE of ideal sources by hand, K and B1f of
hand-written S-matrices (a matched attenuator, a two-port with K below 1, a
unilateral one, and a case where exchanging S11 and S22 turns the sign of B1f),
the differential conversion of two uncoupled, crossed and unequal halves, the
ZVS ratio of a waveform with a known drain voltage at the rising and at the
falling gate edge, step lists with one equal and one falling step in both
orders, and the device voltages of a driver leg whose drain is a sine of known
peak (3.2 V by hand), with the worse device and the worse pair named in both
orders. The K and B1f of two four-port decks of resistors and a
transconductance (tests/cases/measure_sp) agree with the hand figures within
2.3e-8.

tests/cases/measure_tran/stage.sp is the output stage of the plan (600 um
switches, 2.4 nH chokes at Q = 10, Cs = 2.65 pF, 50 ohm) with its gates driven
from a 50 ohm source through C5 and C6 and biased through 2 kohm, and
tests/test_tran_bench.py runs the tran post script on its record. One ngspice
run of the deck at tt on 2026-12-23, settled for 100 periods, gave
13.19 dBm at 54.8 % drain efficiency, a drain peak of 2.09 V and a drain-gate
peak of 2.23 V at tt. The sum of the FFT powers of all harmonics of that record
equals its v i power within 0.01 dB. Its FFT and v i powers differ by 0.227 dB,
because the third harmonic at the load is at -13.1 dBc (5.1 % of the load power
in harmonics). That is above the 0.2 dB of the pout_agreement row, so the core's
output network must filter the third harmonic harder than this stage does. Its
gates swing from -0.16 V to 2.00 V around 1.0 V and cross a VTH of 0.7 V while
their drains are still at 1.40 V, so the ZVS ratio is 0.668 against at most 0.1
in the stretch zvs row. With the bias above VTH both switches conduct across the
crossover, and each turns on before its drain has fallen.

The same test runs the stage twice, settled for 100 periods and for 134 (one
bias time constant of 2 kohm with 7 pF, 34 periods, later), and the two output
powers must agree within 0.05 dB. In runs of the deck on 2026-12-23 they
differed by 0.010 dB. Settled for 5 and 39 periods they differed by 0.052 dB, while the halves of the first record differed
by only 0.038 dB, which is the blindness of the in-run check that the design
review found. The core's tran bench joins the list of benches in that test, with
its own settle and time constant.

CMCD core
---------

cells/cmcd_pa.spice is the core's schematic, written by hand from kit devices
only, and layout/cmcd_pa.py draws it (section Layout of the core), where its rows
are given after extraction. Every figure in this section is from ngspice with the kit's models, on the
schematic, at VDD_PA = 1.0 V and code 7 unless a row says otherwise. The signoff
figures are those of ``signoff sim signoff/cmcd_pa.toml BENCH --schematic``
runs on 2026-12-23, the rows below from the runs with the driver of section
Driver within 3.6 V (VDD_DRV = 2.0 V). The figures of the design study are from the runs of
tests/cases/core_study (the decks operating_point.sp, switch_gate.sp and
driver_ac.sp, and the script ``study.py``, named where they are used) and of
tests/cases/cm_study/study.py and tests/cases/driver_study/study.py, which change
one part of the schematic or of the tran bench at a time. The subsections Output network and switch width, Gate
waveform and driver, Stability and Loss split were run before the damper was
added, with L1 and L2 at 3.6 nH (core_study/study.py as of commit afe7ef7), and
their figures are those of that schematic, as are the figures of the subsection
Common-mode stability, run with VDD_DRV at 2.5 V and resistor references.

Circuit
~~~~~~~

.. list-table::
   :header-rows: 1

   * - Part
     - Devices
     - Value
   * - input coupling C1, C2
     - cap_cmim 63 by 63 um
     - 6.1 pF
   * - reference
     - a beta multiplier of sg13_hv_nmos 54 um and 216 um (L = 1 um) with rppd 2 by 3.6 um, and a mirror of sg13_hv_pmos 74 um (L = 1 um)
     - 257 uA at tt, 264 uA at ss, 252 uA at ff, within 2.5 % over VDD_DRV of 1.8 to 2.2 V
   * - mirror input bias
     - sg13_hv_pmos 243 um (L = 1 um) from the reference into each of M1 and M3
     - 0.84 mA each at tt
   * - M1, M3 (diodes) and each part of M2, M4
     - sg13_hv_nmos 60 um in 6 fingers of 10 um, L = 0.45 um
     - M2 is a fixed part and seven legs, W2/W1 = 8 at code 7
   * - cascodes, one for every part of M2 and M4
     - sg13_hv_nmos 30 um in 6 fingers
     - gate at vcas, a leg's gate switched between vcas and vss by its en
   * - tail M6 with M5
     - 1440 um against 80 um in fingers of 20 um, each drawn as two halves, M5 fed by a pmos of 250 um from the reference
     - 13.5 mA of tail current from 0.87 mA at tt
   * - cascode bias vcas
     - two diode units (6 um) in a stack fed by rppd 2 by 5 um, 1.35 pF to vss
     - 1.86 V at tt, 1.72 to 1.99 V over VDD_DRV of 1.8 to 2.2 V
   * - switch gate bias
     - M7 (10 um, a scaled copy of the switch) fed by a pmos of 46 um from the reference, 1.35 pF to vss
     - 0.94 V at tt (1.02 V at ss, 0.85 V at ff), 9.7 mA in each switch
   * - C5, C6 and R5, R6
     - cap_cmim four units of 40 by 40 um each, rppd 2 by 10.3 um
     - 9.6 pF, 1.4 kohm
   * - switches M8, M9
     - sg13_hv_nmos 120 fingers of 5 um, L = 0.45 um, each
     - 600 um each
   * - tank, in two halves with a damped centre tap
     - cap_cmim 20 by 20 um from each drain to ctm, rppd 4 by 1.3 um from ctm to vss
     - 0.6 pF a half (0.3 pF across the drains), 102 ohm
   * - common-mode damper of the driver outputs
     - cap_cmim 20 by 20 um from each of drvp and drvn to dmid, rppd 6 by 1 um from dmid to vss
     - 0.60 pF a side, 55 ohm
   * - series network Cs to loadp and loadn
     - cap_cmim 42 by 42 um
     - 2.65 pF
   * - bleed resistors
     - rppd 1 by 78 um from loadp and loadn to vss
     - 20 kohm

The switches are written as one kit instance with m = 120 of one 5 um finger.
The other finger counts are those that the layout draws, where every finger
width must lie on the kit's 10 nm grid (74 um in 10 fingers, 216 um in 24, 243 um
in 27), and the schematic carries the pair's substrate tie and the mirror rows'
end dummies that the kit's KLayout deck extracts.
An AC run of 120 separate one-finger instances and of one instance with
m = 120 (tests/cases/core_study/switch_gate.sp) gave the same gate input (0.499 ohm and 1.203 pF at 2.4 GHz, VGS = VDS
= 1.0 V), while one instance of 120 fingers gave 35.8 ohm, because the model's
35 ohm gate resistance is counted once an instance. The kit's mismatch model
scales with m as with the area, so the Monte Carlo sees a 600 um device.

pd high pulls the reference's nmos gates and its start-up node to vss and its
pmos gates to VDD_DRV, opens the pmos switch that feeds the cascode stack, and
pulls M1 to M4's gates, the gates of M5/M6, M7, the cascodes and both switches
to vss. The start-up device pulls the pmos gates down while the reference's nmos
gates are low, and its weak pull-up draws 1.0 to 1.8 uA while pd is low
(operating points at ss and ff).
The leg switches are a pmos from vcas and an nmos to vss, both driven from an
inverter of en, so that a disabled leg's cascode gate sits at vss. The step-up
network, tank, chokes, driver inductors, load and source are as in the
architecture, with the chokes at 1.7 nH and L1 and L2 at 2.0 nH in every bench,
retuned for the layout's capacitance (section Layout of the core). The schematic's
figures in this section and the next are with 1.8 nH chokes and L1 and L2 of
2.2 nH, which tuned the schematic. L1 and L2 were 3.6 nH before the common-mode
damper of the driver outputs was added (section Common-mode stability), and
2.4 nH until C5 and C6 grew to 9.6 pF (section Driver within 3.6 V). VDD_DRV is 2.0 V, and its range 1.8 to 2.2 V.

The rated drive is an EMF of 0.18 V amplitude a side behind 25 ohm a side,
-4.9 dBm of available power.

Rows on the schematic
~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
   * - pout (dBm)
     - at least 10
     - 12.31
     - 11.00
     - 13.18
   * - drain_eff (%)
     - at least 30
     - 48.6
     - 40.5
     - 54.8
   * - power_gain (dB)
     - at least 15
     - 17.21
     - 15.90
     - 18.08
   * - pout_agreement (dB)
     - at most 0.2
     - 0.107
     - 0.064
     - 0.155
   * - peak_vds at 1.1 V (V)
     - at most 3.6
     - 2.05
     - 1.78
     - 2.37
   * - peak_vdg at 1.1 V (V)
     - at most 3.6
     - 2.04
     - 1.51
     - 2.58
   * - k_factor, least from 1 to 20 GHz
     - over 1
     - 31.8
     - 40.3
     - 23.2
   * - b1f, least from 1 to 20 GHz
     - over 0
     - 0.070
     - 0.061
     - 0.082
   * - pd_leakage (uA)
     - at most 10
     - 5.7e-5
     - 1.0e-3
     - 1.3e-5
   * - mc_yield at 0.9 V, tt only
     - at least 0.95
     - 1.0 (40 of 40)
     -
     -
   * - ctrl_pd_supply (uA), 52 to 55 ns after pd
     - at most 10
     - 1.55
     - 1.69
     - 1.41
   * - ctrl_monotonic (dB), codes from fixed sources
     - at least 0.1
     - 0.295
     - 0.372
     - 0.190
   * - cm_decay, own row
     - at most 0.01
     - 8.1e-6
     - 6.6e-6
     - 1.8e-3
   * - cm_resistance (ohm), own row
     - at least 0
     - 2.89
     - 2.88
     - 2.66
   * - cm_purity (dBc), own row, worst level of the sweep
     - at most -40
     - -78.3
     - -81.8
     - -76.2
   * - sweep_monotonic (dB), own row
     - over 0
     - 1.42
     - 1.99
     - 0.85
   * - startup_cm_purity (dBc), own row
     - at most -40
     - -53.8
     - -52.5
     - -57.5
   * - device_voltage (V), own row, code 7, VDD_PA 1.1 V, VDD_DRV 2.2 V
     - at most 3.6
     - 3.05
     - 2.90
     - 3.23
   * - device_voltage_codes (V), own row, codes 7 to 0, VDD_PA 1.1 V, VDD_DRV 2.2 V
     - at most 3.6
     - 3.05
     - 2.90
     - 3.23
   * - pae (%), stretch
     - at least 30
     - 25.8
     - 20.3
     - 30.3
   * - second_harmonic (dBc), stretch
     - at most -30
     - -95.8
     - -99.0
     - -94.0
   * - zvs, stretch
     - at most 0.1
     - 0.75
     - 0.89
     - 0.61
   * - drive_margin (dB), stretch
     - at least 3
     - 2.83
     - 2.01
     - 4.37

The worst corner of every binding tran row is ss, where the switches are hot,
except the stress rows and pout_agreement, which are worst at ff. pout and
power_gain stand 1.00 and 0.90 dB above their limits at ss, where the damped
core with resistor references at VDD_DRV = 2.5 V had 0.56 and 0.45 dB. mc_yield
was met on the schematic by ``signoff sim`` of the mc bench at tt and VDD_PA =
0.9 V: all 40 fixed-seed mismatch samples passed, with 11.29 to 11.75 dBm (sigma
0.094 dB) and 48.1 to 50.6 % of drain efficiency against floors of 7 dBm and
25 %. ``signoff run`` simulates the same 40 samples on the schematic in CI.
ctrl_monotonic is met at every corner, its least step between codes 6 and 7 at
ff (13.030 and 13.219 dBm). The first schematic missed it there (0.058 dB between
14.045 and 14.103 dBm). The ctrl rows belong to the power control, which drives
the codes in place of the bench's fixed sources.

The ZVS ratio is high because the gate bias sits above the 0.7 V that the zvs
bench takes as VTH. The rising gate crosses 0.7 V while the drain of that switch
is still at 1.33 to 1.49 V, so the switch turns on early and shares the current
with the other one over the crossover.

Output network and switch width
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each drain sees, to the differential ground, the parallel equivalent of Cs into
25 ohm (Q = 1.0 at 2.4 GHz, so 1.33 pF with 50 ohm), one tank half (0.6 pF) and
the switch. The 1.8 nH choke resonates 2.44 pF at 2.4 GHz, so it leaves 0.51 pF
to the switch, whose drain junction and gate-drain overlap read 0.40 pF from the
operating point at tt (operating_point.sp), with the Miller part of the overlap above that.

.. list-table::
   :header-rows: 1

   * - Chokes and Cs (study.py, group network)
     - tt: Pout, drain efficiency
     - ss: Pout, drain efficiency
   * - 1.5 nH, 2.65 pF
     - 13.17 dBm, 48.4 % (pout_agreement 0.243 dB)
     - 11.97 dBm, 42.9 %
   * - 1.8 nH, 2.65 pF (chosen)
     - 13.28 dBm, 54.2 %
     - 11.86 dBm, 45.6 %
   * - 2.1 nH, 2.65 pF
     - 13.09 dBm, 53.9 %
     - 11.43 dBm, 43.6 %
   * - 1.8 nH, 3.75 pF
     - 13.68 dBm, 50.7 %
     - 11.91 dBm, 41.3 %

Smaller chokes lose more in their Q = 10 resistance and let more of the third
harmonic through (1.5 nH misses pout_agreement), larger ones detune the drains,
and a larger Cs buys 0.4 dB of output for 3.5 points of efficiency at tt.

.. list-table::
   :header-rows: 1

   * - Switch width (study.py, group width, tt)
     - L1
     - Pout
     - drain efficiency
     - gain
   * - 400 um
     - 5.1 nH
     - 12.40 dBm
     - 49.4 %
     - 17.29 dB
   * - 500 um
     - 4.5 nH
     - 12.84 dBm
     - 51.7 %
     - 17.74 dB
   * - 600 um
     - 3.6 nH
     - 13.28 dBm
     - 54.2 %
     - 18.17 dB

L1 is retuned with the smaller gate load, and the narrower switches still lose
output, efficiency and gain, so 600 um was kept. The third harmonic that made
the test stage of the measurement code miss pout_agreement (0.227 dB) is filtered
by the tank halves, and pout_agreement reads 0.088 to 0.161 dB in the core.

Common-mode stability
~~~~~~~~~~~~~~~~~~~~~

Both switches idle in saturation, and in common mode the pair acts as one
device whose gate network (C5 in series with L1 to VDD_DRV, with the switch's
Cgs and R5) and drain network (the choke with the drain capacitance) are both
inductive near 2.4 GHz. Cgd couples the two, and the floating load gives the
common mode no damping, so the loop is a tuned-gate, tuned-drain oscillator.
katrf.hand.common_mode_loop_gain takes gm, Cgd and the two impedances, each
worked from the element values in ``study.py hand`` (tests/cases/cm_study).
At the idle bias of tt (57.7 mS a switch, Cgd 0.245 pF, Cgs about 0.96 pF and
0.16 pF of cascode drain capacitance at drvp as estimates) the loop gain of the
first schematic is real at 2.38 GHz with T = 2.07, so the stage starts. The AC
run agrees: the real part of the drains' common-mode impedance is negative near
2.37 GHz in all twelve conditions of the impedance group (three corners, codes 7
and 0, VDD_DRV of 2.5 and 2.75 V). The idle gm follows VDD_DRV through R4, from
77.4 mS at 2.5 V to 83.3 mS at 2.75 V at ff, the worst condition of the loop.

Candidates
^^^^^^^^^^

The candidates of ``study.py impedance cost`` are drawn from kit devices, each
with L1 and L2 retuned where it adds capacitance at drvp or at the gate (cost
at the best of the inductances tried). Output and drain efficiency are those of
the tran bench at the rated drive, against the core with no damper (13.38 dBm
and 55.35 % at tt, 11.86 dBm and 45.69 % at ss).

.. list-table::
   :header-rows: 1

   * - Candidate
     - L1
     - tt: Pout, drain efficiency
     - ss: Pout, drain efficiency
     - conditions with negative common-mode resistance, of 12
   * - no damper (centre tap through 20 kohm)
     - 3.6 nH
     - 13.38 dBm, 55.4 %
     - 11.86 dBm, 45.7 %
     - 12
   * - tank halves, centre tap through 102 ohm (first schematic)
     - 3.6 nH
     - 13.28 dBm, 54.2 %
     - 11.86 dBm, 45.6 %
     - 12
   * - gate bias nearer threshold, R4 of 140 um (0.82 V at tt)
     - 3.6 nH
     - 12.32 dBm, 50.9 %
     - 9.97 dBm, 39.4 %
     - 11
   * - gate bias nearer threshold, R4 of 200 um (0.78 V at tt)
     - 3.6 nH
     - 12.01 dBm, 49.8 %
     - 9.28 dBm, 37.2 %
     - 10
   * - bias resistors R5, R6 of 250 ohm
     - 3.6 nH
     - 11.77 dBm, 45.0 %
     - 9.71 dBm, 34.9 %
     - 9
   * - centre-tapped RC at the gates, 0.70 pF a side and 55 ohm
     - 2.7 nH
     - 12.58 dBm, 50.1 %
     - 10.55 dBm, 39.1 %
     - 4
   * - 0.20 pF from drvp and drvn to the tail's gate g5 (common-mode feedback through M6)
     - 3.0 nH
     - 12.95 dBm, 52.1 %
     - 11.33 dBm, 42.9 %
     - 6, every one at code 0
   * - centre-tapped RC at drvp and drvn, 0.60 pF a side and 55 ohm (chosen)
     - 2.4 nH
     - 12.54 dBm, 49.8 %
     - 10.56 dBm, 39.1 %
     - 0

A damper on the drain side alone cannot work, because the choke holds each drain
near 30 ohm in common mode, and the 102 ohm centre tap of the tank changes the
loop gain little (12 of 12 conditions still negative). A gate bias nearer
threshold lowers the idle gm but, with the gate swing of this driver, costs
1 to 1.4 dB at tt and takes ss under the pout and power_gain rows before it is
stable. The bias resistors damp the gates only by loading the differential
signal too. Every network that the differential signal does not see adds
capacitance at drvp or at the gate, so L1 must shrink, and the driver's output
node then has less resistance (the Q = 10 model) and less swing. The tail
feedback is the cheapest per picofarad, but at code 0 only the fixed part of M2
carries the fed-back current, and it is not stable there. The RC at the gates
needs more capacitance than the one at drvp for the same damping.

The chosen network is the RC at drvp and drvn with the tank's centre tap kept.
Its hand loop gain at tt is 0.67, at 2.51 GHz. The formula itself agrees within
0.1 % with an AC run of the same linear network opened at gm
(tests/test_hand_simulation.py, deck tests/cases/hand/cm_loop.sp). It costs 0.84 dB of output and
5.6 points of drain efficiency at tt against the core with no damper, more than
the 0.5 dB and 3 points aimed at, and 1.30 dB at ss, which leaves pout 0.56 dB
and power_gain 0.45 dB above their limits there. A supply-independent switch
bias was not built: the damper holds the worst condition (ff, code 0, 2.75 V)
with the decay figure 5.7 times under its limit, and the driver study that sets
VDD_DRV and the gate bias comes next.

Rows of the damped core
^^^^^^^^^^^^^^^^^^^^^^^

benches/cm.sp kicks the drains with a 200 ps common-mode pulse of 1 mA and of
10 uA, with no RF input, at code 7 and code 0 and with VDD_DRV of 2.0 and
2.2 V (2.5 and 2.75 V before the driver of section Driver within 3.6 V), and runs the common-mode impedance of the drains with the bench's chokes
from 0.5 to 10 GHz in the same four states. katrf.measure.cm gives cm_decay, the
ring 18 to 20 ns after the kick starts over the ring 1.5 to 2.5 ns after it
(the worst of eight runs), and cm_resistance, the least real part (the worst
of four). The sweep steps the drive from 20 dB below the rated drive up to it
in 4 dB steps (2 dB in ``make characterise``), and every level is read over 32
periods after 110 periods at that level, three time constants of the gate
bias, so no precharged state is needed. katrf.measure.purity gives cm_purity,
the largest line of the drains' common mode at the carrier, its odd harmonics
or off the harmonics, over the differential fundamental at the load. The deck
writes its levels in dB into its record (v(level_db)), and the post script
refuses a record whose levels differ from those of its command line.
benches/startup.sp ramps VDD_PA, VDD_DRV (with the enables) and the drive up from
zero together over 20 ns. C5 and C6 then charge through R5 and R6, so the deck
records 32 periods only after 220 more, six gate bias time constants. With 110
periods after the ramp the record was still settling, in a run made while the
deck was written and not kept, and read within 0.2 dB of the limit at ss.

.. list-table::
   :header-rows: 1

   * - Row, ``signoff sim --schematic``, VDD_DRV 2.0 V
     - tt
     - ss
     - ff
   * - cm_decay, worst run
     - 8.1e-6 (10 uA, code 0, 2.2 V)
     - 6.6e-6 (10 uA, code 7, 2.0 V)
     - 1.82e-3 (10 uA, code 0, 2.2 V)
   * - cm_resistance (ohm), least
     - 2.89 at 0.5 GHz
     - 2.88 at 0.5 GHz
     - 2.66 at 2.36 GHz (code 0, 2.2 V)
   * - cm_purity (dBc), worst level
     - -78.3 at 0 dB
     - -81.8 at 0 dB
     - -76.2 at -4 dB
   * - sweep_monotonic (dB), least rise
     - 1.42
     - 1.99
     - 0.85
   * - startup_cm_purity (dBc)
     - -53.8
     - -52.5
     - -57.5

The least common-mode resistance of the damped core lies at the bottom of the
band, where it is the chokes' own series resistance, except at ff with code 0 and
VDD_DRV = 2.2 V, where the loop's own dip near 2.36 GHz comes down to 2.66 ohm.
With resistor references the dip sank further with VDD_DRV, and it went
negative with C5 at 9.6 pF (section Driver within 3.6 V). The worst purity line of
every level above -16 dB and of the start-up lies beside the second harmonic
(1.97 or 2.03 carriers), which is leakage of the second harmonic's slow
settling, not an odd line. The first schematic, run at the same six levels
outside the repository while the damper was chosen, locked to the carrier at
every level from -20 to -8 dB at tt, with its common-mode line 0 to 11 dB above
the differential fundamental.

``make characterise`` (the sweep from -20 to +6 dB in 2 dB steps, each level
settled as in CI) with the present driver read a worst cm_purity of -83.3 dBc at
tt (at -2 dB), -85.7 dBc at ss (at +2 dB) and -73.9 dBc at ff (at +6 dB) over its
14 levels, a least rise of 0.188, 0.364 and 0.082 dB, each between +4 and +6 dB
where the stage is in compression, and a drive margin of 2.95, 2.19 and 4.44 dB.
That run took 299 s on 6 cores on 2026-12-23. With the first schematic's resistor
references at VDD_DRV = 2.5 V it had read -83.1, -84.2 and -79.9 dBc and a least
rise of 0.171, 0.346 and 0.080 dB.

Driver within 3.6 V
~~~~~~~~~~~~~~~~~~~

The driver output swings about VDD_DRV, so the drvp peak is VDD_DRV plus the
amplitude, and every cascode sees it from drain to bulk. The first schematic fed
each bias branch from VDD_DRV = 2.5 V through an rppd resistor, so its currents
rose about 17 % with a 10 % rise of VDD_DRV (15.5 to 18.2 mA of driver current
at ff), and drvp peaked at 4.14 V at ff with
VDD_PA = 1.1 V and VDD_DRV = 2.75 V (driver_study ``first``, below).

katrf.measure.stress reads every sg13_hv_nmos and sg13_hv_pmos instance of the
block from the schematic netlist and takes, over a record of every node of the
block, the greatest magnitude of gate to source, gate to drain, drain to source,
drain to bulk and source to bulk over all of them, and names the device, the pair
and the time. The tran bench writes that record (nodes.txt) beside its own, and
benches/stress.sp holds each code from 7 down to 0 for 16 periods after 110
periods at code 7, with the code in its record as v(code), so the post script
gives the worst at every code. The codes step down because a leg then turns off
from a settled drive, and the gate's mean, which rises with the gate bias time
constant after a step down, makes each trough deeper than when settled. Both
rows, device_voltage on the tran bench and device_voltage_codes on the stress
bench, run at VDD_PA = 1.1 V and VDD_DRV = 2.2 V at tt, ss and ff. The
tests hold the measurement to a drain sine written by hand (3.2 V peak), and the
stress bench's first window to the settled tran bench at ff (3.2298 V against
3.2304 V). Its code 6 window reads 3.229 V against 3.178 V of a run settled at
code 6 (driver_study ``chosen``), because the window starts at the step, so the
bench errs on the high side.

The SG13G2 Process Specification gives, for the thick-oxide devices, a junction
breakdown of source and drain to the well of at least 12 V (BVNPWhv, section
2.4, and BVPNWhv, section 2.5, at 1 mA per cm2), a drain-source breakdown of at
least 5.3 V for sg13_hv_nmos at L = 0.45 um (section 2.4), and a gate-source
voltage of at most 3.3 V for gate lengths of at least 0.6 um (sg13_hv_nmos) and
0.5 um (sg13_hv_pmos). These are breakdown figures and a gate rating for longer
devices, not operating ratings of the junctions, so 3.6 V holds for every pair.
The present schematic stays under it, and its gate pairs stay under 3.3 V as
well (3.20 V gate to drain at ff, the worst of the stress bench).

Candidates
^^^^^^^^^^

tests/cases/driver_study/study.py, group tran, runs each candidate with the tran
bench at tt and ss with nominal VDD_DRV and VDD_PA = 1.0 V, at ss with VDD_DRV
at 0.9 times nominal, and at ff with VDD_PA = 1.1 V and VDD_DRV at 1.1 times
nominal at codes 7 and 6. zvs is taken over the last 8 periods of the tran record
with VTH = 0.7 V as the zvs bench takes it. The group impedance gives the least
common-mode resistance of the drains over 12 conditions (three corners, codes 7
and 0, nominal and 1.1 times nominal VDD_DRV). It stands in for the common-mode
rows of the candidates. cm_decay, cm_purity, sweep_monotonic and
startup_cm_purity were run on the chosen driver only, with ``signoff sim``
(section Rows on the schematic).

.. list-table::
   :header-rows: 1

   * - Candidate
     - VDD_DRV (V)
     - Bias
     - C5, R5, L1
   * - first (the landed schematic)
     - 2.5
     - rppd from VDD_DRV
     - 6.1 pF, 2.0 kohm, 2.4 nH
   * - resistors_2v0
     - 2.0
     - rppd from VDD_DRV, retuned for the first currents, M5 and M6 doubled
     - 6.1 pF, 2.0 kohm, 2.4 nH
   * - resistors_2v1_c80
     - 2.1
     - as resistors_2v0, retuned at 2.1 V
     - 9.6 pF, 2.0 kohm, 2.2 nH
   * - reference_c63
     - 2.0
     - beta-multiplier reference
     - 6.1 pF, 2.0 kohm, 2.4 nH
   * - chosen
     - 2.0
     - beta-multiplier reference, switch bias 0.94 V at tt
     - 9.6 pF, 1.4 kohm, 2.2 nH
   * - chosen_bias_low
     - 2.0
     - as chosen, switch bias 0.86 V at tt (6.0 mA idle a switch)
     - 9.6 pF, 1.4 kohm, 2.2 nH
   * - chosen_bias_high
     - 2.0
     - as chosen, switch bias 1.01 V at tt (14.5 mA idle a switch)
     - 9.6 pF, 1.4 kohm, 2.2 nH

At the rated drive, tt and ss with nominal VDD_DRV:

.. list-table::
   :header-rows: 1

   * - Candidate
     - Pout (dBm)
     - drain eff. (%)
     - gain (dB)
     - PAE (%)
     - zvs
     - driver (mW)
   * - first
     - 12.53, 10.54
     - 49.7, 39.0
     - 17.43, 15.44
     - 25.9, 19.9
     - 0.74, 0.92
     - 31.9, 26.4
   * - resistors_2v0
     - 12.34, 10.27
     - 48.8, 37.9
     - 17.23, 15.17
     - 26.2, 20.2
     - 0.75, 0.94
     - 29.0, 23.1
   * - resistors_2v1_c80
     - 12.45, 10.54
     - 49.3, 39.1
     - 17.34, 15.44
     - 26.0, 20.5
     - 0.74, 0.92
     - 30.7, 24.7
   * - reference_c63
     - 12.42, 10.99
     - 49.4, 40.5
     - 17.31, 15.89
     - 26.4, 20.2
     - 0.74, 0.89
     - 29.6, 29.5
   * - chosen
     - 12.31, 11.00
     - 48.6, 40.5
     - 17.21, 15.90
     - 25.8, 20.3
     - 0.75, 0.89
     - 29.6, 29.4
   * - chosen_bias_low
     - 11.50, 9.87
     - 45.7, 37.2
     - 16.40, 14.76
     - 22.9, 16.9
     - 0.83, 0.97
     - 29.5, 29.3
   * - chosen_bias_high
     - 12.92, 11.78
     - 50.6, 42.2
     - 17.82, 16.67
     - 28.1, 22.6
     - 0.71, 0.85
     - 29.8, 29.7

Stress at ff with VDD_PA = 1.1 V and 1.1 times nominal VDD_DRV, pout at ss with
0.9 times nominal VDD_DRV, and the common-mode resistance:

.. list-table::
   :header-rows: 1

   * - Candidate
     - peak_vds (V)
     - peak_vdg (V)
     - device_voltage, code 7 (V)
     - device_voltage, code 6 (V)
     - pout, ss, low VDD_DRV (dBm)
     - least cm resistance (ohm)
   * - first
     - 2.61
     - 3.02
     - 4.14 (cascode, drain to bulk)
     - 4.08 (disabled cascode, gate to drain)
     - 9.56
     - 2.89
   * - resistors_2v0
     - 2.56
     - 2.80
     - 3.51
     - 3.49
     - 9.00
     - 2.89
   * - resistors_2v1_c80
     - 2.58
     - 2.92
     - 3.53
     - 3.50
     - 9.31
     - -22.1 (ff, code 0, 2.31 V)
   * - reference_c63
     - 2.43
     - 2.72
     - 3.42
     - 3.36
     - 10.35
     - 2.90
   * - chosen
     - 2.41
     - 2.66
     - 3.23
     - 3.18
     - 10.42
     - 2.66
   * - chosen_bias_low
     - 2.25
     - 2.54
     - 3.17
     - 3.12
     - 9.16
     - 2.87
   * - chosen_bias_high
     - 2.55
     - 2.75
     - 3.28
     - 3.23
     - 11.22
     - -11.8 (ff, code 0, 2.2 V)

With resistor references no VDD_DRV serves both ends. The drive at ss follows the
reference currents, which fall with VDD_DRV, and the drvp peak at ff follows
VDD_DRV and the currents, which rise with it. At 2.0 V the drvp peak comes down
to 3.51 V, but pout at ss is 10.27 dBm and 9.00 dBm at 1.8 V; at 2.1 V with the
larger C5 the margin at ss returns, the peak is 3.53 V, and the common-mode loop
goes unstable at ff. A beta multiplier sets its current by its resistor and the
mobility, not by VDD_DRV, so the currents that it feeds (M1 and M3, M5 and M7)
hold within 2.5 % over 1.8 to 2.2 V and within 3 % over the corners (257, 264
and 252 uA at tt, ss and ff). The cascode stack is still fed by an rppd from
VDD_DRV, so vcas follows the supply (1.72 to 1.99 V at tt over 1.8 to 2.2 V),
which keeps the drvp trough's headroom at the bottom of the range. The ss drive
no longer falls with the supply, and ff no longer gains 19 % of current at the
top of the range. The larger C5 passes more of the drvp swing to the gate
(0.88 of it at tt against 0.82), so the same gate swing needs less at drvp, and R5 is
cut to 1.4 kohm to keep the time constant (1.4 kohm with 9.6 pF and the gate,
15 ns). With the chosen driver the drvp swing at code 7 runs from 0.95 to 2.80 V
at tt and from 1.14 to 2.65 V at ss at 2.0 V, and from 0.90 to 3.23 V at ff at
2.2 V and VDD_PA = 1.1 V, the last the device_voltage figure. The switch gates
swing from 0.02 to 1.64 V at tt and from -0.27 to 1.74 V at the ff stress point.

A disabled leg keeps its mirror device on g1p, which holds the leg node near the
tail, so its cascode's drain-source voltage is the drvp peak less the tail voltage
(about 0.35 V) and its drain-gate voltage the whole peak with its gate at vss. With the drvp peak
held at 3.23 V neither is near 3.6 V (3.18 V gate to drain at code 6, at ff), so
the leg's mirror gate is not switched and its cascode gate stays at vss. That
keeps the RF path of g1p free of switches.

The switch gate bias decides the class. Lowering it to 0.86 V at tt does not
bring the drain nearer the half sine here: the gate swing (about 0.8 V at tt)
then no longer turns the switch hard on, the stage acts more as a transconductor,
zvs rises to 0.83 and pout at ss falls 1.1 dB, to 9.87 dBm, under its limit. A
higher bias (1.01 V) gains 0.8 dB at ss and 2.3 points of PAE, and makes the
common mode unstable at ff with code 0 (-11.8 ohm at 2.46 GHz), so 0.94 V stays.
The gate trough stays above -0.14 V only at tt and ss; at ff it reaches -0.27 V,
and peak_vdg still holds (2.66 V at the ff stress point), because the drain
peaks at 2.2 times VDD_PA, not pi times. PAE reaches the stretch row only at ff
(30.3 %), with the driver at 29.6 mW against 31.9 mW in the first schematic at
tt. The driver draws 15.1 mA from VDD_DRV at tt, ss and ff (14.3 mA at 1.8 V,
15.7 mA at 2.2 V, from operating points at tt), of which 13.5 mA is the tail of
the mirrors and 0.51 mA the two branches of the reference.

Low end of VDD_DRV
^^^^^^^^^^^^^^^^^^

At ss with VDD_DRV = 1.8 V (0.9 times nominal) and VDD_PA = 1.0 V, the chosen
driver gives 10.42 dBm, 15.32 dB of gain and 37.7 % of drain efficiency
(driver_study ``chosen``, ss_low), against 9.56 dBm, 14.46 dB and 35.3 % for the
first schematic at 2.25 V. The drvp trough is then 1.04 V, above the cascode's
edge of saturation near vcas less its threshold (1.74 V less about 0.8 V). This
run is outside CI, as the first of the crossing runs.

The group crossings of tests/cases/driver_study/study.py runs the tran bench at
six crossings of process, temperature and passives, each with both supplies at
nominal, at 0.9 times nominal (VDD_PA = 0.9 V, VDD_DRV = 1.8 V) and at 1.1 times
nominal (1.1 V, 2.2 V), code 7, outside CI:

.. list-table::
   :header-rows: 1

   * - Crossing
     - pout, nominal (dBm)
     - gain, nominal (dB)
     - drain eff., nominal (%)
     - pout, bottom (dBm)
     - device_voltage, top (V)
     - driver, nominal (mW)
   * - ss, -40 C, res and cap wcs
     - 12.56
     - 17.46
     - 49.3
     - 11.64
     - 2.99
     - 22.2
   * - ff, 85 C, res and cap bcs
     - 11.97
     - 16.87
     - 46.7
     - 10.92
     - 3.06
     - 38.9
   * - ss, 85 C, res and cap bcs
     - 11.44
     - 16.34
     - 43.5
     - 10.30
     - 2.96
     - 38.3
   * - ff, -40 C, res and cap wcs
     - 12.99
     - 17.89
     - 51.4
     - 12.10
     - 3.02
     - 22.5
   * - tt, 85 C
     - 11.59
     - 16.49
     - 44.1
     - 10.51
     - 2.98
     - 33.7
   * - tt, -40 C
     - 13.01
     - 17.91
     - 52.8
     - 12.09
     - 3.11
     - 25.6

Every crossing keeps pout, power_gain, drain_eff and device_voltage. The
reference current goes as the inverse of the mobility and of the square of its
resistor, so at tt, ss and ff, where the two move together, it stays within
3 %, while against each other they move the driver power from 22.2 to 38.9 mW. The least gain of the crossings, 16.34 dB, is at slow transistors
with fast passives, and the greatest device voltage, 3.11 V, at tt and -40 C.

Gate waveform and driver
~~~~~~~~~~~~~~~~~~~~~~~~

The gate target is about 1.0 V of bias and 1.1 V of amplitude. In the loss run
at tt (study.py, group loss) the driver swings drvp from 0.94 to 3.74 V (1.40 V of
amplitude) and the gate from -0.34 to 1.95 V (1.15 V), so C5 passes 0.82 of the
swing. With C5 at 6.1 pF that is a load of 1.34 pF at the gate, the switch's
1.20 pF of small-signal gate capacitance (AC run above) with the Miller charge of
its overlap. Under drive the midpoint of the gate swing sits at 0.80 V, below the 0.94 V
bias, because the gate capacitance is larger above VTH than below it. The
cascode drains reach 0.94 V at the trough of drvp, so the cascodes enter triode
for a short part of the period, which the gain row sees as compression.

The driver's current ratio at 2.4 GHz (tests/cases/core_study/driver_ac.sp,
differential current into inp and inn, drvp and drvn held at VDD_DRV):

.. list-table::
   :header-rows: 1

   * - Figure
     - Hand
     - AC analysis
   * - ratio at 100 MHz, Eq. 2 (W2/W1)
     - 8.00
     - 5.59
   * - ratio at 100 MHz, gm2 / (gm1 + 1/R1)
     - 6.14
     - 5.59
   * - ratio at 2.4 GHz, input pole with C of the node (0.93 pF)
     - 2.38
     - 1.89
   * - the same with the Miller charge of Cgd2 against the cascode source (1.13 pF)
     - 2.02
     - 1.89

gm1 is 5.13 mS, gm2 36.3 mS and 1/R1 0.79 mS. Eq. 2 overstates the ratio even
at 100 MHz here, because R1 takes part of the input current and M2 runs at a
lower VDS than the diode. At 2.4 GHz the input node's 0.93 pF (14.1 mS) dwarfs
gm1, so the driver behaves as a transconductance from the input voltage. Its
power gain was raised by wider units at a lower current density and by more
current (60 um units at 0.70 mA in M1 rather than 20 um units at about 0.5 mA,
with C1 raised from 2 pF to 6.1 pF). With the first sizing (study.py, group
driver) the core gave 9.48 dBm, 33.9 % and 14.38 dB at ss, under the pout and
power_gain rows, and its record at tt did not settle (halves 0.064 dB apart),
against 11.86 dBm, 45.6 % and 16.76 dB at ss with the final one. The driver
draws 31.8 mW at tt for it.

Stability
~~~~~~~~~

Without the cascode the design review found K = 0.66 at 2.4 GHz. With it, the
feedback from drvp reaches the input only through the cascode's source, which
follows drvp by gds_c / gm_c = 0.79 mS / 27.3 mS = 0.029 at tt. The feedback
capacitance is then about 0.029 of Cgd2 (145 fF), 4.2 fF. With G11 = gm1 + 1/R1
= 5.92 mS, G22 = 2.2 mS at drvp (L1's loss and R5 through C5) and gm2 = 36.3 mS,
K = (2 G11 G22 + (w Cf)^2) / (w Cf gm2) is 11 by hand at 2.4 GHz, against 26.4
from the sp bench at tt at 2.4 GHz. The hand figure leaves out the loading of the
ports, so it is the lower of the two. B1f's least is at 20 GHz, 0.14 at ss.

Bias time constant and settle
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

R5 with C5 and the gate is 1.4 kohm times about 10.8 pF, 15 ns, 36 periods
(2.0 kohm times 7.5 pF in the first schematic). The tran, zvs, mc, stress and
sweep benches settle for 110 periods (3.05 time constants), and
tests/test_tran_bench.py runs the tran bench at tt twice, settled for 110 and
for 146 periods, and holds the two output powers within 0.05 dB (0.0085 dB in a
run of that test's two decks on the first schematic; the test passed again with
the present driver in the pytest run of 2026-12-23, which prints no figure). R5
of 1 kohm with the first C5 would have halved the settle but cost 0.2 to 0.4 dB of
output and gain (core_study/study.py group settle), so it was not taken.

Loss split
~~~~~~~~~~

The loss run at tt (study.py, group loss, 32 periods after the settle):

.. list-table::
   :header-rows: 1

   * - Power
     - mW
     - share of the VDD_PA power
   * - VDD_PA supply
     - 39.2
     - 100 %
   * - load (v i)
     - 21.9
     - 55.8 %
   * - chokes, i^2 R of the Q = 10 model
     - 6.0
     - 15.3 %
   * - switches, the rest
     - 11.1
     - 28.4 %
   * - tank damping resistor
     - 0.14
     - 0.4 %
   * - bleed resistors
     - 0.03
     - 0.1 %
   * - VDD_DRV supply (driver, bias, L1 and L2)
     - 31.8
     -
   * - of which L1 and L2, i^2 R
     - 3.7
     -

The switches are the largest loss, then the chokes. The driver draws as much as
the output stage, which is why PAE misses its stretch row at ss.

CI count
~~~~~~~~

The spec stage runs every bench at three corners. Counted in periods of
simulated carrier at 100 samples a period:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Periods a run
     - Periods
   * - tran at 1.0 V, at 1.1 V, and at 1.1 V with VDD_DRV = 2.2 V
     - 9
     - 142
     - 1278
   * - stress, codes 7 to 0 after the settle
     - 3
     - 238
     - 714
   * - zvs
     - 3
     - 118
     - 354
   * - sweep, six levels of 142 periods
     - 3
     - 852
     - 2556
   * - ctrl
     - 3
     - 338
     - 1014
   * - mc, 40 samples
     - 40
     - 118
     - 4720
   * - cm, eight kicks of 21.4 ns at a 2 ps step
     - 3
     - 411
     - 1233
   * - startup
     - 3
     - 300
     - 900
   * - sp, leak, and the four AC runs of cm
     - 6
     - no transient
     -

In transients of the plan (56 periods) that is 228 without the fault entries (208
before the device-voltage rows),
against the plan's 54, because every settle is three bias time constants
(110 periods) where the plan took a short one, because every sweep level now
settles on its own, and because ctrl waits 55 ns for the inductors and bias
capacitors after pd. Before the common-mode benches (cm, startup and the sweep
of six settled levels) it was 136. In the CI run on a clean clone of commit ec7b14f, held to 2 cores with taskset
and with an empty HOME, the spec stage of ``signoff run signoff/cmcd_pa.toml``
on the schematic took 804 s with the common-mode benches, and the whole of
.ci/run 18 min 31 s (pytest 102 s). Read from the times of each run's files in
that run, one corner of cm took 70 to 73 s, of startup 34 to 38 s and of the
six-level sweep 107 to 115 s on one core, so the new benches add about 570 s
of one core, or about 285 s of the spec stage on 2 cores, against the five-level
sweep that they replace. A schematic transient of the tran bench
took 31 s on one core (the two runs of the settle test in
tests/test_tran_bench.py took 62 s). In the CI run of a clean clone of commit
efdc15b, held to 2 cores with taskset and with an empty HOME, the spec stage of
``signoff run signoff/cmcd_pa.toml`` on the schematic, with the 40 mismatch
samples, took 681 s, pytest 145 s, and the whole of .ci/run 18 min 31 s. The
extracted netlist has 240 switch fingers with their wiring, and its time decides
the cuts in the layout step: a precharged gate bias that a test shows within 0.05 dB of the
settled run, which would cut every settle to a few periods, comes first.

The spec stage now runs on the extracted core, and its time is given in section
Layout of the core (1382 s on 2 cores for commit 87150d7).

In the CI run on a clean clone of commit 7f40c79 (the driver of section Driver
within 3.6 V with the device-voltage rows), held to 2 cores with taskset and with
an empty HOME, the spec stage took 994 s and the whole of .ci/run 22 min 14 s
(pytest 121 s). Read from the times of each run's files, the three tran runs at
VDD_DRV = 2.2 V took 22 to 26 s and the three stress runs 35 to 37 s on one core,
177 s of one core or about 89 s of the spec stage on 2 cores, and a schematic
transient of the tran bench took 20 to 24 s. The rest of the 117 s over the
run of commit e40ccd4 is the larger schematic in the other benches (a corner of
cm took 83 to 85 s against 70 to 73 s).

Layout of the core
~~~~~~~~~~~~~~~~~~

layout/cmcd_pa.py draws the core from the primitives' public classes and
katrf/route.py, and ``make`` writes build/gds/cmcd_pa.gds in about 1.5 s. The
block is symmetric about its vertical centre line. The switch pair sits across
the middle, its drain buses on top. The tank halves and the series capacitors
hang from the drain buses upside down, so that their top plates abut the buses and
the switch, tank, switch loop is as short as the array allows. The coupling
capacitors C5 and C6 sit under the pair with their gate plates up, and each gate
plate reaches its switch's outer gate link by a TopMetal1 strap. The driver
mirrors sit below, the n side the mirror image of the p side, each with its half
of M5 and M6 under it. The damper sits between them and the coupling capacitors,
and the input capacitors C1 and C2 flank them. The bias, power-down and leg-switch
devices lie in four rows at the bottom.

.. list-table::
   :header-rows: 1

   * - Group (cell)
     - Contents
     - Primitive
     - Ring
   * - output (cmcd_pa_output)
     - M8 and M9, 120 fingers of 5 um each, and their substrate tie
     - SwitchPair
     - ptap on vss
   * - driver_p, driver_n
     - M1 with M2 (fixed part and seven legs, 3 units of two 10 um fingers each) and
       its cascodes (5 um fingers), half of M5/M6 (20 um fingers), and a substrate
       tie across the ring between the two
     - RatioedMirror (twice)
     - ptap on vss
   * - reference_p
     - the pmos of the beta multiplier, its mirror outputs, the start-up and
       power-down pull-ups
     - Transistor
     - ntap on vdd_drv
   * - reference_n
     - the nmos of the beta multiplier, start-up, power-down pulls, cascode bias
       stack, M7
     - Transistor
     - ptap on vss
   * - legs_p, legs_n
     - the seven leg switches and their inverters
     - Transistor
     - ntap on vdd_drv, ptap on vss
   * - pull_p, pull_n
     - each switch gate's power-down pull, beside its coupling capacitor
     - Transistor
     - ptap on vss
   * - (outer)
     - every group and the capacitors and resistors, which need a ptap ring but
       no distance to it
     - CapArray, Resistor
     - ptap on vss, 2 um wide

layout/cmcd_pa.rings.toml declares the nine groups, 63 MOS devices and 26 cap_cmim
and rppd devices, and ``make check-guards`` passes the core with it.

Each driver group's ring is 50.3 um wide and 62.3 um tall on Activ (read from the
GDS of commit f5eebdf), and a ring alone would leave the middle of the tail half's
and of the mirror's N+ diffusion more than the 20 um of LU.b from a tie (23.67 and
24.66 um, by ``python -m katrf.checks.latchup`` on a copy of f5eebdf's sources
with the patch of the fault entry latchup_tie applied). A ptap bar on vss, 0.5 um tall, runs
across the ring between the two, in the middle of the band that clears both rows'
shapes by the ring's 1 um clearance, and its Metal1 reaches the ring's sides. The
layout script places it from the rows' shapes and refuses to draw when no band
of 0.5 um is left. The CI run of a clean clone of commit f5eebdf, with the bars,
reads every figure of the commit 8cafab7 run given in section Rows after Magic's
capacitance extraction to the digits given there. The tank is
one CapArray whose halves share their bottom net ctm, joined across the gap, with
RCT above it to the outer ring. The damper is the same with dmid and RDM. The
bleed resistors lie along the top edge, 78 um long and straight, each from its
load bus to the outer ring, because a bent rppd is read long by the kit's
KLayout deck (section Resistor).

Every row of small devices has a routing channel above it, one Metal3 track a
net, which each pin reaches by a Metal2 stub. The nets that join groups run in a
band of Metal3 lines between the driver row and the rows below, reached by Metal4
columns. The columns cross the rows freely, because no group below the driver row
has Metal4, and a column is never placed within 0.5 um of another in the same
height. The cascode gate of each mirror section rises on Metal2 between the
cascode drain strips to its own Metal3 track above the output bus, and the two
mirrors' tracks meet across the centre line, where columns drop to the band. The
mirror reference currents (0.84 mA into each of g1p and g1n, 0.87 mA into g5 at tt,
section Circuit) run on
0.8 um lines and columns, every other line is 0.4 um and every column 0.3 um.
The reference's pmos row carries the bias currents from vdd_drv on its rail (about
3.2 mA at tt, the sum of the mirror and reference currents of section Circuit),
and each tail half returns its 6.8 mA (half of the 13.5 mA of section Circuit at
tt) to the bottom side on a TopMetal1 strap. Both reach the block's edge as section
Block edge and ground describes.

Every port of the block is labelled on metal in the top cell, and so is every
internal net that a bench probes (the band nets, the channel tracks, the mirror
section drains as fixp and legp0 to legp6, and tail), so that a bench can probe
them under a layout fault. The schematic carries the pair's substrate tie (XT1)
and the mirror rows' end dummies (XD1, XD2) for the kit's KLayout deck, and its
finger counts are those drawn. XM5 and XM6 are each two halves, and C5 and C6 are
each four units of 40 um, because the kit's largest single MIM is 5625 um2.

signoff's drc, lvs and pex pass on the core, and so do ``make klvs``, ``make
check-guards`` and ``make check-latchup``.

Block edge and ground
^^^^^^^^^^^^^^^^^^^^^

vss is one piece of metal. A frame of TopMetal1 and TopMetal2, 8 um wide, lies
over the 2 um outer ring and 6 um beyond it, and the block's edge is the frame's
outer edge. Via stacks tie the ring's Metal1 to the frame's TopMetal1 every 15 um
and under every vss pin, each clear of the stacks already on the ring. TopMetal2
covers the whole frame except where a port crosses it, on TopVia2 arrays in tiles
of at most 12 um that break at every pin, so that Magic's resistance network has
a node inside each pin. The switch pair's source bus is doubled on TopMetal2 from
end to end. From its middle a TopMetal2 spine 16 um wide runs straight up over the
tank to the top side, landing on a TopMetal1 pad grown up between the two switches
to 1.64 um short of the drain buses (104 TopVia2 cuts), and at both ends the
doubled bus runs out to the left and right sides. The tail straps reach the frame
at the bottom side. The ring's own Metal1 terminal is removed, so every vss pin is
on TopMetal2, and Magic makes the top side's middle pin the port of its resistance
extraction.

Every port reaches the edge on TopMetal2 from a landing on its own bus, with vss
pins 6 um long beside every RF port and beside vdd_drv, 2 um away. The gates are
probe ports and stay inside on their Metal5 bus, because a pad there would load
them. The currents are those of the capacitance-only extraction of the core at tt
and VDD_PA = 1.0 V (CI run of commit 87150d7, section Loss split). With resistance
extracted as well, the bias reference and the currents that it sets are lower. The
logic pins carry only gate leakage.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Domain
     - Current
     - Edge, centre (um)
     - TopMetal2 width (um)
   * - loadp, loadn
     - output
     - RF
     - 18 mA RMS into the 50 ohm load
     - top, x = -47.8 and 47.8
     - 10
   * - outp, outn
     - inout
     - VDD_PA through the chokes
     - 17 mA DC each
     - left and right, y = 16.3
     - 6
   * - drvp, drvn
     - inout
     - VDD_DRV through L1 and L2
     - 6 mA DC each
     - left and right, y = -101.3
     - 6
   * - inp, inn
     - input
     - RF
     - under 5 mA
     - left and right, y = -210.0
     - 6
   * - vdd_drv
     - supply
     - VDD_DRV
     - 3.2 mA
     - bottom, x = -0.3
     - 4
   * - pd, en0 to en6
     - input
     - VDD_DRV logic
     - leakage
     - bottom, x = -117.5 to -86.0, 4.5 um apart
     - 2
   * - vss
     - ground
     -
     - 52 mA in all
     - 23 pins: top at x = 0 (the spine), beside each RF port on every side,
       beside vdd_drv, and at the tail straps
     - 6 to 16
   * - gatep, gaten
     - probe
     -
     -
     - inside, Metal5 at the top of C5 and C6
     -

The block grew by the frame to 270.0 by 440.9 um (1.19e5 um2). ``make check-nets``
(katrf/checks/nets.py) follows metal, vias and poly alone, with the rppd bodies
left out, and fails when a labelled net of the top cell lies on more than one
piece of metal, when two names lie on one piece, or when the metal on the taps of
the substrate, or of one NWell, is more than one piece. On the core of commit
cbf28e3 vss was two pieces, the switch pair's source bus with its tie and ring
(-120.04, -14.14 to 120.04, 13.90) and everything else, and every other labelled
net one piece. Now every one of the 63 labelled nets is one piece, and the fault
entry ground_split, which leaves the spine out, is caught by the check's
substrate finding. Four test cells (switch_pair, switch_pair_oneside,
switch_pair_core and guard_ring) had the same fault between their ring and the
pair and are joined now (section Switch pair).

The two halves are mirror images down to the pull groups, and above the band a
comparison of the layout with its mirror image differs only in the centre
columns and in the ring's tie stacks. The reference serves both sides from one
row, so its lines to g1p and g1n are drawn to equal metal instead. The row's
outputs to g1p and g1n flank its diode, which sits on the centre line, and the
power-down pulls of g1p and g1n sit at the outer ends of row B, one in each half.
The damper resistor's vss end is tied to both driver rings.

.. list-table:: Metal of g1p and g1n by layer (um2), from the net check's extraction
   :header-rows: 1

   * - Net
     - Metal1
     - Metal2
     - Metal3
     - Metal4
     - Metal5
     - all, with poly
   * - g1p, commit cbf28e3
     - 73.1
     - 85.8
     - 120.2
     - 128.2
     - 4185.8
     - 4861.8
   * - g1n, commit cbf28e3
     - 73.1
     - 87.3
     - 144.7
     - 125.0
     - 4185.8
     - 4884.6
   * - g1p
     - 73.1
     - 84.6
     - 133.8
     - 130.7
     - 4185.8
     - 4876.8
   * - g1n
     - 73.1
     - 90.0
     - 133.0
     - 121.1
     - 4185.8
     - 4871.7

Metal3 now differs by 0.6 % and the whole net by 0.1 %. Metal2 and Metal4 still
differ by 5 and 8 um2, because the two pulls' tracks lie at different heights in
their channels. Every other p and n pair of ports (gatep and gaten, drvp and drvn,
outp and outn, inp and inn, loadp and loadn, fixp and fixn) has equal metal on
every layer.

Ground resistance
"""""""""""""""""

``make check-ground`` gives the DC resistance of vss between every two pins and
from the middle of the switch pair's source bus (a 4 um box on TopMetal2) to its
nearest pin twice. katrf/measure/ground.py reads Magic's resistance extraction,
the netlist that ``signoff extract`` writes with parasitics = "rc" and its
.res.ext. katrf/measure/ground_metal.py builds the network of the net's metal
and vias alone with KLayout's resistance extractor, with the sheet and per-cut
figures of the kit's Magic extraction rules, and holds the source bus within
0.1 ohm of its nearest pin. Both were run on commit 8cafab7.

.. list-table::
   :header-rows: 1

   * - Path
     - Magic (ohm)
     - metal and vias (ohm)
     - by hand (ohm)
   * - source bus to its nearest pin, the top middle pin
     - 0.0070
     - 0.048
     - 0.064
   * - top middle pin to the bottom pins at x = -80 and 80
     - 0.0032, 0.0021
     - 0.402, 0.371
     - 0.30
   * - top middle pin to the left and right pins above outp and outn
     - 0.061, 0.0056
     - 0.152, 0.152
     -
   * - greatest of the 253 pairs
     - 0.153
     - 0.457 (bottom x = -80 to top x = 57.8)
     -

The hand figures are from tests/cases/core_layout/hand.py: 10.6 mohm in the
spine's cuts and 53.7 mohm in the spine, and the frame's two ways round at
6.8 mohm a square. The metal network agrees with sheet times squares to the
digit on straps drawn in its tests. Magic's network does not describe the metal.
It joins every tap region of vss through the substrate and the tap diffusion with
next to no resistance, and places nodes only roughly, so on a layout that is its
own mirror image it reads 0.06 ohm from the top pin to the left pins and 0.003 ohm
to the right ones, and on the copy of the ground_split fault, whose output stage
meets the frame only through the substrate, it still reads 0.059 ohm from the
source bus to its nearest pin. The metal network refuses that copy, since its
source bus lies on no metal joined to vss. Every R and C figure of the core
carries the same short of its ground, which stands in signoff/pending as
katrf:ground-substrate. With the port at the top middle pin, 0.048 ohm from the
source bus, the output stage's 35 mA lifts its sources by 1.7 mV, against 3.5 mV
for the 0.1 ohm bound.

Extracted netlist
^^^^^^^^^^^^^^^^^

Magic writes every finger as an instance of its own, 712 MOS instances for the
core, and a transient of the tran bench on that capacitance netlist took 170 s on
one core (tt, VDD_PA = 1.0 V, commit 2685f5e). ``python -m katrf.netlist`` joins
instances that are parallel in every terminal and equal in every size into one
with m, which leaves 127, and the same transient then took 28 s. Every figure of
the tran bench's post script came out equal to the printed digits in both runs
(all 13 figures, among them pout 11.6098 dBm and drain_eff 45.1899 %). ``make``
builds the joined netlist from signoff's extraction, and signoff simulates it as
the cell's own extracted netlist. The rows run on Magic's capacitance only. A
transient of the netlist with resistance, 12,541 resistors, took more than 30 min
on one core, so the wiring resistance is taken apart below and stays out of CI.

The layout adds 3.9 pF of wiring capacitance in all. The nets that matter most
are the switch gates (478 fF each, against about 1 pF of gate), the drains
(263 fF each) and the driver outputs (102 fF each), read from the joined netlist
of commit 87150d7. With the bench's inductors of the schematic (L1 and L2 of
2.2 nH, chokes of 1.8 nH) the extracted core lost 1.3 dB of output at ss and
missed pout (9.69 dBm) and power_gain (14.59 dB). The driver resonance had moved
below the carrier, so L1 and L2 are now 2.0 nH and the chokes 1.7 nH in every
bench. They are off-block parts, and the block's rows are stated with them.

The sweep at ss on the extracted core (``study.py tune --netlist build/extracted/cmcd_pa.merged.spice``,
commit 87150d7) gives pout in dBm, drain efficiency in % and power gain in dB:

.. list-table::
   :header-rows: 1

   * - L1, L2 (nH)
     - chokes 1.6 nH
     - chokes 1.7 nH
     - chokes 1.8 nH
   * - 1.8
     - 10.16, 35.5, 15.06
     - 10.15, 36.1, 15.05
     - 10.09, 36.1, 14.99
   * - 1.9
     - 10.77, 38.5, 15.66
     - 10.73, 39.0, 15.62
     - 10.64, 38.9, 15.54
   * - 2.0
     - 10.97, 39.6, 15.87
     - 10.90, 39.9, 15.79
     - 10.78, 39.7, 15.68
   * - 2.1
     - 10.64, 38.0, 15.54
     - 10.55, 38.1, 15.45
     - 10.43, 37.9, 15.33
   * - 2.2
     - 9.86, 34.2, 14.76
     - 9.78, 34.4, 14.68
     - 9.69, 34.2, 14.59

2.0 nH with 1.7 nH chokes gives the most drain efficiency for 0.07 dB less output
than 1.6 nH chokes, and was chosen.


Rows after Magic's capacitance extraction
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Every row of the specification's table and every own row of signoff/cmcd_pa.toml
is met after Magic's capacitance extraction at tt, ss and ff. With resistance
extracted as well, pout and power_gain miss at tt and ss and drain_eff misses at
ss (section R and C baseline). The figures below are from the CI run of
a clean clone of commit 87150d7 on 2 cores, and the schematic's from ``signoff sim
signoff/cmcd_pa.toml tran --schematic`` runs of 2026-12-24 with the layout's finger
counts and the schematic's inductors (2.2 and 1.8 nH). Each cell gives the
schematic, then the extracted core.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
   * - pout (dBm)
     - at least 10
     - 12.27, 12.20
     - 10.99, 10.90
     - 13.13, 13.05
   * - drain_eff (%)
     - at least 30
     - 48.4, 47.8
     - 40.4, 39.9
     - 54.5, 53.7
   * - power_gain (dB)
     - at least 15
     - 17.17, 17.10
     - 15.89, 15.79
     - 18.03, 17.95
   * - peak_vds at 1.1 V (V)
     - at most 3.6
     - 2.05, 2.04
     - 1.77, 1.75
     - 2.36, 2.36
   * - peak_vdg at 1.1 V (V)
     - at most 3.6
     - 2.02, 2.00
     - 1.51, 1.48
     - 2.54, 2.51

The other rows after this extraction, worst over the corners: pout_agreement 0.150 dB at
ff, K 19.4 at ff, B1f 0.033 at ss, mc_yield 40 of 40, ctrl_monotonic 0.229 dB at ff,
ctrl_pd_supply 1.40 uA at ss, pd_leakage 1.0e-3 uA at ss, cm_decay 4.3e-5 at ff,
cm_resistance 2.72 ohm at ss, cm_purity -57.2 dBc at ff, sweep_monotonic 0.90 dB
at ff, startup_cm_purity -54.9 dBc at tt, device_voltage 3.24 V at ff and
device_voltage_codes 3.24 V at ff. The stretch rows read pae 25.3, 19.9 and
29.5 %, zvs 0.73, 0.87 and 0.57, drive_margin 2.80, 1.96 and 4.25 dB at tt, ss and
ff, second_harmonic -72.5 dBc at ss, and area 1.10e5 um2, so pae, zvs,
drive_margin and area stay listed misses.

The extracted drain efficiency is within 0.7 points of the schematic's at every
corner. The two aims beyond the table at ss are not reached: 39.9 % of drain
efficiency against 45 %, and 10.90 dBm against 12 dBm, because the driver and the
switches are those of the schematic, which reached 40.4 % and 10.99 dBm there.

With the vss frame and the ports on the edge (section Block edge and ground), the
CI run of a clean clone of commit 8cafab7 reads pout 12.20, 10.87 and 13.07 dBm,
drain_eff 47.9, 39.8 and 53.9 % and power_gain 17.10, 15.76 and 17.96 dB at tt,
ss and ff, within 0.04 dB and 0.1 points of the figures above. The other rows
read, worst over the corners: pout_agreement 0.146 dB, K 19.5, B1f 0.033,
mc_yield 40 of 40, ctrl_monotonic 0.241 dB, ctrl_pd_supply 1.41 uA, pd_leakage
1.0e-3 uA, cm_decay 4.5e-5, cm_resistance 2.72 ohm, cm_purity -65.2 dBc (from
-57.2 dBc), sweep_monotonic 0.91 dB, startup_cm_purity -55.6 dBc, device_voltage
and device_voltage_codes 3.24 V. The stretch rows read
pae 25.3, 19.8 and 29.6 %, zvs 0.73, 0.88 and 0.58, drive_margin 2.73, 1.91 and
4.21 dB and area 1.19e5 um2.

R and C baseline
^^^^^^^^^^^^^^^^

The rows are signed off on Magic's capacitance extraction. Magic's extraction
with resistance of the same layout (``signoff extract`` with parasitics = "rc",
commit e0fd3ef, whose layout is that of commit 8cafab7: 738 devices, one a
finger, 12,749 resistors and 3,042 capacitors) was simulated whole with the tran
bench at each corner (``signoff sim`` with ``options = "reltol=1e-4 klu"`` and the
bench's time-out raised to 150 min). Each run took 27 to 33 min of processor time,
nine runs sharing six cores. This is the baseline of the redraw of the switch,
gate and driver paths.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
   * - pout (dBm)
     - at least 10
     - 9.40
     - 7.94
     - 10.69
   * - drain_eff (%)
     - at least 30
     - 34.2
     - 27.9
     - 40.4
   * - power_gain (dB)
     - at least 15
     - 14.30
     - 12.83
     - 15.59
   * - pout_agreement (dB)
     - at most 0.2
     - 0.064
     - 0.036
     - 0.103
   * - peak_vds at 1.1 V (V)
     - at most 3.6
     - 1.58
     - 1.51
     - 1.83
   * - peak_vdg at 1.1 V (V)
     - at most 3.6
     - 1.33
     - 1.03
     - 1.70
   * - device_voltage at 1.1 and 2.2 V (V)
     - at most 3.6
     - 2.74
     - 2.68
     - 2.81
   * - pae (%, stretch)
     - at least 30
     - 18.9
     - 14.0
     - 24.1

pout and power_gain miss at tt and ss, and drain_eff misses at ss. Against the
same bench on the resistance extraction of commit cbf28e3 at review (9.81, 8.42
and 11.00 dBm), the output is 0.3 to 0.5 dB lower. The loss split that would
place this difference was not run. Two things changed between the two
extractions: the ports moved to the edge, so the chokes, L1 and L2 and the load
now reach their buses through the TopMetal2 straps and from the buses' outer ends,
and vss is one piece whose port is the top middle pin. Magic's network joins vss
through the substrate in both (section Ground resistance), so neither netlist
holds the ground's metal resistance.

Switch and wiring
^^^^^^^^^^^^^^^^^

tests/cases/core_layout holds decks that read one switch's on-resistance (M8,
gatep at 2.1 V, 50 mV across, tt) in three netlists, as benches/switch_pair.sp
does for the test cell:

.. list-table::
   :header-rows: 1

   * - Netlist
     - Deck
     - Ron (ohm)
   * - schematic
     - ron_schematic.sp
     - 3.329
   * - extracted, capacitance only
     - ron_c.sp
     - 3.329
   * - extracted with resistance, vss at the pair's source bus
     - ron_rc_vsspair.sp
     - 3.989

The wiring adds 0.66 ohm, 20 % over the channels alone or 16.5 % of the whole,
against 0.76 of 4.09 ohm in the core-size test cell. The aim was 10 % or less,
which the pair's strips and vias do not reach. Split by the power each part takes,
0.29 ohm is on the drain side and 0.37 ohm on the source side. With vss at the
block's other pins instead (ron_rc.sp) the same switch reads 14.0 ohm, because
10 ohm of Metal1 ring lies between the pair and the tail straps, which is why
both vss pins must be grounded. The rc decks include
build/extracted/cmcd_pa.rc.spice and cmcd_pa.rc_vsspair.spice, written by ``signoff
extract ... -D extracted=`` from a copy of signoff/cmcd_pa.toml with parasitics =
"rc", the second on the GDS that tests/cases/core_layout/relabel.py leaves with the
source bus's vss label only. The runs were made on the layout of 2026-12-24 before
commit 87150d7, whose switch pair, gate straps and buses are the ones drawn now.
The rc decks name that extraction's nodes, so they must be rewritten after the
layout changes.

tests/cases/core_layout/hand.py estimates the buses by hand. A drain bus is
100.8 um of TopMetal1, Metal5 and Metal4 in parallel, 2.91 um wide, at 12.8
mohm per square: 442 mohm end to end, and 37 mohm as seen from its middle with
the current drawn evenly along it (R/12). Its inductance is 77 pH end to end and
about 5 pH from the middle. So the bus is 37 of the 290 mohm that the extraction
puts on the drain side, and the rest is in the strips, risers and vias. The tank
loop, outp through both tank halves to outn, is about 22.5 pH with 86 to 279
mohm in its straps. That is 0.66 % of the chokes' 3.4 nH and moves the drains'
tuning by 0.02 %, so neither the loop inductance nor its resistance matters at
2.4 GHz.

Loss split
^^^^^^^^^^

``study.py loss`` at tt, on the schematic with its own inductors and on the
extracted core (``--netlist build/extracted/cmcd_pa.merged.spice``, commit 87150d7)
with those of the benches:

.. list-table::
   :header-rows: 1

   * - Power (mW)
     - schematic, 2.2 and 1.8 nH
     - extracted, 2.0 and 1.7 nH
   * - VDD_PA supply
     - 34.88
     - 34.72
   * - load, FFT fundamental
     - 16.87
     - 16.60
   * - chokes, i^2 R of the Q = 10 model
     - 4.75
     - 4.79
   * - switches and wiring, the rest
     - 13.20
     - 13.27
   * - tank damping and bleed resistors
     - 0.05
     - 0.06
   * - VDD_DRV supply
     - 29.63
     - 29.66
   * - of which L1 and L2, i^2 R
     - 2.62
     - 3.03

After the retune the layout moves no loss by more than 0.4 mW. The capacitance
that it adds is tuned out, and its wiring resistance is not in these netlists
(section Switch and wiring).

Area
^^^^

The block is 270.0 by 440.9 um, 1.19e5 um2 (0.119 mm2), against the plan's first
estimate of 0.03 to 0.05 mm2 and the stretch row's 0.1 mm2. The estimate counted
the switches, 15 to 35 pF of MIM and the mirrors. The MIM alone is 27,700 um2 of
plates (about 41 pF at 1.5 fF/um2), and the pair with its buses and ring 240 by
30 um. The bias, power-down and leg-switch devices, which the estimate left out,
take the lowest 141 um of the height (103 um of rows and 32 um of the band of
joining lines above them), and the driver row with its cascode tracks and the
damper another 109 um. The vss frame (section Block edge and ground) adds 6 um
on every side, 9,500 um2 of the total. The stretch row is a listed miss.

CI time
^^^^^^^

One transient of the tran bench (142 periods) on the joined extracted netlist took
28 s on one core, which is 11 s for the plan's 56 periods, under its ceiling of
30 s, so no settle, time step or sweep point was cut. In the CI run of a clean
clone of commit 87150d7, held to 2 cores with taskset and with an empty HOME, the
spec stage of ``signoff run signoff/cmcd_pa.toml`` took 1382 s, drc 48 s, lvs 8 s
and pex 7 s, ``signoff run signoff/primitives.toml`` about 3 min, pytest 115 s,
and the whole of .ci/run 28 min 41 s, against the 60 min allowed. With the
fifteen fault entries of the core (design review, section Faults of the core), in the
same form on a clean clone of commit 359fe9d, the fault stage of the core took
200 s, its spec stage again 1382 s, and the whole of .ci/run 31 min 47 s. The three
entries on spec rows each extract the faulted layout and run one bench at three
corners, and the twelve layout entries take a GDS build and one deck each. The spec stage
grew from 994 s on the schematic because every run now starts from Magic's
extraction and the extracted mirrors and bias rows hold more nodes. In the CI run
of a clean clone of commit f5eebdf, with seventeen fault entries and ``make
check-latchup``, the spec stage of the core took 1639 s, its fault stage 295 s and
the whole of .ci/run 41 min 22 s.

LVS decks and tap devices
-------------------------

The signoff LVS (Magic extraction compared by netgen) reads ptap1 and ntap1 as
wires, so a tap's tie net and body net become one net there. A schematic must
still keep its tap line (XT1), because without it the transistors' body net is
left unmatched and the comparison fails. The kit's KLayout deck instead extracts a
ptap1 device wherever the PCell's Substrate marker lies with its 'sub!' text, and
an ntap1 device for an NWell with its 'well' text. That device has its tie
terminal on the tie net and its other terminal on the substrate or well, and its
area and perimeter are compared with the schematic. The KLayout deck reads
transistors only as M lines and taps only as R lines with A and P, and it treats X
lines as empty subcircuits. The schematics are therefore kept in simulation form,
and ``katrf.klvs`` converts them for the KLayout deck, with A = w l and
P = 2 (w + l) from each tap's w and l, so one schematic serves both decks.
cap_cmim lines become C lines with w and l, and rppd lines R lines with their
three terminals, w, l, b and ps.

A guard ring carries no marker, so for the KLayout deck a ptap ring is a plain
substrate contact with no device of its own. An ntap ring in a well that no PCell
tap labels, as in mirror_pmos, is no device either, and both decks read the pmos
body as the ring's net, so that schematic gives the body as vdd and has no tap
line. An ntap ring in an NWell that a
PCell tap labels is extracted as a second ntap1 of that well, in parallel with
the PCell's, and the deck joins the two into one device. Its schematic line
gives the ring's drawn area and perimeter (``XT2 vdd well ntap1 a=63.16p
p=252.64u``), which ``katrf.klvs`` passes on as A and P, because no w and l on
the 5 nm grid give both. ngspice reads the kit's ntap1 as a fixed 262.8 ohm and
ignores a and p. Where a ring is joined in metal to a pair's own ptap1, the deck
sees that tap with both terminals on vss, and the schematic draws it so, with the
bodies on vss (guard_ring and the three nmos switch pair cells).

The KLayout deck exits with status 0 on a mismatch. ``make klvs`` passes a cell
only when the deck exits 0 and its log says that the netlists match, and fails on
a missing tool or file, a time-out of 10 minutes or a log without a verdict.

Build and CI
------------

``make`` drew each of the 13 test cells in 0.26 to 1.05 s (the core-size pair the
longest), the kit's KLayout LVS took 3.4 to 5.8 s a cell, and the pytest cases
(405 passed, 2 expected failures) took 55 s, in the CI run on a clean clone of
2026-12-23 with cap_array_narrow, resistor_one_bend and mirror_long. That run of
``.ci/run``, with an empty HOME and held to 2 cores with taskset, took 5 min 29 s
in all. In its ``signoff run signoff/primitives.toml`` the spec check took 132 s
and the three fault entries 25 s, because the fault stage reuses the spec run's
clean results. With the hand analysis and the measurement code (commit c25c21a)
the pytest cases grew to 581 passed and 2 expected failures in 83 s, of which the
ngspice runs of the test stage take about 16 s, and the whole CI run took 6 min
11 s, with the spec check at 136 s and the fault entries at 25 s. Run alone (``--only faults``), the fault stage first simulates the
clean cells again. It took 227 to 257 s in three runs in a row on a clean clone
with the kit's import fixed but before the three new cells, and 177 to 268 s in
three runs in a row on a clean clone with them, held to 2 cores, each run with all
three entries caught.
