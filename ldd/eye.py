from dataclasses import dataclass

import numpy as np

from . import names
from .errors import MeasurementError
from .prbs import PRBS7_PERIOD, prbs7
from .waveform import best_phase, crossings, eye_opening, find_latency, sample, window_average

MAX_LATENCY_BITS = 8
SECOND_PERIOD = slice(PRBS7_PERIOD, 2 * PRBS7_PERIOD)


@dataclass
class Edge:
    bit: int
    rising: bool
    boundary: float
    duration: float


@dataclass
class Eye:
    bits: np.ndarray
    start: float
    tbit: float
    latency: float
    phase: float
    centres: np.ndarray
    samples: np.ndarray
    errors: int
    opening: float
    high: float
    low: float


def slowest(edges, rising):
    durations = [edge.duration for edge in edges if edge.rising == rising]
    if not durations:
        raise MeasurementError(f"the second PRBS7 period has no {'rising' if rising else 'falling'} edge")
    return max(durations)


def _runs(bits, index):
    """First bit of the run that ends at index - 1 and last bit of the run that starts at index."""
    first = index - 1
    while first > 0 and bits[first - 1] == bits[index - 1]:
        first -= 1
    last = index
    while last < len(bits) - 1 and bits[last + 1] == bits[index]:
        last += 1
    return first, last


def _edge(time, values, bits, centres, index, tbit, low, high):
    rising = bool(bits[index])
    direction = 1 if rising else -1
    first, last = _runs(bits, index)
    start, stop = centres[first], centres[last]
    boundary = centres[index] - tbit / 2
    level20 = low + 0.2 * (high - low)
    level80 = low + 0.8 * (high - low)
    middles = crossings(time, values, (low + high) / 2, start, stop, direction)
    if middles.size:
        middle = middles[np.argmin(np.abs(middles - boundary))]
        before = crossings(time, values, level20 if rising else level80, start, middle, direction)
        after = crossings(time, values, level80 if rising else level20, middle, stop, direction)
        if before.size and after.size:
            return Edge(index, rising, boundary, float(after[0] - before[-1]))
    raise MeasurementError(f"the {'rising' if rising else 'falling'} edge near {boundary * 1e9:.4f} ns "
                           "does not pass from 20% to 80% within its bits")


def measure_eye(time, differential, bits, start, tbit, window=SECOND_PERIOD):
    """Latency by correlation, then the phase of widest opening on the window (the second PRBS7 period)."""
    bits = np.asarray(bits)
    if len(bits) < window.stop:
        raise MeasurementError(f"the eye's window ends at bit {window.stop}, {len(bits)} bits were sent")
    sent = start + (np.arange(len(bits)) + 0.5) * tbit
    latency = find_latency(time, differential, sent, bits, MAX_LATENCY_BITS * tbit, tbit)
    phase = best_phase(time, differential, sent[window], bits[window], latency, tbit)

    centres = sent + phase
    samples = sample(time, differential, centres, "the eye's samples")
    errors = int(np.count_nonzero(np.sign(samples) != np.where(bits > 0, 1, -1)))
    opening = float(eye_opening(samples[window], bits[window]))

    ones = bits[window].astype(bool)
    high = float(np.median(samples[window][ones]))
    low = float(np.median(samples[window][~ones]))
    return Eye(bits, start, tbit, latency, phase, centres, samples, errors, opening, high, low)


def measure_edges(time, differential, eye):
    """20-80% duration of every edge of the second period, between the medians of ones and zeros."""
    if not eye.high > eye.low:
        raise MeasurementError("the settled level of the ones is not above that of the zeros")
    return [_edge(time, differential, eye.bits, eye.centres, index, eye.tbit, eye.low, eye.high)
            for index in range(SECOND_PERIOD.start, SECOND_PERIOD.stop)
            if eye.bits[index] != eye.bits[index - 1]]


def measure_skew(time, eye, edges, g2, mid):
    """G2 midpoint crossing minus MID midpoint crossing, for every edge."""
    ones = eye.bits[SECOND_PERIOD].astype(bool)
    levels = []
    for values in (g2, mid):
        settled = sample(time, values, eye.centres[SECOND_PERIOD])
        level_one, level_zero = np.median(settled[ones]), np.median(settled[~ones])
        if level_one == level_zero:
            raise MeasurementError("a G2 or MID node does not move with the data")
        levels.append((level_one, level_zero))

    skews = []
    for edge in edges:
        times = []
        for values, (level_one, level_zero) in zip((g2, mid), levels):
            rising = (level_one > level_zero) == edge.rising
            found = crossings(time, values, (level_one + level_zero) / 2, edge.boundary - eye.tbit,
                              edge.boundary + eye.tbit / 2, 1 if rising else -1)
            if not found.size:
                raise MeasurementError(f"a G2 or MID node does not cross its midpoint near "
                                       f"{edge.boundary * 1e9:.4f} ns")
            times.append(found[np.argmin(np.abs(found - edge.boundary))])
        skews.append(times[0] - times[1])
    return np.array(skews)


def average_power(time, supplies, start, stop):
    """Mean power delivered by (voltage, branch current) pairs; a source delivers negative branch current."""
    power = sum(voltage * -current for voltage, current in supplies)
    return window_average(time, power, start, stop, "the power window")


def settled_swing(time, differential, one_stop, zero_stop, span):
    """Differential level at the end of the held ones minus that at the end of the held zeros."""
    one = window_average(time, differential, one_stop - span, one_stop, "the held ones")
    zero = window_average(time, differential, zero_stop - span, zero_stop, "the held zeros")
    if not one > zero:
        raise MeasurementError(f"the held ones settle at {one:.4f} V, not above the held zeros at {zero:.4f} V")
    return one - zero


def prbs_window(deck):
    """Start, bit time and bit count of the PRBS7 stimulus."""
    tbit = deck.parameter("tbit")
    start = deck.parameter("prbs_start")
    count_value = deck.parameter("prbs_count")
    count = int(round(count_value))
    if count != count_value or count < 2 * PRBS7_PERIOD or count % PRBS7_PERIOD:
        raise MeasurementError(f"prbs_count must be a whole number of PRBS7 periods, "
                               f"at least two, not {count_value:g}")
    return start, tbit, count


def eye_of_run(plot, deck):
    start, tbit, count = prbs_window(deck)
    time = plot.time()
    differential = plot.voltage(names.TERMINATION_N) - plot.voltage(names.TERMINATION_P)
    return time, differential, measure_eye(time, differential, prbs7(count), start, tbit)


def measure(plot, deck):
    """Figures, notes and problems; a problem leaves its figures out but lets the others print."""
    time, differential, eye = eye_of_run(plot, deck)
    supplies = [(plot.voltage(names.NODE_18), plot.current(names.SUPPLY_18)),
                (plot.voltage(names.NODE_33), plot.current(names.SUPPLY_33))]
    power = average_power(time, supplies, eye.start, eye.start + len(eye.bits) * eye.tbit)
    nodes = [(plot.voltage(g2), plot.voltage(mid))
             for g2, mid in ((names.G2_P, names.MID_P), (names.G2_N, names.MID_N))]

    swing = settled_swing(time, differential, deck.parameter("hold_zero"), deck.parameter("prbs_start"),
                          deck.parameter("settled_span"))

    figures = [("errors", eye.errors), ("eye_v", eye.opening), ("power_mw", power * 1e3), ("swing_v", swing)]
    notes = [f"eye sampled at {eye.phase * 1e12:.1f} ps from the centre of each sent bit "
             f"(correlation peak {eye.latency * 1e12:.1f} ps), levels {eye.low:.4f} V and {eye.high:.4f} V"]
    problems = []
    try:
        edges = measure_edges(time, differential, eye)
        figures += [("rise_ps", slowest(edges, True) * 1e12), ("fall_ps", slowest(edges, False) * 1e12)]
        skews = np.concatenate([measure_skew(time, eye, edges, g2, mid) for g2, mid in nodes])
        figures += [("skew_ps", float(np.median(skews)) * 1e12),
                    ("skew_worst_ps", float(np.max(np.abs(skews))) * 1e12)]
    except MeasurementError as error:
        problems.append(str(error))
    return figures, notes, problems
