import numpy as np
import pytest

from measure import waveform
from measure.waveform import MeasureError


def test_edges_interpolated_and_hysteretic():
    time = np.arange(0, 1001) * 1e-9
    signal = np.zeros_like(time)
    signal[100:250] = 3.0
    signal[700:850] = 3.0
    signal[400] = 1.6           # crosses the level but not the band
    signal[705] = 1.4           # bounce after a rise
    edges = waveform.rising_edges(time, signal, 1.5, 0.3)
    np.testing.assert_allclose(edges, [99.5e-9, 699.5e-9], rtol=1e-12)


def test_edges_against_a_level_vector():
    time = np.linspace(0, 1, 1001)
    signal = 3 * time
    edges = waveform.rising_edges(time, signal, np.full_like(time, 1.2), 0.1)
    np.testing.assert_allclose(edges, [0.4], rtol=1e-9)


def test_burst_starts():
    period = 100e-9
    pulses = np.array([1, 2, 3, 10, 11, 20, 21.5, 30]) * period
    starts = waveform.burst_starts(pulses, period)
    np.testing.assert_allclose(starts, np.array([1, 10, 20, 30]) * period)


def test_cycle_start_counts_from_one():
    edges = np.arange(1, 11) * 1.0
    assert waveform.cycle_start(edges, 8) == 8.0
    with pytest.raises(MeasureError):
        waveform.cycle_start(edges[:7], 8)


def test_window_mean_interpolates_ends():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    signal = np.array([0.0, 1.0, 2.0, 3.0])
    assert waveform.mean(time, signal, 0.5, 2.5) == pytest.approx(1.5)
    assert waveform.integral(time, signal, 0.5, 1.5) == pytest.approx(1.0)
    assert waveform.peak(time, signal, 0.25, 1.75) == (1.75, 1.75)


def test_window_outside_run():
    time = np.array([0.0, 1.0])
    with pytest.raises(MeasureError):
        waveform.mean(time, time, 0.5, 1.5)
