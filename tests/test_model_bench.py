import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ldd import model_bench
from ldd.errors import MeasurementError
from ldd.eye import measure_eye
from ldd.prbs import PRBS7_PERIOD, prbs7

ROOT = Path(__file__).resolve().parents[1]
OSDI = ROOT / "build" / "model" / "ldd_model.osdi"


def test_analog_subckt_keeps_the_blocks_and_loads_and_drops_the_sequencer():
    text = model_bench.analog_subckt((ROOT / "spice" / "ldd_top.spice").read_text())
    lines = text.splitlines()
    assert model_bench.ANALOG_LINE in lines and ".ends ldd_analog" in lines
    assert not [line for line in lines if line.lower().startswith("xseq")]
    for name in ("xbias ", "xinbuf ", "xpredrv ", "xgdrv ", "xcore ", "cwire_mute ", "cwire_vbn "):
        assert [line for line in lines if line.startswith(name)], name


def test_analog_subckt_of_a_garbled_top_fails():
    top = (ROOT / "spice" / "ldd_top.spice").read_text()
    with pytest.raises(MeasurementError, match="exactly once"):
        model_bench.analog_subckt(top.replace(".subckt ldd_top", ".subckt ldd_other"))
    with pytest.raises(MeasurementError, match="sequencer"):
        model_bench.analog_subckt(top.replace("xseq ", "* xseq "))


def test_sequencer_text_names_the_project(tmp_path):
    text = model_bench.sequencer_text("sim_args=[\"$ROOT/build/seq/ldd_seq.vvp\"]")
    assert "sim_args=[\"project/build/seq/ldd_seq.vvp\"]" in text
    assert text == text.lower()
    model_bench.link_project(tmp_path)
    model_bench.link_project(tmp_path)
    assert (tmp_path / "project").resolve() == ROOT.resolve()
    with pytest.raises(MeasurementError, match="ROOT"):
        model_bench.sequencer_text("sim_args=[\"ldd_seq.vvp\"]")


def test_printed_reads_one_value(tmp_path):
    log = tmp_path / "output.log"
    log.write_text("c_p = 1.725e-13\nc_n = 1.700e-13\n")
    assert model_bench.printed(log, "c_p") == pytest.approx(1.725e-13)
    log.write_text("c_p = 1e-13\nc_p = 2e-13\n")
    with pytest.raises(MeasurementError, match="2 times"):
        model_bench.printed(log, "c_p")
    log.write_text("c_p = nonsense\n")
    with pytest.raises(MeasurementError, match="nonsense"):
        model_bench.printed(log, "c_p")
    with pytest.raises(MeasurementError, match="0 times"):
        model_bench.printed(log, "c_n")


def test_prbs31_events_centre_the_edges():
    rows = model_bench.prbs31_events([1, 1, 0, 1], 10e-9, 800e-12, 60e-12).splitlines()
    assert rows[0] == "0 1s 0s"
    assert [float(row.split()[0]) for row in rows[1:]] == pytest.approx([11.57e-9, 12.37e-9])
    assert [row.split()[1:] for row in rows[1:]] == [["0s", "1s"], ["1s", "0s"]]


def test_card_lists_every_parameter():
    text = model_bench.card({"ratio_modulation": 154.9, "tau_edge": 2.6e-11})
    assert text == ".model ldd_model_card ldd_model (ratio_modulation=154.9 tau_edge=2.6e-11)\n"


def test_a_failing_deck_fails_the_bench(tmp_path):
    with pytest.raises(MeasurementError, match="broken.sp failed"):
        model_bench.run(tmp_path, "broken.sp", "broken\nr1 a 0 nomodel_xyz\n.op\n.end\n")


def test_bench_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    completed = subprocess.run([sys.executable, "-m", "ldd.model_bench", "model"], cwd=ROOT,
                               capture_output=True, text=True)
    assert completed.returncode == 1
    assert "SIGNOFF_DIR" in completed.stderr and completed.stdout == ""


@pytest.mark.parametrize("data, sinking, idle", [(("1.8", "1.6"), "outp", "outn"),
                                                  (("1.6", "1.8"), "outn", "outp")])
def test_model_sinks_the_mirrored_current_on_the_side_of_the_data(tmp_path, data, sinking, idle):
    lines = ["model dc", "v18 vdd18 0 1.8", "v33 vdd33 0 3.3", "ven en 0 1.8", "vlow low 0 0",
             "iref 0 iref 100u", f"vp dinp 0 {data[0]}", f"vn dinn 0 {data[1]}",
             "nmodel dinp dinn iref en low low outp outn vdd18 vdd33 0 card",
             ".model card ldd_model (r_reference=6k ratio_modulation=150 ratio_standing=1 v_limit=0.02)",
             "rp outp vdd33 50", "rn outn vdd33 50",
             ".control", f"pre_osdi {OSDI}", "op", "print v(outp) v(outn) v(iref)", ".endc", ".end"]
    (tmp_path / "run.sp").write_text("\n".join(lines) + "\n")
    completed = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True,
                               env={"PATH": "/usr/local/bin:/usr/bin:/bin", "HOME": str(tmp_path)})
    assert completed.returncode == 0, completed.stdout[-2000:]
    values = {name: float(value) for name, value
              in re.findall(r"^(v\(\w+\)) = (\S+)$", completed.stdout, re.MULTILINE)}
    assert values["v(iref)"] == pytest.approx(0.6, rel=1e-3)
    assert 3.3 - values[f"v({sinking})"] == pytest.approx(50 * 151 * 100e-6, rel=0.01)
    assert 3.3 - values[f"v({idle})"] == pytest.approx(50 * 1 * 100e-6, rel=0.01)


def test_stopped_clock_fixture_limits_only_the_clock():
    text = ("vclock clock_source 0 pulse(0 {vdd} 0 100p 100p {tclk/2-100p} {tclk})\n"
            "vreset reset_source 0 pwl(0 0 2n 0 2.1n {vdd})\n")
    lines = model_bench.stopped_clock_fixture(text, 8).splitlines()
    assert lines[0] == "vclock clock_source 0 pulse(0 {vdd} 0 100p 100p {tclk/2-100p} {tclk} 8)"
    assert lines[1] == "vreset reset_source 0 pwl(0 0 2n 0 2.1n {vdd})"


def test_stopped_clock_fixture_needs_one_clock():
    with pytest.raises(MeasurementError):
        model_bench.stopped_clock_fixture("vreset reset_source 0 dc 0\n", 8)
    with pytest.raises(MeasurementError):
        model_bench.stopped_clock_fixture("vclock a 0 dc 0\n", 8)


def prbs7_wave(offsets, tbit=800e-12, start=4e-9, edge=60e-12):
    """Two PRBS7 periods of +-0.8 V with 60 ps ramps, each boundary in offsets moved by its value."""
    bits = prbs7(2 * PRBS7_PERIOD)
    levels = np.where(bits > 0, 0.8, -0.8)
    points, values = [0.0], [levels[0]]
    for index in np.nonzero(np.diff(bits))[0] + 1:
        boundary = start + index * tbit + offsets.get(int(index), 0.0)
        points += [boundary - edge / 2, boundary + edge / 2]
        values += [levels[index - 1], levels[index]]
    stop = start + len(bits) * tbit + 2e-9
    time = np.arange(0.0, stop, 2e-12)
    return bits, time, np.interp(time, points + [stop], values + [levels[-1]])


def second_period_changes():
    bits = prbs7(2 * PRBS7_PERIOD)
    return [index for index in range(PRBS7_PERIOD, 2 * PRBS7_PERIOD) if bits[index] != bits[index - 1]]


def jitter_of(offsets):
    bits, time, values = prbs7_wave(offsets)
    eye = measure_eye(time, values, bits, 4e-9, 800e-12)
    return model_bench.crossing_jitter(time, values, eye)


def test_crossing_jitter_of_clean_crossings_is_zero():
    assert jitter_of({}) == pytest.approx(0.0, abs=0.1e-12)


@pytest.mark.parametrize("early, late", [(0, 1), (1, 0), (-1, 20), (20, -1)])
def test_crossing_jitter_is_the_spread_of_the_moved_boundaries(early, late):
    changes = second_period_changes()
    offsets = {changes[early]: -6e-12, changes[late]: 9e-12}
    assert jitter_of(offsets) == pytest.approx(15e-12, abs=0.2e-12)
    doubled = {index: 2 * offset for index, offset in offsets.items()}
    assert jitter_of(doubled) == pytest.approx(30e-12, abs=0.2e-12)


def test_crossing_jitter_leaves_out_the_first_period():
    bits = prbs7(2 * PRBS7_PERIOD)
    first_period = [index for index in range(1, PRBS7_PERIOD) if bits[index] != bits[index - 1]]
    assert jitter_of({first_period[10]: 40e-12, second_period_changes()[3]: 5e-12}) == pytest.approx(
        5e-12, abs=0.2e-12)


def test_crossing_jitter_of_a_garbled_run_fails():
    bits, time, values = prbs7_wave({})
    eye = measure_eye(time, values, bits, 4e-9, 800e-12)
    glitch = values.copy()
    centre = eye.centres[PRBS7_PERIOD + 10]
    glitch[np.abs(time - centre) < 20e-12] *= -1
    with pytest.raises(MeasurementError, match="zero crossings"):
        model_bench.crossing_jitter(time, glitch, eye)
    broken = values.copy()
    broken[len(broken) // 2] = np.nan
    with pytest.raises(MeasurementError, match="not finite"):
        model_bench.crossing_jitter(time, broken, eye)
    short = time < eye.centres[2 * PRBS7_PERIOD - 10]
    with pytest.raises(MeasurementError, match="does not cover"):
        model_bench.crossing_jitter(time[short], values[short], eye)


def figures(**changes):
    values = dict(swing=1.6, eye=1.5, rise=60e-12, fall=58e-12, wake=24e-9, jitter=1e-12, power=84e-3, cpu=10.0)
    values.update(changes)
    return model_bench.PatternFigures(**values)


def test_agreement_of_known_figures():
    found = dict(model_bench.agreement(figures(swing=1.616, eye=1.47, wake=25.2e-9, jitter=2.5e-12, cpu=2.0),
                                       figures()))
    assert found["swing_error_pct"] == pytest.approx(1.0)
    # 1.47 V at a swing of 1.616 V is 1.4554 V at the transistors' 1.6 V, 2.97% under their 1.5 V
    assert found["eye_error_pct"] == pytest.approx(100 * (1.47 * 1.6 / 1.616 - 1.5) / 1.5)
    assert found["eye_error_pct"] == pytest.approx(-2.970, abs=1e-3)
    assert found["wake_error_ns"] == pytest.approx(1.2)
    assert found["jitter_error_ps"] == pytest.approx(1.5)
    assert found["cpu_ratio"] == pytest.approx(5.0)


def test_agreement_keeps_the_sign_of_each_error():
    model, transistors = figures(eye=1.45, wake=23e-9, jitter=0.4e-12), figures()
    forward, backward = dict(model_bench.agreement(model, transistors)), dict(model_bench.agreement(transistors,
                                                                                                   model))
    assert forward["wake_error_ns"] == pytest.approx(-1.0) and backward["wake_error_ns"] == pytest.approx(1.0)
    assert forward["jitter_error_ps"] == pytest.approx(-0.6) and backward["jitter_error_ps"] == pytest.approx(0.6)
    assert forward["eye_error_pct"] == pytest.approx(-3.333, abs=1e-3)
    assert backward["eye_error_pct"] == pytest.approx(3.448, abs=1e-3)


def test_scaled_eye_error_ignores_a_fitted_swing():
    assert dict(model_bench.agreement(figures(swing=3.2, eye=3.0), figures()))["eye_error_pct"] == pytest.approx(0.0)
    assert dict(model_bench.agreement(figures(swing=0.8, eye=0.7), figures()))["eye_error_pct"] == pytest.approx(
        -6.667, abs=1e-3)


@pytest.mark.parametrize("model, transistors", [(figures(), figures(eye=0.0)), (figures(), figures(eye=-0.2)),
                                                (figures(swing=0.0), figures()),
                                                (figures(), figures(swing=math.nan))])
def test_agreement_needs_an_open_eye_and_a_swing(model, transistors):
    with pytest.raises(MeasurementError, match="positive value"):
        model_bench.agreement(model, transistors)
