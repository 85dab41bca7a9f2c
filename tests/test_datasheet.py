from types import SimpleNamespace

import numpy as np
import pytest

from ldd import datasheet
from ldd.errors import MeasurementError
from ldd.sweep_table import Value


def value(row, corner, number, sample=None):
    return Value(row, corner, (), sample, number, "schematic")


def test_muted_output_reads_only_the_muted_window():
    time = np.linspace(0, 10e-9, 101)
    differential = np.zeros_like(time)
    differential[time < 1e-9] = 0.5
    differential[(time > 3e-9) & (time < 4e-9)] = -0.07
    differential[(time > 4.5e-9) & (time < 5e-9)] = 0.05
    differential[time > 6e-9] = 0.8
    mute = np.where(time < 6e-9, 1.8, 0.0)
    assert datasheet.muted_output(time, differential, mute, 2e-9, 0.9) == pytest.approx(0.07)


def test_muted_output_needs_a_release():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(MeasurementError, match="never released"):
        datasheet.muted_output(time, np.zeros(11), np.full(11, 1.8), 2e-9, 0.9)


def test_block_of():
    assert datasheet.block_of("xdut.xcore.x3") == "ldd_core"
    assert datasheet.block_of("XDUT.XSEQ.XMUTE.MN") == "sequencer cells"
    for name in ("xdut.xother.m1", "m1", "xload_p.m1"):
        with pytest.raises(MeasurementError):
            datasheet.block_of(name)


def test_merge_peaks_keeps_the_largest_in_either_order():
    first = {"ldd_core": 1.5, "ldd_bias": 1.9}
    second = {"ldd_core": 1.7, "ldd_bias": 1.2, "ldd_gdrv": 1.1}
    expected = {"ldd_core": 1.7, "ldd_bias": 1.9, "ldd_gdrv": 1.1}
    assert datasheet.merge_peaks([first, second]) == expected
    assert datasheet.merge_peaks([second, first]) == expected


def test_characteristic_values_over_corners_and_samples():
    characteristic = datasheet.Characteristic("eye", "", ("eye_opening", "eye_opening_mismatch"), "")
    values = [value("eye_opening", "tt", 1.55), value("eye_opening", "ss_cold", 1.45),
              value("eye_opening_mismatch", "tt", 1.73, sample=1), value("power", "tt", 84.0)]
    for ordered in (values, values[::-1]):
        assert datasheet.characteristic_values(ordered, characteristic) == (1.45, 1.55, 1.73, 3)


def test_characteristic_values_typical_is_not_a_sample():
    characteristic = datasheet.Characteristic("eye", "", ("eye_opening_mismatch",), "")
    values = [value("eye_opening_mismatch", "tt", 1.7, sample=1)]
    assert datasheet.characteristic_values(values, characteristic)[1] is None


def test_characteristic_values_missing_row_fails():
    characteristic = datasheet.Characteristic("jitter", "", ("isi_jitter",), "")
    with pytest.raises(MeasurementError, match="isi_jitter"):
        datasheet.characteristic_values([value("power", "tt", 84.0)], characteristic)


def test_worst_eye_corner_in_either_order():
    values = [value("eye_opening", "tt", 1.55), value("eye_opening", "ff_cold", 1.47),
              value("eye_opening", "ss_cold", 1.45), value("eye_opening", "tt", 1.2, sample=2)]
    assert datasheet.worst_eye_corner(values) == "ss_cold"
    assert datasheet.worst_eye_corner(values[::-1]) == "ss_cold"
    with pytest.raises(MeasurementError):
        datasheet.worst_eye_corner([value("power", "tt", 84.0)])


def test_printed_figure(tmp_path):
    (tmp_path / "post.log").write_text("idd_settled_ua = 3.5\nidd_ua = 4.25\nstress_v = 1.9\n")
    assert datasheet.printed_figure(tmp_path, "idd_ua") == 4.25
    with pytest.raises(MeasurementError, match="prints no wake_ns"):
        datasheet.printed_figure(tmp_path, "wake_ns")


def test_printed_figure_garbled_or_missing(tmp_path):
    (tmp_path / "post.log").write_text("idd_ua = four\n")
    with pytest.raises(MeasurementError):
        datasheet.printed_figure(tmp_path, "idd_ua")
    with pytest.raises(MeasurementError, match="can't read"):
        datasheet.printed_figure(tmp_path / "absent", "idd_ua")


def test_characteristics_table_lists_the_limit_and_the_range(monkeypatch):
    monkeypatch.setattr(datasheet, "CHARACTERISTICS",
                        (datasheet.Characteristic("Active power", "tt", ("power",), "transistors"),))
    text = datasheet.characteristics_table([value("power", "tt", 84.07)], {"power": (None, 130.0)},
                                           {"power": "mW"}, "from a run",
                                           [("Muted output", "", {"tt": 67.0, "ss_cold": 102.0}, "mV", "")])
    assert "     - at most 130\n" in text
    assert "     - 84.07\n" in text
    assert "   * - Muted output\n     - \n     - 67\n     - 67\n     - 102\n" in text


def test_greatest_point_names_corner_supply_and_sample_in_either_order():
    characteristic = datasheet.Characteristic("power-down", "", ("pd_current_corners", "pd_current"), "",
                                              names_greatest=True)
    values = [value("pd_current_corners", "ss_hot", 4.8), value("pd_current_corners", "tt", 3.9),
              Value("pd_current", "ff_hot", (("vdd", "1.89"),), 3, 6.2, "schematic"),
              value("eye_opening", "tt", 9.0)]
    for ordered in (values, values[::-1]):
        assert datasheet.greatest_point(ordered, characteristic) == "ff_hot, vdd 1.89 V, sample 3"
    values[2] = Value("pd_current", "ff_hot", (("vdd", "1.89"),), 3, 4.1, "schematic")
    assert datasheet.greatest_point(values, characteristic) == "ss_hot"


def test_block_peaks_leave_out_the_bench_and_keep_the_largest():
    devices = [SimpleNamespace(name=name) for name in
               ("xdut.xcore.x3", "xreference.xdiode", "xdut.xcore.x5", "xdut.xbias.xmpath")]
    peaks = np.array([[1.2, 0.3, 0.1], [1.95, 1.0, 0.2], [0.4, 1.7, 0.9], [0.1, 1.1, 0.5]])
    stress = SimpleNamespace(devices=devices, peaks=peaks)
    assert datasheet.block_peaks(stress) == {"ldd_core": pytest.approx(1.7), "ldd_bias": pytest.approx(1.1)}
    stress.devices = devices[:3] + [SimpleNamespace(name="xdut.xother.m1")]
    with pytest.raises(MeasurementError, match="no block"):
        datasheet.block_peaks(stress)


def test_limit_text_of_one_and_of_two_bounds():
    limits = {"eye": (1.0, None), "rise": (None, 200.0), "swing": (1.52, 1.68)}
    assert datasheet.limit_text(limits, "eye") == "at least 1"
    assert datasheet.limit_text(limits, "rise") == "at most 200"
    assert datasheet.limit_text(limits, "swing") == "1.52 to 1.68"


def write_codes(folder, text):
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(text)


def test_code_currents_of_a_corner(tmp_path):
    values = [8.0 + 0.8 * code for code in range(16)]
    write_codes(tmp_path / "spec" / "imod" / "tt",
                "step_min_ma = 0.8\nmodulation current of codes 0 to 15 in mA: " + " ".join(map(str, values)) + "\n")
    assert datasheet.code_currents_of(tmp_path, "tt") == values


def test_code_currents_short_garbled_or_missing(tmp_path):
    write_codes(tmp_path / "spec" / "imod" / "tt", "modulation current of codes 0 to 15 in mA: 8 8.8 9.6\n")
    write_codes(tmp_path / "spec" / "imod" / "ss_cold", "modulation current of codes 0 to 15 in mA: 8 x\n")
    write_codes(tmp_path / "spec" / "imod" / "ff_hot", "step_min_ma = 0.8\n")
    for corner in ("tt", "ss_cold", "ff_hot", "ss_hot"):
        with pytest.raises(MeasurementError):
            datasheet.code_currents_of(tmp_path, corner)


def test_modulation_table_least_and_greatest_in_either_order():
    low = [8.0 + 0.8 * code for code in range(16)]
    high = [value + 0.5 for value in low]
    for currents in ({"tt": low, "ff_hot": high}, {"ff_hot": high, "tt": low}):
        rows = datasheet.modulation_table(currents, "source").splitlines()
        at = rows.index("   * - 15")
        assert rows[at + 1:at + 5] == ["     - 20.000", "     - 20.000", "     - 20.500", "     - 20.0"]
