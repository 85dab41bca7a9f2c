import math
from dataclasses import dataclass

import numpy as np

from .errors import MeasurementError
from .waveform import crossings, sample

# largest change over the last two points of a sweep that counts as limited
FLAT = 0.02
# shares of the settled level at which the charge of a bias line is timed, over its whole rise and
# over its top, where fast charge ends and the core mirror starts
LINE_SHARES = (0.1, 0.5, 0.8)
TOP_SHARES = (0.5, 0.8, 0.95)
# largest knee that a fit tries, by then the charge is an exponential to 0.1%
KNEE_LIMIT = 50.0

# sane bounds of every characterised parameter of the model
RANGES = {
    "r_reference": (1e3, 1e5),
    "ratio_modulation": (20.0, 400.0),
    "ratio_standing": (0.0, 20.0),
    "c_out": (10e-15, 2e-12),
    "v_limit": (5e-3, 0.3),
    "tau_edge": (1e-12, 200e-12),
    "t_fast": (0.5e-9, 50e-9),
    "t_normal": (5e-9, 5e-6),
    "tau_fast": (0.1e-9, 20e-9),
    "tau_normal": (0.5e-9, 500e-9),
    "reference_kick": (0.0, 2.0),
    "tau_reference": (0.5e-9, 200e-9),
    "fast_kick": (0.0, 0.2),
    "theta_tail": (0.3, 0.95),
    "t_mirror": (0.1e-9, 100e-9),
    "t_core": (0.5e-9, 100e-9),
    "tau_core": (0.05e-9, 50e-9),
    "theta_core": (0.1, 0.95),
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


def knee_time(share, knee):
    """Time, in full-charge times, that a bias line takes from zero to a share of its level.

    The line slews at one full level per full-charge time until it comes within about knee of its
    level, and then settles exponentially with a time constant of knee full-charge times.
    """
    def remaining(distance):
        root = math.hypot(distance, knee)
        return root if knee == 0 else root - knee * math.log((knee + root) / distance)
    if not 0 <= share < 1 or knee < 0:
        raise MeasurementError(f"no charge time for a share of {share:.4g} with a knee of {knee:.4g}")
    return remaining(1.0) - remaining(1.0 - share)


def line_times(time, share, start, shares=LINE_SHARES):
    """Times after start at which a line, as a share of its settled level, first passes shares."""
    return [reaches(time, share, level, start) - start for level in shares]


def knee_fit(times, shares=LINE_SHARES):
    """Knee, full-charge time and start of the knee-limited charge that passes shares at times."""
    def ratio(knee):
        early, middle, late = (knee_time(share, knee) for share in shares)
        return (late - middle) / (middle - early)

    if not times[0] < times[1] < times[2]:
        raise MeasurementError("the line does not pass its three points in turn")
    measured = (times[2] - times[1]) / (times[1] - times[0])
    if not ratio(0.0) < measured < ratio(KNEE_LIMIT):
        raise MeasurementError(f"the line's charge between its last two points takes {measured:.3g} times "
                               f"that between its first two, outside {ratio(0.0):.3g} to "
                               f"{ratio(KNEE_LIMIT):.3g} of a knee-limited charge")
    low, high = 0.0, KNEE_LIMIT
    for _ in range(60):
        knee = (low + high) / 2
        low, high = (knee, high) if ratio(knee) < measured else (low, knee)
    knee = (low + high) / 2
    full = (times[1] - times[0]) / (knee_time(shares[1], knee) - knee_time(shares[0], knee))
    return knee, full, times[0] - full * knee_time(shares[0], knee)


def charge_time(times, tau):
    """Full-charge time of a line that settles with time constant tau, from its 10% and 50% points."""
    interval = times[1] - times[0]
    if not interval > 0 or not tau > 0:
        raise MeasurementError("the line does not pass its 10% and 50% points in turn")

    def duration(full):
        knee = tau / full
        return full * (knee_time(LINE_SHARES[1], knee) - knee_time(LINE_SHARES[0], knee))

    # across the bounds the duration rises from that of a pure exponential of tau past the interval
    low, high = 1e-6 * interval, interval / (LINE_SHARES[1] - LINE_SHARES[0])
    if not duration(low) < interval:
        raise MeasurementError(f"the line passes from 10% to 50% in {interval * 1e9:.4g} ns, faster than "
                               f"an exponential of {tau * 1e9:.4g} ns")
    for _ in range(100):
        full = math.sqrt(low * high)
        low, high = (full, high) if duration(full) < interval else (low, full)
    return math.sqrt(low * high)


def decay(time, excess, edge, first, second):
    """Amplitude at edge and time constant of an exponential decay, sampled first and second after edge."""
    early, late = sample(time, excess, [edge + first, edge + second], "the decay")
    if not early > late > 0:
        raise MeasurementError(f"the excess does not decay after {edge * 1e9:.4g} ns "
                               f"({early:.4g} to {late:.4g})")
    tau = (second - first) / math.log(early / late)
    return float(early * math.exp(first / tau)), float(tau)


def exponential(time, edge, amplitude, tau):
    """An exponential decay of the given amplitude and time constant from edge, zero before it."""
    return np.where(time > edge, amplitude * np.exp(-(time - edge) / tau), 0.0)


def tail_threshold(line_excess, output_excess):
    """Share of its line at which a square-law tail starts, from the relative excess of line and current."""
    if not output_excess > 2 * line_excess > 0:
        raise MeasurementError(f"an excess of {line_excess:.4g} on the line and {output_excess:.4g} on the "
                               "output fits no square-law tail")
    return 1.0 - 2.0 * line_excess / output_excess


def core_threshold(core_share):
    """Share of the core line at which the output starts, from its share when the output is halfway."""
    half = 1.0 - math.sqrt(0.5)
    if not half < core_share < 1:
        raise MeasurementError(f"the core line is at {core_share:.4g} of its level when the output is "
                               "halfway, which fits no threshold")
    return (core_share - half) / (1.0 - half)


def mirror_time(knee, full, threshold, start, onset, step=1e-12):
    """Start time of the core mirror at full tail current, from when the core line starts.

    The mirror's state integrates the tail law of the shared line, charged from zero with the given
    knee and full-charge time, and the core line starts halfway from onset to the end of that state.
    """
    if not (start > 0 and full > 0):
        raise MeasurementError("the core line starts before its shared line")
    shares = np.linspace(0.0, 0.9999, 10000)
    line = np.interp(np.arange(0.0, start, step), [knee_time(share, knee) * full for share in shares], shares)
    tail = (np.clip(line - threshold, 0, None) / (1 - threshold)) ** 2
    integral = float(np.sum(tail) * step)
    if not integral > 0:
        raise MeasurementError(f"the shared line does not pass its tails' threshold before "
                               f"{start * 1e9:.4g} ns")
    return integral / ((1.0 + onset) / 2)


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
