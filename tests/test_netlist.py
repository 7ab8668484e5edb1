import pytest

from katrf import netlist
from katrf.netlist import NetlistError, merge_fingers

CELL = """* pair, extracted
.subckt pair d g s vss
X0 d g s vss sg13_hv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.45u pre_layout=0
X1 s g d vss sg13_hv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.45u pre_layout=0
X2 d g s vss sg13_hv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=10u l=0.45u pre_layout=0
X3 d s s vss sg13_hv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.45u pre_layout=0
X4 d g vss rppd w=2u l=5u
C0 d vss 1.5f
.ends pair
"""


def instances(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_parallel_fingers_merge_in_either_orientation():
    merged, before, after = merge_fingers(CELL)
    found = instances(merged)
    assert (before, after) == (4, 3)
    assert found[0][:6] == ["X0", "d", "g", "s", "vss", "sg13_hv_nmos"] and found[0][-1] == "m=2"


def test_other_size_or_gate_stays_apart():
    found = {words[0]: words for words in instances(merge_fingers(CELL)[0])}
    assert found["X2"][-1] == "m=1" and "w=10u" in found["X2"]
    assert found["X3"][-1] == "m=1"


def test_other_lines_are_kept():
    merged = merge_fingers(CELL)[0]
    assert "X4 d g vss rppd w=2u l=5u" in merged and "C0 d vss 1.5f" in merged


def test_multipliers_add_up():
    text = CELL.replace("pre_layout=0\nX1", "pre_layout=0 m=3\nX1", 1)
    found = instances(merge_fingers(text)[0])
    assert found[0][-1] == "m=4"


def test_continuation_lines_are_read():
    text = CELL.replace(" l=0.45u pre_layout=0\nX1", "\n+ l=0.45u pre_layout=0\nX1", 1)
    assert merge_fingers(text)[1:] == (4, 3)


@pytest.mark.parametrize("text, message", [
    (CELL.replace("X0 d g s vss", "X0 d g vss"), "X0 gives 3 nodes, a MOS has 4"),
    (CELL.replace("pre_layout=0\nX1", "pre_layout=0 m=0\nX1", 1), "X0 has m=0"),
    (CELL.replace(".ends pair\n", ""), "has no .ends"),
    (CELL.replace(".subckt pair d g s vss\n", ""), ".ends with no subcircuit open"),
    ("* nothing\n.subckt pair a\nR1 a 0 1k\n.ends pair\n", "no sg13_hv_nmos or sg13_hv_pmos instance"),
    ("+ l=1u\n", "continuation with nothing to continue"),
])
def test_garbled_netlists_are_refused(text, message):
    with pytest.raises(NetlistError, match=message):
        merge_fingers(text)


def test_command_writes_the_merged_netlist(tmp_path, capsys):
    source = tmp_path / "pair.spice"
    source.write_text(CELL)
    out = tmp_path / "merged" / "pair.spice"
    assert netlist.main([str(source), "--out", str(out)]) == 0
    assert "4 MOS instances as 3" in capsys.readouterr().out
    assert out.read_text() == merge_fingers(CELL)[0]


def test_command_refuses_a_missing_file(tmp_path, capsys):
    assert netlist.main([str(tmp_path / "none.spice"), "--out", str(tmp_path / "out.spice")]) == 2
    assert "cannot read" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()
