import re

import numpy as np
import pytest

from ldd import raw, stress
from ldd.errors import MeasurementError
from ldd.netlist import Device, read_deck
from ldd.raw import open_transient, write_raw
from tests.conftest import INVERTER_CHAIN

TIME = np.array([0.0, 1e-9, 2e-9, 3e-9, 4e-9])
NODES = {
    "a_d": [0.0, 0.2, 0.2, 0.4, 0.2],
    "a_g": [0.0, 1.0, 1.5, 1.0, 0.5],
    "b_d": [0.0, 0.3, 0.6, 1.7, 0.4],
    "b_s": [0.0, 0.1, 0.1, 0.0, 0.1],
}
DEVICE_A = Device("xdut.xa", "sky130_fd_pr__nfet_01v8", "a_d", "a_g", "0", "0")
DEVICE_B = Device("xdut.xb", "sky130_fd_pr__nfet_01v8", "b_d", "0", "b_s", "0")


def plot_of(tmp_path, nodes=NODES):
    path = tmp_path / "case.raw"
    names = ["time"] + [f"v({node})" for node in nodes]
    data = np.column_stack([TIME] + [np.array(values) for values in nodes.values()])
    write_raw(path, names, ["time"] + ["voltage"] * len(nodes), data)
    return open_transient(path)


def test_peaks_of_each_quantity(tmp_path):
    result = stress.measure_stress(plot_of(tmp_path), [DEVICE_A, DEVICE_B])
    assert result.peaks[0] == pytest.approx([0.4, 1.5, 1.3])
    assert result.peaks[1] == pytest.approx([1.7, 0.1, 1.7])
    assert result.times[0] == pytest.approx([3e-9, 2e-9, 2e-9])


@pytest.mark.parametrize("order", [(DEVICE_A, DEVICE_B), (DEVICE_B, DEVICE_A)])
def test_worst_device_in_either_order(tmp_path, order):
    device, quantity, peak, time = stress.measure_stress(plot_of(tmp_path), list(order)).worst()
    assert (device.name, quantity) == ("xdut.xb", "vds")
    assert peak == pytest.approx(1.7)
    assert time == pytest.approx(3e-9)


def test_worst_found_in_a_later_block(tmp_path, monkeypatch):
    monkeypatch.setattr(raw, "BLOCK_ROWS", 2)
    result = stress.measure_stress(plot_of(tmp_path), [DEVICE_A, DEVICE_B])
    assert result.worst()[2] == pytest.approx(1.7)
    assert result.worst()[3] == pytest.approx(3e-9)


@pytest.mark.parametrize("start, peak, time", [(2e-9, 1.7, 3e-9), (3.5e-9, 0.5, 4e-9)])
def test_peak_from_a_start(tmp_path, monkeypatch, start, peak, time):
    monkeypatch.setattr(raw, "BLOCK_ROWS", 2)
    result = stress.measure_stress(plot_of(tmp_path), [DEVICE_A, DEVICE_B], start)
    assert result.worst()[2:] == pytest.approx((peak, time))


def test_start_after_the_run_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no point after 5 ns"):
        stress.measure_stress(plot_of(tmp_path), [DEVICE_A, DEVICE_B], 5e-9)


def test_node_absent_from_raw_fails(tmp_path):
    nodes = {name: values for name, values in NODES.items() if name != "b_s"}
    with pytest.raises(MeasurementError, match="node b_s .*xdut.xb"):
        stress.measure_stress(plot_of(tmp_path, nodes), [DEVICE_A, DEVICE_B])


def test_no_device_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no 1.8 V"):
        stress.measure_stress(plot_of(tmp_path), [])


BENCH = """v18 vdd18 0 1.8
vin a 0 pulse(0 1.8 1n 100p 100p 2n 5n)
xdut a y vdd18 0 wrapper
.subckt wrapper A Y VDD VSS
xcore A Y VDD VSS chain
.ends
cload y 0 5f
.control
set num_threads=1
tran 5p 6n
write eye.raw
.endc
.end
"""


def test_inverter_chain_simulated_with_the_kit(tmp_path, simulate_at_tt):
    (tmp_path / "cells.spice").write_text(INVERTER_CHAIN.read_text())
    simulate_at_tt(tmp_path, [".include cells.spice", BENCH])

    deck = read_deck(tmp_path)
    assert [device.name for device in deck.devices()] == ["xdut.xcore.xfirst.xn", "xdut.xcore.xfirst.xp",
                                                          "xdut.xcore.xsecond.xn", "xdut.xcore.xsecond.xp"]
    figures, notes, problems = stress.measure(open_transient(tmp_path / "eye.raw"), deck)
    assert problems == []
    assert [name for name, _ in figures] == ["stress_v", "stress_blocks_v"]
    assert 1.8 <= figures[0][1] < 1.9
    assert figures[1][1] == figures[0][1]
    assert re.search(r"on xdut\.xcore\.x(first|second)\.x[np] ", notes[0])
    assert " = " not in notes[0]


def test_worst_of_the_analog_blocks_leaves_out_the_sequencer(tmp_path):
    sequencer = Device("xdut.xseq.xcount.x1", "sky130_fd_pr__nfet_01v8", "b_d", "0", "b_s", "0")
    core = Device("xdut.xcore.x1", "sky130_fd_pr__nfet_01v8", "a_d", "a_g", "0", "0")
    for order in ([sequencer, core], [core, sequencer]):
        result = stress.measure_stress(plot_of(tmp_path), order)
        assert result.worst()[0] is sequencer
        device, quantity, peak, _ = result.worst(stress.in_analog_block)
        assert device is core
        assert (quantity, peak) == ("vgs", pytest.approx(1.5))


def test_worst_of_an_empty_group_fails(tmp_path):
    result = stress.measure_stress(plot_of(tmp_path), [DEVICE_A, DEVICE_B])
    with pytest.raises(MeasurementError, match="no device"):
        result.worst(stress.in_analog_block)


def test_analog_block_membership():
    assert stress.in_analog_block(Device("XDUT.XBIAS.XM1", "m", "d", "g", "s", "b"))
    assert not stress.in_analog_block(Device("xdut.xseq.xmute.x0", "m", "d", "g", "s", "b"))
    assert not stress.in_analog_block(Device("xload_p.x1", "m", "d", "g", "s", "b"))
    assert not stress.in_analog_block(Device("xdut.xcore", "m", "d", "g", "s", "b"))
