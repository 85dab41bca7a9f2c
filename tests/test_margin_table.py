import pytest

from ldd.errors import MeasurementError
from ldd.margin_table import read_margins, table


def write_log(path, margins):
    path.write_text("Doing analysis\n" + "".join(f"margin_{name} = {value}\n" for name, value in margins.items()))
    return path


def test_margins_are_read_in_order(tmp_path):
    log = write_log(tmp_path / "run.log", {"load": 0.12, "copy": 0.08, "least_v": 0.08})
    assert list(read_margins(log).items()) == [("load", 0.12), ("copy", 0.08), ("least_v", 0.08)]


def test_least_over_corners_in_both_orders(tmp_path):
    first = {"load": 0.12, "copy": 0.08, "least_v": 0.08}
    second = {"load": 0.05, "copy": 0.2, "least_v": 0.05}
    for runs in ({"tt": first, "ff_hot": second}, {"ff_hot": second, "tt": first}):
        rows = table(runs, "make bias-margins", "abc1234").splitlines()
        load = rows.index("   * - Mload")
        assert rows[load + 1:load + 4] == [f"     - {runs[corner]['load'] * 1e3:.0f}" for corner in runs] + ["     - 50"]
        copy = rows.index("   * - Mcopy")
        assert rows[copy + 3] == "     - 80"


def test_missing_and_garbled_logs_fail(tmp_path):
    with pytest.raises(MeasurementError):
        read_margins(tmp_path / "absent.log")
    (tmp_path / "empty.log").write_text("no margins here\n")
    with pytest.raises(MeasurementError):
        read_margins(tmp_path / "empty.log")
    (tmp_path / "bad.log").write_text("margin_load = nan?\nmargin_least_v = 0.1\n")
    with pytest.raises(MeasurementError):
        read_margins(tmp_path / "bad.log")


def test_corners_with_other_devices_fail():
    with pytest.raises(MeasurementError):
        table({"tt": {"load": 0.1, "least_v": 0.1}, "ss_cold": {"copy": 0.1, "least_v": 0.1}}, "make", "abc")


def line_log(path, taus):
    text = ""
    for name, (normal, fast) in taus.items():
        for strength, tau in (("normal", normal), ("fast", fast)):
            text += f"line_{name}_{strength}_pf = 2\nline_{name}_{strength}_ms = {2 / tau}\nline_{name}_{strength}_ns = {tau}\n"
    path.write_text(text)
    return path


def test_line_time_constants_per_corner(tmp_path):
    from ldd.margin_table import line_table, read_lines
    runs = {"tt": read_lines(line_log(tmp_path / "tt.log", {"vbn": (4.0, 0.5), "pgate": (1.0, 1.0)})),
            "ss_cold": read_lines(line_log(tmp_path / "ss.log", {"vbn": (8.0, 1.0), "pgate": (2.0, 2.0)}))}
    rows = line_table(runs).splitlines()
    vbn = rows.index("   * - vbn")
    assert rows[vbn + 1:vbn + 5] == ["     - 2.00", "     - 0.50 / 4.00", "     - 4.00 / 0.50", "     - 8.00 / 1.00"]


def test_line_without_time_constant_fails(tmp_path):
    from ldd.margin_table import read_lines
    (tmp_path / "short.log").write_text("line_vbn_normal_pf = 2\nline_vbn_normal_ms = 1\n")
    with pytest.raises(MeasurementError):
        read_lines(tmp_path / "short.log")
    with pytest.raises(MeasurementError):
        read_lines(tmp_path / "absent.log")
