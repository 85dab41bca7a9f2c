import re
from pathlib import Path

import pytest

DECKS = sorted((Path(__file__).parent.parent / "benches").glob("*.sp"))
MACRO_BENCHES = [deck for deck in DECKS if "\n.include ../spice/ldd_top.spice\n" in deck.read_text()]


@pytest.mark.parametrize("deck", MACRO_BENCHES, ids=lambda path: path.stem)
def test_deck_writes_only_the_saved_nodes(deck):
    text = deck.read_text()
    assert re.search(r"(?m)^\.include \.\./build/saves/(pdown/)?nodes\.spice$", text)
    assert not re.search(r"(?im)^\s*\.?save\b", text)
    assert re.search(rf"(?m)^write {deck.stem}\.raw$", text)


def test_macro_benches():
    assert [deck.stem for deck in MACRO_BENCHES] == ["eye", "imod", "pdown", "startup", "wake"]


@pytest.mark.parametrize("deck", MACRO_BENCHES, ids=lambda path: path.stem)
def test_sequencer_of_each_macro_bench(deck):
    text = deck.read_text()
    routed = deck.stem == "pdown"
    assert (".include ../build/flow/ldd_seq.spice" in text) == routed
    assert (".include ../spice/ldd_seq_cosim.spice" in text) != routed
    assert (".include ../build/saves/pdown/nodes.spice" in text) == routed


@pytest.mark.parametrize("deck", sorted(set(DECKS) - set(MACRO_BENCHES)), ids=lambda path: path.stem)
def test_block_bench_writes_a_raw_file_only_of_saved_nodes(deck):
    text = deck.read_text()
    if re.search(r"(?im)^\s*write\b", text):
        assert re.search(r"(?m)^save v\(", text)
        assert re.search(rf"(?m)^write {deck.stem}\.raw$", text)
