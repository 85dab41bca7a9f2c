from . import names
from .errors import MeasurementError
from .waveform import window_average

WHOLE_PERIOD_TOLERANCE = 1e-6


def average_current(time, current, start, stop, period, what="the window"):
    """Mean of a current over a window that must hold a whole number of periods."""
    periods = (stop - start) / period
    if round(periods) < 1 or abs(periods - round(periods)) > WHOLE_PERIOD_TOLERANCE:
        raise MeasurementError(f"{what} holds {periods:.6g} clock periods, not a whole number")
    return window_average(time, current, start, stop, what)


def measure(plot, deck):
    period = deck.parameter("tclk")
    time = plot.time()
    delivered = -(plot.current(names.SUPPLY_18) + plot.current(names.SUPPLY_33))
    reference = plot.current(names.REFERENCE)
    averages = {}
    references = {}
    for window in ("settled", "entry", "burst"):
        start = deck.parameter(f"{window}_start")
        stop = deck.parameter(f"{window}_stop")
        averages[window] = average_current(time, delivered, start, stop, period, f"the {window} window")
        references[window] = average_current(time, reference, start, stop, period, f"the {window} window")
    figures = [("idd_ua", max(averages["settled"], averages["entry"]) * 1e6),
               ("idd_settled_ua", averages["settled"] * 1e6),
               ("idd_entry_ua", averages["entry"] * 1e6),
               ("iref_down_ua", max(references["settled"], references["entry"]) * 1e6),
               ("iref_burst_ua", references["burst"] * 1e6)]
    return figures, [], []
