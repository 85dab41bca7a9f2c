import re
from pathlib import Path

import pytest

BENCHES = sorted((Path(__file__).parent.parent / "benches").glob("*.sp"))


@pytest.mark.parametrize("deck", BENCHES, ids=lambda path: path.stem)
def test_deck_writes_only_the_saved_nodes(deck):
    text = deck.read_text()
    assert re.search(r"(?m)^\.include \.\./build/saves/nodes\.spice$", text)
    assert not re.search(r"(?im)^\s*\.?save\b", text)
    assert re.search(rf"(?m)^write {deck.stem}\.raw$", text)


def test_three_benches():
    assert [deck.stem for deck in BENCHES] == ["eye", "pdown", "wake"]
