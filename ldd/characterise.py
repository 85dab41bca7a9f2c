import math
from dataclasses import dataclass

import numpy as np

from .errors import MeasurementError
from .waveform import crossings, sample

# largest change over the last two points of a sweep that counts as limited
FLAT = 0.02
WAKE_FIRST = 0.05
WAKE_LAST = 0.9

# sane bounds of every characterised parameter of the model
RANGES = {
    "r_reference": (1e3, 1e5),
    "ratio_modulation": (20.0, 400.0),
    "ratio_standing": (0.0, 20.0),
    "c_out": (10e-15, 2e-12),
    "v_limit": (5e-3, 0.3),
    "tau_edge": (1e-12, 200e-12),
    "t_fast": (1e-9, 100e-9),
    "t_normal": (5e-9, 5e-6),
    "line_threshold": (0.02, 0.9),
    "tau_mute": (10e-12, 20e-9),
    "i18_active": (1e-3, 200e-3),
    "i18_down": (0.0, 50e-6),
    "i33_active": (0.1e-3, 100e-3),
    "i33_down": (0.0, 50e-6),
}


@dataclass
class Transfer:
    i_modulation: float
    i_standing: float
    v_limit: float


@dataclass
class Step:
    high: float
    low: float
    rise: float
    fall: float
    data_delay: float
    mute_delay: float


def checked(name, value):
    """The value of a characterised parameter, or an error if it is not finite or out of its range."""
    low, high = RANGES[name]
    value = float(value)
    if not math.isfinite(value):
        raise MeasurementError(f"parameter {name} is not a finite number")
    if not low <= value <= high:
        raise MeasurementError(f"parameter {name} = {value:.4g} lies outside {low:.4g} to {high:.4g}")
    return value


def transfer(differential_input, current_p, current_n):
    """Modulation and standing current, and the limiting voltage, from a DC sweep of the input."""
    differential_input = np.asarray(differential_input, dtype=float)
    output = np.asarray(current_p, dtype=float) - np.asarray(current_n, dtype=float)
    if differential_input.size < 5 or np.any(np.diff(differential_input) <= 0):
        raise MeasurementError("the input sweep is not increasing")
    if not differential_input[0] < 0 < differential_input[-1]:
        raise MeasurementError("the input sweep does not pass through zero")
    full_high, full_low = output[-1], output[0]
    if not full_high > 0 > full_low:
        raise MeasurementError("the output current does not follow the sign of the input")

    if abs(output[-1] - output[-3]) > FLAT * full_high or abs(output[0] - output[2]) > FLAT * -full_low:
        raise MeasurementError("the output is not limited at the ends of the input sweep")

    # each point between 10% and 95% of the full output gives the limiting voltage of a tanh
    share = np.where(differential_input > 0, output / full_high, -output / full_low)
    used = (np.abs(share) > 0.1) & (np.abs(share) < 0.95)
    if np.count_nonzero(used) < 2:
        raise MeasurementError("fewer than two points of the input sweep lie on the slope")
    estimates = differential_input[used] / np.arctanh(share[used])
    if np.any(estimates <= 0):
        raise MeasurementError("the output moves against the input on the slope")
    modulation = (current_p[-1] - current_p[0] + current_n[0] - current_n[-1]) / 2
    standing = (current_p[0] + current_n[-1]) / 2
    return Transfer(float(modulation), float(standing), float(np.median(estimates)))


def edge_duration(time, values, low, high, start, stop, rising):
    """20-80% duration of the edge that crosses the middle first inside [start, stop]."""
    direction = 1 if rising else -1
    first, second = (0.2, 0.8) if rising else (0.8, 0.2)
    middles = crossings(time, values, (low + high) / 2, start, stop, direction)
    if middles.size:
        before = crossings(time, values, low + first * (high - low), start, middles[0], direction)
        after = crossings(time, values, low + second * (high - low), middles[0], stop, direction)
        if before.size and after.size:
            return float(after[0] - before[-1])
    raise MeasurementError(f"no {'rising' if rising else 'falling'} edge passes from 20% to 80% "
                           f"between {start * 1e9:.4g} ns and {stop * 1e9:.4g} ns")


def reaches(time, values, level, start, rising=True):
    """First time after start at which the signal crosses level."""
    found = crossings(time, values, level, start, time[-1], 1 if rising else -1)
    if not found.size:
        raise MeasurementError(f"the signal never crosses {level:.4g} after {start * 1e9:.4g} ns")
    return float(found[0])


def settled_level(time, values, stop, span, tolerance=0.01):
    """Level at stop, which must have moved by less than the tolerance over the span before it."""
    level, earlier = sample(time, values, [stop, stop - span], "the settled level")
    if level == 0 or abs(level - earlier) > tolerance * abs(level):
        raise MeasurementError(f"the signal is still moving at {stop * 1e9:.4g} ns "
                               f"({earlier:.4g} to {level:.4g})")
    return float(level)


def wake_times(time, values, start, final):
    """Times after start at which a rise from zero passes 5% and 90% of final."""
    rising = final > 0
    t05 = reaches(time, values, WAKE_FIRST * final, start, rising)
    t90 = reaches(time, values, WAKE_LAST * final, t05, rising)
    return t05 - start, t90 - start


def line_shares():
    """Shares of the tail overdrive at which a square-law current passes 5% and 90%."""
    return math.sqrt(WAKE_FIRST), math.sqrt(WAKE_LAST)


def line_threshold(t05, t90):
    """Share of the settled line at which the tails start, for a line that charges at a constant rate."""
    first, last = line_shares()
    ratio = t05 / t90
    return (last * ratio - first) / ((1 - first) - (1 - last) * ratio)


def line_charge_time(t90, threshold):
    """Time that the line takes to charge fully at a constant rate, from its 90% current point."""
    last = line_shares()[1]
    return t90 / (threshold + last * (1 - threshold))


def step(time, differential, mute, data, vdd, times):
    """Levels, edges and delays of the step deck; times holds mute_release, fall, rise and end."""
    mute_release, fall, rise, end = times
    high = settled_level(time, differential, fall - 50e-12, 0.5e-9)
    low = settled_level(time, differential, rise - 50e-12, 0.5e-9)
    if not high > 0 > low:
        raise MeasurementError("the step deck's output does not follow its data")
    mute_edge = reaches(time, mute, vdd / 2, mute_release - 0.5e-9, rising=False)
    rise_edge = reaches(time, data, 0.0, rise - 0.5e-9)
    return Step(high=high, low=low,
                rise=edge_duration(time, differential, low, high, rise_edge - 0.2e-9, end, True),
                fall=edge_duration(time, differential, low, high, fall - 0.2e-9, rise, False),
                data_delay=reaches(time, differential, low + 0.9 * (high - low), rise_edge) - rise_edge,
                mute_delay=reaches(time, differential, 0.9 * high, mute_edge) - mute_edge)


def mute_tau(step_figures):
    """First-order mute release that adds the mute path's extra delay to the 90% point."""
    return (step_figures.mute_delay - step_figures.data_delay) / math.log(10.0)


def fit_tau(taus, durations, target):
    """Time constant whose edge duration is the target, interpolated on a rising table."""
    taus = np.asarray(taus, dtype=float)
    durations = np.asarray(durations, dtype=float)
    if taus.size < 2 or np.any(np.diff(taus) <= 0) or np.any(np.diff(durations) <= 0):
        raise MeasurementError("the edge durations of the model do not rise with its time constant")
    if not durations[0] <= target <= durations[-1]:
        raise MeasurementError(f"an edge of {target * 1e12:.4g} ps lies outside the model's "
                               f"{durations[0] * 1e12:.4g} to {durations[-1] * 1e12:.4g} ps")
    return float(np.interp(target, durations, taus))


def isi_jitter(time, differential, start, tbit, first, last, expected=None):
    """Peak-to-peak spread of the zero crossings between bits first and last against the bit clock.

    With expected given, the window must hold exactly that many crossings.
    """
    found = crossings(time, differential, 0.0, start + first * tbit, start + last * tbit)
    if found.size < 2:
        raise MeasurementError("the window holds fewer than two zero crossings")
    if expected is not None and found.size != expected:
        raise MeasurementError(f"the window holds {found.size} zero crossings where its bits change "
                               f"{expected} times")
    phases = 2 * np.pi * (found - start) / tbit
    centre = np.angle(np.mean(np.exp(1j * phases)))
    offsets = np.angle(np.exp(1j * (phases - centre))) * tbit / (2 * np.pi)
    return float(offsets.max() - offsets.min())
