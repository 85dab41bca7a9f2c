import tomllib
from pathlib import Path

ROOT = Path(__file__).parent.parent


def load(path):
    return tomllib.loads((ROOT / path).read_text())


def test_crossings_take_cells_and_benches_from_signoff():
    assert load("sweeps/crossings.toml")["include"] == "signoff/ldd.toml"
    assert "library" not in load("sweeps/crossings.toml")


def test_mismatch_copy_equals_signoff():
    copy, signoff, limits = load("sweeps/mismatch_worst.toml"), load("signoff/ldd.toml"), \
        load("signoff/ldd.limits.toml")
    for key in ("library", "models", "bench", "cell"):
        assert copy.get(key) == signoff.get(key), key
    assert (copy["kind"], copy["kit"]) == (limits["kind"], limits["kit"])
    locked_corners = {corner["name"]: corner for corner in limits["corner"]}
    for corner in copy["corner"]:
        assert corner == locked_corners[corner["name"]]
    locked_rows = {row["name"]: row for row in limits["spec"]}
    for row in copy["spec"]:
        locked = locked_rows[row["name"]]
        for key in ("figure", "min", "max", "unit"):
            assert row.get(key) == locked.get(key), (row["name"], key)
        assert row["samples"] == 6
        assert "at" not in row and "corners" not in row
    swept = {row["name"] for row in limits["spec"]
             if row.get("samples") and row["figure"].split(".")[0] in ("eye", "wake", "pdown")}
    assert {row["name"] for row in copy["spec"]} == swept


def test_routed_pdown_differs_from_pdown_only_in_its_sequencer():
    pdown = (ROOT / "benches" / "pdown.sp").read_text().splitlines()
    routed = (ROOT / "sweeps" / "pdown_routed.sp").read_text().splitlines()
    changed = [(old, new) for old, new in zip(pdown[1:], routed[1:]) if old != new]
    assert len(pdown) == len(routed)
    assert changed == [(".include ../spice/ldd_seq_cosim.spice", ".include ../build/flow/ldd_seq.spice"),
                       (".include board.spice", ".include ../benches/board.spice"),
                       (".include fixture.spice", ".include ../benches/fixture.spice"),
                       (".include ../build/saves/nodes.spice", ".include ../build/saves/pdown_routed/nodes.spice")]
    config = load("sweeps/pdown_routed.toml")
    assert config["include"] == "signoff/ldd.toml"
    assert [bench["deck"] for bench in config["bench"]] == ["sweeps/pdown_routed.sp"]
