import numpy as np

from .errors import MeasurementError
from .waveform import crossings, sample, window_average

LINES = ("vbn", "vbc", "vbn_core", "vbc_core")
# a current counts as flowing once it reaches this fraction of its settled value
ONSET = 0.1


def line_errors(time, lines, at, settled_start):
    """Error of each line at a time, in percent of its average over the settled window."""
    errors = {}
    for name, values in lines.items():
        settled = window_average(time, values, settled_start, time[-1], f"the settled {name}")
        if not settled > 0:
            raise MeasurementError(f"{name} settles at {settled:.4g} V, so no error can be taken from it")
        errors[name] = (float(sample(time, values, at, f"{name} at {at * 1e9:.4g} ns")) / settled - 1) * 100
    return errors


def worst(errors):
    """The line with the largest error in magnitude; the first listed wins a tie."""
    if not errors:
        raise MeasurementError("no line to judge")
    name = max(errors, key=lambda key: abs(errors[key]))
    return name, errors[name]


def onset(time, current, start, settled_start, what):
    """First time after start at which a current reaches ONSET of its settled value."""
    settled = window_average(time, current, settled_start, time[-1], f"the settled {what}")
    level = window_average(time, current, time[0], start, f"the {what} before enable")
    threshold = level + ONSET * (settled - level)
    if not abs(settled - level) > 0:
        raise MeasurementError(f"the {what} does not change at enable")
    direction = 1 if settled > level else -1
    found = crossings(time, current, threshold, start, settled_start, direction)
    if not found.size:
        raise MeasurementError(f"the {what} never reaches {ONSET:.0%} of its settled value")
    return float(found[0])


def measure(plot, deck):
    time = plot.time()
    start = deck.parameter("en_rise")
    settled_start = deck.parameter("settled_start")
    lines = {name: plot.voltage(name) for name in LINES}
    figures, notes = [], []
    for label, at in (("fast", deck.parameter("check_fast")), ("normal", deck.parameter("check_normal"))):
        errors = line_errors(time, lines, at, settled_start)
        name, error = worst(errors)
        figures.append((f"line_error_{label}_pct", abs(error)))
        notes.append(f"lines at {(at - start) * 1e9:.4g} ns after enable, percent of settled: "
                     + " ".join(f"{key} {value:+.3f}" for key, value in errors.items()) + f", worst {name}")

    # both supplies are sunk, so their currents are negative
    driver = onset(time, -plot.current("v33_gdrv"), start, settled_start, "ldd_gdrv current")
    core = onset(time, -plot.current("v33"), start, settled_start, "core current")
    figures.append(("core_lag_ns", (core - driver) * 1e9))
    notes.append(f"ldd_gdrv current flows {(driver - start) * 1e9:.4g} ns and the core current "
                 f"{(core - start) * 1e9:.4g} ns after enable")
    return figures, notes, []
