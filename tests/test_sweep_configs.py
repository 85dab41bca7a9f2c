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

