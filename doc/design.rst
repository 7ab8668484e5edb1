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
room given, sizing raises ``SizingError`` with the net, the current and the layer,
before anything is drawn.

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

The core-size cell is sized from the plan's study point (13.3 dBm at 56 % drain
efficiency at VDD_PA = 1.0 V), which draws about 38 mA from VDD_PA, so each switch
carries about 27 mA RMS. Sizing for 40 mA leaves room for VDD_PA = 1.1 V and a
wider switch. The gate current is that of about 1.4 pF of gate and Miller
capacitance driven with 1.1 V at 2.4 GHz, 16 mA RMS.

Each cell has its layout parameters (layout.toml) and a hand-written schematic in
tests/cases. All four are clean in signoff's DRC, LVS and extraction and in the
kit's KLayout LVS deck.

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
     - 1.1e-5
     - 8.4e-6
     - 1.4e-5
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
     - 207.5
     - 217.6
     - 197.5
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
     - 173.9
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

The KLayout deck exits with status 0 on a mismatch. ``make klvs`` passes a cell
only when the deck exits 0 and its log says that the netlists match, and fails on
a missing tool or file, a time-out of 10 minutes or a log without a verdict.

Build and CI
------------

``make`` drew each test cell in 0.3 to 1.0 s (the core-size pair the longest),
and the kit's KLayout LVS took 3.4 to 5.5 s a cell, in the CI run on a clean clone
of 2026-12-23. That run of ``.ci/run``, with an empty HOME and held to 2 cores
with taskset, took 1 min 30 s in all.
