"""Writes the core's fault patches in tests/faults from the sources as they stand, each with its header."""

import difflib
import pathlib
import re

ROOT = pathlib.Path(__file__).resolve().parents[2]
OUT = ROOT / "tests" / "faults"


def patch(name, header, edits):
    """edits: {path: [(old, new), ...]}"""
    chunks = [header.rstrip() + "\n\n"]
    for path, pairs in edits.items():
        before = (ROOT / path).read_text()
        after = before
        for old, new in pairs:
            if after.count(old) != 1:
                raise SystemExit(f"{name}: {path}: {old[:60]!r} found {after.count(old)} times")
            after = after.replace(old, new)
        diff = difflib.unified_diff(before.splitlines(True), after.splitlines(True), f"a/{path}", f"b/{path}")
        chunks.append("".join(diff))
    (OUT / f"{name}.patch").write_text("".join(chunks))
    print(f"wrote {name}")


LAYOUT = "layout/cmcd_pa.py"
SCHEMATIC = "cells/cmcd_pa.spice"

patch("core_switch_quarter",
      "deliberate test bug: the switch M8 of the core keeps 30 of its 120 fingers, in its layout and its schematic\n"
      "together, so that LVS stays clean. spec:drain_eff must fail on the extracted core.",
      {LAYOUT: [('''    pair = SWITCH.draw(layout, f"{TOP}_switch")
''', '''    pair = SWITCH.draw(layout, f"{TOP}_switch")

    # deliberate test bug: the left half of the pair gets a copy whose device has 30 fingers, not 120
    half = layout.cell(f"{TOP}_switch_half")
    left = half.dup()
    for instance in list(left.each_inst()):
        if instance.cell.basic_name() == "nmosHV":
            device = kit.pcell(layout, "nmosHV", w="150.000u", l="0.45u", ng=30)
            left.insert(db.CellInstArray(device.cell_index(), instance.trans))
            instance.delete()
    for instance in pair.each_inst():
        if instance.cell_index == half.cell_index() and not instance.trans.is_mirror():
            instance.cell_index = left.cell_index()
''')],
       SCHEMATIC: [("XM8 outp gatep vss vss sg13_hv_nmos w=5u l=0.45u ng=1 m=120", "XM8 outp gatep vss vss sg13_hv_nmos w=5u l=0.45u ng=1 m=30")]})

# the mirror halved: a fixed part of 5 units and seven legs of 1, with their cascodes
text = (ROOT / SCHEMATIC).read_text()
edits = []
for line in text.splitlines():
    m = re.match(r"^(XM[24]F \S+ \S+ tail vss sg13_hv_nmos) w=60u l=0.45u ng=6$", line)
    if m: edits.append((line, f"{m.group(1)} w=100u l=0.45u ng=10"))
    m = re.match(r"^(XM[24]C \S+ vcas \S+ vss sg13_hv_nmos) w=30u l=0.45u ng=6$", line)
    if m: edits.append((line, f"{m.group(1)} w=50u l=0.45u ng=10"))
    m = re.match(r"^(XM[24]L\d \S+ \S+ tail vss sg13_hv_nmos) w=60u l=0.45u ng=6$", line)
    if m: edits.append((line, f"{m.group(1)} w=20u l=0.45u ng=2"))
    m = re.match(r"^(XM[24]K\d \S+ cas\d \S+ vss sg13_hv_nmos) w=30u l=0.45u ng=6$", line)
    if m: edits.append((line, f"{m.group(1)} w=10u l=0.45u ng=2"))
assert len(edits) == 32, len(edits)
edits = [(old + "\n", new + "\n") for old, new in edits]
patch("core_mirror_halved",
      "deliberate test bug: the output of each driver mirror of the core has 12 units where it should have 24,\n"
      "a fixed part of 5 and seven legs of 1, in its layout and its schematic together, so that LVS stays\n"
      "clean. W2/W1 falls from 8 to 4 at code 7, and spec:power_gain and spec:pout must fail.",
      {LAYOUT: [('''    return RatioedMirror(kind="nmos", finger_width=10.0, cascode_finger_width=5.0, reference=3, output=24,
                         legs=7, leg_units=3,''', '''    return RatioedMirror(kind="nmos", finger_width=10.0, cascode_finger_width=5.0, reference=3, output=12,
                         legs=7, leg_units=1,''')],
       SCHEMATIC: edits})

patch("core_ds_short",
      "deliberate test bug: a TopMetal1 bar joins the drain bus of the switch M8 to the pair's source bus.\n"
      "signoff's lvs must fail on the short of outp to vss.",
      {LAYOUT: [('''    # the ring reaches the pair's tie at the middle
''', '''    # deliberate test bug: TopMetal1 from the pair's source bus up across M8 to its drain bus
    source = moved((geometry["bus_left"], geometry["source_bus"][0], geometry["bus_right"],
                    geometry["source_bus"][1]), trans)
    drain = moved((geometry["bus_left"], geometry["drain_bus"][0], geometry["bus_right"],
                   geometry["drain_bus"][1]), trans)
    canvas.box("TopMetal1", -60.0, source[1], -57.0, drain[3])

    # the ring reaches the pair's tie at the middle
''')]})

patch("core_spacing_cut",
      "deliberate test bug: the damper's capacitors sit 1 um under the coupling capacitors instead of 3 um,\n"
      "so that their TopMetal1 buses are closer than the kit's 1.64 um. signoff's drc must fail.",
      {LAYOUT: [('''snap(coupling_low - 3.0 - DAMPER.geometry["top_bus"][1]))''', '''snap(coupling_low - 1.0 - DAMPER.geometry["top_bus"][1]))''')]})

patch("core_ring_outer",
      "deliberate test bug: the core's outer substrate ring is drawn into a cell that is then deleted, while\n"
      "everything that joins it stays. The guard-ring check must fail on it.",
      {LAYOUT: [('''    ring = GuardRing(kind="ptap", names=("vss",), width=OUTER_RING_WIDTH)
    ring.draw(layout, top, top)
''', '''    ring = GuardRing(kind="ptap", names=("vss",), width=OUTER_RING_WIDTH)
    dropped = layout.create_cell(f"{TOP}_dropped")
    ring.draw(layout, dropped, top)
    layout.prune_cell(dropped.cell_index(), -1)
''')]})

DROP = """    # deliberate test bug: this group's ring is drawn into a cell that is then deleted
    dropped = layout.create_cell(f"{TOP}_dropped")
"""

patch("core_ring_output",
      "deliberate test bug: the ring of the core's output group (the switch pair) is drawn into a cell that is\n"
      "then deleted. The guard-ring check must fail on the group.",
      {LAYOUT: [('''    trans = place(canvas, pair, -snap(total / 2), 0)
    ring = ring_around(layout, group)
''', '''    trans = place(canvas, pair, -snap(total / 2), 0)
''' + DROP + '''    ring = GuardRing(kind="ptap", names=("vss",))
    ring.draw(layout, dropped, group)
    layout.prune_cell(dropped.cell_index(), -1)
''')]})

for side in "pn":
    patch(f"core_ring_driver_{side}",
          f"deliberate test bug: the ring of the core's driver_{side} group is drawn into a cell that is then\n"
          "deleted. The guard-ring check must fail on the group.",
          {LAYOUT: [('''    canvas.box("Metal3", *g5_bus)
    ring = ring_around(layout, group)
''', '''    canvas.box("Metal3", *g5_bus)
    if side == "''' + side + '''":
    ''' + DROP.replace("\n    ", "\n        ") + '''        ring = GuardRing(kind="ptap", names=("vss",))
        ring.draw(layout, dropped, group)
        layout.prune_cell(dropped.cell_index(), -1)
    else:
        ring = ring_around(layout, group)
''')]})

for group in ("reference_p", "reference_n", "legs_p", "legs_n", "pull_p", "pull_n"):
    patch(f"core_ring_{group}",
          f"deliberate test bug: the ring of the core's {group} group is drawn into a cell that is then\n"
          "deleted. The guard-ring check must fail on the group.",
          {LAYOUT: [('''    ring = GuardRing(kind=ring_kind, names=(rail,))
    ring.draw(layout, group, group)
''', '''    ring = GuardRing(kind=ring_kind, names=(rail,))
    if name == "''' + group + '''":
    ''' + DROP.replace("\n    ", "\n        ") + '''        ring.draw(layout, dropped, group)
        layout.prune_cell(dropped.cell_index(), -1)
    else:
        ring.draw(layout, group, group)
''')]})

patch("core_ground_split",
      "deliberate test bug: the switch pair's source bus is left off the vss frame, so the output stage's ground\n"
      "meets the rest of vss only through the substrate, which both LVS decks take as one node.\n"
      "make check-nets must fail on it.",
      {LAYOUT: [("    edge.spine(pair_trans)\n", "")]})
