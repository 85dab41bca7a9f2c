import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ldd.raw import write_raw

ROOT = Path(__file__).resolve().parents[1]

RUN = """* pdown case
.param tclk=8n settled_start=8n settled_stop=40n
.param entry_start = 48n entry_stop={entry_start + 6*tclk}
.param burst_start=104n burst_stop=112n
xdut vdd33 vdd18 0 top
.subckt top OUT BIAS VSS
xcore OUT BIAS VSS pair
.ends
.subckt pair OUT BIAS VSS
XM1 OUT BIAS MID VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XM2 MID BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
.end
"""


def pdown_folder(folder, run=RUN):
    time = np.linspace(0, 120e-9, 1201)
    i18 = np.where(time < 44e-9, -1e-6, -(2e-6 + 4e-6 * (time - 48e-9) / 48e-9))
    i33 = np.full_like(time, -3e-6)
    mid = np.where(time < 60e-9, 1.4, 1.7)
    reference = np.where((time > 100e-9) & (time < 116e-9), 100e-6, np.where(time < 44e-9, 0.5e-6, 0.7e-6))
    data = np.column_stack([time, np.full_like(time, 1.8), np.full_like(time, 3.3), mid, i18, i33, reference])
    write_raw(folder / "pdown.raw", ["time", "v(vdd18)", "v(vdd33)", "v(xdut.xcore.mid)", "i(v18)", "i(v33)",
                                     "i(vreference)"],
              ["time", "voltage", "voltage", "voltage", "current", "current", "current"], data)
    (folder / "run.sp").write_text(run)


def post(*arguments, environment=None):
    return subprocess.run([sys.executable, "-m", "ldd.post", *arguments], capture_output=True, text=True,
                          timeout=60, env=environment, cwd=ROOT)


def figures_of(stdout):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in stdout.splitlines() if " = " in line)}


def test_pdown_figures(tmp_path):
    pdown_folder(tmp_path)
    completed = post("pdown", str(tmp_path))
    assert completed.returncode == 0, completed.stderr
    figures = figures_of(completed.stdout)
    assert figures["idd_settled_ua"] == pytest.approx(4.0)
    assert figures["idd_entry_ua"] == pytest.approx(3 + 2 + 2, rel=1e-4)
    assert figures["idd_ua"] == figures["idd_entry_ua"]
    assert figures["stress_v"] == pytest.approx(1.9)
    assert figures["iref_burst_ua"] == pytest.approx(100)
    assert figures["iref_down_ua"] == pytest.approx(0.7)
    assert figures["lowest_node_v"] == pytest.approx(1.4)
    assert "lowest node of the analog blocks in power-down 1.4000 V on xdut.xcore.mid" in completed.stdout
    for line in completed.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            assert name.isidentifier()
            float(value)


def test_larger_window_wins_in_either_order(tmp_path):
    swapped = RUN.replace("settled_start=8n settled_stop=40n", "settled_start=48n settled_stop=96n")
    swapped = swapped.replace("entry_start = 48n", "entry_start = 8n").replace("6*tclk", "4*tclk")
    pdown_folder(tmp_path, swapped)
    figures = figures_of(post("pdown", str(tmp_path)).stdout)
    assert figures["idd_settled_ua"] == pytest.approx(7, rel=1e-4)
    assert figures["idd_entry_ua"] == pytest.approx(4.0)
    assert figures["idd_ua"] == figures["idd_settled_ua"]
    assert figures["iref_down_ua"] == pytest.approx(0.7)


def test_folder_from_signoff_dir(tmp_path):
    pdown_folder(tmp_path)
    completed = post("pdown", environment=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert completed.returncode == 0, completed.stderr
    assert "idd_ua" in figures_of(completed.stdout)


def test_no_folder_and_no_signoff_dir_fails(tmp_path):
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    completed = post("pdown", environment=environment)
    assert completed.returncode != 0
    assert "SIGNOFF_DIR" in completed.stderr


@pytest.mark.parametrize("arguments", [[], ["nobench"], ["pdown", "a", "b"]])
def test_usage_errors(arguments):
    assert post(*arguments).returncode == 2


def test_missing_raw_fails(tmp_path):
    pdown_folder(tmp_path)
    (tmp_path / "pdown.raw").unlink()
    completed = post("pdown", str(tmp_path))
    assert completed.returncode == 1
    assert "pdown.raw is missing" in completed.stderr
    assert completed.stdout == ""


def test_truncated_raw_fails(tmp_path):
    pdown_folder(tmp_path)
    raw = tmp_path / "pdown.raw"
    raw.write_bytes(raw.read_bytes()[:-100])
    completed = post("pdown", str(tmp_path))
    assert completed.returncode == 1
    assert "truncated" in completed.stderr
    assert completed.stdout == ""


def test_missing_netlist_fails(tmp_path):
    pdown_folder(tmp_path)
    (tmp_path / "run.sp").unlink()
    completed = post("pdown", str(tmp_path))
    assert completed.returncode == 1
    assert "run.sp is missing" in completed.stderr


def test_node_absent_from_raw_fails(tmp_path):
    pdown_folder(tmp_path, RUN.replace("XM2 MID", "XM2 LOST"))
    completed = post("pdown", str(tmp_path))
    assert completed.returncode == 1
    assert "node xdut.xcore.lost is not" in completed.stderr


def test_unparsable_netlist_line_fails(tmp_path):
    pdown_folder(tmp_path, RUN.replace(".end", "= garbled line\n.end"))
    completed = post("pdown", str(tmp_path))
    assert completed.returncode == 1
    assert "unparsable" in completed.stderr


def test_missing_window_parameter_fails(tmp_path):
    pdown_folder(tmp_path, RUN.replace(" settled_stop=40n", ""))
    completed = post("pdown", str(tmp_path))
    assert completed.returncode == 1
    assert "settled_stop" in completed.stderr
