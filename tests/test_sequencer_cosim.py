import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "seq_cosim.spice"
WRAPPER = ROOT / "spice" / "ldd_seq_cosim.spice"
VVP = ROOT / "build" / "seq" / "ldd_seq.vvp"

VDD = 1.8
LOW_LIMIT = 0.1 * VDD
HIGH_LIMIT = 0.9 * VDD

OUTPUTS = ("bias_en", "fast_charge", "mute")
FULL_BURSTS = ("first", "second", "resumed")
BURST_ENDS = ("first", "second", "abort", "resumed")

MEASURE_LINE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)")


def expected_names():
    names = set()
    for output in OUTPUTS:
        names.add(f"reset_{output}")
        names.add(f"burst_reset_{output}")
        names.update(f"end_{output}_{end}" for end in BURST_ENDS)
    for burst in FULL_BURSTS:
        names.update(
            f"{step}_{burst}"
            for step in ("bias_on", "charge_off", "mute_off", "bias_off", "mute_on")
        )
    names.update({"bias_on_abort", "bias_off_abort", "charge_off_abort"})
    return names


def parse_measures(text):
    values = {}
    for line in text.splitlines():
        match = MEASURE_LINE.match(line.strip())
        if match:
            name = match.group(1)
            assert name not in values, f"measure {name} printed twice"
            values[name] = float(match.group(2))
    return values


@pytest.fixture(scope="module")
def measures(tmp_path_factory):
    for tool in ("make", "iverilog", "ngspice"):
        assert shutil.which(tool), f"{tool} is not installed"
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set"

    build = subprocess.run(
        ["make", "seq"], cwd=ROOT, capture_output=True, text=True, timeout=120
    )
    assert build.returncode == 0, build.stdout + build.stderr
    assert VVP.is_file()

    # d_cosim can lower the case of sim_args, so the run folder holds its own
    # copy of the vvp and the wrapper reaches it by a relative lower-case path
    work = tmp_path_factory.mktemp("seq_cosim")
    (work / "build" / "seq").mkdir(parents=True)
    shutil.copy(VVP, work / "build" / "seq" / "ldd_seq.vvp")
    (work / WRAPPER.name).write_text(WRAPPER.read_text().replace("$ROOT", "."))
    (work / CASE.name).write_text(CASE.read_text().replace("$PDK_ROOT", pdk_root))

    run = subprocess.run(
        ["ngspice", "-b", CASE.name],
        cwd=work,
        capture_output=True,
        text=True,
        timeout=300,
    )
    log = run.stdout + run.stderr
    assert run.returncode == 0, log

    failed = [line for line in log.splitlines() if "failed" in line.lower()]
    assert not failed, "\n".join(failed)

    values = parse_measures(run.stdout)
    missing = expected_names() - values.keys()
    assert not missing, f"measures not printed: {sorted(missing)}\n{log}"
    return values


def assert_power_down(values, prefix, suffix=""):
    bias_en = values[f"{prefix}bias_en{suffix}"]
    fast_charge = values[f"{prefix}fast_charge{suffix}"]
    mute = values[f"{prefix}mute{suffix}"]
    assert -LOW_LIMIT < bias_en < LOW_LIMIT
    assert -LOW_LIMIT < fast_charge < LOW_LIMIT
    assert HIGH_LIMIT < mute < VDD + LOW_LIMIT


@pytest.mark.parametrize("burst", FULL_BURSTS)
def test_wake_sequence(measures, burst):
    assert 0 < measures[f"bias_on_{burst}"] < 1e-9
    assert 13e-9 < measures[f"charge_off_{burst}"] < 17e-9
    assert 29e-9 < measures[f"mute_off_{burst}"] < 33e-9


@pytest.mark.parametrize("burst", ("second", "resumed"))
def test_every_burst_starts_from_zero(measures, burst):
    for step in ("bias_on", "charge_off", "mute_off"):
        first = measures[f"{step}_first"]
        assert abs(measures[f"{step}_{burst}"] - first) < 0.1e-9, step


def test_aborted_burst(measures):
    assert 0 < measures["bias_on_abort"] < 1e-9
    assert 0 < measures["charge_off_abort"] < 1e-9


@pytest.mark.parametrize("end", BURST_ENDS)
def test_power_down_entry(measures, end):
    assert 0 < measures[f"bias_off_{end}"] < 1e-9
    if end != "abort":
        assert 0 < measures[f"mute_on_{end}"] < 1e-9
    assert_power_down(measures, "end_", f"_{end}")


@pytest.mark.parametrize("prefix", ("reset_", "burst_reset_"))
def test_reset_levels(measures, prefix):
    assert_power_down(measures, prefix)
