import numpy as np

from . import names
from .errors import MeasurementError
from .eye import eye_of_run, measure_edges, slowest
from .stress import in_analog_block, measure_stress
from .waveform import window_average

CODES = 16
TERMINATION_OHMS = 50.0
# a pin reads as a one above this fraction of VDD18 and as a zero below 1 minus it, on average
PIN_LEVEL = 0.9
# codes whose power the datasheet gives, data held at one level
POWER_CODES = (0, 10, 15)


def code_windows(deck):
    """Start and stop of the averaging window at the end of each code's hold."""
    start = deck.parameter("code_start")
    hold = deck.parameter("code_hold")
    span = deck.parameter("code_span")
    if not 0 < span <= hold:
        raise MeasurementError(f"code_span must lie between 0 and code_hold, not {span:g} s")
    stops = start + (np.arange(CODES) + 1) * hold
    return stops - span, stops


def pin_code(time, pins, supply, start, stop):
    """The code that the IMOD pins hold over a window, IMOD3 first."""
    level = window_average(time, supply, start, stop, "VDD18")
    code = 0
    for pin, values in zip(names.IMOD_PINS, pins):
        average = window_average(time, values, start, stop, f"pin {pin}")
        if average >= PIN_LEVEL * level:
            bit = 1
        elif average <= (1 - PIN_LEVEL) * level:
            bit = 0
        else:
            raise MeasurementError(f"pin {pin} averages {average:.4f} V from {start * 1e9:.4g} ns to "
                                   f"{stop * 1e9:.4g} ns, neither high nor low")
        code = 2 * code + bit
    return code


def code_currents(time, differential, pins, supply, windows):
    """Modulation current of each code, the difference of the two terminations' currents."""
    currents = []
    for code, (start, stop) in enumerate(zip(*windows)):
        applied = pin_code(time, pins, supply, start, stop)
        if applied != code:
            raise MeasurementError(f"the IMOD pins hold code {applied} in the window of code {code}")
        average = window_average(time, differential, start, stop, f"the hold of code {code}")
        currents.append(average / TERMINATION_OHMS)
    return np.array(currents)


def linearity(currents):
    """Least and greatest step, and the largest integral error from the line through both ends."""
    currents = np.asarray(currents, dtype=float)
    if currents.shape != (CODES,) or not np.all(np.isfinite(currents)):
        raise MeasurementError(f"linearity needs {CODES} finite currents")
    steps = np.diff(currents)
    line = currents[0] + (currents[-1] - currents[0]) * np.arange(CODES) / (CODES - 1)
    return float(steps.min()), float(steps.max()), float(np.max(np.abs(currents - line)))


def burst_code(deck):
    """The code of the burst, or None when the run stops after the sweep."""
    value = deck.parameter("burst_code")
    if value < 0:
        return None
    if value != int(value) or value >= CODES:
        raise MeasurementError(f"burst_code must be a code from 0 to {CODES - 1}, or below 0, not {value:g}")
    return int(value)


def measure_burst(plot, deck):
    """Eye, slowest edges and peak device voltage of the analog blocks over the burst."""
    code = burst_code(deck)
    if code is None:
        raise MeasurementError("burst_code is below 0, so the run has no burst")
    start = deck.parameter("en_rise2")
    time, differential, eye = eye_of_run(plot, deck)
    pins = [plot.voltage(pin) for pin in names.IMOD_PINS]
    applied = pin_code(time, pins, plot.voltage(names.NODE_18), start, time[-1])
    if applied != code:
        raise MeasurementError(f"the IMOD pins hold code {applied} through the burst of code {code}")
    edges = measure_edges(time, differential, eye)

    stress = measure_stress(plot, deck.devices(), start)
    device, quantity, peak, at = stress.worst(in_analog_block)
    figures = [("eye_code_v", eye.opening), ("rise_code_ps", slowest(edges, True) * 1e12),
               ("fall_code_ps", slowest(edges, False) * 1e12), ("stress_code_v", peak)]
    notes = [f"burst at code {code}, levels {eye.low:.4f} V and {eye.high:.4f} V",
             f"burst stress peak |{quantity}| {peak:.4f} V on {device.name} at {at * 1e9:.4f} ns"]
    return figures, notes


def code_power(time, plot, deck, windows, codes=POWER_CODES):
    """Power from both supplies, terminations included, over the windows of some codes, and IREF at code 10."""
    delivered = -(deck.parameter("vdd") * plot.current(names.SUPPLY_18)
                  + deck.parameter("vdd33") * plot.current(names.SUPPLY_33))
    starts, stops = windows
    power = {code: window_average(time, delivered, starts[code], stops[code], f"the power at code {code}")
             for code in codes}
    reference = window_average(time, plot.current(names.REFERENCE), starts[10], stops[10], "IREF at code 10")
    return power, reference


def measure(plot, deck):
    time = plot.time()
    differential = plot.voltage(names.TERMINATION_N) - plot.voltage(names.TERMINATION_P)
    pins = [plot.voltage(pin) for pin in names.IMOD_PINS]
    windows = code_windows(deck)
    currents = code_currents(time, differential, pins, plot.voltage(names.NODE_18), windows)
    step_min, step_max, integral_error = linearity(currents)
    power, reference = code_power(time, plot, deck, windows)

    figures = [("step_min_ma", step_min * 1e3), ("step_max_ma", step_max * 1e3),
               ("integral_error_ma", integral_error * 1e3), ("full_scale_ma", currents[-1] * 1e3),
               ("current_code0_ma", currents[0] * 1e3), ("current_code10_ma", currents[10] * 1e3),
               ("iref_code10_ua", reference * 1e6)]
    figures += [(f"power_code{code}_mw", value * 1e3) for code, value in power.items()]
    notes = ["modulation current of codes 0 to 15 in mA: " + " ".join(f"{value * 1e3:.4f}" for value in currents)]
    problems = []
    if burst_code(deck) is not None:
        try:
            burst_figures, burst_notes = measure_burst(plot, deck)
            figures += burst_figures
            notes += burst_notes
        except MeasurementError as error:
            problems.append(str(error))
    return figures, notes, problems
