import os
import subprocess
from pathlib import Path

import pytest

INVERTER_CHAIN = Path(__file__).parent / "cases" / "inverter_chain.spice"
KIT_FILES = ["continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
             "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
             "continuous/models_fet.spice", "corners/tt.spice"]


@pytest.fixture
def simulate_at_tt():
    """Run ngspice in a folder on a deck of the given lines, after the kit's tt models."""
    def simulate(folder, lines):
        kit = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined"
        header = ["* run at tt", ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1",
                  ".param process_mc_factor=1 mismatch_factor=1"]
        header += [f".include {kit / name}" for name in KIT_FILES]
        (folder / "run.sp").write_text("\n".join(header + lines))
        completed = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                                   text=True, timeout=120)
        assert completed.returncode == 0, completed.stdout[-2000:]
    return simulate
