import subprocess

import numpy as np
import pytest

from ldd import raw
from ldd.errors import MeasurementError
from ldd.raw import open_transient, read_plots, read_raw, write_raw

DECK = """raw reader case
.subckt half a b
r1 a midp 1k
r2 midp b 1k
.ends
.subckt outer p q
xcore p q half
.ends
v18 vdd18 0 1.8
v33 vdd33 0 pulse(0 3.3 1n 100p 100p 2n 5n)
xdut vdd33 termp outer
rload termp 0 2k
r18 vdd18 0 1k
.control
set num_threads=1
tran 10p 5n
write case.raw
set filetype=ascii
write case_ascii.raw
.endc
.end
"""


@pytest.fixture(scope="module")
def ngspice_raw(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ngspice")
    (folder / "case.sp").write_text(DECK)
    subprocess.run(["ngspice", "-b", "case.sp"], cwd=folder, check=True, capture_output=True, timeout=60)
    return folder


def test_ngspice_binary_names_and_values(ngspice_raw):
    plot = open_transient(ngspice_raw / "case.raw")
    assert plot.names == ["time", "v(termp)", "i(v18)", "i(v33)", "v(vdd18)", "v(vdd33)",
                          "v(xdut.xcore.midp)"]
    time = plot.time()
    assert time[0] == 0 and time[-1] == pytest.approx(5e-9)
    assert np.allclose(-plot.current("v18"), 1.8e-3)
    vdd33 = plot.voltage("VDD33")
    assert np.allclose(plot.voltage("xdut.xcore.midp"), vdd33 * 0.75)
    assert np.allclose(plot.voltage("termp"), vdd33 * 0.5)
    assert np.allclose(-plot.current("v33"), vdd33 / 4e3)
    assert np.all(plot.voltage("gnd") == 0)


def test_ngspice_ascii_matches_binary(ngspice_raw):
    names, binary = read_raw(ngspice_raw / "case.raw")
    ascii_names, ascii = read_raw(ngspice_raw / "case_ascii.raw")
    assert names == ascii_names
    assert np.allclose(binary, ascii, rtol=1e-12, atol=1e-15)


def test_round_trip_and_branch_names(tmp_path):
    data = np.arange(12.0).reshape(4, 3)
    for binary in (True, False):
        path = tmp_path / f"case{binary}.raw"
        write_raw(path, ["time", "termn", "v18#branch"], ["time", "voltage", "current"], data, binary)
        plot = open_transient(path)
        assert np.array_equal(plot.array(), data)
        assert np.array_equal(plot.voltage("termn"), data[:, 1])
        assert np.array_equal(plot.current("v18"), data[:, 2])


def test_blocks_cover_every_row(tmp_path, monkeypatch):
    data = np.column_stack([np.arange(10.0), np.arange(10.0) ** 2])
    path = tmp_path / "case.raw"
    write_raw(path, ["time", "v(a)"], ["time", "voltage"], data)
    monkeypatch.setattr(raw, "BLOCK_ROWS", 3)
    plot = open_transient(path)
    assert [start for start, _ in plot.blocks()] == [0, 3, 6, 9]
    assert np.array_equal(plot.columns([1, 0]), data[:, [1, 0]].T)


def test_second_plot_is_found(tmp_path):
    path = tmp_path / "case.raw"
    write_raw(path, ["v(a)"], ["voltage"], [[1.0]], plotname="Operating Point")
    with open(path, "ab") as handle:
        write_raw(tmp_path / "tran.raw", ["time", "v(a)"], ["time", "voltage"], [[0.0, 1.0], [1.0, 2.0]])
        handle.write((tmp_path / "tran.raw").read_bytes())
    assert [plot.plotname for plot in read_plots(path)] == ["Operating Point", "Transient Analysis"]
    assert open_transient(path).points == 2


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        open_transient(tmp_path / "eye.raw")


def test_truncated_binary_fails(ngspice_raw, tmp_path):
    whole = (ngspice_raw / "case.raw").read_bytes()
    (tmp_path / "cut.raw").write_bytes(whole[:-8])
    with pytest.raises(MeasurementError, match="truncated"):
        open_transient(tmp_path / "cut.raw")
    (tmp_path / "header.raw").write_bytes(whole[:200])
    with pytest.raises(MeasurementError, match="header"):
        open_transient(tmp_path / "header.raw")


def test_truncated_ascii_fails(ngspice_raw, tmp_path):
    lines = (ngspice_raw / "case_ascii.raw").read_text().splitlines()
    (tmp_path / "cut.raw").write_text("\n".join(lines[:-5]) + "\n")
    with pytest.raises(MeasurementError, match="ends at point"):
        open_transient(tmp_path / "cut.raw")


@pytest.mark.parametrize("old, new, message", [
    ("Flags: real", "Flags: complex", "complex"),
    ("Flags: real", "Flags: real strange", "unknown flags"),
    ("No. Points: 3", "No. Points: three", "no. points"),
    ("No. Points: 3", "No. Points: 0", "no points"),
    ("\t1\tv(a)\tvoltage", "\tv(a)\tvoltage", "variable line"),
])
def test_garbled_header_fails(tmp_path, old, new, message):
    path = tmp_path / "case.raw"
    write_raw(path, ["time", "v(a)"], ["time", "voltage"], np.zeros((3, 2)))
    path.write_bytes(path.read_bytes().replace(old.encode(), new.encode()))
    with pytest.raises(MeasurementError, match=message):
        open_transient(path)


def test_absent_and_repeated_nodes_fail(tmp_path):
    path = tmp_path / "case.raw"
    write_raw(path, ["time", "v(a)", "a"], ["time", "voltage", "voltage"], np.zeros((2, 3)))
    plot = open_transient(path)
    with pytest.raises(MeasurementError, match="node b is not"):
        plot.voltage("b")
    with pytest.raises(MeasurementError, match="2 times"):
        plot.voltage("a")
    with pytest.raises(MeasurementError, match="branch current of v18"):
        plot.current("v18")


def test_time_running_backwards_fails(tmp_path):
    path = tmp_path / "case.raw"
    write_raw(path, ["time", "v(a)"], ["time", "voltage"], [[0.0, 0.0], [2.0, 0.0], [1.0, 0.0]])
    with pytest.raises(MeasurementError, match="not increasing"):
        open_transient(path).time()
