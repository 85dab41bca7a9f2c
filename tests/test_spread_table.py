import pytest

from ldd.errors import MeasurementError
from ldd.spread_table import main, read_figure, spread


def test_spread_of_known_values_in_both_orders():
    for values in ([1.5, 1.6, 1.7], [1.7, 1.6, 1.5]):
        mean, sigma, least, greatest = spread(values)
        assert mean == pytest.approx(1.6)
        assert sigma == pytest.approx(0.1)
        assert (least, greatest) == (1.5, 1.7)


def test_one_sample_has_no_spread():
    with pytest.raises(MeasurementError):
        spread([1.6])


def test_figure_must_be_printed_once(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("eye_v = 1.59\nswing_v = 1.612\n")
    assert read_figure(log, "swing_v") == 1.612
    log.write_text("swing_v = 1.6\nswing_v = 1.7\n")
    with pytest.raises(MeasurementError):
        read_figure(log, "swing_v")
    log.write_text("swing_v = lots\n")
    with pytest.raises(MeasurementError):
        read_figure(log, "swing_v")
    with pytest.raises(MeasurementError):
        read_figure(tmp_path / "absent.log", "swing_v")


def test_table_from_sample_folders(tmp_path):
    for sample, value in enumerate((1.58, 1.62, 1.60), start=1):
        folder = tmp_path / f"tt_sample_{sample}"
        folder.mkdir()
        (folder / "post.log").write_text(f"swing_v = {value}\n")
    output = tmp_path / "spread.rst"
    assert main(["--run", str(tmp_path), "--corner", "tt", "--samples", "3", "--figure", "swing_v", "--unit", "V",
                 "--command", "make mismatch-sigma", "--commit", "abc1234", "--output", str(output),
                 "--title", "Spread"]) == 0
    text = output.read_text()
    assert "     - 1.6000 V" in text and "     - 0.0200 V" in text and "     - 1.25%" in text
    assert main(["--run", str(tmp_path), "--corner", "tt", "--samples", "4", "--figure", "swing_v", "--unit", "V",
                 "--command", "make", "--commit", "abc", "--output", str(output), "--title", "Spread"]) == 1
