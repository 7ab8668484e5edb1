import math
import os
import subprocess
import sys

import numpy
import pytest

from katrf.measure import mc, record, settle, tran
from katrf.measure.record import RecordError

CARRIER = 2.4e9
NAMES = tran.names_of(tran.parser("tran").parse_args([]))
HEADER = ["time", "v(loadp)", "v(loadn)", "i(vload)", "v(vdd_pa)", "i(vpa)", "v(vdd_drv)", "i(vdrv)",
          "v(emfp)", "v(emfn)", "v(outp)", "v(gatep)", "v(outn)", "v(gaten)"]


def stage(cycles=32, samples=64, frequency=CARRIER, load=(3.0, 0.0, 0.0), load_ohm=50.0, supply_a=0.15,
          driver_a=0.01, emf=0.2, drains=(2.5, 2.5), gates=(1.0, 1.0), settle_db=0.0, sense=1, start=3):
    """Vectors of an idealised stage; load gives the differential amplitudes of harmonics 1 to 3."""
    period = 1 / CARRIER
    time = (start * cycles * samples + numpy.arange(cycles * samples)) * period / samples
    phase = 2 * numpy.pi * frequency * time
    scale = numpy.ones_like(time)
    scale[len(time) // 2:] = 10 ** (settle_db / 20)
    differential = scale * sum(amplitude * numpy.sin((order + 1) * phase) for order, amplitude in enumerate(load))
    halfsine = numpy.maximum(numpy.sin(phase), 0)
    return {
        "time": time,
        "v(loadp)": differential / 2,
        "v(loadn)": -differential / 2,
        "i(vload)": sense * differential / load_ohm,
        "v(vdd_pa)": numpy.full_like(time, 1.0),
        "i(vpa)": numpy.full_like(time, -supply_a),
        "v(vdd_drv)": numpy.full_like(time, 2.5),
        "i(vdrv)": numpy.full_like(time, -driver_a),
        "v(emfp)": emf / 2 * numpy.sin(phase),
        "v(emfn)": -emf / 2 * numpy.sin(phase),
        "v(outp)": drains[0] * halfsine,
        "v(gatep)": 1.0 + gates[0] * numpy.cos(phase),
        "v(outn)": drains[1] * numpy.maximum(-numpy.sin(phase), 0),
        "v(gaten)": 1.0 - gates[1] * numpy.cos(phase),
    }


def text(vectors):
    rows = [" ".join(HEADER)]
    for index in range(len(vectors["time"])):
        rows.append(" ".join(f"{vectors[name][index]:.12e}" for name in HEADER))
    return "\n".join(rows) + "\n"


def run(arguments, **environment):
    return subprocess.run([sys.executable, "-m", *arguments], capture_output=True, text=True,
                          env=dict(os.environ, **environment))


# power by hand

def test_fft_power_of_a_sine_into_a_resistor():
    # 3.0 V amplitude across 50 ohm is 9 / 100 = 90 mW, 19.542 dBm
    figures = tran.figures(stage(), NAMES)
    assert figures["pout_dbm"] == pytest.approx(19.5424, abs=1e-4)
    assert figures["pout_vi_dbm"] == pytest.approx(19.5424, abs=1e-4)


def test_fft_power_takes_the_fundamental_alone():
    # 0.3 V of third harmonic adds 0.09 / 100 W to v times i only: 90.9 mW against 90 mW, 0.0432 dB
    figures = tran.figures(stage(load=(3.0, 0.0, 0.3)), NAMES)
    assert figures["pout_dbm"] == pytest.approx(19.5424, abs=1e-4)
    assert figures["pout_fft_vs_vi_db"] == pytest.approx(10 * math.log10(90.9 / 90), abs=1e-5)


def test_fft_power_against_the_load_resistance():
    # the same voltage across 100 ohm gives half the power
    assert tran.fft_power(numpy.sin(numpy.linspace(0, 2 * numpy.pi * 4, 128, endpoint=False)), 100, 4) \
        == pytest.approx(1 / 200, rel=1e-9)


def test_vi_power_of_a_resistor_on_dc():
    # 1.0 V across 50 ohm is 20 mW
    voltage = numpy.full(100, 1.0)
    assert tran.vi_power(voltage, voltage / 50) == pytest.approx(0.02, rel=1e-12)


def test_efficiency_gain_and_pae_by_hand():
    # 90 mW out of 150 mW from VDD_PA is 60 %; 0.2 V EMF behind 50 ohm has 0.04 / 400 = 0.1 mW available,
    # so the gain is 29.542 dB and PAE (90 - 0.1) / (150 + 25) = 51.371 %
    figures = tran.figures(stage(), NAMES)
    assert figures["drain_eff_pct"] == pytest.approx(60.0, rel=1e-6)
    assert figures["pin_avail_dbm"] == pytest.approx(-10.0, abs=1e-6)
    assert figures["gain_db"] == pytest.approx(29.5424, abs=1e-4)
    assert figures["pae_pct"] == pytest.approx(51.3714, abs=1e-3)
    assert figures["pa_supply_mw"] == pytest.approx(150, rel=1e-9)
    assert figures["drv_supply_mw"] == pytest.approx(25, rel=1e-9)


def test_second_harmonic_by_hand():
    # 0.03 V against 3.0 V is -40 dBc
    figures = tran.figures(stage(load=(3.0, 0.03, 0.0)), NAMES)
    assert figures["h2_dbc"] == pytest.approx(-40.0, abs=1e-6)


def test_a_reversed_load_sense_is_refused():
    with pytest.raises(RecordError, match="v times i"):
        tran.figures(stage(sense=-1), NAMES)


# peaks

@pytest.mark.parametrize("drains, expected", [((2.5, 2.8), 2.8), ((2.8, 2.5), 2.8)])
def test_vds_peak_takes_the_greater_switch(drains, expected):
    figures = tran.figures(stage(drains=drains), NAMES)
    assert figures["vds_peak"] == pytest.approx(expected, rel=1e-4)


@pytest.mark.parametrize("gates", [(1.1, 0.9), (0.9, 1.1)])
def test_vdg_peak_takes_the_greater_switch(gates):
    # near the drain's crest 2.5 sin - 1.0 - g cos peaks at sqrt(2.5^2 + g^2) - 1.0: 1.731 V for g = 1.1
    # and 1.657 V for 0.9, so the switch with the larger gate swing sets the figure
    figures = tran.figures(stage(gates=gates), NAMES)
    assert figures["vdg_peak"] == pytest.approx(math.hypot(2.5, 1.1) - 1.0, abs=5e-3)


def test_peak_names_the_record_that_holds_it():
    assert tran.peak([numpy.array([1.0, 2.0]), numpy.array([3.0, 0.0])]) == (3.0, 1)
    assert tran.peak([numpy.array([3.0, 0.0]), numpy.array([1.0, 2.0])]) == (3.0, 0)
    with pytest.raises(RecordError):
        tran.peak([])


# steady state and coherence

@pytest.mark.parametrize("drift", [0.0501, -0.0501])
def test_halves_just_past_the_tolerance_are_refused(drift):
    with pytest.raises(RecordError, match="halves"):
        tran.figures(stage(settle_db=drift), NAMES)


@pytest.mark.parametrize("drift", [0.0499, -0.0499])
def test_halves_just_inside_the_tolerance_pass(drift):
    assert tran.figures(stage(settle_db=drift), NAMES)["settle_drift_db"] == pytest.approx(drift, abs=1e-6)


@pytest.mark.parametrize("frequency", [2.475e9, 2.5e9, 2.39e9])
def test_a_record_not_coherent_with_the_carrier_is_refused(frequency):
    # 2.475 GHz puts 33 whole periods in the window, every one of them off the carrier's harmonics
    with pytest.raises(RecordError, match="coherent"):
        tran.figures(stage(frequency=frequency), NAMES)


def test_nonharmonic_share_at_its_limit():
    # a tone between the harmonics with a tenth of the power each way around the limit of 1 %
    cycles, samples = 32, 64
    phase = 2 * numpy.pi * numpy.arange(cycles * samples) / samples
    for share, refused in ((0.0101, True), (0.0099, False)):
        stray = math.sqrt(share / (1 - share))
        signal = numpy.sin(phase) + stray * numpy.sin(phase * 33 / 32)
        assert tran.nonharmonic_share(signal, cycles) == pytest.approx(share, rel=1e-6)
        assert (tran.nonharmonic_share(signal, cycles) > tran.NONHARMONIC_LIMIT) == refused


def test_a_step_that_does_not_divide_the_period_is_refused():
    vectors = stage()
    vectors["time"] = vectors["time"] * 1.01
    with pytest.raises(RecordError, match="whole samples"):
        tran.figures(vectors, NAMES)


def test_a_record_shorter_than_32_periods_is_refused():
    vectors = {name: values[:-1] for name, values in stage().items()}
    with pytest.raises(RecordError, match="32 periods need 2048"):
        tran.figures(vectors, NAMES)


def test_an_uneven_step_is_refused():
    vectors = stage()
    vectors["time"][100] += 0.5 * (vectors["time"][1] - vectors["time"][0])
    with pytest.raises(RecordError, match="uniform"):
        tran.figures(vectors, NAMES)


# the command

def test_command_prints_every_figure(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text(text(stage()))
    result = run(["katrf.measure.tran"], SIGNOFF_DIR=str(tmp_path))
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["pout_dbm"]) == pytest.approx(19.5424, abs=1e-4)
    assert set(printed) >= {"pout_dbm", "pout_fft_vs_vi_db", "drain_eff_pct", "gain_db", "pae_pct", "h2_dbc",
                            "vds_peak", "vdg_peak"}


@pytest.mark.parametrize("damage", ["missing", "empty", "vector", "truncated", "word", "infinite", "short"])
def test_command_refuses_a_damaged_record(tmp_path, damage):
    lines = text(stage()).splitlines()
    if damage == "vector":
        lines = [" ".join(line.split()[:-1]) for line in lines]
    elif damage == "truncated":
        lines[500] = " ".join(lines[500].split()[:5])
    elif damage == "word":
        lines[500] = lines[500].replace(lines[500].split()[3], "nan?", 1)
    elif damage == "infinite":
        lines[500] = lines[500].replace(lines[500].split()[3], "inf", 1)
    elif damage == "short":
        lines = lines[:1000]
    elif damage == "empty":
        lines = []
    path = tmp_path / "record.txt"
    if damage != "missing":
        path.write_text("\n".join(lines) + "\n")
    result = run(["katrf.measure.tran", "--record", str(path)])
    assert result.returncode == 1
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1 and result.stderr.startswith("tran: ")


def test_record_reads_complex_vectors_and_refuses_a_missing_header():
    vectors = record.parse("frequency S_1_1 S_1_1\n1e9 0.5 -0.25\n2e9 0.1 0.2\n")
    assert vectors["S_1_1"][0] == 0.5 - 0.25j
    with pytest.raises(RecordError, match="header"):
        record.parse("1e9 0.5 -0.25\n2e9 0.1 0.2\n")


# monte carlo sample

@pytest.mark.parametrize("pout, efficiency, expected", [
    (7.0, 25.0, 1), (6.999, 25.0, 0), (7.0, 24.999, 0), (6.999, 24.999, 0), (12.0, 60.0, 1),
])
def test_sample_passes_on_both_floors(pout, efficiency, expected):
    assert mc.passes(pout, efficiency, 7, 25) == expected


def test_sample_figure_from_the_record_and_the_environment(tmp_path):
    # 90 mW is 19.54 dBm at 60 %: passes floors of 19.5 dBm and 60 %, fails 19.55 dBm or 60.01 %
    path = tmp_path / "record.txt"
    path.write_text(text(stage(cycles=8)))
    for pout_floor, eff_floor, expected in (("19.5", "60", "1"), ("19.55", "60", "0"), ("19.5", "60.01", "0")):
        result = run(["katrf.measure.mc", "--record", str(path)],
                     SIGNOFF_POUT_FLOOR_DBM=pout_floor, SIGNOFF_EFF_FLOOR_PCT=eff_floor)
        assert result.returncode == 0, result.stderr
        assert f"pass = {expected}" in result.stdout.splitlines()


@pytest.mark.parametrize("environment", [{}, {"SIGNOFF_POUT_FLOOR_DBM": "7"},
                                         {"SIGNOFF_POUT_FLOOR_DBM": "seven", "SIGNOFF_EFF_FLOOR_PCT": "25"}])
def test_sample_without_its_floors_fails(tmp_path, environment):
    path = tmp_path / "record.txt"
    path.write_text(text(stage(cycles=8)))
    clean = {name: value for name, value in os.environ.items() if name not in mc.FLOORS.values()}
    result = subprocess.run([sys.executable, "-m", "katrf.measure.mc", "--record", str(path)],
                            capture_output=True, text=True, env=dict(clean, **environment))
    assert result.returncode == 1
    assert result.stderr.startswith("mc: ")


# a record one time constant later

@pytest.mark.parametrize("late_db, refused", [(0.0501, True), (-0.0501, True), (0.0499, False), (-0.0499, False)])
def test_later_record_within_the_tolerance(tmp_path, late_db, refused):
    early, late = tmp_path / "early.txt", tmp_path / "late.txt"
    early.write_text(text(stage()))
    late.write_text(text(stage(load=(3.0 * 10 ** (late_db / 20), 0.0, 0.0))))
    result = run(["katrf.measure.settle", "--record", str(early), str(late)])
    assert result.returncode == (1 if refused else 0), result.stderr
    assert f"later_drift_db = {late_db:.6g}"[:22] in result.stdout


def test_later_drift_takes_the_later_over_the_earlier():
    assert settle.later_drift_db({"pout_dbm": 13.0}, {"pout_dbm": 13.2}) == pytest.approx(0.2)
    assert settle.later_drift_db({"pout_dbm": 13.2}, {"pout_dbm": 13.0}) == pytest.approx(-0.2)
    with pytest.raises(RecordError):
        settle.later_drift_db({}, {"pout_dbm": 13.0})
