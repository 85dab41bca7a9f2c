import numpy as np

from . import names, stress
from .errors import MeasurementError
from .waveform import window_average

WHOLE_PERIOD_TOLERANCE = 1e-6
POWER_DOWN_WINDOWS = ("settled", "entry")


def average_current(time, current, start, stop, period, what="the window"):
    """Mean of a current over a window that must hold a whole number of periods."""
    periods = (stop - start) / period
    if round(periods) < 1 or abs(periods - round(periods)) > WHOLE_PERIOD_TOLERANCE:
        raise MeasurementError(f"{what} holds {periods:.6g} clock periods, not a whole number")
    return window_average(time, current, start, stop, what)


def _terminals(devices):
    """Each node other than ground on a terminal of the devices, with the first device that has it."""
    owners = {}
    for device in devices:
        for node in (device.drain, device.gate, device.source, device.bulk):
            if node.lower() not in names.GROUND_NAMES:
                owners.setdefault(node.lower(), device)
    return owners


def _rows(plot, first, stop, columns):
    """Rows first to stop (exclusive) of some columns, read block by block."""
    parts = []
    for start, block in plot.blocks():
        if start >= stop:
            break
        if start + len(block) <= first:
            continue
        parts.append(block[max(first - start, 0):stop - start, columns])
    rows = np.concatenate(parts)
    if not np.all(np.isfinite(rows)):
        raise MeasurementError(f"{plot.path} holds a value that is not finite")
    return rows


def lowest_node(plot, devices, windows):
    """Node, voltage, time and device of the lowest terminal voltage of the devices within the windows."""
    if not devices:
        raise MeasurementError("no device of the analog blocks is in the netlist")
    owners = _terminals(devices)
    if not owners:
        raise MeasurementError("every terminal of the devices is ground")
    nodes = list(owners)
    columns = []
    for node in nodes:
        try:
            columns.append(plot.voltage_index(node))
        except MeasurementError as error:
            raise MeasurementError(f"{error} (a terminal of {owners[node].name})") from None

    time = plot.time()
    lowest = (np.inf, None, None)
    for start, stop in windows:
        if not stop > start:
            raise MeasurementError(f"the window from {start * 1e9:.4g} ns to {stop * 1e9:.4g} ns is empty")
        if start < time[0] or stop > time[-1]:
            raise MeasurementError(f"the window from {start * 1e9:.4g} ns to {stop * 1e9:.4g} ns lies "
                                   f"outside the run ({time[0] * 1e9:.4g} ns to {time[-1] * 1e9:.4g} ns)")

        # one row either side, so that the ends of the window can be interpolated
        first = max(int(np.searchsorted(time, start, side="left")) - 1, 0)
        last = min(int(np.searchsorted(time, stop, side="right")) + 1, len(time))
        values = _rows(plot, first, last, columns)
        span = time[first:last]
        ends = np.array([[np.interp(edge, span, values[:, column]) for column in range(len(nodes))]
                         for edge in (start, stop)])
        inside = (span >= start) & (span <= stop)
        candidates = np.concatenate([ends, values[inside]])
        moments = np.concatenate([[start, stop], span[inside]])
        row, column = np.unravel_index(int(np.argmin(candidates)), candidates.shape)
        if candidates[row, column] < lowest[0]:
            lowest = (float(candidates[row, column]), nodes[column], float(moments[row]))
    value, node, moment = lowest
    return node, value, moment, owners[node]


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

    analog = [device for device in deck.devices() if stress.in_analog_block(device)]
    windows = [(deck.parameter(f"{window}_start"), deck.parameter(f"{window}_stop")) for window in POWER_DOWN_WINDOWS]
    node, lowest, moment, device = lowest_node(plot, analog, windows)

    figures = [("idd_ua", max(averages["settled"], averages["entry"]) * 1e6),
               ("idd_settled_ua", averages["settled"] * 1e6),
               ("idd_entry_ua", averages["entry"] * 1e6),
               ("iref_down_ua", max(references["settled"], references["entry"]) * 1e6),
               ("iref_burst_ua", references["burst"] * 1e6),
               ("lowest_node_v", lowest)]
    notes = [f"lowest node of the analog blocks in power-down {lowest:.4f} V on {node} "
             f"(a terminal of {device.name}) at {moment * 1e9:.4f} ns"]
    return figures, notes, []
