import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ldd.errors import MeasurementError
from ldd.netlist import read_deck
from ldd.prbs import pattern1100
from ldd.raw import write_raw
from ldd.wake import Burst, bursts_from_deck, measure_wake

ROOT = Path(__file__).resolve().parents[1]

TBIT = 800e-12
PATTERN_START = 20e-9
LATENCY = 300e-12
RISES = [50e-9, 300e-9, 550e-9, 650e-9]
FALLS = [250e-9, 500e-9, 600e-9]
END = 850e-9
GRID = np.arange(0, END + 1e-12, 10e-12)


def square():
    count = int((END - PATTERN_START) / TBIT) + 1
    levels = np.where(pattern1100(count) > 0, 1.0, -1.0)
    times, values = [0.0], [levels[0]]
    for index in np.nonzero(np.diff(levels))[0] + 1:
        boundary = PATTERN_START + index * TBIT + LATENCY
        times += [boundary - 50e-12, boundary + 50e-12]
        values += [levels[index - 1], levels[index]]
    return np.interp(GRID, times, values)


def envelope(delays, swing=0.8):
    """Zero until rise + delay, a 10 ns ramp to swing, and zero again 2 ns after the fall."""
    shape = np.zeros_like(GRID)
    for rise, fall, delay in zip(RISES, FALLS + [END + 1e-9], delays):
        ramp = np.clip((GRID - rise - delay) / 10e-9, 0, 1) * swing
        shape = np.where((GRID >= rise) & (GRID < fall + 2e-9), ramp, shape)
    return shape


def expected_wake(rise, delay):
    centres = PATTERN_START + (np.arange(2000) + 0.5) * TBIT + LATENCY
    settled = centres[centres >= rise + delay + 9e-9][0]
    assert settled - (rise + delay + 9e-9) > 50e-12
    return settled - rise


def bursts():
    return [Burst(number + 1, rise, stop) for number, (rise, stop)
            in enumerate(zip(RISES, FALLS + [END]))]


@pytest.mark.parametrize("delays, worst", [((20e-9, 27e-9, 5e-9, 15e-9), 2),
                                           ((27e-9, 20e-9, 5e-9, 15e-9), 1)])
def test_wake_of_each_burst_and_the_worst(delays, worst):
    measured = measure_wake(GRID, envelope(delays) * square(), bursts(), PATTERN_START, TBIT)
    assert [burst.number for burst in measured] == [1, 2, 4]
    for burst in measured:
        index = burst.number - 1
        assert burst.wake == pytest.approx(expected_wake(RISES[index], delays[index]), abs=1e-12)
        assert burst.final == pytest.approx(0.8, rel=1e-3)
    assert max(measured, key=lambda burst: burst.wake).number == worst


def test_burst_that_ends_unsettled_fails():
    differential = envelope((20e-9, 27e-9, 5e-9, 15e-9)) * square()
    differential[GRID > END - 3e-9] = 0
    with pytest.raises(MeasurementError, match="burst 4 is not within 10%"):
        measure_wake(GRID, differential, bursts(), PATTERN_START, TBIT)


def test_only_short_bursts_fail():
    short = [Burst(1, 50e-9, 150e-9), Burst(2, 300e-9, 400e-9)]
    with pytest.raises(MeasurementError, match="longer than 150 ns"):
        measure_wake(GRID, square(), short, PATTERN_START, TBIT)


def run_lines(drop=None):
    parameters = {"tbit": "800p", "pattern_start": "20n"}
    parameters.update({f"en_rise{index + 1}": f"{value * 1e9:g}n" for index, value in enumerate(RISES)})
    parameters.update({f"en_fall{index + 1}": f"{value * 1e9:g}n" for index, value in enumerate(FALLS)})
    parameters.pop(drop, None)
    return ["* wake case"] + [f".param {name}={value}" for name, value in parameters.items()] + [
        "xdut termp termn vdd18 0 top",
        ".subckt top OUTP OUTN BIAS VSS", "xcore OUTP OUTN BIAS VSS stage", ".ends",
        ".subckt stage OUTP OUTN BIAS VSS",
        "XM1 OUTP BIAS mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15",
        "XM2 OUTN BIAS mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15", ".ends", ".end"]


def wake_folder(folder, drop=None):
    differential = envelope((20e-9, 27e-9, 5e-9, 15e-9)) * square()
    signals = [2.9 - differential / 2, 2.9 + differential / 2, np.full_like(GRID, 1.8),
               np.full_like(GRID, 0.6)]
    write_raw(folder / "wake.raw", ["time", "v(termp)", "v(termn)", "v(vdd18)", "v(xdut.xcore.mid)"],
              ["time"] + ["voltage"] * 4, np.column_stack([GRID] + signals))
    (folder / "run.sp").write_text("\n".join(run_lines(drop)) + "\n")


def test_post_wake_folder(tmp_path):
    wake_folder(tmp_path)
    completed = subprocess.run([sys.executable, "-m", "ldd.post", "wake", str(tmp_path)],
                               capture_output=True, text=True, timeout=60, cwd=ROOT)
    assert completed.returncode == 0, completed.stderr
    figures = dict(line.split(" = ") for line in completed.stdout.splitlines() if " = " in line)
    assert set(figures) == {"wake_ns", "wake1_ns", "wake2_ns", "wake4_ns", "stress_v", "stress_blocks_v"}
    assert float(figures["wake_ns"]) == pytest.approx(expected_wake(RISES[1], 27e-9) * 1e9, abs=1e-4)
    assert float(figures["wake4_ns"]) == pytest.approx(expected_wake(RISES[3], 15e-9) * 1e9, abs=1e-4)
    assert float(figures["stress_v"]) == pytest.approx(2.9 + 0.4 - 0.6, abs=1e-3)
    assert "not measured" in completed.stdout and "3" in completed.stdout


@pytest.mark.parametrize("drop", ["en_fall2", "pattern_start", "tbit"])
def test_missing_parameter_fails(tmp_path, drop):
    wake_folder(tmp_path, drop)
    completed = subprocess.run([sys.executable, "-m", "ldd.post", "wake", str(tmp_path)],
                               capture_output=True, text=True, timeout=60, cwd=ROOT)
    assert completed.returncode == 1
    assert drop in completed.stderr
    assert " = " not in completed.stdout


def test_bursts_out_of_order_fail(tmp_path):
    lines = run_lines()
    lines = [line.replace("en_fall1=250n", "en_fall1=350n") for line in lines]
    (tmp_path / "run.sp").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="out of order"):
        bursts_from_deck(read_deck(tmp_path, kit_root=tmp_path / "nokit"), END)
