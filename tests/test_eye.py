import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ldd import names
from ldd.errors import MeasurementError
from ldd.eye import average_power, measure_edges, measure_eye, measure_skew, settled_swing, slowest
from ldd.prbs import prbs7
from ldd.raw import write_raw

ROOT = Path(__file__).resolve().parents[1]

TBIT = 800e-12
START = 20e-9
BITS = prbs7(254)
END = START + 260 * TBIT


def pwl(levels, delay, rise=100e-12, fall=150e-12, shifts=None):
    """Level k held over bit k, with linear ramps centred on each boundary plus delay."""
    shifts = shifts or {}
    times, values = [0.0], [levels[0]]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            duration = rise if levels[index] > levels[index - 1] else fall
            boundary = START + index * TBIT + delay + shifts.get(index, 0.0)
            times += [boundary - duration / 2, boundary + duration / 2]
            values += [levels[index - 1], levels[index]]
    times.append(END)
    values.append(levels[-1])
    return np.array(times), np.array(values)


def levels(one=0.8, zero=-0.8):
    return np.where(BITS > 0, one, zero).astype(float)


def test_clean_eye_edges_and_phase():
    time, values = pwl(levels(), 337e-12)
    eye = measure_eye(time, values, BITS, START, TBIT)
    edges = measure_edges(time, values, eye)
    assert eye.errors == 0
    assert eye.opening == pytest.approx(1.6)
    assert (eye.low, eye.high) == pytest.approx((-0.8, 0.8))
    assert eye.phase == pytest.approx(337e-12, abs=7e-12)
    assert slowest(edges, True) == pytest.approx(60e-12, rel=1e-6)
    assert slowest(edges, False) == pytest.approx(90e-12, rel=1e-6)
    assert len(edges) == np.count_nonzero(np.diff(BITS[126:]))


def test_latency_beyond_one_bit():
    time, values = pwl(levels(), 2.3 * TBIT)
    eye = measure_eye(time, values, BITS, START, TBIT)
    assert eye.errors == 0
    assert eye.phase == pytest.approx(2.3 * TBIT, abs=7e-12)


def test_known_opening_and_error_count():
    shaped = levels()
    isolated = [index for index in range(128, 253)
                if BITS[index - 1] == BITS[index + 1] != BITS[index]]
    weak_one = [index for index in isolated if BITS[index] == 1][0]
    weak_zero = [index for index in isolated if BITS[index] == 0][1]
    shaped[weak_one] = 0.3
    shaped[weak_zero] = -0.5
    shaped[5] = -0.8
    time, values = pwl(shaped, 250e-12)
    eye = measure_eye(time, values, BITS, START, TBIT)
    assert eye.errors == 1
    assert eye.opening == pytest.approx(0.8)


def test_swapped_outputs_give_errors():
    time, values = pwl(levels(), 337e-12)
    assert measure_eye(time, -values, BITS, START, TBIT).errors > 50


def test_slowest_edge_is_picked():
    time, values = pwl(levels(), 337e-12)
    rising = [index for index in range(130, 254) if BITS[index] > BITS[index - 1]][4]
    index = np.searchsorted(time, START + rising * TBIT + 337e-12)
    time[index - 1] -= 50e-12
    time[index] += 50e-12
    edges = measure_edges(time, values, measure_eye(time, values, BITS, START, TBIT))
    assert slowest(edges, True) == pytest.approx(0.6 * 200e-12, rel=1e-6)
    assert slowest(edges, False) == pytest.approx(90e-12, rel=1e-6)


def test_edge_that_falls_short_fails():
    shaped = levels()
    isolated = [index for index in range(128, 253)
                if BITS[index - 1] == BITS[index + 1] != BITS[index] == 1][0]
    shaped[isolated] = 0.3
    time, values = pwl(shaped, 337e-12)
    eye = measure_eye(time, values, BITS, START, TBIT)
    with pytest.raises(MeasurementError, match="rising edge near"):
        measure_edges(time, values, eye)


def test_too_few_bits_fail():
    time, values = pwl(levels(), 337e-12)
    with pytest.raises(MeasurementError, match="window ends at bit 254"):
        measure_eye(time, values, BITS[:200], START, TBIT)


def test_run_ending_early_fails():
    time, values = pwl(levels(), 337e-12)
    keep = time < START + 200 * TBIT
    with pytest.raises(MeasurementError, match="does not cover"):
        measure_eye(time[keep], values[keep], BITS, START, TBIT)


def side_nodes(delay, mid_one, mid_zero, g2_one, g2_zero, skew, slow_edge=None):
    mid_levels = np.where(BITS > 0, mid_one, mid_zero).astype(float)
    g2_levels = np.where(BITS > 0, g2_one, g2_zero).astype(float)
    shifts = {slow_edge: 70e-12} if slow_edge else {}
    mid = pwl(mid_levels, delay, 80e-12, 80e-12)
    g2 = pwl(g2_levels, delay + skew, 80e-12, 80e-12, shifts)
    return mid, g2


def test_skew_median_worst_and_sign():
    time, values = pwl(levels(), 337e-12)
    eye = measure_eye(time, values, BITS, START, TBIT)
    edges = measure_edges(time, values, eye)
    slow_edge = edges[10].bit
    (mid_time, mid), (g2_time, g2) = side_nodes(280e-12, 1.25, 2.0, 2.4, 2.8, 20e-12, slow_edge)
    grid = np.linspace(0, END, 200001)
    p_side = measure_skew(grid, eye, edges, np.interp(grid, g2_time, g2), np.interp(grid, mid_time, mid))
    (mid_time, mid), (g2_time, g2) = side_nodes(280e-12, 2.0, 1.25, 2.8, 2.4, 20e-12)
    n_side = measure_skew(grid, eye, edges, np.interp(grid, g2_time, g2), np.interp(grid, mid_time, mid))
    skews = np.concatenate([p_side, n_side])
    assert np.median(skews) == pytest.approx(20e-12, abs=0.1e-12)
    assert np.max(np.abs(skews)) == pytest.approx(90e-12, abs=0.1e-12)
    assert p_side[10] == pytest.approx(90e-12, abs=0.1e-12)


def test_power_counts_delivered_current_in_its_window():
    time = np.linspace(0, 100e-9, 1001)
    inside = (time >= 10e-9) & (time <= 90e-9)
    i18 = np.where(inside, -10e-3, -50e-3)
    i33 = np.full_like(time, -20e-3)
    supplies = [(np.full_like(time, 1.8), i18), (np.full_like(time, 3.3), i33)]
    assert average_power(time, supplies, 10e-9, 90e-9) == pytest.approx(0.084, rel=1e-3)
    with pytest.raises(MeasurementError, match="outside the run"):
        average_power(time, supplies, 10e-9, 120e-9)


HOLD_ZERO = 8e-9


def test_settled_swing_known_levels_and_order():
    time = np.linspace(0, 100e-9, 1001)
    held = np.where(time < 40e-9, 0.8, -0.75) + 0.01 * np.sin(2 * np.pi * time / 5e-9)
    assert settled_swing(time, held, 40e-9, 90e-9, 20e-9) == pytest.approx(1.55, abs=1e-9)
    assert settled_swing(time, held / 2, 40e-9, 90e-9, 20e-9) == pytest.approx(0.775, abs=1e-9)
    with pytest.raises(MeasurementError, match="not above"):
        settled_swing(time, -held, 40e-9, 90e-9, 20e-9)
    with pytest.raises(MeasurementError, match="outside the run"):
        settled_swing(time, held, 40e-9, 120e-9, 20e-9)


def eye_folder(folder, polarity=1.0, run_lines=()):
    grid = np.arange(0, END, 2e-12)
    differential = np.interp(grid, *pwl(levels(), 337e-12)) * polarity
    differential[grid < START] = -0.75 * polarity
    differential[grid < HOLD_ZERO] = 0.8 * polarity
    (mid_time, mid), (g2_time, g2) = side_nodes(280e-12, 1.25, 2.0, 2.4, 2.8, 15e-12)
    signals = {
        f"v({names.TERMINATION_P})": 2.9 - differential / 2,
        f"v({names.TERMINATION_N})": 2.9 + differential / 2,
        f"v({names.MID_P})": np.interp(grid, mid_time, mid),
        f"v({names.G2_P})": np.interp(grid, g2_time, g2),
        f"v({names.MID_N})": 3.25 - np.interp(grid, mid_time, mid),
        f"v({names.G2_N})": 5.2 - np.interp(grid, g2_time, g2),
        f"v({names.NODE_18})": np.full_like(grid, 1.8),
        f"v({names.NODE_33})": np.full_like(grid, 3.3),
        f"i({names.SUPPLY_18})": np.full_like(grid, -10e-3),
        f"i({names.SUPPLY_33})": np.full_like(grid, -20e-3),
    }
    kinds = ["time"] + ["current" if name.startswith("i(") else "voltage" for name in signals]
    write_raw(folder / "eye.raw", ["time"] + list(signals), kinds,
              np.column_stack([grid] + list(signals.values())))
    lines = ["* eye case", f".param tbit=800p prbs_start={START * 1e9:g}n prbs_count=254 tclk=8n",
             f".param hold_zero={HOLD_ZERO * 1e9:g}n settled_span=4n",
             "xdut termp termn 0 ldd_top",
             ".subckt ldd_top OUTP OUTN VSS", "xcore OUTP OUTN g2p g2n VSS core", ".ends",
             ".subckt core OUTP OUTN G2P G2N VSS",
             "XT2P OUTP G2P midp VSS sky130_fd_pr__nfet_01v8 w=150 l=0.15",
             "XT2N OUTN G2N midn VSS sky130_fd_pr__nfet_01v8 w=150 l=0.15", ".ends", *run_lines, ".end"]
    (folder / "run.sp").write_text("\n".join(lines) + "\n")
    stresses = []
    for drain, gate, source in (("termp", "g2p", "midp"), ("termn", "g2n", "midn")):
        drain = signals[f"v({drain})"]
        gate = signals[f"v(xdut.{gate})"]
        source = signals[f"v(xdut.xcore.{source})"]
        stresses += [np.abs(drain - source).max(), np.abs(gate - source).max(), np.abs(gate - drain).max()]
    return max(stresses)


def post(*arguments, **options):
    return subprocess.run([sys.executable, "-m", "ldd.post", *arguments], capture_output=True,
                          text=True, timeout=60, cwd=ROOT, **options)


def figures_of(output):
    figures = {}
    for line in output.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return figures


def test_post_eye_folder(tmp_path):
    worst_stress = eye_folder(tmp_path)
    completed = post("eye", str(tmp_path))
    assert completed.returncode == 0, completed.stderr
    figures = figures_of(completed.stdout)
    assert figures["errors"] == 0
    assert figures["eye_v"] == pytest.approx(1.6, abs=1e-6)
    assert figures["rise_ps"] == pytest.approx(60, abs=0.5)
    assert figures["fall_ps"] == pytest.approx(90, abs=0.5)
    assert figures["power_mw"] == pytest.approx(84)
    assert figures["swing_v"] == pytest.approx(1.55, abs=1e-3)
    assert figures["skew_ps"] == pytest.approx(15, abs=0.5)
    assert figures["skew_worst_ps"] == pytest.approx(15, abs=0.5)
    assert figures["stress_v"] == pytest.approx(worst_stress, abs=1e-6)
    assert figures["stress_blocks_v"] == figures["stress_v"]
    assert set(figures) == {"errors", "eye_v", "rise_ps", "fall_ps", "power_mw", "swing_v", "skew_ps",
                            "skew_worst_ps", "stress_v", "stress_blocks_v"}


def test_post_eye_missing_count_fails(tmp_path):
    eye_folder(tmp_path)
    run = tmp_path / "run.sp"
    run.write_text(run.read_text().replace(" prbs_count=254", ""))
    completed = post("eye", str(tmp_path))
    assert completed.returncode == 1
    assert "prbs_count" in completed.stderr
    assert " = " not in completed.stdout


def test_plot_writes_a_small_png(tmp_path):
    eye_folder(tmp_path)
    output = tmp_path / "figures" / "eye.png"
    completed = subprocess.run([sys.executable, "-m", "ldd.plot", "eye", str(tmp_path), str(output)],
                               capture_output=True, text=True, timeout=60, cwd=ROOT)
    assert completed.returncode == 0, completed.stderr
    assert output.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert output.stat().st_size < 100_000
