import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ldd import imod
from ldd.errors import MeasurementError
from ldd.netlist import read_deck
from ldd.prbs import prbs7
from ldd.raw import open_transient, write_raw

ROOT = Path(__file__).resolve().parents[1]

CODE_START = 20e-9
CODE_HOLD = 10e-9
SWEEP_STOP = CODE_START + 16 * CODE_HOLD
CODE_SET = 188e-9
EN_RISE2 = 200e-9
TBIT = 800e-12
PRBS_COUNT = 254
LATENCY = 1.3e-9
STEP = 5e-12
BLEED = 0.1e-3
SUPPLY_18 = 20e-3
REFERENCE = 99e-6

RUN = """* imod case
.param vdd=1.8 vdd33=3.3 tbit=800p
.param code_start=20n code_hold=10n code_span=4n
.param burst_code=-1
.param en_fall1={code_start + 16*code_hold + 0.5n} en_rise2=200n prbs_start={en_rise2} prbs_count=254
xdut vdd33 vdd18 0 top
.subckt top OUT BIAS VSS
xcore OUT BIAS VSS pair
xseq OUT BIAS VSS pair
.ends
.subckt pair OUT BIAS VSS
XM1 OUT BIAS MID VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XM2 MID BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
.end
"""

# 7.9 mA and 0.79 mA a code, with a bump at code 5 and a dip at code 12
CURRENTS = 7.9e-3 + 0.79e-3 * np.arange(16)
CURRENTS[5] += 0.15e-3
CURRENTS[12] -= 0.2e-3


def boundary(code):
    return CODE_START + code * CODE_HOLD


def code_schedule(burst_code):
    """Code at each change, from 0 at time 0."""
    changes = [(0.0, 0)] + [(boundary(code), code) for code in range(1, 16)]
    if burst_code is not None:
        changes.append((CODE_SET, burst_code))
    return changes


def stepped(time, changes, edge=100e-12):
    """Levels that change linearly over edge from each (time, level), the first held from time 0."""
    times, values = [0.0], [changes[0][1]]
    for at, level in changes[1:]:
        times += [at, at + edge]
        values += [values[-1], level]
    return np.interp(time, times, values)


def burst_differential(time, swing=1.6):
    """PRBS7 from en_rise2 plus LATENCY, 100 ps rises and 150 ps falls, 0 before."""
    bits = prbs7(PRBS_COUNT)
    levels = np.where(bits > 0, swing / 2, -swing / 2)
    times, values = [0.0, EN_RISE2 + LATENCY - 1e-9], [0.0, 0.0]
    times.append(EN_RISE2 + LATENCY)
    values.append(levels[0])
    for index in range(1, len(bits)):
        if levels[index] != levels[index - 1]:
            ramp = 100e-12 if levels[index] > levels[index - 1] else 150e-12
            centre = EN_RISE2 + LATENCY + index * TBIT
            times += [centre - ramp / 2, centre + ramp / 2]
            values += [levels[index - 1], levels[index]]
    return np.interp(time, times, values)


def write_case(folder, currents=CURRENTS, burst_code=None, run=RUN, pins=None, stress_peaks=(2.0, 1.9),
               drop=None, stop=None, half_level=None):
    """A run folder: the sweep of currents, then a PRBS7 burst when burst_code is given."""
    if stop is None:
        stop = EN_RISE2 + (PRBS_COUNT + 4) * TBIT if burst_code is not None else SWEEP_STOP + 1e-9
    time = np.arange(0.0, stop + STEP / 2, STEP)

    # the current follows the pins 0.5 ns late, and each hold starts 0.3 V high, which the window at
    # its end must not see
    differential = 50 * stepped(time, [(0.0, currents[0])] + [(boundary(code) + 0.5e-9, currents[code])
                                                               for code in range(1, 16)])
    settling = np.zeros_like(time)
    for code in range(16):
        settling[(time > boundary(code) + 0.5e-9) & (time < boundary(code) + CODE_HOLD / 2)] = 0.3
    differential += settling
    if burst_code is not None:
        after = time >= SWEEP_STOP + 1e-9
        differential[after] = burst_differential(time[after])
    termp = 3.3 - 50 * BLEED - differential
    termn = np.full_like(time, 3.3 - 50 * BLEED)

    schedule = pins or code_schedule(burst_code)
    bits = [stepped(time, [(at, 1.8 * ((code >> bit) & 1)) for at, code in schedule]) for bit in (3, 2, 1, 0)]
    if half_level:
        bits[3][(time > half_level[0]) & (time < half_level[1])] = 0.9

    # core mid node dips before and during the burst; the sequencer's dips deeper but is not counted
    core_mid = np.full_like(time, 1.6)
    core_mid[np.abs(time - 100e-9) < 1e-9] = 3.3 - stress_peaks[0]
    core_mid[np.abs(time - 250e-9) < 1e-9] = 3.3 - stress_peaks[1]
    sequencer_mid = np.where(np.abs(time - 260e-9) < 1e-9, 1.0, 1.6)

    # both supplies deliver current, which their sources see as negative
    supply_33 = -(differential / 50 + 2 * BLEED)
    columns = {"time": time, "v(termp)": termp, "v(termn)": termn, "v(vdd18)": np.full_like(time, 1.8),
               "v(vdd33)": np.full_like(time, 3.3), "v(imod3)": bits[0], "v(imod2)": bits[1],
               "v(imod1)": bits[2], "v(imod0)": bits[3], "v(xdut.xcore.mid)": core_mid,
               "v(xdut.xseq.mid)": sequencer_mid, "i(v18)": np.full_like(time, -SUPPLY_18),
               "i(v33)": supply_33, "i(vreference)": np.full_like(time, REFERENCE)}
    if drop:
        del columns[drop]
    kinds = ["time"] + ["current" if name.startswith("i(") else "voltage" for name in list(columns)[1:]]
    write_raw(folder / "imod.raw", list(columns), kinds, np.column_stack(list(columns.values())))
    if burst_code is not None:
        run = run.replace(".param burst_code=-1", f".param burst_code=-1\n.param burst_code={burst_code}")
    (folder / "run.sp").write_text(run)
    return folder


def measured(folder):
    figures, notes, problems = imod.measure(open_transient(folder / "imod.raw"), read_deck(folder / "run.sp"))
    return dict(figures), notes, problems


def test_sweep_figures(tmp_path):
    figures, notes, problems = measured(write_case(tmp_path))
    assert problems == []
    assert figures["current_code0_ma"] == pytest.approx(7.9, rel=1e-6)
    assert figures["current_code10_ma"] == pytest.approx(15.8, rel=1e-6)
    assert figures["full_scale_ma"] == pytest.approx(7.9 + 15 * 0.79, rel=1e-6)
    assert figures["step_min_ma"] == pytest.approx(0.59, rel=1e-6)
    assert figures["step_max_ma"] == pytest.approx(0.79 + 0.2, rel=1e-6)
    assert figures["integral_error_ma"] == pytest.approx(0.2, rel=1e-6)
    assert "eye_code_v" not in figures
    assert notes[0].startswith("modulation current of codes 0 to 15 in mA: 7.9000 8.6900")


def test_swapped_terminations_read_negative(tmp_path):
    write_case(tmp_path)
    plot = open_transient(tmp_path / "imod.raw")
    time = plot.time()
    pins = [plot.voltage(pin) for pin in ("imod3", "imod2", "imod1", "imod0")]
    swapped = plot.voltage("termp") - plot.voltage("termn")
    windows = imod.code_windows(read_deck(tmp_path / "run.sp"))
    currents = imod.code_currents(time, swapped, pins, plot.voltage("vdd18"), windows)
    assert currents == pytest.approx(-CURRENTS, rel=1e-6)


@pytest.mark.parametrize("first, second", [(3, 12), (12, 3)])
def test_worst_integral_error_in_either_order(first, second):
    currents = 8e-3 + 0.8e-3 * np.arange(16)
    currents[first] += 0.25e-3
    currents[second] -= 0.3e-3
    step_min, step_max, error = imod.linearity(currents)
    assert error == pytest.approx(0.3e-3)
    assert step_min == pytest.approx(0.5e-3)
    assert step_max == pytest.approx(1.1e-3)


def test_endpoints_set_the_line():
    currents = 7e-3 + 0.9e-3 * np.arange(16)
    currents[0] += 0.3e-3
    step_min, step_max, error = imod.linearity(currents)
    assert (step_min, step_max) == pytest.approx((0.6e-3, 0.9e-3))
    assert error == pytest.approx(0.3e-3 * 14 / 15)


@pytest.mark.parametrize("currents", [np.arange(15) * 1e-3, np.append(np.arange(15) * 1e-3, np.nan)])
def test_linearity_refuses_a_wrong_sweep(currents):
    with pytest.raises(MeasurementError, match="16 finite currents"):
        imod.linearity(currents)


def test_codes_out_of_order_fail(tmp_path):
    schedule = code_schedule(None)
    schedule[7], schedule[8] = (schedule[7][0], 8), (schedule[8][0], 7)
    write_case(tmp_path, pins=schedule)
    with pytest.raises(MeasurementError, match="hold code 8 in the window of code 7"):
        measured(tmp_path)


def test_pin_between_levels_fails(tmp_path):
    write_case(tmp_path, half_level=(boundary(3), boundary(4)))
    with pytest.raises(MeasurementError, match="pin imod0 averages"):
        measured(tmp_path)


def test_missing_pin_fails(tmp_path):
    write_case(tmp_path, drop="v(imod2)")
    with pytest.raises(MeasurementError, match="node imod2 is not"):
        measured(tmp_path)


def test_run_ending_before_code_15_fails(tmp_path):
    write_case(tmp_path, stop=SWEEP_STOP - 2e-9)
    with pytest.raises(MeasurementError, match="outside the run"):
        measured(tmp_path)


@pytest.mark.parametrize("change, message", [("code_span=4n", "code_span must lie"),
                                             (" code_span=4n", "code_span is not defined")])
def test_garbled_windows_fail(tmp_path, change, message):
    replacement = "code_span=12n" if change == "code_span=4n" else ""
    write_case(tmp_path, run=RUN.replace(change, replacement))
    with pytest.raises(MeasurementError, match=message):
        measured(tmp_path)


@pytest.mark.parametrize("stress_peaks, peak", [((2.0, 1.9), 1.9), ((1.9, 2.0), 2.0)])
def test_burst_figures(tmp_path, stress_peaks, peak):
    figures, notes, problems = measured(write_case(tmp_path, burst_code=15, stress_peaks=stress_peaks))
    assert problems == []
    assert figures["eye_code_v"] == pytest.approx(1.6, rel=1e-3)
    assert figures["rise_code_ps"] == pytest.approx(60, rel=1e-3)
    assert figures["fall_code_ps"] == pytest.approx(90, rel=1e-3)
    assert figures["stress_code_v"] == pytest.approx(peak, rel=1e-6)
    assert figures["full_scale_ma"] == pytest.approx(7.9 + 15 * 0.79, rel=1e-6)
    assert "burst at code 15" in notes[1]


def test_burst_code_that_the_pins_do_not_hold_fails(tmp_path):
    write_case(tmp_path, burst_code=0)
    (tmp_path / "run.sp").write_text((tmp_path / "run.sp").read_text().replace("burst_code=0", "burst_code=4"))
    figures, _, problems = measured(tmp_path)
    assert "eye_code_v" not in figures and "step_min_ma" in figures
    assert problems == ["the IMOD pins hold code 0 through the burst of code 4"]


def test_burst_figure_with_no_burst_fails(tmp_path):
    write_case(tmp_path)
    with pytest.raises(MeasurementError, match="no burst"):
        imod.measure_burst(open_transient(tmp_path / "imod.raw"), read_deck(tmp_path / "run.sp"))


@pytest.mark.parametrize("code", ["16", "2.5"])
def test_burst_code_out_of_range_fails(tmp_path, code):
    write_case(tmp_path, run=RUN.replace("burst_code=-1", f"burst_code={code}"))
    with pytest.raises(MeasurementError, match="burst_code must be a code"):
        measured(tmp_path)


def test_post_prints_the_bench(tmp_path):
    write_case(tmp_path, burst_code=15)
    completed = subprocess.run([sys.executable, "-m", "ldd.post", "imod", str(tmp_path)], capture_output=True,
                               text=True, timeout=60, cwd=ROOT)
    assert completed.returncode == 0, completed.stderr
    names = [line.split(" = ")[0] for line in completed.stdout.splitlines() if " = " in line]
    assert names == ["step_min_ma", "step_max_ma", "integral_error_ma", "full_scale_ma", "current_code0_ma",
                     "current_code10_ma", "iref_code10_ua", "power_code0_mw", "power_code10_mw",
                     "power_code15_mw", "eye_code_v", "rise_code_ps", "fall_code_ps", "stress_code_v",
                     "stress_v", "stress_blocks_v"]


def test_post_fails_without_a_raw_file(tmp_path):
    write_case(tmp_path)
    (tmp_path / "imod.raw").unlink()
    completed = subprocess.run([sys.executable, "-m", "ldd.post", "imod", str(tmp_path)], capture_output=True,
                               text=True, timeout=60, cwd=ROOT)
    assert completed.returncode == 1
    assert "imod.raw is missing" in completed.stderr
    assert completed.stdout == ""


def test_power_and_reference_at_the_datasheet_codes(tmp_path):
    figures, _, problems = measured(write_case(tmp_path))
    assert problems == []
    for code in (0, 10, 15):
        expected = 1.8 * SUPPLY_18 + 3.3 * (CURRENTS[code] + 2 * BLEED)
        assert figures[f"power_code{code}_mw"] == pytest.approx(expected * 1e3, rel=1e-3)
    assert figures["power_code15_mw"] > figures["power_code0_mw"]
    assert figures["iref_code10_ua"] == pytest.approx(99.0, rel=1e-6)


def test_missing_supply_current_fails(tmp_path):
    with pytest.raises(MeasurementError):
        measured(write_case(tmp_path, drop="i(v33)"))
