"""Writes benches/sweep.sp (the five levels of CI) and benches/sweep_full.sp (make characterise) from benches/tran.sp."""

from pathlib import Path

BENCHES = Path(__file__).resolve().parent
PERIOD = 1 / 2.4e9
SETTLE = 110
WINDOW = 24
MARK = "* written by benches/sweep_levels.py from tran.sp; edit those, not this deck"
DECKS = {
    "sweep.sp": [-8, -6, -4, -2, 0],
    "sweep_full.sp": list(range(-20, 8, 2)),
}


def source(levels):
    points = [f"0 {{emf * {10 ** (levels[0] / 20):.6f}}}"]
    for index in range(1, len(levels)):
        start = (SETTLE + WINDOW * index) * PERIOD * 1e9
        before, after = (10 ** (level / 20) for level in levels[index - 1:index + 1])
        points.append(f"{start:.6f}n {{emf * {before:.6f}}} {start + 0.02:.6f}n {{emf * {after:.6f}}}")
    return ("* the EMF amplitude steps at the start of each window\n"
            f"vlevel level 0 pwl({' '.join(points)})\n"
            "bemfp emfp 0 v = v(level) * sin(2 * pi * 2.4e9 * time)\n"
            "bemfn emfn 0 v = -v(level) * sin(2 * pi * 2.4e9 * time)\n")


def deck(levels):
    head = (BENCHES / "tran.sp").read_text().split(".control")[0]
    title, rest = head.split("\n", 1)
    title = (f"cmcd_pa at {len(levels)} input levels from {levels[0]} dB to {levels[-1]} dB about the rated drive, "
             f"{WINDOW} periods each after a settle of {SETTLE}")
    rest = rest.replace("vemfp emfp 0 sin(0 {emf} 2.4g)\nvemfn emfn 0 sin(0 {-emf} 2.4g)\n", source(levels))
    return f"""{title}
{MARK}
{rest.rstrip()}

.control
set num_threads=1
* record from the first window on, at 100 samples a period
let period = 1 / 2.4e9
let start = {SETTLE} * period
let stop = start + {len(levels)} * {WINDOW} * period
let step = period / 100
tran $&step $&stop $&start $&step
linearize
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata sweep.txt v(loadp) v(loadn)
.endc
.end
"""


if __name__ == "__main__":
    for name, levels in DECKS.items():
        (BENCHES / name).write_text(deck(levels))
        print(f"{name}: --levels-db={','.join(str(level) for level in levels)}")
