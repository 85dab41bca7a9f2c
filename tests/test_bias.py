import numpy as np
import pytest

from ldd import bias
from ldd.errors import MeasurementError

TIME = np.linspace(0.0, 220e-9, 22001)
EN_RISE = 20e-9
SETTLED_START = 200e-9


def rising(level, tau, delay=0.0):
    """A line that starts rising delay after EN and settles to level with time constant tau."""
    started = np.clip(TIME - EN_RISE - delay, 0.0, None)
    return np.where(TIME > EN_RISE + delay, level * (1 - np.exp(-started / tau)), 0.0)


def test_line_error_of_a_known_exponential():
    lines = {"vbn": rising(0.85, 4e-9)}
    errors = bias.line_errors(TIME, lines, EN_RISE + 4e-9, SETTLED_START)
    assert errors["vbn"] == pytest.approx(-100 * np.exp(-1), rel=1e-3)


def test_worst_line_in_either_order():
    low = {"vbn": -3.0, "vbc": 1.0}
    assert bias.worst(low) == ("vbn", -3.0)
    assert bias.worst(dict(reversed(list(low.items())))) == ("vbn", -3.0)
    assert bias.worst({"vbc": 1.0, "vbn": 2.5}) == ("vbn", 2.5)


def test_onset_of_a_late_current():
    early = rising(5e-3, 1e-9, delay=2e-9)
    late = rising(16e-3, 1e-9, delay=6e-9)
    first = bias.onset(TIME, early, EN_RISE, SETTLED_START, "early")
    second = bias.onset(TIME, late, EN_RISE, SETTLED_START, "late")
    assert second - first == pytest.approx(4e-9, abs=0.05e-9)


def test_a_line_that_never_rises_fails():
    with pytest.raises(MeasurementError):
        bias.line_errors(TIME, {"vbn": np.zeros_like(TIME)}, EN_RISE + 4e-9, SETTLED_START)
    with pytest.raises(MeasurementError):
        bias.onset(TIME, np.zeros_like(TIME), EN_RISE, SETTLED_START, "current")


def test_a_sample_outside_the_run_fails():
    with pytest.raises(MeasurementError):
        bias.line_errors(TIME, {"vbn": rising(0.85, 4e-9)}, 300e-9, SETTLED_START)
    with pytest.raises(MeasurementError):
        bias.worst({})


def test_post_prints_the_bench(tmp_path):
    import subprocess
    import sys
    from pathlib import Path

    from ldd.raw import write_raw

    columns = {"time": TIME, "v(vbn)": rising(0.85, 1e-9), "v(vbc)": rising(1.2, 2e-9),
               "v(vbn_core)": rising(0.9, 1e-9), "v(vbc_core)": rising(1.25, 1e-9, delay=3e-9),
               "i(v33)": -rising(16e-3, 1e-9, delay=5e-9), "i(v33_gdrv)": -rising(5e-3, 1e-9, delay=1e-9)}
    kinds = ["time"] + ["current" if name.startswith("i(") else "voltage" for name in list(columns)[1:]]
    write_raw(tmp_path / "bias.raw", list(columns), kinds, np.column_stack(list(columns.values())))
    (tmp_path / "run.sp").write_text("* bias case\n.param en_rise=20n fast_stop=4n tstop=220n\n"
                                     ".param check_fast={en_rise+fast_stop} check_normal={en_rise+28n}\n"
                                     ".param settled_start={tstop-20n}\n.end\n")
    root = Path(__file__).resolve().parents[1]
    completed = subprocess.run([sys.executable, "-m", "ldd.post", "bias", str(tmp_path)], capture_output=True,
                               text=True, timeout=60, cwd=root)
    assert completed.returncode == 0, completed.stderr
    figures = dict(line.split(" = ") for line in completed.stdout.splitlines() if " = " in line)
    assert list(figures) == ["line_error_fast_pct", "line_error_normal_pct", "core_lag_ns"]
    assert float(figures["core_lag_ns"]) == pytest.approx(4.0, abs=0.05)
    (tmp_path / "bias.raw").unlink()
    failed = subprocess.run([sys.executable, "-m", "ldd.post", "bias", str(tmp_path)], capture_output=True,
                            text=True, timeout=60, cwd=root)
    assert failed.returncode != 0
