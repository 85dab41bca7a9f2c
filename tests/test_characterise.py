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


def charged_line(full, tau, start, stop, step=1e-12):
    """A bias line charged from zero at start by direct integration, slewing at 1/full and settling with tau."""
    time = np.arange(0.0, stop, step)
    line = np.zeros_like(time)
    knee = tau / full
    for index in range(1, time.size):
        distance = 1.0 - line[index - 1]
        slope = distance / math.hypot(distance, knee) / full if time[index] > start else 0.0
        line[index] = line[index - 1] + step * slope
    return time, line


@pytest.mark.parametrize("full, tau", [(3e-9, 0.3e-9), (30e-9, 7e-9), (30e-9, 60e-9)])
def test_knee_fit_recovers_a_charged_line(full, tau):
    time, line = charged_line(full, tau, 2e-9, 6 * (full + tau))
    times = characterise.line_times(time, line, 1e-9)
    knee, found, start = characterise.knee_fit(times)
    assert knee == pytest.approx(tau / full, rel=0.01)
    assert found == pytest.approx(full, rel=0.01)
    assert start == pytest.approx(1e-9, abs=0.01 * full)
    assert characterise.charge_time(times, tau) == pytest.approx(full, rel=0.01)


def test_knee_time_of_a_slew_and_of_an_exponential():
    assert characterise.knee_time(0.5, 0.0) == pytest.approx(0.5)
    assert characterise.knee_time(0.8, 0.0) == pytest.approx(0.8)
    # far beyond the slew, the line settles as an exponential with knee full-charge times
    late, early = characterise.knee_time(0.9, 40.0), characterise.knee_time(0.5, 40.0)
    assert late - early == pytest.approx(40.0 * math.log(5), rel=0.01)
    with pytest.raises(MeasurementError):
        characterise.knee_time(1.0, 0.5)


def test_charge_time_needs_a_slower_line_than_its_decay():
    with pytest.raises(MeasurementError, match="faster than an exponential"):
        characterise.charge_time([0.0, 1e-9], 7e-9)
    with pytest.raises(MeasurementError, match="in turn"):
        characterise.charge_time([1e-9, 1e-9], 1e-9)


def test_knee_fit_on_the_top_of_a_line():
    time, line = charged_line(3e-9, 1e-9, 2e-9, 20e-9)
    top = characterise.TOP_SHARES
    knee, full, start = characterise.knee_fit(characterise.line_times(time, line, 0.0, top), top)
    assert (knee, full, start) == pytest.approx((1 / 3, 3e-9, 2e-9), rel=0.01)


def test_knee_fit_rejects_what_no_line_does():
    with pytest.raises(MeasurementError, match="in turn"):
        characterise.knee_fit([2e-9, 1e-9, 3e-9])
    # faster from 50% to 80% than a pure slew, or slower than an exponential
    with pytest.raises(MeasurementError, match="outside"):
        characterise.knee_fit([0.0, 4e-9, 6e-9])
    with pytest.raises(MeasurementError, match="outside"):
        characterise.knee_fit([0.0, 1e-9, 3e-9])


def test_line_times_need_a_rise():
    with pytest.raises(MeasurementError, match="never crosses"):
        characterise.line_times(TIME, np.clip(TIME / 5e-9, 0, 0.7), 0.0)


def test_decay_of_an_exponential():
    time = np.arange(0, 60e-9, 10e-12)
    excess = np.where(time > 20e-9, 0.03 * np.exp(-(time - 20e-9) / 7e-9), 0.0)
    amplitude, tau = characterise.decay(time, excess, 20e-9, 2e-9, 10e-9)
    assert amplitude == pytest.approx(0.03, rel=1e-3) and tau == pytest.approx(7e-9, rel=1e-3)
    doubled = np.where(time > 20e-9, 0.03 * np.exp(-(time - 20e-9) / 14e-9), 0.0)
    assert characterise.decay(time, doubled, 20e-9, 2e-9, 10e-9)[1] == pytest.approx(14e-9, rel=1e-3)
    with pytest.raises(MeasurementError, match="does not decay"):
        characterise.decay(time, excess, 20e-9, 10e-9, 2e-9)
    with pytest.raises(MeasurementError, match="does not decay"):
        characterise.decay(time, -excess, 20e-9, 2e-9, 10e-9)
    with pytest.raises(MeasurementError, match="outside"):
        characterise.decay(time, excess, 50e-9, 2e-9, 12e-9)


def test_exponential_starts_at_its_edge():
    time = np.array([0.0, 1e-9, 2e-9, 4e-9])
    assert characterise.exponential(time, 1e-9, 0.2, 2e-9) == pytest.approx(
        [0.0, 0.0, 0.2 * math.exp(-0.5), 0.2 * math.exp(-1.5)])


def test_tail_threshold_of_a_square_law():
    threshold, line = 0.75, 0.004
    output = ((1 + line - threshold) / (1 - threshold)) ** 2 - 1
    assert characterise.tail_threshold(line, output) == pytest.approx(threshold, abs=0.002)
    assert characterise.tail_threshold(2 * line, output) < 0.6
    with pytest.raises(MeasurementError, match="square-law"):
        characterise.tail_threshold(output, line)


def test_core_threshold():
    # with the output's law 1 - ((1 - core) / (1 - threshold))^2, half the output comes at 0.7 + 0.3 * 0.293
    assert characterise.core_threshold(0.7 + 0.3 * (1 - math.sqrt(0.5))) == pytest.approx(0.7)
    for share in (0.2, 1.0):
        with pytest.raises(MeasurementError, match="halfway"):
            characterise.core_threshold(share)


def test_mirror_time_integrates_the_tail_law():
    # a pure slew of 4 ns passes the threshold 0.5 at 2 ns, and the tail law integrates to
    # 4 ns / 0.25 * (0.75 - 0.5)^3 / 3 = 83.3 ps by 3 ns
    assert characterise.mirror_time(0.0, 4e-9, 0.5, 3e-9, 0.9) == pytest.approx(83.33e-12 / 0.95, rel=0.01)
    assert characterise.mirror_time(0.0, 8e-9, 0.5, 6e-9, 0.9) == pytest.approx(2 * 83.33e-12 / 0.95, rel=0.01)
    with pytest.raises(MeasurementError, match="threshold"):
        characterise.mirror_time(0.0, 4e-9, 0.5, 1.5e-9, 0.9)
    with pytest.raises(MeasurementError, match="before"):
        characterise.mirror_time(0.0, 4e-9, 0.5, -1e-9, 0.9)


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

