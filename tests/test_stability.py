import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from katrf.measure import record
from katrf.measure.record import RecordError
from katrf.measure.stability import StabilityError, b1f, figures, rollett_k, two_port

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "measure_sp"
GHZ = 1e9


def matrix(s11, s12, s21, s22):
    return numpy.array([[s11, s12], [s21, s22]], dtype=complex)


def halves(positive, negative=None):
    """Single-ended four-port of two uncoupled two-ports, in_p to out_p and in_n to out_n."""
    negative = positive if negative is None else negative
    s = numpy.zeros((4, 4), dtype=complex)
    for half, (inside, outside) in ((positive, (0, 2)), (negative, (1, 3))):
        for row, port in enumerate((inside, outside)):
            for column, other in enumerate((inside, outside)):
                s[port, other] = half[row, column]
    return s


def renumbered(s, order):
    """Four-port whose port k is port order[k] of s (ports counted from 1)."""
    index = [port - 1 for port in order]
    return s[index, :][:, index]


def vectors(frequency, matrices):
    found = {"frequency": numpy.asarray(frequency, dtype=float)}
    for row in range(4):
        for column in range(4):
            found[f"S_{row + 1}_{column + 1}"] = numpy.array([s[row, column] for s in matrices], dtype=complex)
    return found


def text(frequency, matrices):
    names = [f"S_{row}_{column}" for row in range(1, 5) for column in range(1, 5)]
    lines = [" ".join(["frequency"] + [name for name in names for _ in range(2)])]
    for point, s in zip(frequency, matrices):
        words = [f"{point:.12e}"]
        for value in s.flatten():
            words += [f"{value.real:.12e}", f"{value.imag:.12e}"]
        lines.append(" ".join(words))
    return "\n".join(lines) + "\n"


def measured(frequency, matrices):
    return figures(two_port(record.parse(text(frequency, matrices))))


def attenuator(a):
    return halves(matrix(0, a, a, 0))


def stability(*arguments, env=None):
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    environment.pop("SIGNOFF_DIR", None)
    environment.update(env or {})
    return subprocess.run([sys.executable, "-m", "katrf.measure.stability", *arguments], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=60)


def printed(stdout):
    return {name: float(value) for name, value in (line.split(" = ") for line in stdout.splitlines())}


# K and B1f by hand

def test_matched_attenuator():
    # a = 0.5: delta = -a^2 = -0.25
    # K = (1 + a^4) / (2 a^2) = 1.0625 / 0.5 = 2.125, B1f = 1 - a^4 = 0.9375
    s = matrix(0, 0.5, 0.5, 0)
    assert rollett_k(s) == pytest.approx(2.125, rel=1e-12)
    assert b1f(s) == pytest.approx(0.9375, rel=1e-12)


def test_active_two_port_below_one():
    # delta = 0.81 - 0.6 = 0.21, |delta|^2 = 0.0441
    # K = (1 - 0.81 - 0.81 + 0.0441) / (2 * 0.6) = -0.5759 / 1.2 = -0.479916667
    # B1f = 1 + 0.81 - 0.81 - 0.0441 = 0.9559
    s = matrix(0.9, 0.2, 3, 0.9)
    assert rollett_k(s) == pytest.approx(-0.5759 / 1.2, rel=1e-12)
    assert b1f(s) == pytest.approx(0.9559, rel=1e-12)


def test_b1f_tells_input_from_output():
    # S11 = 0.6, S22 = 0.2, S12 = 0.4, S21 = 2.8: delta = 0.12 - 1.12 = -1
    # K = (1 - 0.36 - 0.04 + 1) / (2 * 1.12) = 1.6 / 2.24 = 5/7
    # B1f = 1 + 0.36 - 0.04 - 1 = 0.32, and -0.32 with S11 and S22 swapped
    forward = matrix(0.6, 0.4, 2.8, 0.2)
    swapped = matrix(0.2, 0.4, 2.8, 0.6)
    backward = matrix(0.2, 2.8, 0.4, 0.6)
    assert rollett_k(forward) == pytest.approx(5 / 7, rel=1e-12)
    assert b1f(forward) == pytest.approx(0.32, rel=1e-12)
    assert rollett_k(swapped) == pytest.approx(5 / 7, rel=1e-12)
    assert b1f(swapped) == pytest.approx(-0.32, rel=1e-12)
    assert b1f(backward) == pytest.approx(-0.32, rel=1e-12)


def test_complex_entries():
    # S11 = 0.6j, S22 = 0.2, S12 = 0.4j, S21 = 2.8: delta = 0.12j - 1.12j = -1j, |delta|^2 = 1
    # K = (1 - 0.36 - 0.04 + 1) / 2.24 = 5/7, B1f = 1 + 0.36 - 0.04 - 1 = 0.32
    s = matrix(0.6j, 0.4j, 2.8, 0.2)
    assert rollett_k(s) == pytest.approx(5 / 7, rel=1e-12)
    assert b1f(s) == pytest.approx(0.32, rel=1e-12)

    # S12 = 0.4 instead: delta = 0.12j - 1.12, |delta|^2 = 1.2544 + 0.0144 = 1.2688
    # K = (0.6 + 1.2688) / 2.24 = 0.834285714, B1f = 1.32 - 1.2688 = 0.0512
    s = matrix(0.6j, 0.4, 2.8, 0.2)
    assert rollett_k(s) == pytest.approx(1.8688 / 2.24, rel=1e-12)
    assert b1f(s) == pytest.approx(0.0512, rel=1e-9)


def test_unilateral():
    # S11 = 0.5, S22 = 0.4, S21 = 4: with S12 = 0 K is refused, and B1f = 1 + 0.25 - 0.16 - 0.04 = 1.05
    s = matrix(0.5, 0, 4, 0.4)
    with pytest.raises(StabilityError):
        rollett_k(s)
    assert b1f(s) == pytest.approx(1.05, rel=1e-12)

    # S12 = 1e-6: delta = 0.2 - 4e-6, |delta|^2 = 0.039998400016
    # K = (0.59 + 0.039998400016) / 8e-6 = 78749.800002, B1f = 1.09 - 0.039998400016 = 1.050001599984
    s = matrix(0.5, 1e-6, 4, 0.4)
    assert rollett_k(s) == pytest.approx(78749.800002, rel=1e-9)
    assert b1f(s) == pytest.approx(1.050001599984, rel=1e-12)


def test_stack_of_matrices():
    s = numpy.array([matrix(0, 0.5, 0.5, 0), matrix(0.6, 0.4, 2.8, 0.2)])
    assert rollett_k(s) == pytest.approx([2.125, 5 / 7], rel=1e-12)
    assert b1f(s) == pytest.approx([0.9375, 0.32], rel=1e-12)
    with pytest.raises(StabilityError):
        rollett_k(numpy.eye(3))


# differential conversion

# half circuit of the attenuator deck: S11 = -3/11, S12 = S21 = 2/11, S22 = -5/11
PI = matrix(-3 / 11, 2 / 11, 2 / 11, -5 / 11)
OTHER = matrix(0.2, 0.5, 0.5, -0.1)


def differential(s, z0=50.0):
    return two_port(vectors([1 * GHZ, 20 * GHZ], [s, s]), z0)


@pytest.mark.parametrize("z0", [50.0, 25.0])
def test_identical_halves(z0):
    network = differential(halves(PI), z0)
    assert network.nports == 2
    assert network.z0 == pytest.approx(2 * z0)
    assert numpy.allclose(network.s, PI, atol=1e-12)


def test_crossed_halves():
    # in_p to out_n and in_n to out_p: the differential transmission changes sign
    crossed = renumbered(halves(PI), (1, 2, 4, 3))
    assert numpy.allclose(differential(crossed).s, matrix(-3 / 11, -2 / 11, -2 / 11, -5 / 11), atol=1e-12)


def test_unequal_halves():
    # uncoupled halves: every differential entry is the mean of the two halves
    s = halves(PI, OTHER)
    assert numpy.allclose(differential(s).s, (PI + OTHER) / 2, atol=1e-12)


@pytest.mark.parametrize("order", [(1, 3, 2, 4), (3, 4, 1, 2), (2, 1, 3, 4)])
def test_wrong_pairing_is_seen(order):
    # the cases above tell the bench pairing from others: pairs (in_p, out_p),
    # input and output swapped, or the sides of the input swapped
    s = halves(PI, OTHER)
    assert not numpy.allclose(differential(renumbered(s, order)).s, (PI + OTHER) / 2, atol=1e-3)


def test_missing_vector():
    found = vectors([1 * GHZ, 20 * GHZ], [halves(PI)] * 2)
    del found["S_3_2"]
    with pytest.raises(RecordError, match="S_3_2"):
        two_port(found)


def test_real_vector_refused():
    found = vectors([1 * GHZ, 20 * GHZ], [halves(PI)] * 2)
    found["S_4_4"] = found["S_4_4"].real
    with pytest.raises(StabilityError, match="S_4_4"):
        two_port(found)


# least value and band

BACKGROUND = 0.5  # K = 2.125, B1f = 0.9375
DIP = 0.9  # K = (1 + 0.6561) / 1.62 = 1.022283951, B1f = 1 - 0.6561 = 0.3439


@pytest.mark.parametrize("where", [0, -1])
def test_dip_at_either_end(where):
    frequency = numpy.linspace(1, 20, 5) * GHZ
    matrices = [attenuator(BACKGROUND)] * 5
    matrices[where] = attenuator(DIP)
    result = measured(frequency, matrices)
    assert result["k_min"] == pytest.approx(1.6561 / 1.62, rel=1e-9)
    assert result["b1f_min"] == pytest.approx(0.3439, rel=1e-9)
    assert result["k_min_freq_ghz"] == result["b1f_min_freq_ghz"] == pytest.approx(frequency[where] / GHZ)


@pytest.mark.parametrize("order", [(0.5, 0.7), (0.7, 0.5)])
def test_two_points(order):
    # a = 0.7: K = 1.2401 / 0.98 = 1.265408163, B1f = 1 - 0.2401 = 0.7599
    result = measured([1 * GHZ, 20 * GHZ], [attenuator(a) for a in order])
    at = 1 if order[0] == 0.7 else 20
    assert result == pytest.approx({"k_min": 1.2401 / 0.98, "k_min_freq_ghz": at, "b1f_min": 0.7599,
                                    "b1f_min_freq_ghz": at}, rel=1e-9)


def test_minima_apart():
    # S11 = 0, S22 = 0.9, S12 = S21 = 0.1: delta = -0.01
    # K = (1 - 0.81 + 0.0001) / 0.02 = 9.505, B1f = 1 - 0.81 - 0.0001 = 0.1899
    frequency = numpy.array([1, 5, 10, 15, 20]) * GHZ
    matrices = [attenuator(BACKGROUND), attenuator(DIP), attenuator(BACKGROUND),
                halves(matrix(0, 0.1, 0.1, 0.9)), attenuator(BACKGROUND)]
    result = measured(frequency, matrices)
    assert result == pytest.approx({"k_min": 1.6561 / 1.62, "k_min_freq_ghz": 5, "b1f_min": 0.1899,
                                    "b1f_min_freq_ghz": 15}, rel=1e-9)


def test_points_outside_the_band_left_out():
    frequency = numpy.array([0.5, 1, 10, 20, 25]) * GHZ
    matrices = [attenuator(0.99), attenuator(BACKGROUND), attenuator(DIP), attenuator(BACKGROUND),
                halves(matrix(0, 0.1, 0.1, 0.99))]
    result = measured(frequency, matrices)
    assert result["k_min"] == pytest.approx(1.6561 / 1.62, rel=1e-9)
    assert result["b1f_min"] == pytest.approx(0.3439, rel=1e-9)


def test_no_point_in_the_band():
    with pytest.raises(StabilityError, match="no point"):
        measured([0.5 * GHZ, 25 * GHZ], [attenuator(BACKGROUND)] * 2)


@pytest.mark.parametrize("z0", [0, -50, float("nan"), float("inf"), "50", True])
def test_reference_impedance_refused(z0):
    with pytest.raises(StabilityError):
        differential(halves(PI), z0)


@pytest.mark.parametrize("low, high, covered", [
    (1.0, 20.0, True), (1.0000001, 19.999999, True), (0.5, 25.0, True),
    (1.01, 20.0, False), (1.0, 19.9, False), (1.01, 19.9, False),
])
def test_band(low, high, covered):
    frequency = numpy.array([low, 10, high]) * GHZ
    matrices = [attenuator(BACKGROUND)] * 3
    if covered:
        assert measured(frequency, matrices)["k_min"] == pytest.approx(2.125, rel=1e-12)
    else:
        with pytest.raises(StabilityError, match="GHz"):
            measured(frequency, matrices)


# command line

GOOD = text([1 * GHZ, 10 * GHZ, 20 * GHZ], [attenuator(BACKGROUND), attenuator(DIP), attenuator(BACKGROUND)])


def test_cli_prints_figures(tmp_path):
    (tmp_path / "sp.txt").write_text(GOOD)
    for result in (stability("--record", str(tmp_path / "sp.txt")),
                   stability("--z0", "25", env={"SIGNOFF_DIR": str(tmp_path)})):
        assert result.returncode == 0, result.stderr
        assert result.stderr == ""
        assert printed(result.stdout) == pytest.approx({"k_min": 1.02228, "k_min_freq_ghz": 10, "b1f_min": 0.3439,
                                                        "b1f_min_freq_ghz": 10}, rel=1e-5)


def test_cli_needs_a_record():
    result = stability()
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


def replaced(line, column, word):
    lines = GOOD.splitlines()
    words = lines[line].split()
    words[column] = word
    lines[line] = " ".join(words)
    return "\n".join(lines) + "\n"


def garbled(fault):
    lines = GOOD.splitlines()
    if fault == "missing vector":
        words = [line.split() for line in lines]
        keep = [index for index, name in enumerate(words[0]) if name != "S_3_2"]
        return "\n".join(" ".join(row[index] for index in keep) for row in words) + "\n"
    if fault == "truncated row":
        return "\n".join(lines[:-1] + [" ".join(lines[-1].split()[:20])]) + "\n"
    if fault == "non-numeric word":
        return replaced(2, 5, "abc")
    if fault == "not finite":
        return replaced(2, 5, "nan")
    if fault == "one column":
        return replaced(0, -1, "S_4_5")
    if fault == "band":
        return replaced(1, 0, "1.01e+09")
    if fault == "decreasing scale":
        return "\n".join([lines[0], lines[2], lines[1], lines[3]]) + "\n"
    if fault == "unilateral":
        return text([1 * GHZ, 20 * GHZ], [halves(matrix(0.3, 0, 0, 0.3))] * 2)
    if fault == "empty":
        return ""
    raise ValueError(fault)


@pytest.mark.parametrize("fault, reason", [
    ("missing file", "cannot read"), ("missing vector", "no vector S_3_2"), ("truncated row", "line 4 has 20 columns"),
    ("non-numeric word", "not a number"), ("not finite", "not finite"), ("one column", "S_4_4 is written as one"),
    ("band", "spans 1.01 to 20 GHz"), ("decreasing scale", "not increasing"), ("unilateral", "K is undefined"),
    ("empty", "empty"), ("binary", "not text"),
])
def test_cli_refuses(tmp_path, fault, reason):
    path = tmp_path / "sp.txt"
    if fault == "binary":
        path.write_bytes(b"\xff\xfe\x00frequency\x80\x81\n")
    elif fault != "missing file":
        path.write_text(garbled(fault))
    result = stability("--record", str(path))
    assert result.returncode == 1
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
    assert result.stderr.startswith(f"stability: {path}: ")
    assert reason in result.stderr
    assert "Traceback" not in result.stderr


# end to end

def run_ngspice(deck, folder):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    shutil.copy(deck, folder)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=dict(os.environ, OMP_NUM_THREADS="1"),
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert (folder / "sp.txt").is_file(), result.stdout[-2000:]
    return folder / "sp.txt"


# both decks share the half circuit of a 50 ohm shunt, a 50 ohm series and a
# 25 ohm shunt, in y normalised to 1/50 ohm: y11 = 2, y12 = -1, y22 = 3, and
# y21 = -1 - g for a forward transconductance g. With S = (I - y)(I + y)^-1:
#   attenuator, g = 0: S = [[-3, 2], [2, -5]] / 11, delta = 11/121
#     K = (121 - 9 - 25 + 1) / 8 = 11, B1f = (121 + 9 - 25 - 1) / 121 = 104/121
#   amplifier, g = 6 (0.12 S): S = [[0.6, 0.4], [2.8, 0.2]], delta = -1
#     K = 1.6 / 2.24 = 5/7, B1f = 1 + 0.36 - 0.04 - 1 = 0.32
@pytest.mark.parametrize("deck, s, k, factor", [
    ("attenuator.sp", PI, 11, 104 / 121),
    ("amplifier.sp", matrix(0.6, 0.4, 2.8, 0.2), 5 / 7, 0.32),
])
def test_deck(tmp_path, deck, s, k, factor):
    path = run_ngspice(CASES / deck, tmp_path)
    network = two_port(record.read(path))
    assert numpy.allclose(network.s, s, atol=1e-6)

    result = stability(env={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    values = printed(result.stdout)
    assert values["k_min"] == pytest.approx(k, abs=1e-3)
    assert values["b1f_min"] == pytest.approx(factor, abs=1e-3)
    assert 1 <= values["k_min_freq_ghz"] <= 20
    assert 1 <= values["b1f_min_freq_ghz"] <= 20
