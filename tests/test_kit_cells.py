import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SEQUENCERS = (ROOT / "spice" / "ldd_seq_cosim.spice", ROOT / "build" / "flow" / "ldd_seq.spice")
KIT_CELL = re.compile(r"^x\S*\s.*\s(sky130_fd_sc_hd__\w+)\s*$", re.IGNORECASE | re.MULTILINE)


def kit_cells_in(path):
    return {cell.lower() for cell in KIT_CELL.findall(path.read_text())}


def test_every_kit_cell_of_the_sequencers_is_simulated_from_its_layout():
    entries = tomllib.loads((ROOT / "signoff" / "ldd.toml").read_text()).get("cell", [])
    extracted = {entry["name"] for entry in entries
                 if entry.get("parasitics") == "c" and entry.get("schematic") == ""}
    used = set().union(*(kit_cells_in(path) for path in SEQUENCERS))
    assert len(used) > 10
    assert used <= extracted
    assert extracted <= used
