import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SEQUENCERS = (ROOT / "spice" / "ldd_seq_cosim.spice", ROOT / "build" / "flow" / "ldd_seq.spice")
KIT_CELL = re.compile(r"^x\S*\s.*\s(sky130_fd_sc_hd__\w+)\s*$", re.IGNORECASE | re.MULTILINE)
KIT_DEVICE = re.compile(r"^X\S+(?: \S+){4} sky130_fd_pr__(\w+) w=(\S+)u l=(\S+)u\s*$", re.MULTILINE)
CURRENT = re.compile(r"^i\(vleak(\d+)\) = (\S+)$", re.MULTILINE)
MARKER = re.compile(r"^leakage at (-?\d+) C$", re.MULTILINE)

VDD = 1.89
# at 1 nA a device, the 296 devices of the routed cells draw 3% of the power-down budget
LEAKAGE_LIMIT = 1e-9
CORNERS = {"tt": (27,), "ss": (85, -40), "ff": (85, -40)}
MODEL_FILES = ["continuous/parameters_fet_{corner}.spice", "continuous/parameters_res_nom.spice",
               "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
               "continuous/models_fet.spice", "corners/{corner}.spice"]


def kit_root():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    return Path(root) / "sky130A"


def kit_library():
    return (kit_root() / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice").read_text()


def sequencer_cells():
    missing = [str(path) for path in SEQUENCERS if not path.is_file()]
    assert not missing, f"{', '.join(missing)} not built, run make flow"
    return {cell.lower() for path in SEQUENCERS for cell in KIT_CELL.findall(path.read_text())}


def device_sizes(cells, library):
    """Model, width and length in um of every device of the given kit cells."""
    sizes = set()
    for cell in sorted(cells):
        match = re.search(rf"^\.subckt {cell} .*?^\.ends", library, re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if not match:
            raise ValueError(f"{cell} is not in the kit's library")
        devices = KIT_DEVICE.findall(match.group(0))
        lines = re.findall(r"^X.*$", match.group(0), re.MULTILINE)
        try:
            found = {(model, float(width) / 1e6, float(length) / 1e6) for model, width, length in devices}
        except ValueError:
            found = set()
        if not found or len(devices) != len(lines):
            raise ValueError(f"{cell} has a device that can't be read")
        sizes.update(found)
    return sorted(sizes)


def off_currents(folder, corner, temperatures, sizes):
    """Drain current of each device with its gate on its source and VDD across it, at each temperature."""
    kit = kit_root() / "libs.tech" / "combined"
    lines = [f"* off current at {corner}", ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1",
             ".param process_mc_factor=1 mismatch_factor=1"]
    lines += [f".include {kit / name.format(corner=corner)}" for name in MODEL_FILES]
    lines.append(f"vdd vdd 0 {VDD}")
    for index, (model, width, length) in enumerate(sizes):
        # junctions of a 0.26 um diffusion on each side, as the kit's layouts have
        area = f"ad={0.26 * width:.4g} as={0.26 * width:.4g} pd={2 * width + 0.52:.4g}"
        area += f" ps={2 * width + 0.52:.4g}"
        if "pfet" in model:
            lines += [f"vleak{index} vdd source{index} 0",
                      f"x{index} 0 vdd source{index} vdd sky130_fd_pr__{model} w={width} l={length} {area}"]
        else:
            lines += [f"vleak{index} vdd drain{index} 0",
                      f"x{index} drain{index} 0 0 0 sky130_fd_pr__{model} w={width} l={length} {area}"]
    lines += [".control", "set num_threads=1"]
    for temperature in temperatures:
        lines += [f"option temp={temperature}", "op", f"echo leakage at {temperature} C",
                  *(f"print i(vleak{index})" for index in range(len(sizes)))]
    lines += [".endc", ".end"]

    # the kit's own ngspice settings, as the benches run with them
    shutil.copy(kit / "spinit", folder / ".spiceinit")
    (folder / "leak.sp").write_text("\n".join(lines) + "\n")
    run = subprocess.run(["ngspice", "-b", "leak.sp"], cwd=folder, capture_output=True, text=True,
                         timeout=300)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]

    results = {}
    parts = MARKER.split(run.stdout)[1:]
    for temperature, block in zip(parts[::2], parts[1::2]):
        temperature = int(temperature)
        values = {int(index): float(value) for index, value in CURRENT.findall(block)}
        assert sorted(values) == list(range(len(sizes))), f"missing currents at {corner} {temperature} C"
        results[temperature] = {size: values[index] for index, size in enumerate(sizes)}
    assert sorted(results) == sorted(temperatures), f"no operating point at {corner}"
    return results


@pytest.fixture(scope="module")
def sizes():
    return device_sizes(sequencer_cells(), kit_library())


@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_no_device_of_the_sequencers_leaks(tmp_path, sizes, corner):
    assert len(sizes) > 10
    results = off_currents(tmp_path, corner, CORNERS[corner], sizes)
    leaking = [f"{model} {width} um / {length} um at {temperature} C: {current * 1e9:.3g} nA"
               for temperature, currents in results.items()
               for (model, width, length), current in currents.items() if abs(current) > LEAKAGE_LIMIT]
    assert not leaking, "; ".join(leaking)


def test_the_ss_model_of_the_long_hvt_pfet_leaks(tmp_path):
    # the pfet of dlygate4sd3_1 that the flow keeps out, as a known answer of the check above
    size = ("pfet_01v8_hvt", 0.42, 0.5)
    assert size in device_sizes({"sky130_fd_sc_hd__dlygate4sd3_1"}, kit_library())
    slow = off_currents(tmp_path, "ss", (85, -40), [size])
    assert slow[85][size] == pytest.approx(1.28e-6, rel=0.2)
    assert slow[-40][size] == pytest.approx(0.27e-6, rel=0.2)
    (tmp_path / "tt").mkdir()
    typical = off_currents(tmp_path / "tt", "tt", (85,), [size])
    assert abs(typical[85][size]) < 1e-12


def test_an_unknown_or_garbled_cell_fails():
    with pytest.raises(ValueError, match="not in the kit"):
        device_sizes({"sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nonesuch_1"}, kit_library())
    with pytest.raises(ValueError, match="can't be read"):
        device_sizes({"sky130_fd_sc_hd__inv_1"}, ".subckt sky130_fd_sc_hd__inv_1 A Y\nR1 A Y 1\n.ends\n")
    for old, new in (("w=650000u l=150000u", "w=650000u"), ("w=650000u", "w=65O000u")):
        with pytest.raises(ValueError, match="can't be read"):
            device_sizes({"sky130_fd_sc_hd__inv_1"}, kit_library().replace(old, new))
