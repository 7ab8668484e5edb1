"""Writes benches/sweep.sp (the six levels of CI) and benches/sweep_full.sp (make characterise) from benches/tran.sp."""

import sys
from pathlib import Path

BENCHES = Path(__file__).resolve().parent
PERIOD = 1 / 2.4e9
SETTLE = 110
MEASURED = 32
WINDOW = SETTLE + MEASURED
MARK = "* written by benches/sweep_levels.py from tran.sp; edit those, not this deck"
SOURCES = "vemfp emfp 0 sin(0 {emf} 2.4g)\nvemfn emfn 0 sin(0 {-emf} 2.4g)\n"
DECKS = {
    "sweep.sp": [-20, -16, -12, -8, -4, 0],
    "sweep_full.sp": list(range(-20, 8, 2)),
}


def steps(values):
    """pwl points that hold each value for a window and step to the next over 20 ps at its start."""
    points = [f"0 {values[0]}"]
    for index in range(1, len(values)):
        start = WINDOW * index * PERIOD * 1e9
        points.append(f"{start:.6f}n {values[index - 1]} {start + 0.02:.6f}n {values[index]}")
    return " ".join(points)


def source(levels):
    amplitudes = [f"{{emf * {10 ** (level / 20):.6f}}}" for level in levels]
    return ("* the EMF amplitude steps at the start of each window, and level_db holds its level in dB\n"
            f"vlevel level 0 pwl({steps(amplitudes)})\n"
            f"vleveldb level_db 0 pwl({steps([f'{level:g}' for level in levels])})\n"
            "bemfp emfp 0 v = v(level) * sin(2 * pi * 2.4e9 * time)\n"
            "bemfn emfn 0 v = -v(level) * sin(2 * pi * 2.4e9 * time)\n")


def deck(levels):
    head = (BENCHES / "tran.sp").read_text().split(".control")[0]
    _, rest = head.split("\n", 1)
    if SOURCES not in rest:
        sys.exit("sweep_levels.py: tran.sp no longer holds the two sine sources vemfp and vemfn")
    title = (f"cmcd_pa input sweep at {len(levels)} levels from {levels[0]} dB to {levels[-1]} dB about the rated "
             f"drive, each {SETTLE} periods of settle and {MEASURED} measured")
    rest = rest.replace(SOURCES, source(levels))
    return f"""{title}
{MARK}
{rest.rstrip()}

.control
set num_threads=1
* every level settles for three time constants of the gate bias (15 ns) before it is measured,
* and the first window starts from the operating point
let period = 1 / 2.4e9
let stop = {len(levels)} * {WINDOW} * period
let step = period / 100
tran $&step $&stop 0 $&step
linearize
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata sweep.txt v(loadp) v(loadn) v(outp) v(outn) v(level_db)
.endc
.end
"""


if __name__ == "__main__":
    for name, levels in DECKS.items():
        (BENCHES / name).write_text(deck(levels))
        print(f"{name}: --levels-db={','.join(str(level) for level in levels)} "
              f"--window-cycles {WINDOW} --record-cycles {MEASURED}")
