import numpy as np

from .errors import MeasurementError

PHASE_STEPS = 128
LATENCY_STEPS = 64
FLAT_TOLERANCE = 1e-3


def _check_span(time, start, stop, what):
    if start < time[0] or stop > time[-1]:
        raise MeasurementError(f"{what} from {start * 1e9:.4g} ns to {stop * 1e9:.4g} ns lies outside "
                               f"the run ({time[0] * 1e9:.4g} ns to {time[-1] * 1e9:.4g} ns)")


def sample(time, values, at, what="a sample"):
    at = np.asarray(at, dtype=float)
    if at.size:
        _check_span(time, at.min(), at.max(), what)
    return np.interp(at, time, values)


def window_average(time, values, start, stop, what="an average"):
    """Time average of a piecewise-linear signal over [start, stop]."""
    if not stop > start:
        raise MeasurementError(f"{what} has an empty window")
    _check_span(time, start, stop, what)
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    levels = np.concatenate(([np.interp(start, time, values)], values[inside],
                             [np.interp(stop, time, values)]))
    return float(np.sum(np.diff(points) * (levels[1:] + levels[:-1]) / 2) / (stop - start))


def crossings(time, values, level, start, stop, direction=0):
    """Times at which the signal crosses level inside [start, stop]; direction +1 up, -1 down."""
    start = max(start, time[0])
    stop = min(stop, time[-1])
    if not stop > start:
        return np.empty(0)
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    levels = np.concatenate(([np.interp(start, time, values)], values[inside],
                             [np.interp(stop, time, values)])) - level
    above = levels >= 0
    change = np.nonzero(above[1:] != above[:-1])[0]
    if direction > 0:
        change = change[above[change + 1]]
    elif direction < 0:
        change = change[~above[change + 1]]
    left, right = levels[change], levels[change + 1]
    fraction = -left / (right - left)
    return points[change] + fraction * (points[change + 1] - points[change])


def eye_opening(samples, bits):
    """Least sample of the ones minus greatest of the zeros, along the last axis."""
    ones = bits.astype(bool)
    if ones.all() or not ones.any():
        raise MeasurementError("an eye needs both ones and zeros")
    return samples[..., ones].min(axis=-1) - samples[..., ~ones].max(axis=-1)


def find_latency(time, values, centres, bits, max_delay, tbit):
    """Delay of the bit centres that best correlates the signal with the sent bits."""
    step = tbit / LATENCY_STEPS
    delays = np.arange(0.0, max_delay, step)
    delays = delays[(centres[0] + delays >= time[0]) & (centres[-1] + delays <= time[-1])]
    if delays.size == 0:
        raise MeasurementError("the run does not cover the sent bits")
    signs = np.where(bits > 0, 1.0, -1.0)
    samples = np.interp(centres[None, :] + delays[:, None], time, values)
    return flat_top_centre(delays, samples @ signs)


def best_phase(time, values, centres, bits, latency, tbit):
    """Delay within a bit of latency that opens the eye most, at the middle of its flat top."""
    # a whole bit either side, because a correlation peak can sit at the edge of the eye
    offsets = np.arange(-PHASE_STEPS, PHASE_STEPS + 1) * (tbit / PHASE_STEPS)
    delays = latency + offsets
    delays = delays[(centres.min() + delays >= time[0]) & (centres.max() + delays <= time[-1])]
    if delays.size == 0:
        raise MeasurementError("the run does not cover the sampled bits")
    openings = eye_opening(np.interp(centres[None, :] + delays[:, None], time, values), bits)
    return flat_top_centre(delays, openings)


def flat_top_centre(positions, scores):
    """Middle of the widest run of positions whose score is within 0.1% of the score range of the best."""
    best = scores.max()
    near = scores >= best - FLAT_TOLERANCE * (best - scores.min())
    bounds = np.flatnonzero(np.diff(np.concatenate(([0], near.astype(int), [0]))))
    starts, stops = bounds[0::2], bounds[1::2] - 1
    widest = int(np.argmax(stops - starts))
    return float((positions[starts[widest]] + positions[stops[widest]]) / 2)
