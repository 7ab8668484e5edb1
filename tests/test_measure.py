import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from katrf.measure import device_bias, mirror
from katrf.measure.device_bias import BiasError
from katrf.measure.mirror import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CHECKS = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())


def limit(name, key="max"):
    [row] = [spec for spec in CHECKS["spec"] if spec["name"] == name]
    return row[key]


def log(reference, codes, side="a"):
    lines = [f"{side}_ref_ua = {reference}"] + [f"{side}_code{index}_ua = {value}" for index, value in enumerate(codes)]
    return "\n".join(["Note: Simulation executed from .control section", *lines]) + "\n"


def even(total, reference=562.5, codes=8):
    """Codes of a mirror whose every-leg-on current is total, in equal steps from an eighth of it."""
    step = total * 7 / 8 / (codes - 1)
    return [total / 8 + index * step for index in range(codes)]


# ratio

@pytest.mark.parametrize("error", [1.001, -1.001])
def test_ratio_error_just_past_the_row(error):
    bound = limit("mirror_ratio_error")
    total = 562.5 * 8 * (1 + error / 100)
    figures = mirror.figures(mirror.printed(log(562.5, even(total))), "a", 8, 8)
    assert figures["a_ratio_error_abs_pct"] > bound
    assert figures["a_ratio_error_pct"] == pytest.approx(error)


def test_ratio_error_just_inside_the_row():
    total = 562.5 * 8 * 1.00999
    figures = mirror.figures(mirror.printed(log(562.5, even(total))), "a", 8, 8)
    assert figures["a_ratio_error_abs_pct"] < limit("mirror_ratio_error")
    assert figures["a_ratio"] == pytest.approx(8.08, rel=1e-4)


def test_ratio_by_hand():
    # 4503.44 uA over 562.5 uA is 8.00612, 0.0764 % over 8
    figures = mirror.figures(mirror.printed(log(562.5, [4503.44])), "a", 8, 1)
    assert figures["a_ratio"] == pytest.approx(8.00612, rel=1e-5)
    assert figures["a_ratio_error_pct"] == pytest.approx(0.07644, rel=1e-3)
    assert "a_step_spread_pct" not in figures


# leg steps

@pytest.mark.parametrize("added", [[70, 70, 70, 71, 70, 70, 69], [69, 70, 70, 71, 70, 70, 70],
                                   [71, 70, 70, 69, 70, 70, 70]])
def test_steps_pick_the_greatest_and_least(added):
    codes = [70.0]
    for step in added:
        codes.append(codes[-1] + step)
    _, spread, least = mirror.steps(codes)
    assert spread == pytest.approx(100 * 2 / 70)
    assert least == pytest.approx(100 * 69 / 70)


@pytest.mark.parametrize("share, past", [(-0.001, True), (0.001, False)])
def test_least_step_at_the_row(share, past):
    # six legs of 100 and one of x: x over the mean (600 + x) / 7 is b when x = 600 b / (7 - b)
    bound = limit("mirror_leg_step", "min") / 100 + share
    codes = [100.0]
    for step in [100] * 6 + [600 * bound / (7 - bound)]:
        codes.append(codes[-1] + step)
    _, _, least = mirror.steps(codes)
    assert least == pytest.approx(100 * bound)
    assert (least < limit("mirror_leg_step", "min")) == past


def test_a_falling_step_is_reported():
    _, spread, least = mirror.steps([100, 200, 190, 290])
    assert least < 0
    assert spread > 100


@pytest.mark.parametrize("codes", [[100.0], [200.0, 100.0], [100.0, 100.0]])
def test_steps_refused(codes):
    with pytest.raises(MeasureError):
        mirror.steps(codes)


# garbled and missing input

@pytest.mark.parametrize("text, words", [
    (log(562.5, [100, 200]).replace("a_code1_ua = 200", ""), "no a_code1_ua"),
    (log(562.5, [100, 200]).replace("a_ref_ua = 562.5", ""), "no a_ref_ua"),
    (log(562.5, [100, 200]).replace("= 200", "= 2oo"), "is not a number"),
    (log(562.5, [100, 200]).replace("= 200", "= nan"), "not a finite current"),
    (log(562.5, [100, 200]) + "a_code1_ua = 201\n", "printed twice"),
    (log(0, [100, 200]), "reference current 0.0 is not positive"),
    (log(-562.5, [100, 200]), "not positive"),
    ("", "no a_ref_ua"),
])
def test_bad_logs(text, words):
    with pytest.raises(MeasureError, match=words):
        mirror.figures(mirror.printed(text), "a", 8, 2)


def test_a_name_printed_twice_with_one_value():
    text = log(562.5, [100, 200]) + "a_code1_ua = 200\n"
    assert mirror.figures(mirror.printed(text), "a", 2, 2)["a_ratio"] == pytest.approx(200 / 562.5)


def test_main_prints_figures(tmp_path, capsys):
    (tmp_path / "run.log").write_text(log(500, [505]))
    assert mirror.main(["--nominal", "1", "--side", "a", "--log", str(tmp_path / "run.log")]) == 0
    assert "a_ratio_error_pct = 1\n" in capsys.readouterr().out


def test_main_fails_on_a_missing_log(tmp_path, capsys):
    assert mirror.main(["--nominal", "1", "--side", "a", "--log", str(tmp_path / "run.log")]) == 1
    assert "No such file" in capsys.readouterr().err


def test_main_fails_on_a_missing_side(tmp_path):
    (tmp_path / "run.log").write_text(log(500, [505]))
    assert mirror.main(["--nominal", "1", "--side", "a", "--side", "b", "--log", str(tmp_path / "run.log")]) == 1


def test_post_script_reads_the_run_folder(tmp_path):
    (tmp_path / "run.log").write_text(log(500, [490]))
    result = subprocess.run([sys.executable, "-m", "katrf.measure.mirror", "--nominal", "1", "--side", "a"],
                            cwd=ROOT, env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"},
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert "a_ratio_error_pct = -2" in result.stdout


# finger voltages of an extracted mirror

CELLS = """* two fingers, the reference's source through 10 ohm
.subckt pair ref out src vss
X0 ref__1 ref__2 src__a vss sg13_hv_nmos w=5u l=0.45u
X1 src ref__2 out vss sg13_hv_nmos w=5u l=0.45u
X2 out cas out vss sg13_hv_nmos w=5u l=0.45u
R0 src__a src 10
R1 ref ref__1 1
R2 ref__1 ref__2 1
.ends pair
"""

DECK = """* run at tt
.lib cornerMOShv.lib mos_tt
.include cells.spice
xp ref out src vss pair
iref 0 ref 0.5m
vout out 0 1.0
vsrc src 0 0
vss vss 0 0
vcas cas 0 0
.control
op
.endc
.end
"""


def test_fingers_in_both_orientations():
    devices = device_bias.fingers(CELLS, "pair", "ref", "src")
    assert devices == [("ref", "X0", "ref__2", "src__a"), ("output", "X1", "ref__2", "src")]


@pytest.mark.parametrize("cells, cell, words", [
    (CELLS, "nocell", "no subcircuit nocell"),
    (CELLS.replace("X1 src ref__2 out", "X1 vss ref__2 out"), "pair", "no reference and output fingers"),
    (CELLS.replace("X0 ref__1 ref__2 src__a", "X0 ref__1 cas src__a"), "pair", "no reference and output"),
])
def test_fingers_refused(cells, cell, words):
    with pytest.raises(BiasError, match=words):
        device_bias.fingers(cells, cell, "ref", "src")


def test_on_a_net():
    assert device_bias.on("ref", "ref") and device_bias.on("ref__label0xt3", "ref")
    assert not device_bias.on("refb", "ref") and not device_bias.on("src", "ref")


def test_summary_of_unequal_fingers():
    text = "bias ref X0 1.05 0.003\nbias ref X1 1.05 0.001\nbias output X2 1.06 0.001\n"
    figures = device_bias.summary(text, {"ref": 2, "output": 1})
    assert figures["ref_vgs_mv"] == pytest.approx(1048.0)
    assert figures["vgs_difference_mv"] == pytest.approx(11.0)


@pytest.mark.parametrize("text", ["bias ref X0 1.05\n", "bias ref X0 1.05 x\n", "bias middle X0 1 0\n",
                                  "bias ref X0 1.05 0.003\n"])
def test_summary_refused(text):
    with pytest.raises(BiasError):
        device_bias.summary(text + "bias output X2 1.06 0.001\n", {"ref": 2, "output": 1})


def test_bias_against_hand(tmp_path):
    # 0.5 mA through the reference's 10 ohm raises its source by 5 mV, so the output sees 5 mV more
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    (tmp_path / "cells.spice").write_text(CELLS)
    (tmp_path / "run.sp").write_text(DECK)
    figures = device_bias.run(tmp_path, "pair", "xp", "ref", "src")
    assert figures["ref_source_mv"] == pytest.approx(5.0, rel=1e-3)
    assert figures["vgs_difference_mv"] == pytest.approx(5.0, rel=1e-3)


def test_bias_without_a_deck(tmp_path):
    (tmp_path / "cells.spice").write_text(CELLS)
    assert device_bias.main([str(tmp_path), "--cell", "pair", "--instance", "xp"]) == 1


def test_bias_with_a_wrong_instance(tmp_path):
    (tmp_path / "cells.spice").write_text(CELLS)
    (tmp_path / "run.sp").write_text(DECK)
    with pytest.raises(BiasError, match="no instance xq of pair"):
        device_bias.run(tmp_path, "pair", "xq", "ref", "src")


def test_bias_fails_on_a_vector_ngspice_cannot_find(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    (tmp_path / "cells.spice").write_text(CELLS)
    (tmp_path / "run.sp").write_text(DECK.replace("op\n", "op\nlet lost = v(xp.nowhere)\n"))
    with pytest.raises(BiasError, match="ngspice failed"):
        device_bias.run(tmp_path, "pair", "xp", "ref", "src")


@pytest.mark.parametrize("program, options", [
    ("tran", []),
    ("mc", ["--pout-floor-dbm", "7", "--eff-floor-pct", "25"]),
    ("sweep", ["--levels-db=-2,0", "--window-cycles", "142", "--record-cycles", "32"]),
    ("zvs", ["--vth", "0.7", "--frequency", "2.4e9", "--cycles", "8"]),
    ("purity", ["--cycles", "32"]),
    ("stress", []),
])
def test_a_missing_record_is_named_once(tmp_path, program, options):
    missing = tmp_path / "none.txt"
    result = subprocess.run([sys.executable, "-m", f"katrf.measure.{program}", *options, "--record", str(missing)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stderr == f"{program}: {missing}: cannot read the record (No such file or directory)\n"
