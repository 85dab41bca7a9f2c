import numpy as np
import pytest

from ldd.errors import MeasurementError
from ldd.netlist import Device
from ldd.raw import open_transient, write_raw
from ldd.supply import average_current, lowest_node

TCLK = 8e-9


def test_ramp_average_over_whole_periods():
    time = np.linspace(0, 100e-9, 2001)
    current = 1e-6 + 2e-6 * time / 100e-9
    assert average_current(time, current, 16e-9, 80e-9, TCLK) == pytest.approx(1.96e-6, rel=1e-9)


def test_clock_ripple_averages_out_over_whole_periods():
    time = np.linspace(0, 200e-9, 40001)
    current = 5e-6 + 4e-6 * np.sin(2 * np.pi * time / TCLK)
    assert average_current(time, current, 8e-9, 168e-9, TCLK) == pytest.approx(5e-6, rel=1e-5)


def test_part_period_fails():
    time = np.linspace(0, 100e-9, 101)
    with pytest.raises(MeasurementError, match="not a whole number"):
        average_current(time, np.ones_like(time), 10e-9, 30e-9, TCLK)
    with pytest.raises(MeasurementError, match="not a whole number"):
        average_current(time, np.ones_like(time), 10e-9, 10e-9, TCLK)


def test_window_past_the_run_fails():
    time = np.linspace(0, 100e-9, 101)
    with pytest.raises(MeasurementError, match="outside the run"):
        average_current(time, np.ones_like(time), 40e-9, 120e-9, TCLK)


def lowest_case(tmp_path, nodes, time=None):
    time = np.linspace(0, 100e-9, 101) if time is None else time
    path = tmp_path / "case.raw"
    write_raw(path, ["time"] + [f"v({node})" for node in nodes],
              ["time"] + ["voltage"] * len(nodes), np.column_stack([time] + list(nodes.values())))
    return open_transient(path)


def dip(time, depth, at):
    """A triangle 2 ns wide at each side, reaching depth at its centre."""
    return depth * np.clip(1 - np.abs(time - at) / 2e-9, 0, None)


TIME = np.linspace(0, 100e-9, 101)
UPPER = Device("xdut.xpredrv.xm3", "sky130_fd_pr__nfet_01v8", "xdut.xpredrv.src", "xdut.vbc",
               "xdut.xpredrv.casc", "0")
LOWER = Device("xdut.xgdrv.xmtail", "sky130_fd_pr__nfet_01v8", "xdut.xgdrv.tail_mid", "xdut.vbn", "0", "0")
WINDOWS = [(10e-9, 40e-9), (60e-9, 90e-9)]


def nodes_of(casc=None, tail_mid=None):
    return {"xdut.xpredrv.src": np.full_like(TIME, 1.3), "xdut.vbc": np.zeros_like(TIME),
            "xdut.xpredrv.casc": np.zeros_like(TIME) if casc is None else casc,
            "xdut.xgdrv.tail_mid": np.zeros_like(TIME) if tail_mid is None else tail_mid,
            "xdut.vbn": np.zeros_like(TIME)}


def test_lowest_node_known_answer(tmp_path):
    casc = dip(TIME, -0.2, 25e-9) + dip(TIME, 0.5, 70e-9)
    plot = lowest_case(tmp_path, nodes_of(casc=casc))
    node, value, moment, device = lowest_node(plot, [UPPER, LOWER], WINDOWS)
    assert (node, device.name) == ("xdut.xpredrv.casc", "xdut.xpredrv.xm3")
    assert value == pytest.approx(-0.2)
    assert moment == pytest.approx(25e-9)


def test_lowest_node_outside_the_windows_is_left_out(tmp_path):
    casc = dip(TIME, -0.5, 50e-9) + dip(TIME, -0.05, 80e-9)
    node, value, moment, _ = lowest_node(lowest_case(tmp_path, nodes_of(casc=casc)), [UPPER, LOWER], WINDOWS)
    assert node == "xdut.xpredrv.casc"
    assert value == pytest.approx(-0.05)
    assert moment == pytest.approx(80e-9)


def test_lowest_node_interpolated_at_a_window_edge(tmp_path):
    casc = np.interp(TIME, [0, 60e-9, 100e-9], [0, -0.3, 0])
    node, value, moment, _ = lowest_node(lowest_case(tmp_path, nodes_of(casc=casc)), [UPPER], [(10e-9, 45.5e-9)])
    assert value == pytest.approx(-0.3 * 45.5 / 60)
    assert moment == pytest.approx(45.5e-9)


@pytest.mark.parametrize("order", [(UPPER, LOWER), (LOWER, UPPER)])
@pytest.mark.parametrize("deeper", ["casc", "tail_mid"])
def test_lowest_of_several_in_either_order(tmp_path, order, deeper):
    shallow, deep = dip(TIME, -0.08, 30e-9), dip(TIME, -0.16, 75e-9)
    nodes = nodes_of(casc=deep, tail_mid=shallow) if deeper == "casc" else nodes_of(casc=shallow, tail_mid=deep)
    node, value, moment, device = lowest_node(lowest_case(tmp_path, nodes), list(order), WINDOWS)
    assert node == ("xdut.xpredrv.casc" if deeper == "casc" else "xdut.xgdrv.tail_mid")
    assert device.name == ("xdut.xpredrv.xm3" if deeper == "casc" else "xdut.xgdrv.xmtail")
    assert value == pytest.approx(-0.16)
    assert moment == pytest.approx(75e-9)


def test_lowest_node_missing_from_raw_fails(tmp_path):
    nodes = nodes_of()
    del nodes["xdut.xgdrv.tail_mid"]
    with pytest.raises(MeasurementError, match="node xdut.xgdrv.tail_mid .*xdut.xgdrv.xmtail"):
        lowest_node(lowest_case(tmp_path, nodes), [UPPER, LOWER], WINDOWS)


def test_lowest_node_not_finite_fails(tmp_path):
    casc = np.zeros_like(TIME)
    casc[30] = np.nan
    with pytest.raises(MeasurementError, match="not finite"):
        lowest_node(lowest_case(tmp_path, nodes_of(casc=casc)), [UPPER, LOWER], WINDOWS)


@pytest.mark.parametrize("windows", [[(10e-9, 120e-9)], [(40e-9, 40e-9)], [(60e-9, 20e-9)]])
def test_lowest_node_window_off_the_run_or_empty_fails(tmp_path, windows):
    with pytest.raises(MeasurementError, match="outside the run|empty"):
        lowest_node(lowest_case(tmp_path, nodes_of()), [UPPER, LOWER], windows)


def test_lowest_node_with_no_device_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no device"):
        lowest_node(lowest_case(tmp_path, nodes_of()), [], WINDOWS)
    grounded = Device("xdut.xcore.xm1", "sky130_fd_pr__nfet_01v8", "0", "0", "0", "0")
    with pytest.raises(MeasurementError, match="ground"):
        lowest_node(lowest_case(tmp_path, nodes_of()), [grounded], WINDOWS)
