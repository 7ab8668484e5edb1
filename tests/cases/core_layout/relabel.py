"""A copy of the core's GDS that keeps only the vss label on the switch pair's source bus.

Magic takes one vss label as the port, and with resistance extracted the others lie
behind the Metal1 rings, so the on-resistance decks use this copy.
"""

import sys
from pathlib import Path

import klayout.db as db

SOURCE_BUS = (0.0, -11.235)


def main(gds="build/gds/cmcd_pa.gds", out="build/gds/cmcd_pa.vsspair.gds"):
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    kept = removed = 0
    for cell in layout.each_cell():
        for index in layout.layer_indexes():
            for shape in list(cell.shapes(index).each()):
                if not shape.is_text() or shape.text_string != "vss":
                    continue
                at = shape.text.trans.disp
                if cell.cell_index() == top.cell_index() and \
                        abs(at.x * layout.dbu - SOURCE_BUS[0]) < 1e-6 and abs(at.y * layout.dbu - SOURCE_BUS[1]) < 1e-6:
                    kept += 1
                    continue
                shape.delete()
                removed += 1
    if kept != 1:
        raise SystemExit(f"relabel: found {kept} vss labels at {SOURCE_BUS}, not one")
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    layout.write(out)
    print(f"{out}: kept 1 vss label, removed {removed}")


if __name__ == "__main__":
    main(*sys.argv[1:])
