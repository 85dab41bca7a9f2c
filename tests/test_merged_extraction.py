import os
import re
import statistics
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "merge" / "fingers.tcl"
EXTRACT = ROOT / "layout" / "extract.tcl"
CORE = ROOT / "build" / "layout" / "ldd_core.spice"

FINGERS = {"ga": 8, "gb": 2}
SAMPLES = 40
SEED = 2
KIT_FILES = ["continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
             "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
             "continuous/models_fet.spice", "corners/tt.spice"]
CURRENT = re.compile(r"^i\((v(merged|unmerged)_\d+)\)\s*=\s*(\S+)", re.MULTILINE)


def magic(folder, script):
    rcfile = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    completed = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)],
                               cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                               timeout=120)
    assert completed.returncode == 0, completed.stdout[-2000:] + completed.stderr[-2000:]


def devices(netlist):
    """Gate net and parameters of each kit device of an extracted netlist, by instance name."""
    found = {}
    for line in netlist.read_text().splitlines():
        words = line.split()
        if not words or words[0][0] not in "Xx":
            continue
        parameters = dict(word.lower().split("=", 1) for word in words if "=" in word)
        found[words[0]] = (words[2].lower(), parameters)
    return found


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    folder = tmp_path_factory.mktemp("merge")
    (folder / "extract").mkdir()
    magic(folder, CASE)
    assert (folder / "ldd_core.gds").is_file()
    magic(folder / "extract", EXTRACT)
    netlist = folder / "ldd_core.spice"
    assert netlist.is_file(), "the extraction wrote no netlist"
    return netlist


def test_each_merged_device_carries_its_count_as_mult(extracted):
    found = dict(devices(extracted).values())
    assert {gate: int(parameters.get("m", 0)) for gate, parameters in found.items()} == FINGERS
    for gate, parameters in found.items():
        assert parameters.get("mult") == parameters["m"], gate


def test_merged_devices_of_the_built_core_carry_mult():
    assert CORE.is_file(), "run make layout first"
    merged = {name: parameters for name, (_, parameters) in devices(CORE).items() if "m" in parameters}
    assert len(merged) >= 6
    for name, parameters in merged.items():
        assert parameters.get("mult") == parameters["m"], name


def spread(currents):
    return statistics.stdev(currents) / statistics.mean(currents)


def test_mismatch_of_a_merged_device_is_that_of_its_whole_area(extracted, tmp_path):
    # Every instance is a mismatch sample of its own. The reference draws each of its fingers
    # apart, as the unmerged layout would.
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined"
    lines = ["* merged fingers against the same fingers unmerged, mismatch at tt",
             ".param MC_MM_SWITCH=1 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    lines += [f".include {kit / name}" for name in KIT_FILES]
    lines += [f".option seed={SEED}", f".include {extracted}", ".subckt unmerged d g s"]
    lines += [f"x{finger} d g s s sky130_fd_pr__nfet_01v8 w=1 l=0.15" for finger in range(FINGERS["ga"])]
    lines += [".ends", "vgate gate 0 0.8", "vdrain drain 0 0.9"]
    for sample in range(SAMPLES):
        lines += [f"vmerged_{sample} drain merged_{sample} 0",
                  f"xmerged_{sample} gate merged_{sample} 0 0 0 ldd_core",
                  f"vunmerged_{sample} drain unmerged_{sample} 0",
                  f"xunmerged_{sample} unmerged_{sample} gate 0 unmerged"]
    sources = [f"i(v{group}_{sample})" for group in ("merged", "unmerged") for sample in range(SAMPLES)]
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"print {source}" for source in sources]
    lines += [".endc", ".end"]
    (tmp_path / "spread.sp").write_text("\n".join(lines) + "\n")

    completed = subprocess.run(["ngspice", "-b", "spread.sp"], cwd=tmp_path, capture_output=True,
                               text=True, timeout=120)
    assert completed.returncode == 0, completed.stdout[-2000:]
    currents = {"merged": [], "unmerged": []}
    for _, group, value in CURRENT.findall(completed.stdout):
        currents[group].append(float(value))
    assert [len(values) for values in currents.values()] == [SAMPLES, SAMPLES], completed.stdout[-2000:]

    merged = spread(currents["merged"])
    unmerged = spread(currents["unmerged"])
    assert 0.005 < unmerged < 0.2
    assert 0.7 < merged / unmerged < 1.4, (merged, unmerged)
