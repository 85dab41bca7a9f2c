import numpy as np
import pytest

from ldd.errors import MeasurementError
from ldd.supply import average_current

TCLK = 8e-9


def test_ramp_average_over_whole_periods():
    time = np.linspace(0, 100e-9, 2001)
    current = 1e-6 + 2e-6 * time / 100e-9
    assert average_current(time, current, 16e-9, 80e-9, TCLK) == pytest.approx(1.96e-6, rel=1e-9)


def test_clock_ripple_averages_out_over_whole_periods():
    time = np.linspace(0, 200e-9, 40001)
    current = 5e-6 + 4e-6 * np.sin(2 * np.pi * time / TCLK)
    assert average_current(time, current, 8e-9, 168e-9, TCLK) == pytest.approx(5e-6, rel=1e-5)


def test_part_period_fails():
    time = np.linspace(0, 100e-9, 101)
    with pytest.raises(MeasurementError, match="not a whole number"):
        average_current(time, np.ones_like(time), 10e-9, 30e-9, TCLK)
    with pytest.raises(MeasurementError, match="not a whole number"):
        average_current(time, np.ones_like(time), 10e-9, 10e-9, TCLK)


def test_window_past_the_run_fails():
    time = np.linspace(0, 100e-9, 101)
    with pytest.raises(MeasurementError, match="outside the run"):
        average_current(time, np.ones_like(time), 40e-9, 120e-9, TCLK)
