from pathlib import Path

import pytest

from ldd.errors import MeasurementError
from ldd.netlist import evaluate, parse_number, read_deck, split_tokens

CASES = Path(__file__).parent / "cases" / "netlist"
KIT = CASES / "kit"


def deck(name="run.sp"):
    return read_deck(CASES / name, kit_root=KIT)


def test_flattened_devices():
    devices = deck().devices()
    found = [(device.name, device.model, device.drain, device.gate, device.source, device.bulk)
             for device in devices]
    assert found == [
        ("xdut.xcore.xm1", "sky130_fd_pr__nfet_01v8", "xdut.mid", "in", "0", "0"),
        ("xdut.xcore.xm2", "sky130_fd_pr__pfet_01v8_hvt", "xdut.mid", "in", "vdd18", "vdd18"),
        ("xdut.xcore.m3", "sky130_fd_pr__special_nfet_01v8", "xdut.mid", "in", "xdut.xcore.inner", "0"),
        ("xdut.xcore.xm4", "sky130_fd_pr__pfet_01v8", "xdut.mid", "in", "vdd18", "vdd18"),
        ("xdut.xlvt", "sky130_fd_pr__nfet_01v8_lvt", "out", "in", "vglobal", "0"),
    ]


def test_parameters_last_definition_wins():
    netlist = deck()
    assert netlist.parameter("tbit") == pytest.approx(400e-12)
    assert netlist.parameter("PRBS_START") == pytest.approx(10e-9)
    assert netlist.parameter("span") == pytest.approx(10.8e-9)
    assert netlist.parameter("settle") == pytest.approx(2.2e-9)
    assert netlist.parameter("vbias") == pytest.approx(0.9)


def test_missing_parameter_fails():
    with pytest.raises(MeasurementError, match="en_rise1"):
        deck().parameter("en_rise1")


def test_numbers_and_expressions():
    assert parse_number("1meg") == 1e6
    assert parse_number("800ps") == pytest.approx(800e-12)
    assert parse_number("10n") == pytest.approx(10e-9)
    assert parse_number("2.5e-3m") == pytest.approx(2.5e-6)
    assert parse_number("3") == 3.0
    assert evaluate("-(a + 2) * 3 / 4", {"a": 2.0}.get) == -3.0
    for text in ("1 +", "2 ** 3", "a b", "(1"):
        with pytest.raises(ValueError):
            evaluate(text, {"a": 1.0}.get)


def test_tokens_keep_braces_and_join_assignments():
    assert split_tokens("x1 a b cell W = {w * 2} l='3'") == ["x1", "a", "b", "cell", "W={w * 2}", "l='3'"]


@pytest.mark.parametrize("name, message", [
    ("bad_line.sp", "unparsable"),
    ("missing_include.sp", "missing"),
    ("port_mismatch.sp", "4 ports, 3 nodes"),
    ("undefined_cell.sp", "lost_cell"),
    ("unclosed.sp", "no .ends"),
    ("short_mos.sp", "four nodes"),
])
def test_bad_netlists_fail(name, message):
    with pytest.raises(MeasurementError, match=message):
        deck(name).devices()


def test_unreadable_parameter_fails():
    with pytest.raises(MeasurementError, match="prbs_start"):
        deck("bad_parameter.sp").parameter("prbs_start")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        read_deck(tmp_path, kit_root=KIT)


def test_kit_root_is_needed_to_skip_the_kit(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(MeasurementError, match="PDK_ROOT"):
        read_deck(CASES / "run.sp")


def test_wrong_kit_root_reads_kit_lines_as_missing_files():
    with pytest.raises(MeasurementError, match="models_fet.spice is missing"):
        read_deck(CASES / "run.sp", kit_root=CASES / "nokit")
