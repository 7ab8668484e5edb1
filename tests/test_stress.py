import io
import re
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from katrf.measure import record, stress
from katrf.measure.stress import StressError

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 1 / 2.4e9
SAMPLES = 100

CELL = """* two devices of a driver leg
.subckt leg drv vdd vss
XMC drv vcas src vss sg13_hv_nmos w=30u l=0.45u
+ ng=6
XMM src g1 vss vss sg13_hv_nmos w=60u l=0.45u ng=12
XRB vdd vcas vss rppd w=2u l=5u
XCB vcas vss cap_cmim w=30u l=30u
XMP g1 vss vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1
.ends leg
"""


def leg(drain=(2.0, 1.2), cascode=1.86, source=0.7, gate=1.3, supply=2.0, cycles=2, code=None):
    """A record of the leg's nodes: the drain a sine about its mean, every other node constant."""
    time = numpy.arange(SAMPLES * cycles + 1) * PERIOD / SAMPLES
    columns = {
        "time": time,
        "v(drv)": drain[0] + drain[1] * numpy.sin(2 * numpy.pi * time / PERIOD),
        "v(vdd)": numpy.full(len(time), supply),
        "v(x1.vcas)": numpy.full(len(time), cascode),
        "v(x1.src)": numpy.full(len(time), source),
        "v(x1.g1)": numpy.full(len(time), gate),
    }
    if code is not None:
        columns["v(code)"] = code(time)
    return columns


def text_of(columns):
    names = list(columns)
    buffer = io.StringIO()
    numpy.savetxt(buffer, numpy.column_stack([columns[name] for name in names]), fmt="%.12e",
                  header=" ".join(names), comments="")
    return buffer.getvalue()


def figures(columns, **options):
    ports, found = stress.devices(CELL, "leg")
    return stress.figures(record.parse(text_of(columns)), ports, found, instance="x1", **options)


def test_tap_lines_are_no_devices():
    text = CELL.replace("XMP g1", "XT1 vss vss ptap1 w=221.3u l=0.78u\nXT2 vdd vdd ntap1 w=2u l=0.78u\nXMP g1")
    _, found = stress.devices(text, "leg")
    assert [name for name, _, _ in found] == ["XMC", "XMM", "XMP"]


def test_devices_read_from_the_subcircuit():
    ports, found = stress.devices(CELL, "leg")
    assert ports == ["drv", "vdd", "vss"]
    assert [(name, model) for name, model, _ in found] == [
        ("XMC", "sg13_hv_nmos"), ("XMM", "sg13_hv_nmos"), ("XMP", "sg13_hv_pmos")]
    assert found[0][2] == {"drain": "drv", "gate": "vcas", "source": "src", "bulk": "vss"}


def test_hand_peaks_of_a_sine_drain():
    # by hand: the drain peaks at 2.0 + 1.2 = 3.2 V a quarter period in, so XMC sees 3.2 V to bulk,
    # 3.2 - 0.7 = 2.5 V to its source and 3.2 - 1.86 = 1.34 V to its gate, and 0.7 V source to bulk;
    # XMP has its gate at vss and its source at 2.0 V
    values, where = figures(leg())
    assert values["device_voltage_db"] == pytest.approx(3.2, abs=1e-9)
    assert values["device_voltage_ds"] == pytest.approx(2.5, abs=1e-9)
    assert values["device_voltage_gd"] == pytest.approx(1.34, abs=1e-9)
    assert values["device_voltage_sb"] == pytest.approx(0.7, abs=1e-9)
    assert values["device_voltage_gs"] == pytest.approx(2.0, abs=1e-9)
    assert values["device_voltage"] == pytest.approx(3.2, abs=1e-9)
    assert where.startswith("worst device: XMC, drain to bulk, 3.2000 V at 0.1042 ns")


def test_a_peak_just_past_the_row_is_not_rounded_under():
    values, _ = figures(leg(drain=(2.0, 1.601)))
    assert values["device_voltage"] == pytest.approx(3.601, abs=1e-9)
    assert values["device_voltage"] > 3.6


@pytest.mark.parametrize("gate, worst, value", [(2.5, "XMM", 2.5), (1.5, "XMP", 2.0)])
def test_the_worse_device_is_named_in_both_orders(gate, worst, value):
    # XMM's gate to source is its gate voltage, XMP's is the 2.0 V supply
    columns = leg(gate=gate)
    gs = stress.worst(record.parse(text_of(columns)), *stress.devices(CELL, "leg"), instance="x1")["gs"]
    assert gs[:2] == (pytest.approx(value, abs=1e-9), worst)


def test_the_worse_pair_is_named_in_both_orders():
    by_bulk, where = figures(leg(drain=(2.0, 1.2), source=0.3))
    assert by_bulk["device_voltage_ds"] == pytest.approx(2.9, abs=1e-9)
    assert where.startswith("worst device: XMC, drain to bulk")
    by_source, where = figures(leg(drain=(2.0, 1.2), source=-0.5))
    assert by_source["device_voltage_ds"] == pytest.approx(3.7, abs=1e-9)
    assert where.startswith("worst device: XMC, drain to source")


def test_each_code_of_a_stepped_record():
    def code(time):
        return numpy.where(time < PERIOD, 7.0, 6.0)

    columns = leg(code=code)
    columns["v(drv)"] = numpy.where(columns["time"] < PERIOD, 2.0 + 1.4 * numpy.sin(2 * numpy.pi * columns["time"] / PERIOD),
                                    2.0 + 1.0 * numpy.sin(2 * numpy.pi * columns["time"] / PERIOD))
    values, where = figures(columns, group="code")
    assert values["device_voltage_code7"] == pytest.approx(3.4, abs=1e-9)
    assert values["device_voltage_code6"] == pytest.approx(3.0, abs=1e-9)
    assert values["device_voltage"] == pytest.approx(3.4, abs=1e-9)
    assert where.endswith(", code 7")


def test_a_group_that_is_not_whole_numbers_is_refused():
    with pytest.raises(StressError, match=r"v\(code\) is not a whole number"):
        figures(leg(code=lambda time: 6.5 + 0 * time), group="code")


def test_a_missing_group_vector_is_refused():
    with pytest.raises(record.RecordError, match=r"no vector v\(code\)"):
        figures(leg(), group="code")


def test_a_missing_node_is_refused():
    columns = leg()
    del columns["v(x1.src)"]
    with pytest.raises(StressError, match=r"no vector v\(x1\.src\), so the devices on src cannot be judged"):
        figures(columns)


@pytest.mark.parametrize("text, message", [
    (CELL.replace(".subckt leg", ".subckt other"), "no subcircuit leg"),
    (CELL.replace(".ends leg\n", ""), "subcircuit leg has no .ends"),
    (CELL.replace("sg13_hv_pmos", "nokit_pmos"), "XMP is an instance of nokit_pmos, not a MOS, passive or tap"),
    (CELL.replace("XMM src g1 vss vss", "XMM src g1 vss"), "XMM gives 3 nodes, a MOS has 4"),
    (".subckt leg a vss\nXRB a vss vss rppd w=2u l=5u\n.ends leg\n", "subcircuit leg holds no MOS"),
    ("+ w=1u\n" + CELL, "begins with a continuation line"),
])
def test_a_garbled_netlist_is_refused(text, message):
    with pytest.raises(StressError, match=re.escape(message)):
        stress.devices(text, "leg")


def test_a_ground_that_is_no_port_is_refused():
    ports, found = stress.devices(CELL, "leg")
    with pytest.raises(StressError, match="ground gnd is not a port"):
        stress.worst(record.parse(text_of(leg())), ports, found, instance="x1", ground="gnd")


def command(*arguments):
    return subprocess.run([sys.executable, "-m", "katrf.measure.stress", *arguments], cwd=ROOT,
                          capture_output=True, text=True)


def test_command_prints_figures_and_the_worst_device(tmp_path):
    netlist = tmp_path / "leg.spice"
    netlist.write_text(CELL)
    nodes = tmp_path / "nodes.txt"
    nodes.write_text(text_of(leg()))
    result = command("--netlist", str(netlist), "--cell", "leg", "--instance", "x1", "--record", str(nodes))
    assert result.returncode == 0, result.stderr
    assert "device_voltage = 3.2\n" in result.stdout
    assert "worst device: XMC, drain to bulk" in result.stdout


@pytest.mark.parametrize("content", [None, "", "time v(drv)\n0 1\n1e-12 x\n"])
def test_command_refuses_a_missing_empty_or_garbled_record(tmp_path, content):
    nodes = tmp_path / "nodes.txt"
    if content is not None:
        nodes.write_text(content)
    result = command("--record", str(nodes))
    assert result.returncode == 1
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1
    assert "Traceback" not in result.stderr


def test_command_refuses_a_missing_netlist(tmp_path):
    nodes = tmp_path / "nodes.txt"
    nodes.write_text(text_of(leg()))
    result = command("--netlist", str(tmp_path / "none.spice"), "--record", str(nodes))
    assert result.returncode == 1
    assert "none.spice: cannot read the netlist" in result.stderr


@pytest.mark.parametrize("deck", ["benches/tran.sp", "benches/stress.sp"])
def test_every_node_of_the_core_is_written(deck):
    ports, found = stress.devices((ROOT / "cells" / "cmcd_pa.spice").read_text(), "cmcd_pa")
    needed = {stress.column(node, ports, "xdut", "vss") for _, _, nodes in found for node in nodes.values()} - {None}
    line = next(line for line in (ROOT / deck).read_text().splitlines() if line.startswith("wrdata nodes.txt "))
    missing = needed - set(line.split()[2:])
    assert not missing, f"{deck} does not write {', '.join(sorted(missing))}"


@pytest.mark.parametrize("stray, refused", [(2, False), (3, True)])
def test_steps_of_the_group_vector_just_inside_and_past_one_percent(stray, refused):
    # 201 samples: 2 between codes are 1.0 %, 3 are 1.5 %
    def code(time):
        values = numpy.where(time < PERIOD, 7.0, 6.0)
        values[SAMPLES:SAMPLES + stray] = 6.5
        return values

    if refused:
        with pytest.raises(StressError, match=f"not a whole number at {stray} of 201 samples"):
            figures(leg(code=code), group="code")
    else:
        values, _ = figures(leg(code=code), group="code")
        assert set(values) >= {"device_voltage_code7", "device_voltage_code6"}


@pytest.mark.parametrize("offset, refused", [(0.009, False), (0.011, True)])
def test_group_values_just_inside_and_past_the_tolerance(offset, refused):
    columns = leg(code=lambda time: 6.0 + offset + 0 * time)
    if refused:
        with pytest.raises(StressError, match="not a whole number"):
            figures(columns, group="code")
    else:
        assert figures(columns, group="code")[0]["device_voltage_code6"] == pytest.approx(3.2, abs=1e-9)
