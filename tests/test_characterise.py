import math

import numpy as np
import pytest

from ldd import characterise
from ldd.characterise import Step
from ldd.errors import MeasurementError

SWEEP = np.arange(-0.4, 0.4001, 0.02)


def currents(limit, modulation=16e-3, standing=0.1e-3):
    share = 0.5 * (1 + np.tanh(SWEEP / limit))
    return standing + modulation * share, standing + modulation * (1 - share)


@pytest.mark.parametrize("limit", [0.03, 0.06])
def test_transfer_of_a_tanh_input(limit):
    current_p, current_n = currents(limit)
    found = characterise.transfer(SWEEP, current_p, current_n)
    assert found.v_limit == pytest.approx(limit, rel=0.05)
    assert found.i_modulation == pytest.approx(16e-3, rel=1e-3)
    assert found.i_standing == pytest.approx(0.1e-3, rel=0.01)


def test_transfer_with_swapped_outputs_fails():
    current_p, current_n = currents(0.04)
    with pytest.raises(MeasurementError, match="sign of the input"):
        characterise.transfer(SWEEP, current_n, current_p)


def test_transfer_of_a_garbled_sweep_fails():
    current_p, current_n = currents(0.04)
    with pytest.raises(MeasurementError, match="not increasing"):
        characterise.transfer(SWEEP[::-1], current_p, current_n)
    with pytest.raises(MeasurementError, match="not limited"):
        characterise.transfer(SWEEP, *currents(2.0))


def test_checked_bounds():
    assert characterise.checked("c_out", 200e-15) == 200e-15
    for value in (math.nan, math.inf, 5e-12, -1e-15):
        with pytest.raises(MeasurementError, match="c_out"):
            characterise.checked("c_out", value)


def ramp(time, start, duration, low, high):
    return low + (high - low) * np.clip((time - start) / duration, 0, 1)


TIME = np.arange(0, 10e-9, 1e-12)


def test_edge_duration_is_60_percent_of_a_linear_ramp():
    rising = ramp(TIME, 2e-9, 100e-12, -0.8, 0.8)
    assert characterise.edge_duration(TIME, rising, -0.8, 0.8, 1e-9, 4e-9, True) == pytest.approx(60e-12, rel=0.01)
    falling = ramp(TIME, 2e-9, 200e-12, 0.8, -0.8)
    assert characterise.edge_duration(TIME, falling, -0.8, 0.8, 1e-9, 4e-9, False) == pytest.approx(120e-12,
                                                                                                     rel=0.01)
    with pytest.raises(MeasurementError, match="rising edge"):
        characterise.edge_duration(TIME, falling, -0.8, 0.8, 1e-9, 4e-9, True)


def test_settled_level_rejects_a_moving_signal():
    assert characterise.settled_level(TIME, np.full_like(TIME, 0.7), 9e-9, 1e-9) == pytest.approx(0.7)
    with pytest.raises(MeasurementError, match="still moving"):
        characterise.settled_level(TIME, ramp(TIME, 0, 20e-9, 0, 1), 9e-9, 1e-9)


def test_step_of_a_known_waveform():
    vdd = 1.8
    mute = ramp(TIME, 1e-9, 300e-12, vdd, 0)
    data = ramp(TIME, 6e-9, 60e-12, 0.2, -0.2) + ramp(TIME, 8e-9, 60e-12, 0, 0.4)
    output = (ramp(TIME, 1.5e-9, 100e-12, 0, 0.8) + ramp(TIME, 6.1e-9, 100e-12, 0, -1.6)
              + ramp(TIME, 8.1e-9, 200e-12, 0, 1.6))
    found = characterise.step(TIME, output, mute, data, vdd, (1e-9, 6e-9, 8e-9, 10e-9))
    assert found.high == pytest.approx(0.8) and found.low == pytest.approx(-0.8)
    assert found.fall == pytest.approx(60e-12, rel=0.02)
    assert found.rise == pytest.approx(120e-12, rel=0.02)
    # the data crosses zero at 8.03 ns and the output passes 90% at 8.28 ns
    assert found.data_delay == pytest.approx(250e-12, rel=0.02)
    # mute crosses half of VDD18 at 1.15 ns and the output passes 90% at 1.59 ns
    assert found.mute_delay == pytest.approx(440e-12, rel=0.02)


def test_mute_tau_in_both_orders():
    step = Step(0.8, -0.8, 60e-12, 60e-12, 0.5e-9, 1.0e-9)
    assert characterise.mute_tau(step) == pytest.approx(0.5e-9 / math.log(10))
    slower_data = Step(0.8, -0.8, 60e-12, 60e-12, 1.0e-9, 0.5e-9)
    assert characterise.mute_tau(slower_data) < 0


@pytest.mark.parametrize("threshold, charge_time", [(0.4, 15e-9), (0.7, 60e-9)])
def test_line_fit_recovers_a_square_law_wake(threshold, charge_time):
    time = np.arange(0, 3 * charge_time, charge_time / 20000)
    line = np.clip(time / charge_time, 0, 1)
    current = np.clip((line - threshold) / (1 - threshold), 0, None) ** 2
    start = 0.0
    t05, t90 = characterise.wake_times(time, current, start, 1.0)
    found = characterise.line_threshold(t05, t90)
    assert found == pytest.approx(threshold, abs=0.005)
    assert characterise.line_charge_time(t90, found) == pytest.approx(charge_time, rel=0.005)


def test_wake_times_need_a_rise():
    with pytest.raises(MeasurementError, match="never crosses"):
        characterise.wake_times(TIME, np.zeros_like(TIME), 0.0, 1.0)


def test_fit_tau_interpolates_and_rejects():
    taus = [10e-12, 20e-12, 40e-12]
    durations = [40e-12, 60e-12, 100e-12]
    assert characterise.fit_tau(taus, durations, 80e-12) == pytest.approx(30e-12)
    with pytest.raises(MeasurementError, match="outside"):
        characterise.fit_tau(taus, durations, 120e-12)
    with pytest.raises(MeasurementError, match="do not rise"):
        characterise.fit_tau(taus, [40e-12, 30e-12, 100e-12], 50e-12)


def square_wave(offsets, tbit=800e-12, start=10e-9, edge=40e-12):
    """Alternating bits whose boundaries are moved by the given offsets, in turn."""
    times, values = [0.0], [-1.0]
    level = -1.0
    for index in range(1, 200):
        boundary = start + index * tbit + offsets[index % len(offsets)]
        times += [boundary - edge / 2, boundary + edge / 2]
        values += [level, -level]
        level = -level
    time = np.arange(0, start + 201 * tbit, 1e-12)
    return time, np.interp(time, times, values)


@pytest.mark.parametrize("offsets, spread", [((0.0, 10e-12, -15e-12), 25e-12),
                                             ((-15e-12, 10e-12, 0.0), 25e-12),
                                             ((390e-12, 410e-12), 20e-12)])
def test_isi_jitter_of_known_crossings(offsets, spread):
    time, values = square_wave(offsets)
    assert characterise.isi_jitter(time, values, 10e-9, 800e-12, 5, 190) == pytest.approx(spread, abs=0.5e-12)


def test_isi_jitter_needs_crossings():
    with pytest.raises(MeasurementError, match="fewer than two"):
        characterise.isi_jitter(TIME, np.ones_like(TIME), 1e-9, 800e-12, 0, 5)


def test_isi_jitter_checks_the_count_of_crossings():
    time, values = square_wave((0.0, 10e-12))
    # boundaries 5 (moved 10 ps late) to 189 lie inside the window
    assert characterise.isi_jitter(time, values, 10e-9, 800e-12, 5, 190, 185) == pytest.approx(10e-12, abs=0.5e-12)
    for expected in (184, 186):
        with pytest.raises(MeasurementError, match="185 zero crossings"):
            characterise.isi_jitter(time, values, 10e-9, 800e-12, 5, 190, expected)
