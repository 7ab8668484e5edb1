import os
import subprocess
import sys
from decimal import Decimal
from pathlib import Path

import pytest

from katrf import build, klvs

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "switch_pair"
SCHEMATIC = CASE / "switch_pair.spice"


def device_lines(text):
    return [line for line in klvs.convert(text).splitlines() if line[:1] in "MR"]


# conversion

def test_nmos_line():
    lines = device_lines("XM1 outp gatep vss sub sg13_hv_nmos w=120u l=0.45u ng=24\n")
    assert lines == ["M1 outp gatep vss sub sg13_hv_nmos w=120u l=0.45u ng=24"]


def test_ptap1_area_and_perimeter():
    lines = device_lines("XT1 vss sub ptap1 w=47.3u l=0.78u\n")
    assert lines == ["RT1 vss sub ptap1 A=36.894p P=96.16u"]


def test_ring_tap_by_area_and_perimeter():
    lines = device_lines("XT2 vdd well ntap1 a=63.16p p=252.64u\n")
    assert lines == ["RT2 vdd well ntap1 A=63.16p P=252.64u"]
    lines = device_lines("XT2 vdd well ntap1 p=0.25264m a=6.316e-11\n")
    assert lines == ["RT2 vdd well ntap1 A=63.16p P=252.64u"]


def test_ntap1_line():
    lines = device_lines("XW1 vdd well ntap1 w=2u l=1u\n")
    assert lines == ["RW1 vdd well ntap1 A=2p P=6u"]


def test_rppd_line():
    lines = device_lines("XR1 a b sub rppd w=2u l=15.205u\nXR2 a b sub rppd w=1u l=5u b=1 ps=0.18u\n")
    assert lines == ["R1 a b sub rppd w=2u l=15.205u", "R2 a b sub rppd w=1u l=5u b=1 ps=0.18u"]


def test_cap_cmim_line():
    lines = [line for line in klvs.convert("XC1 pa na cap_cmim w=10u l=0.0075m\n").splitlines() if line[:1] == "C"]
    assert lines == ["C1 pa na cap_cmim w=10u l=7.5u"]


def test_continuation_line():
    text = "XM2 outn gaten\n+ vss sub sg13_hv_pmos\n* sizes\n+ w=10u l=0.45u ng=2\n"
    assert klvs.convert(text).splitlines() == [
        "M2 outn gaten vss sub sg13_hv_pmos w=10u l=0.45u ng=2", "* sizes"]


def test_unit_suffixes():
    lines = device_lines("XT1 a b ptap1 w=0.01m l=780n\nXT2 a b ptap1 w=2000n l=1e-6\n"
                         "XT3 a b ptap1 w=0.000001k l=1U\n")
    assert lines == ["RT1 a b ptap1 A=7.8p P=21.56u", "RT2 a b ptap1 A=2p P=6u",
                     "RT3 a b ptap1 A=1000p P=2002u"]


def test_value_scales():
    assert klvs.value("2meg", "test") == 2000000
    assert klvs.value("5m", "test") == klvs.value("5e-3", "test")
    assert klvs.value("0.45u", "test") == klvs.value("450n", "test")


# suffix, its power of ten, and a width written with it that is 10 um
SUFFIXES = [
    ("t", 12, "1e-17t"), ("g", 9, "1e-14g"), ("meg", 6, "1e-11meg"), ("k", 3, "1e-8k"),
    ("m", -3, "0.01m"), ("u", -6, "10u"), ("n", -9, "10000n"), ("p", -12, "1e7p"), ("f", -15, "1e10f"),
]


@pytest.mark.parametrize("suffix, scale, width", SUFFIXES)
def test_each_suffix(suffix, scale, width):
    assert klvs.value("1" + suffix, "test") == Decimal(1).scaleb(scale)
    assert klvs.value("1" + suffix.upper(), "test") == Decimal(1).scaleb(scale)
    converted = klvs.convert(f"XC1 pa na cap_cmim w={width} l=20u\n").splitlines()
    assert [entry for entry in converted if entry[:1] == "C"] == ["C1 pa na cap_cmim w=10u l=20u"]


def test_meg_against_milli():
    assert klvs.value("3meg", "test") == 3000000
    assert klvs.value("3Meg", "test") == 3000000
    assert klvs.value("3m", "test") == Decimal("0.003")
    assert klvs.value("3M", "test") == Decimal("0.003")
    converted = klvs.convert("XC1 pa na cap_cmim w=1e-11meg l=1e-2m\nXC2 pa na cap_cmim w=1e-11m l=1e-2meg\n")
    assert [entry for entry in converted.splitlines() if entry[:1] == "C"] == [
        "C1 pa na cap_cmim w=10u l=10u", "C2 pa na cap_cmim w=0.00000001u l=10000000000u"]


def test_other_lines_kept():
    text = ("* title\n.subckt top a b\n.param x=1\nXA1 a b inner\nR9 a b 1k\n.ends top\n"
            ".subckt inner p q\n.ends inner\n")
    assert klvs.convert(text) == text


# conversion failures

@pytest.mark.parametrize("line, words", [
    ("XD1 a b dantenna w=1u l=1u", ["line 1", "XD1", "dantenna"]),
    ("XM1 outp gatep sg13_hv_nmos w=120u l=0.45u", ["line 1", "XM1", "4 nodes"]),
    ("XM1 outp gatep vss sub sg13_hv_nmos w=120u l==0.45u", ["line 1", "XM1", "cannot parse"]),
    ("XM1 outp gatep vss sub sg13_hv_nmos w=120u ng 24 l=0.45u", ["line 1", "XM1", "cannot parse"]),
    ("XM1 outp gatep vss sub sg13_hv_nmos w=12ou l=0.45u", ["line 1", "XM1", "12ou"]),
    ("XT1", ["line 1", "XT1", "cannot parse"]),
    ("XM1 outp gatep vss sub sg13_hv_nmos l=0.45u ng=24", ["line 1", "XM1", "no w"]),
    ("XT1 vss sub ptap1 w=47.3u", ["line 1", "XT1", "no l"]),
    ("XT1 vss sub ptap1 w=47.3u l=0.78u m=2", ["line 1", "XT1", "w and l, or a and p"]),
    ("XT1 vss sub ptap1 w=47.3u p=0.78u", ["line 1", "XT1", "w and l, or a and p"]),
    ("XT1 vss sub ptap1 a=63.16p", ["line 1", "XT1", "or a and p, not a"]),
    ("XT1 vss sub ptap1 a=0p p=252.64u", ["line 1", "XT1", "positive"]),
    ("XR1 a b rppd w=2u l=10u", ["line 1", "XR1", "3 nodes"]),
    ("XR1 a b sub rppd w=2u l=10u m=2", ["line 1", "XR1", "only w, l, b and ps"]),
    ("XR1 a b sub rppd w=2u", ["line 1", "XR1", "no l"]),
    ("XC1 pa cap_cmim w=10u l=10u", ["line 1", "XC1", "2 nodes"]),
    ("XC1 pa na cap_cmim w=10u l=10u m=4", ["line 1", "XC1", "only w and l"]),
    ("XC1 pa na cap_cmim w=10u", ["line 1", "XC1", "no l"]),
    ("XC1 pa na cap_cmim w=1o0u l=10u", ["line 1", "XC1", "1o0u"]),
])
def test_bad_line(line, words):
    with pytest.raises(klvs.ConversionError) as error:
        klvs.convert(line + "\n")
    for word in words:
        assert word in str(error.value)


def test_line_number_after_continuation():
    with pytest.raises(klvs.ConversionError, match="line 3"):
        klvs.convert("* deck\nXM1 a b c d sg13_hv_nmos w=1u l=1u\nXT1 a\n+ b ptap1 w=1u\n")


def test_continuation_without_line():
    with pytest.raises(klvs.ConversionError, match="line 1"):
        klvs.convert("+ w=1u\n")


# verdict from the deck's log

def test_log_without_verdict(tmp_path):
    log = tmp_path / "cell.log"
    log.write_text("LVS Total Run time 1.0 seconds\n")
    with pytest.raises(klvs.LvsError, match="neither verdict"):
        klvs.verdict(log)


def test_missing_log(tmp_path):
    with pytest.raises(klvs.LvsError, match="no log"):
        klvs.verdict(tmp_path / "cell.log")


# end to end with the kit's deck

@pytest.fixture(scope="module")
def layout(tmp_path_factory):
    out, _ = build.build(CASE / "layout.toml", tmp_path_factory.mktemp("gds"))
    return out


def klvs_command(cell, gds, schematic, run_dir, env=None):
    return subprocess.run([sys.executable, "-m", "katrf.klvs", cell, str(gds), str(schematic), str(run_dir)],
                          cwd=ROOT, capture_output=True, text=True, env=env, timeout=900)


def test_switch_pair_passes(layout, tmp_path):
    result = klvs_command("switch_pair", layout, SCHEMATIC, tmp_path / "run")
    assert result.returncode == 0, result.stderr
    assert klvs.MATCH in (tmp_path / "run" / "switch_pair.log").read_text()


def test_changed_width_fails(layout, tmp_path):
    text = SCHEMATIC.read_text()
    assert text.count("w=120u") == 2
    schematic = tmp_path / "switch_pair.spice"
    schematic.write_text(text.replace("w=120u", "w=100u", 1))
    result = klvs_command("switch_pair", layout, schematic, tmp_path / "run")
    assert result.returncode != 0
    assert "do not match" in result.stderr
    assert klvs.MISMATCH in (tmp_path / "run" / "switch_pair.log").read_text()


def test_missing_gds_fails(tmp_path):
    result = klvs_command("switch_pair", tmp_path / "switch_pair.gds", SCHEMATIC, tmp_path / "run")
    assert result.returncode != 0
    assert "no layout" in result.stderr


def test_missing_klayout_fails(layout, tmp_path):
    env = dict(os.environ, PATH=str(tmp_path))
    result = klvs_command("switch_pair", layout, SCHEMATIC, tmp_path / "run", env=env)
    assert result.returncode != 0
    assert "klayout is not on PATH" in result.stderr
