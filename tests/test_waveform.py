import numpy as np
import pytest

from ldd.errors import MeasurementError
from ldd.waveform import crossings, flat_top_centre, sample, window_average


def test_widest_flat_top_wins_over_an_earlier_narrow_one():
    positions = np.arange(10.0)
    scores = np.array([5.0, 5.0, 1.0, 1.0, 5.0, 4.9999, 5.0, 5.0, 5.0, 2.0])
    assert flat_top_centre(positions, scores) == 6.0
    assert flat_top_centre(positions, scores[::-1]) == 3.0


def test_single_peak():
    positions = np.linspace(-1, 1, 21)
    assert flat_top_centre(positions, -(positions - 0.3) ** 2) == pytest.approx(0.3)


def test_crossings_by_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert crossings(time, values, 0.25, 0, 4) == pytest.approx([0.25, 1.75, 2.25, 3.75])
    assert crossings(time, values, 0.25, 0, 4, 1) == pytest.approx([0.25, 2.25])
    assert crossings(time, values, 0.25, 0, 4, -1) == pytest.approx([1.75, 3.75])
    assert crossings(time, values, 0.25, 0.5, 2.1, -1) == pytest.approx([1.75])


def test_window_average_of_a_ramp_with_interpolated_ends():
    time = np.array([0.0, 10.0])
    assert window_average(time, np.array([0.0, 10.0]), 2.5, 7.5) == pytest.approx(5.0)
    with pytest.raises(MeasurementError, match="empty window"):
        window_average(time, np.array([0.0, 10.0]), 3.0, 3.0)


def test_sample_outside_the_run_fails():
    time = np.array([0.0, 1.0])
    with pytest.raises(MeasurementError, match="outside the run"):
        sample(time, time, [0.5, 1.5])
