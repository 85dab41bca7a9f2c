from dataclasses import dataclass

import numpy as np

from . import names
from .errors import MeasurementError
from .prbs import PATTERN_1100, pattern1100
from .waveform import best_phase, find_latency, sample

MIN_BURST = 150e-9
TAIL_SAMPLES = 32
SETTLED_FRACTION = 0.1


@dataclass
class Burst:
    number: int
    start: float
    stop: float
    wake: float = None
    final: float = None

    @property
    def measured(self):
        return self.stop - self.start > MIN_BURST


def bursts_from_deck(deck, end_of_run):
    """Bursts from en_rise1, en_fall1, ...; the last one may run to the end of the run."""
    bursts = []
    number = 1
    while deck.has_parameter(f"en_rise{number}"):
        start = deck.parameter(f"en_rise{number}")
        last = not deck.has_parameter(f"en_rise{number + 1}")
        if last and not deck.has_parameter(f"en_fall{number}"):
            stop = end_of_run
        else:
            stop = deck.parameter(f"en_fall{number}")
        bursts.append(Burst(number, start, stop))
        number += 1
    if not bursts:
        raise MeasurementError("parameter en_rise1 is not defined, so the run has no burst")
    for burst, following in zip(bursts, bursts[1:] + [None]):
        if not burst.stop > burst.start or (following and following.start < burst.stop):
            raise MeasurementError(f"burst {burst.number} is out of order with its neighbours")
    if bursts[-1].stop > end_of_run:
        raise MeasurementError(f"burst {bursts[-1].number} ends after the run")
    return bursts


def measure_wake(time, differential, bursts, pattern_start, tbit, pattern=pattern1100):
    """Fill in the wake time and final swing of every burst longer than MIN_BURST; pattern(count) gives the bits."""
    measured = [burst for burst in bursts if burst.measured]
    if not measured:
        raise MeasurementError("no burst is longer than 150 ns")
    for burst in measured:
        if pattern_start > burst.start:
            raise MeasurementError(f"the data pattern starts after burst {burst.number}")

    count = int((time[-1] - pattern_start) / tbit)
    bits = pattern(count)
    sent = pattern_start + (np.arange(count) + 0.5) * tbit
    # one bit past the pattern period, so that a flat top that wraps is still seen whole
    max_delay = (len(PATTERN_1100) + 1) * tbit
    correlated = np.zeros(count, dtype=bool)
    for burst in measured:
        correlated |= (sent > burst.start) & (sent <= burst.stop - max_delay)
    latency = find_latency(time, differential, sent[correlated], bits[correlated], max_delay, tbit)

    tail = np.zeros(count, dtype=bool)
    for burst in measured:
        inside = np.nonzero((sent + latency > burst.start) & (sent + latency + tbit <= burst.stop))[0]
        if len(inside) < TAIL_SAMPLES:
            raise MeasurementError(f"burst {burst.number} holds fewer than {TAIL_SAMPLES} bits")
        tail[inside[-TAIL_SAMPLES:]] = True
    phase = best_phase(time, differential, sent[tail], bits[tail], latency, tbit)

    centres = sent + phase
    for burst in measured:
        inside = (centres > burst.start) & (centres <= min(burst.stop, time[-1]))
        at = centres[inside]
        if len(at) < TAIL_SAMPLES:
            raise MeasurementError(f"burst {burst.number} holds fewer than {TAIL_SAMPLES} bits")
        values = sample(time, differential, at, f"burst {burst.number}")
        expected = np.where(bits[inside] > 0, 1.0, -1.0)
        final = float(np.mean(np.abs(values[-TAIL_SAMPLES:])))
        good = (np.sign(values) == expected) & (np.abs(values - expected * final) <= SETTLED_FRACTION * final)
        if not good[-1]:
            raise MeasurementError(f"burst {burst.number} is not within 10% of its final swing at its end")
        bad = np.nonzero(~good)[0]
        first_good = bad[-1] + 1 if bad.size else 0
        burst.wake = float(at[first_good] - burst.start)
        burst.final = final
    return measured


def measure(plot, deck):
    tbit = deck.parameter("tbit")
    pattern_start = deck.parameter("pattern_start")
    time = plot.time()
    differential = plot.voltage(names.TERMINATION_N) - plot.voltage(names.TERMINATION_P)
    bursts = bursts_from_deck(deck, time[-1])
    measured = measure_wake(time, differential, bursts, pattern_start, tbit)

    figures = [("wake_ns", max(burst.wake for burst in measured) * 1e9)]
    figures += [(f"wake{burst.number}_ns", burst.wake * 1e9) for burst in measured]
    skipped = [str(burst.number) for burst in bursts if not burst.measured]
    notes = [f"burst {burst.number} final swing {burst.final:.4f} V" for burst in measured]
    if skipped:
        notes.append(f"bursts not measured, 150 ns or shorter: {', '.join(skipped)}")
    return figures, notes, []
