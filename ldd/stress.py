from dataclasses import dataclass

import numpy as np

from . import names
from .errors import MeasurementError

QUANTITIES = ("vds", "vgs", "vgd")


@dataclass
class Stress:
    devices: list
    peaks: np.ndarray
    times: np.ndarray

    def worst(self, keep=None):
        """Device, quantity, peak and time of the largest peak; the first listed wins a tie."""
        rows = [row for row, device in enumerate(self.devices) if keep is None or keep(device)]
        if not rows:
            raise MeasurementError("no device of the run is in the group asked for")
        index = int(np.argmax(self.peaks[rows]))
        row, quantity = divmod(index, len(QUANTITIES))
        device = rows[row]
        return (self.devices[device], QUANTITIES[quantity], float(self.peaks[device, quantity]),
                float(self.times[device, quantity]))


def in_analog_block(device):
    """A device of ldd_inbuf, ldd_predrv, ldd_gdrv, ldd_core or ldd_bias, not of the sequencer's kit cells."""
    parts = device.name.lower().split(".")
    return len(parts) > 2 and parts[0] == names.DUT and parts[1] in names.ANALOG_BLOCKS


def measure_stress(plot, devices, start=None):
    """Peak |Vds|, |Vgs| and |Vgd| of every device over the whole run, or from start to its end."""
    if not devices:
        raise MeasurementError("the netlist holds no 1.8 V MOS device")
    columns = []
    slots = {}
    for device in devices:
        for node in (device.drain, device.gate, device.source):
            if node in slots:
                continue
            try:
                index = plot.voltage_index(node)
            except MeasurementError as error:
                raise MeasurementError(f"{error} (a terminal of {device.name})") from None
            slots[node] = None if index is None else len(columns)
            if index is not None:
                columns.append(index)
    ground = len(columns)
    slot = {node: ground if position is None else position for node, position in slots.items()}
    drain = np.array([slot[device.drain] for device in devices])
    gate = np.array([slot[device.gate] for device in devices])
    source = np.array([slot[device.source] for device in devices])

    time_column = plot.time_index()
    peaks = np.full((len(devices), len(QUANTITIES)), -1.0)
    times = np.zeros((len(devices), len(QUANTITIES)))
    points = 0
    for _, block in plot.blocks():
        if start is not None:
            block = block[block[:, time_column] >= start]
            if not len(block):
                continue
        points += len(block)
        if not np.all(np.isfinite(block)):
            raise MeasurementError(f"{plot.path} holds a value that is not finite")
        nodes = np.concatenate([block[:, columns], np.zeros((len(block), 1))], axis=1)
        for quantity, (first, second) in enumerate(((drain, source), (gate, source), (gate, drain))):
            magnitude = np.abs(nodes[:, first] - nodes[:, second])
            row = np.argmax(magnitude, axis=0)
            value = magnitude[row, np.arange(len(devices))]
            larger = value > peaks[:, quantity]
            peaks[larger, quantity] = value[larger]
            times[larger, quantity] = block[row[larger], time_column]
    if not points:
        raise MeasurementError(f"{plot.path} holds no point after {start * 1e9:.4g} ns")
    return Stress(devices, peaks, times)


def measure(plot, deck):
    stress = measure_stress(plot, deck.devices())
    device, quantity, peak, time = stress.worst()
    blocks_device, blocks_quantity, blocks_peak, blocks_time = stress.worst(in_analog_block)
    figures = [("stress_v", peak), ("stress_blocks_v", blocks_peak)]
    notes = [f"stress peak |{quantity}| {peak:.4f} V on {device.name} ({device.model}) "
             f"at {time * 1e9:.4f} ns, {len(stress.devices)} devices of 1.8 V checked",
             f"stress peak of the analog blocks |{blocks_quantity}| {blocks_peak:.4f} V on "
             f"{blocks_device.name} at {blocks_time * 1e9:.4f} ns"]
    return figures, notes, []
