import math

import numpy
import pytest

from katrf import hand
from katrf.measure import record, sweep, tran
from katrf.measure.record import RecordError
from test_sweep import figures, lines, run
from test_tran import CARRIER, NAMES, stage

PERIOD = 1 / CARRIER


def sampled(count, per_period):
    return numpy.arange(count) * PERIOD / per_period


# hand figures

def test_gate_resistance_refuses_three_ends():
    with pytest.raises(ValueError, match="at 1 or 2 ends, not 3"):
        hand.gate_resistance(7, 5, 0.45, 24, ends=3)


def test_mirror_current_ratio_refuses_a_boolean_capacitance():
    with pytest.raises(ValueError):
        hand.mirror_current_ratio(2.5e-3, 20e-3, 2.4e9, True)


def test_mirror_ratio_sigma_refuses_a_fractional_finger_count():
    with pytest.raises(ValueError):
        hand.mirror_ratio_sigma(2.0, 2.5, 4)


def test_finger_current_sigma_with_no_threshold_draw():
    # the threshold term drops out, mobility is 0.5 / sqrt(2.25) = 0.3333 %
    by_hand = math.sqrt((0.5 / 1.5) ** 2 + 0.05 ** 2 + 1.5 ** 2)
    assert hand.finger_current_sigma(4.4, 2.25, 0, 0.5, 0.05, 1.5) == pytest.approx(by_hand, rel=1e-12)


# tran figures

def test_settle_drift_of_a_silent_second_half():
    signal = numpy.sin(2 * numpy.pi * numpy.arange(4 * 64) / 64)
    signal[128:] = 0
    with pytest.raises(RecordError, match="no fundamental"):
        tran.settle_drift_db(signal, 4)


def test_a_line_off_the_harmonics_at_two_percent_is_refused():
    # a line of amplitude s A holds s^2 / (1 + s^2) of the power
    vectors = stage()
    stray = 3.0 * math.sqrt(0.02 / 0.98) * numpy.sin(2 * numpy.pi * CARRIER * 33 / 32 * vectors["time"])
    vectors["v(loadp)"] = vectors["v(loadp)"] + stray / 2
    vectors["v(loadn)"] = vectors["v(loadn)"] - stray / 2
    with pytest.raises(RecordError, match=r"^2 % of the load power"):
        tran.figures(vectors, NAMES)


# coherent windows

def test_window_takes_the_last_period():
    assert list(record.window(sampled(10, 4), CARRIER, 1)) == [6, 7, 8, 9]


def test_window_refuses_a_zero_frequency():
    with pytest.raises(RecordError, match="frequency 0.0 must be a positive number"):
        record.window(sampled(8, 4), 0.0, 1)


def test_window_takes_three_samples_a_period():
    assert list(record.window(sampled(12, 3), CARRIER, 4)) == list(range(12))


@pytest.mark.parametrize("count, per_period", [(8, 2), (4, 1)])
def test_window_refuses_fewer_than_three_samples_a_period(count, per_period):
    # two samples a period put the fundamental in the Nyquist bin, which spectrum() misreads
    with pytest.raises(RecordError, match=f"holds {per_period} samples a period, at least 3 are needed"):
        record.window(sampled(count, per_period), CARRIER, 4)


def test_spectrum_reads_a_sine_of_three_samples_a_period():
    time = numpy.arange(12) / (3 * CARRIER)
    signal = numpy.sin(2 * numpy.pi * CARRIER * time + 0.3)
    assert tran.spectrum(signal, 4)[1] == pytest.approx(1.0, abs=1e-12)


# the sweep

def test_levels_of_two_levels():
    assert sweep.levels_of("-2,0") == [-2.0, 0.0]


def test_sweep_measures_one_period_a_window(tmp_path):
    found = figures(tmp_path, lines([1.0, 2.0, 2.5, 2.9, 3.0], measured=1), "--record-cycles", "1")
    assert found["drive_margin_db"] == pytest.approx(3.09457, abs=1e-4)


def test_sweep_with_windows_of_one_period(tmp_path):
    record_lines = lines([1.0, 2.0, 2.5, 2.9, 3.0], window=1, measured=1)
    result = run(tmp_path, record_lines, "--window-cycles", "1", "--record-cycles", "1")
    assert result.returncode == 0, result.stderr


# stability record

def test_scattering_refuses_a_real_column():
    stability = pytest.importorskip("katrf.measure.stability")
    with pytest.raises(stability.StabilityError, match="not as real and imaginary parts"):
        stability.scattering({"frequency": [1e9, 2e9], "S_1_1": [0.1, 0.2]})
