import math
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import characterise
from .errors import MeasurementError
from .eye import SECOND_PERIOD, average_power, measure_edges, measure_eye, slowest
from .prbs import PRBS7_PERIOD, PRBS31_WINDOW, prbs7, prbs31
from .raw import open_transient, read_plots
from .wake import Burst, measure_wake
from .waveform import sample

ROOT = Path(__file__).resolve().parents[1]
TOP = ROOT / "spice" / "ldd_top.spice"
MODEL_TOP = ROOT / "model" / "ldd_top.spice"
SEQUENCER = ROOT / "spice" / "ldd_seq_cosim.spice"
# ngspice lowers the case of sim_args, and ngspice runs in the run folder, so d_cosim finds the
# compiled model through this link whatever the case of the project's path.
PROJECT_LINK = "project"
BOARD = ROOT / "benches" / "board.spice"
FIXTURE = ROOT / "benches" / "fixture.spice"
PRBS7_STIMULUS = ROOT / "build" / "stimulus" / "prbs7_data.spice"

TOP_LINE = ".subckt ldd_top DINP DINN CLK EN RST_N IMOD3 IMOD2 IMOD1 IMOD0 IREF OUTP OUTN VDD18 VDD33 VSS"
ANALOG_LINE = (".subckt ldd_analog DINP DINN bias_en fast_charge mute IMOD3 IMOD2 IMOD1 IMOD0 IREF OUTP OUTN "
               "VDD18 VDD33 VSS")

TBIT = 800e-12
EN_RISE = 8.5e-9
PATTERN_START = 4e-9
# The pattern runs clock the sequencer at twice the specified rate, so that mute is released
# 15.5 ns after EN while the bias lines still settle. At 8 ns the wake-up is the count and the
# mute release, and tau_mute is fitted to that release.
PATTERN_CLOCK = 4e-9
PRBS31_START = 48e-9
# bits of the PRBS31 window left out of jitter and eye, while the bias lines settle after wake-up
PRBS31_SKIP = 64
DATA_EDGE = 60e-12
AC_FREQUENCY = 1e9

# step deck: mute release, data fall, data rise, end
STEP_TIMES = (1e-9, 6e-9, 8e-9, 10e-9)
WAKE_EDGE = 2e-9
# fast charge ends once both lines have settled, and the shared line's decay after it is sampled twice
FAST_OFF = 32e-9
FAST_WAKE_STOP = 80e-9
DECAY_SAMPLES = (4e-9, 12e-9)
# a release of fast charge that raises the shared line by less than this share of its level is no kick
KICK_FLOOR = 0.02
# VBN's fast charge adds four times its normal current into four times its normal diode
FAST_STRENGTH = 5
# an overshoot of the shared line after BIAS_EN under this share of its level is none
OVERSHOOT_FLOOR = 0.01
# the tail threshold's default in model/ldd_model.va, and the shortest time constant that the card takes
DEFAULT_THETA_TAIL = 0.75
TAU_FLOOR = 0.5e-9
# the reference's overshoot after bias_en is sampled this long after the output first reaches 90%
ENABLE_SAMPLES = (3e-9, 13e-9)
NORMAL_WAKE_STOP = 200e-9
SHARED_LINE = "xdut.vbn"
CORE_LINE = "xdut.vbc_core"
EDGE_TAUS = (2e-12, 4e-12, 8e-12, 12e-12, 16e-12, 24e-12, 32e-12, 48e-12, 64e-12, 96e-12, 128e-12,
             192e-12)
EDGE_FIT_TIMES = (2e-9, 4e-9, 6e-9)

# CLK stops after this many periods in the prbs31 deck, once the wake-up count is done. The model
# has no path from CLK, and the co-simulated sequencer's clock events would otherwise set the run
# time of the long window.
PRBS31_CLOCK_PERIODS = 8

# fixed parameters of the model, not characterised
FIXED = {"t_off": 1e-9, "smooth": 0.01, "mirror_onset": 0.9, "rate_floor": 1e-3, "v_logic": 0.05,
         "v_compliance": 0.3}
# the kit inverter's output crosses VDD18/2 about this long after its input ramp starts
WAKE_DELAY = 150e-12


@dataclass
class Environment:
    folder: Path
    header: Path
    netlist: Path
    vdd: float

    @classmethod
    def from_os(cls):
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
                   if not os.environ.get(name)]
        if missing:
            raise MeasurementError(f"{', '.join(missing)} not set; the bench runs under signoff")
        return cls(Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]),
                   Path(os.environ["SIGNOFF_NETLIST"]), float(os.environ["SIGNOFF_VDD"]))


def analog_subckt(top_text):
    """The five analog blocks of ldd_top with their wire loads, the sequencer lines made ports."""
    lines = top_text.splitlines()
    if lines.count(TOP_LINE) != 1 or lines.count(".ends ldd_top") != 1:
        raise MeasurementError("the top level does not define ldd_top exactly once")
    sequencer = [line for line in lines if line.lower().startswith("xseq ")]
    if len(sequencer) != 1:
        raise MeasurementError("ldd_top does not instantiate the sequencer exactly once")
    replaced = {TOP_LINE: ANALOG_LINE, ".ends ldd_top": ".ends ldd_analog", sequencer[0]: None}
    return "\n".join(replaced.get(line, line) for line in lines
                     if replaced.get(line, line) is not None) + "\n"


def sequencer_text(cosim_text):
    if "$ROOT" not in cosim_text:
        raise MeasurementError("the sequencer wrapper names no $ROOT")
    return cosim_text.replace("$ROOT", PROJECT_LINK)


def link_project(folder):
    """A lower-case link to the project in the run folder, through which the wrapper names the model."""
    link = folder / PROJECT_LINK
    if not link.is_symlink():
        link.symlink_to(ROOT)


def card(parameters):
    values = " ".join(f"{name}={value:.6g}" for name, value in parameters.items())
    return f".model ldd_model_card ldd_model ({values})\n"


def control(raw, lines=(), saves=()):
    block = [".control", "set num_threads=1", "set filetype=binary"]
    if saves:
        block.append("save " + " ".join(saves))
    block += list(lines) + ([f"write {raw}"] if raw else []) + [".endc", ".end"]
    return block


def kit_includes(environment):
    return [f".include {environment.header}", f".include {environment.netlist}"]


def fixture_lines(sequencer_lines):
    """Supplies, reference, package loads, IMOD at code 10 and the kit inverters that drive the sequencer lines."""
    return [
        "v18 vdd18 0 {vdd}",
        "v33 vdd33 0 {vdd33}",
        "vterm_p vterm_p 0 {vdd33}",
        "vterm_n vterm_n 0 {vdd33}",
        "xreference iref_source vdd18 0 reference_source",
        "vsense_iref iref_source iref 0",
        "xload_p outp termp vterm_p 0 package_load",
        "xload_n outn termn vterm_n 0 package_load",
        *sequencer_lines,
        "xbias_en bias_en_n 0 0 vdd18 vdd18 bias_en sky130_fd_sc_hd__inv_2",
        "xfast_charge fast_charge_n 0 0 vdd18 vdd18 fast_charge sky130_fd_sc_hd__inv_8",
        "xmute mute_n 0 0 vdd18 vdd18 mute sky130_fd_sc_hd__inv_2",
        "rdata_p data_p_source dinp 100",
        "rdata_n data_n_source dinn 100",
        "rimod3 vdd18 imod3 50",
        "rimod2 0 imod2 50",
        "rimod1 vdd18 imod1 50",
        "rimod0 0 imod0 50",
        "xdut dinp dinn bias_en fast_charge mute imod3 imod2 imod1 imod0 iref outp outn vdd18 vdd33 0 ldd_analog",
    ]


def data_high():
    return ["vdata_p data_p_source 0 {vdd}", "vdata_n data_n_source 0 {vdd-0.2}"]


def block_deck(environment, title, body, raw, lines=(), saves=()):
    return "\n".join([title] + kit_includes(environment) + [".include ldd_analog.spice", f".include {BOARD}"]
                     + body + control(raw, lines, saves)) + "\n"


def dc_deck(environment):
    """Operating points active and powered down, and a sweep of the differential input."""
    body = fixture_lines(["vbias_en_in bias_en_n 0 dc 0", "vfast_in fast_charge_n 0 dc {vdd}",
                          "vmute_in mute_n 0 dc {vdd}"])
    body += ["vcommon data_common 0 {vdd-0.1}",
             "vhalf data_p_source data_common dc 0.1",
             "ehalf data_n_source data_common data_p_source data_common -1"]
    lines = ["op", "write active.raw", f"alter vbias_en_in dc = {environment.vdd:g}",
             "op", "write down.raw", "alter vbias_en_in dc = 0",
             "dc vhalf -0.2 0.2 0.01"]
    return block_deck(environment, "characterisation: operating points and input sweep", body, "sweep.raw",
                      lines, ["v(termp)", "v(termn)", "i(vterm_p)", "i(vterm_n)", "i(v18)", "i(v33)",
                              "i(vsense_iref)", "v(iref)", "v(data_p_source)", "v(data_n_source)"])


def output_deck(environment):
    """Output capacitance of the active macro at 1 GHz, outputs held at their two DC levels."""
    body = [line for line in fixture_lines(["vbias_en_in bias_en_n 0 dc 0", "vfast_in fast_charge_n 0 dc {vdd}",
                                            "vmute_in mute_n 0 dc {vdd}"])
            if not line.startswith(("xload_", "vterm_"))]
    body += data_high()
    body += ["vout_p outp 0 dc {vdd33-0.8} ac 1", "vout_n outn 0 dc {vdd33} ac 1"]
    lines = [f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}",
             f"let c_p = imag(i(vout_p)) / (-2 * pi * {AC_FREQUENCY:g})",
             f"let c_n = imag(i(vout_n)) / (-2 * pi * {AC_FREQUENCY:g})",
             "print c_p", "print c_n"]
    return block_deck(environment, "characterisation: output capacitance", body, None, lines)


def step_deck(environment):
    """Mute release, then a falling and a rising data edge, bias settled."""
    release, fall, rise, end = STEP_TIMES
    body = fixture_lines(["vbias_en_in bias_en_n 0 dc 0", "vfast_in fast_charge_n 0 dc {vdd}",
                          f"vmute_in mute_n 0 pwl(0 0 {release:g} 0 {release + 300e-12:g} {{vdd}})"])
    points = f"0 1 {fall - 30e-12:g} 1 {fall + 30e-12:g} 0 {rise - 30e-12:g} 0 {rise + 30e-12:g} 1"
    body += [f"vdata_p data_p_source 0 pwl({scale_points(points, '{vdd-0.2}', '{vdd}')})",
             f"vdata_n data_n_source 0 pwl({scale_points(points, '{vdd}', '{vdd-0.2}')})",
             f".tran 5p {end:g}"]
    return block_deck(environment, "characterisation: mute release and data edges", body, "step.raw",
                      ["run"], ["v(termp)", "v(termn)", "v(mute)", "v(dinp)", "v(dinn)"])


def scale_points(points, zero, one):
    tokens = points.split()
    return " ".join(token if index % 2 == 0 else (one if token == "1" else zero)
                    for index, token in enumerate(tokens))


def wake_deck(environment, fast):
    """Bias lines charging from power-down with their real loads, data high and mute released.

    At the fast strength, fast charge ends at FAST_OFF, once both lines have settled.
    """
    edge = f"pwl(0 {{vdd}} {WAKE_EDGE:g} {{vdd}} {WAKE_EDGE + 300e-12:g} 0)"
    fast_edges = (f"pwl(0 {{vdd}} {WAKE_EDGE:g} {{vdd}} {WAKE_EDGE + 300e-12:g} 0 {FAST_OFF:g} 0 "
                  f"{FAST_OFF + 300e-12:g} {{vdd}})")
    body = fixture_lines([f"vbias_en_in bias_en_n 0 {edge}",
                          f"vfast_in fast_charge_n 0 {fast_edges if fast else 'dc {vdd}'}",
                          "vmute_in mute_n 0 dc {vdd}"])
    stop = FAST_WAKE_STOP if fast else NORMAL_WAKE_STOP
    body += data_high() + [f".tran 50p {stop:g}"]
    name = "fast" if fast else "normal"
    return block_deck(environment, f"characterisation: wake-up at the {name} strength", body, f"wake_{name}.raw",
                      ["run"], ["v(termp)", "v(termn)", f"v({SHARED_LINE})", f"v({CORE_LINE})"])


def edge_fit_deck(environment, parameters):
    """Model copies with a range of tau_edge on one data step, to fit the transistors' edges."""
    fall, rise, stop = EDGE_FIT_TIMES
    points = f"0 1 {fall - 30e-12:g} 1 {fall + 30e-12:g} 0 {rise - 30e-12:g} 0 {rise + 30e-12:g} 1"
    lines = ["edge fit: model copies with a range of tau_edge", f".include {environment.header}",
             f".include {BOARD}",
             "v18 vdd18 0 {vdd}", "v33 vdd33 0 {vdd33}",
             "ven enable 0 {vdd}", "vlow low 0 0",
             f"vdata_p data_p_source 0 pwl({scale_points(points, '{vdd-0.2}', '{vdd}')})",
             f"vdata_n data_n_source 0 pwl({scale_points(points, '{vdd}', '{vdd-0.2}')})",
             "rdata_p data_p_source dinp 100", "rdata_n data_n_source dinn 100"]
    saves = []
    for index, tau in enumerate(EDGE_TAUS):
        copy = dict(parameters, tau_edge=tau)
        values = " ".join(f"{name}={value:.6g}" for name, value in copy.items())
        lines += [f".model ldd_fit{index} ldd_model ({values})",
                  f"xreference{index} iref{index} vdd18 0 reference_source",
                  f"nmodel{index} dinp dinn iref{index} enable low low outp{index} outn{index} vdd18 vdd33 0 "
                  f"ldd_fit{index}",
                  f"xload_p{index} outp{index} termp{index} vdd33 0 package_load",
                  f"xload_n{index} outn{index} termn{index} vdd33 0 package_load"]
        saves += [f"v(termp{index})", f"v(termn{index})"]
    lines += [f".tran 5p {stop:g}"]
    return "\n".join(lines + control("edge_fit.raw", ["run"], saves)) + "\n"


def pattern_deck(environment, model):
    """Wake-up after EN, then two PRBS7 periods, on the model or on the transistors."""
    count = 2 * PRBS7_PERIOD
    stop = PATTERN_START + count * TBIT + 5e-9
    lines = [f"pattern: {'model' if model else 'transistors'}, wake-up and PRBS7 at 1.25 Gb/s",
             f".include {environment.header}", f".include {environment.netlist}"]
    lines += [".include model_card.spice", f".include {MODEL_TOP}"] if model else [f".include {TOP}"]
    lines += [".include ldd_seq_cosim.spice", f".include {BOARD}", f".include {FIXTURE}",
              f".include {PRBS7_STIMULUS}",
              f".param tbit={TBIT:g} tclk={PATTERN_CLOCK:g}",
              f"venable enable_source 0 pwl(0 0 {EN_RISE:g} 0 {EN_RISE + 100e-12:g} {{vdd}})",
              f"xdata data_p_source data_n_source prbs7_data start={PATTERN_START:g} tbit={TBIT:g} edge=60p "
              "high={vdd} low={vdd-0.2}",
              "rdata_p data_p_source dinp 100", "rdata_n data_n_source dinn 100",
              f".tran 20p {stop:g}"]
    raw = "model.raw" if model else "transistors.raw"
    saves = ["v(termp)", "v(termn)", "v(vdd18)", "v(vdd33)", "i(v18)", "i(v33)"]
    return "\n".join(lines + control(raw, ["run"], saves)) + "\n"


def prbs31_events(bits, start, tbit, edge):
    """d_source rows of DINP and DINN, each change early by half an edge so that edges centre on the boundaries."""
    bits = np.asarray(bits)
    states = {1: "1s 0s", 0: "0s 1s"}
    rows = [f"0 {states[int(bits[0])]}"]
    for index in np.nonzero(np.diff(bits))[0] + 1:
        rows.append(f"{start + index * tbit - edge / 2:.9e} {states[int(bits[index])]}")
    return "\n".join(rows) + "\n"


def guard_points(stop, step):
    return " ".join(f"{index * step:.6g} 0" for index in range(int(round(stop / step)) + 1))


def stopped_clock_fixture(text, periods):
    """The bench fixture with its CLK source limited to a number of periods."""
    lines = text.splitlines()
    clocks = [index for index, line in enumerate(lines) if line.split()[:1] == ["vclock"]]
    if len(clocks) != 1 or not lines[clocks[0]].rstrip().endswith("{tclk})"):
        raise MeasurementError("the fixture has no single vclock pulse ending in {tclk}")
    lines[clocks[0]] = lines[clocks[0]].rstrip()[:-1] + f" {periods})"
    return "\n".join(lines) + "\n"


def prbs31_deck(environment):
    stop = PRBS31_START + PRBS31_WINDOW * TBIT + 5e-9
    lines = ["prbs31: model, wake-up and a 2^15-bit window of PRBS31 at 1.25 Gb/s",
             f".include {environment.header}", f".include {environment.netlist}", ".include model_card.spice",
             f".include {MODEL_TOP}", ".include ldd_seq_cosim.spice", f".include {BOARD}",
             ".include fixture_prbs31.spice",
             f".param tbit={TBIT:g} tclk=8n",
             f"venable enable_source 0 pwl(0 0 {EN_RISE:g} 0 {EN_RISE + 100e-12:g} {{vdd}})",
             # A PWL source of this length is searched from its start at every time point, so the
             # bits come from a digital source whose bridge ramps also mark every edge as a breakpoint.
             "adata [data_p data_n] prbs31_source",
             ".model prbs31_source d_source (input_file=\"prbs31_data.txt\")",
             "adata_bridge [data_p data_n] [data_p_source data_n_source] prbs31_bridge",
             ".model prbs31_bridge dac_bridge (out_low={vdd-0.2} out_high={vdd} out_undef={vdd-0.1} "
             f"input_load=0 t_rise={DATA_EDGE:g} t_fall={DATA_EDGE:g})",
             "rdata_p data_p_source dinp 100", "rdata_n data_n_source dinn 100",
             # Steps of up to 100 ps with the analog truncation tolerance (XSPICE alone would cut it to 1)
             # and bypass of unchanged devices keep the kit inverters of the sequencer from dominating
             # the run; the crossings then move by a few ps against a 20 ps fixed-step run.
             ".option xtrtol=7 bypass=1",
             # Breakpoints every 20 ps until the window starts hold the steps of the wake-up within the
             # 25 ps output delay of the co-simulated sequencer, which longer steps can send back in time.
             f"vstep_guard step_guard 0 pwl({guard_points(PRBS31_START, 20e-12)})",
             "rstep_guard step_guard 0 1meg",
             f".tran 20p {stop:g} 0 100p"]
    return "\n".join(lines + control("prbs31.raw", ["run"], ["v(termp)", "v(termn)"])) + "\n"


def run(folder, deck_name, text):
    """Run one deck in ngspice and return its CPU seconds; any error fails the bench."""
    (folder / deck_name).write_text(text)
    log = folder / (Path(deck_name).stem + ".log")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as handle:
        completed = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, stdout=handle,
                                   stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    problems = [line for line in log.read_text(errors="replace").splitlines()
                if line.lower().lstrip().startswith(("error", "fatal")) or "simulation(s) aborted" in line
                # Icarus's own word when d_cosim names no readable model, after which ngspice runs on
                or "Unable to open input file" in line]
    if completed.returncode != 0 or problems:
        detail = problems[0] if problems else f"exit status {completed.returncode}"
        raise MeasurementError(f"{deck_name} failed: {detail} (see {log})")
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    print(f"{deck_name}: {cpu:.1f} s of CPU", file=sys.stderr)
    return cpu


def plot_named(path, plotname):
    plots = [plot for plot in read_plots(path) if plot.plotname.lower().startswith(plotname)]
    if len(plots) != 1:
        raise MeasurementError(f"{path} holds {len(plots)} plots named {plotname}, one is needed")
    return plots[0]


def printed(log, name):
    """The one value that ngspice printed as 'name = value' in a log."""
    found = re.findall(rf"^{name} = (\S+)$", Path(log).read_text(errors="replace"), re.MULTILINE)
    if len(found) != 1:
        raise MeasurementError(f"{log} prints {name} {len(found)} times, once is needed")
    try:
        value = float(found[0])
    except ValueError:
        raise MeasurementError(f"{log} prints {name} as '{found[0]}'") from None
    return value


def differential(plot, suffix=""):
    return plot.voltage(f"termn{suffix}") - plot.voltage(f"termp{suffix}")


def characterise_blocks(environment):
    """Parameters of the model from the block simulations of this corner."""
    folder = environment.folder
    (folder / "ldd_analog.spice").write_text(analog_subckt(TOP.read_text()))
    (folder / "ldd_seq_cosim.spice").write_text(sequencer_text(SEQUENCER.read_text()))
    link_project(folder)

    run(folder, "dc.sp", dc_deck(environment))
    active = plot_named(folder / "active.raw", "operating point")
    down = plot_named(folder / "down.raw", "operating point")
    sweep = plot_named(folder / "sweep.raw", "dc transfer")
    differential_input = sweep.voltage("data_p_source") - sweep.voltage("data_n_source")
    current_p = -sweep.current("vterm_p")
    current_n = -sweep.current("vterm_n")
    transfer = characterise.transfer(differential_input, current_p, current_n)
    reference = float(active.current("vsense_iref")[0])
    parameters = {
        "r_reference": characterise.checked("r_reference", active.voltage("iref")[0] / reference),
        "ratio_modulation": characterise.checked("ratio_modulation", transfer.i_modulation / reference),
        "ratio_standing": characterise.checked("ratio_standing", transfer.i_standing / reference),
        "v_limit": characterise.checked("v_limit", transfer.v_limit),
        "i18_active": characterise.checked("i18_active", -active.current("v18")[0]),
        "i18_down": characterise.checked("i18_down", -down.current("v18")[0]),
        "i33_active": characterise.checked("i33_active", -active.current("v33")[0]),
        "i33_down": characterise.checked("i33_down", -down.current("v33")[0]),
    }

    run(folder, "output.sp", output_deck(environment))
    parameters["c_out"] = characterise.checked(
        "c_out", (printed(folder / "output.log", "c_p") + printed(folder / "output.log", "c_n")) / 2)

    run(folder, "step.sp", step_deck(environment))
    plot = open_transient(folder / "step.raw")
    time = plot.time()
    figures = characterise.step(time, differential(plot), plot.voltage("mute"),
                                plot.voltage("dinp") - plot.voltage("dinn"), environment.vdd, STEP_TIMES)
    parameters["tau_mute"] = characterise.checked("tau_mute", characterise.mute_tau(figures))

    parameters.update(bias_lines(environment))
    parameters.update(FIXED)
    run(folder, "edge_fit.sp", edge_fit_deck(environment, dict(parameters, tau_edge=EDGE_TAUS[0])))
    plot = open_transient(folder / "edge_fit.raw")
    time = plot.time()
    durations = []
    fall, rise, stop = EDGE_FIT_TIMES
    for index in range(len(EDGE_TAUS)):
        values = differential(plot, str(index))
        high = characterise.settled_level(time, values, fall - 50e-12, 0.5e-9)
        low = characterise.settled_level(time, values, rise - 50e-12, 0.5e-9)
        durations.append((characterise.edge_duration(time, values, low, high, rise - 0.2e-9, stop, True)
                          + characterise.edge_duration(time, values, low, high, fall - 0.2e-9, rise, False)) / 2)
    parameters["tau_edge"] = characterise.checked(
        "tau_edge", characterise.fit_tau(EDGE_TAUS, durations, (figures.rise + figures.fall) / 2))
    (folder / "model_card.spice").write_text(card(parameters))
    return parameters


def share(time, values, stop):
    """A waveform as a share of the level that it has settled to at stop."""
    return values / characterise.settled_level(time, values, stop, 0.1 * stop)


def bias_lines(environment):
    """Parameters of the shared and the core bias line, from the wake decks' lines and output."""
    folder = environment.folder
    start = WAKE_EDGE + WAKE_DELAY
    fast_end = FAST_OFF + WAKE_DELAY

    run(folder, "wake_fast.sp", wake_deck(environment, True))
    plot = open_transient(folder / "wake_fast.raw")
    time = plot.time()
    shared = share(time, plot.voltage(SHARED_LINE), FAST_WAKE_STOP)
    core = share(time, plot.voltage(CORE_LINE), FAST_WAKE_STOP)
    output = share(time, differential(plot), FAST_WAKE_STOP)

    # charge of both lines, and the core cascode's threshold
    top = characterise.TOP_SHARES
    fast_knee, t_fast, _ = characterise.knee_fit(characterise.line_times(time, shared, start, top), top)
    core_knee, t_core, core_start = characterise.knee_fit(characterise.line_times(time, core, start))
    half = characterise.reaches(time, output, 0.5, start)
    theta_core = characterise.core_threshold(float(np.interp(half, time, core)))

    # the reference's overshoot, then the kick at the end of fast charge over what is left of it
    risen = characterise.reaches(time, output, 0.9, start)
    moments = [risen + delay - start for delay in ENABLE_SAMPLES]
    # Where the reference does not overshoot, or the output rises too late to sample it before fast
    # charge ends, there is neither a decay nor a tail law to fit: the kick is zero, its time
    # constant is the fast one's, and the tail threshold keeps the model's default.
    sampled = start + moments[-1] <= fast_end
    first = float(sample(time, shared - 1, start + moments[0], "the reference's overshoot")) if sampled else 0.0
    if first >= OVERSHOOT_FLOOR:
        reference = characterise.decay(time, shared - 1, start, *moments)
        overshoot = [sample(time, values - 1, [start + moment for moment in moments]).sum()
                     for values in (shared, output)]
        theta_tail = characterise.tail_threshold(*overshoot)
    else:
        reference, theta_tail = (0.0, max(fast_knee * t_fast, TAU_FLOOR)), DEFAULT_THETA_TAIL
    remaining = characterise.exponential(time, start, *reference)
    excess = shared - 1 - remaining
    released = float(sample(time, excess, fast_end + DECAY_SAMPLES[0], "the excess after fast charge"))
    # A release that lowers the line, or raises it by less than KICK_FLOOR, leaves no kick to fit,
    # because the model's kick only raises the line, and the settling at normal strength after it
    # cannot be seen: the fast time constant scaled by the strength of fast charge stands for it.
    if released >= KICK_FLOOR:
        kick, tau_normal = characterise.decay(time, excess, fast_end, *DECAY_SAMPLES)
    else:
        kick, tau_normal = 0.0, max(FAST_STRENGTH * fast_knee * t_fast, TAU_FLOOR)

    run(folder, "wake_normal.sp", wake_deck(environment, False))
    plot = open_transient(folder / "wake_normal.raw")
    time = plot.time()
    normal = share(time, plot.voltage(SHARED_LINE), NORMAL_WAKE_STOP)
    t_normal = characterise.charge_time(characterise.line_times(time, normal, start), tau_normal)

    lines = {
        "t_fast": t_fast, "tau_fast": fast_knee * t_fast, "t_normal": t_normal, "tau_normal": tau_normal,
        "reference_kick": reference[0], "tau_reference": reference[1], "fast_kick": kick,
        "theta_tail": theta_tail,
        "t_mirror": characterise.mirror_time(fast_knee, t_fast, theta_tail, core_start, FIXED["mirror_onset"]),
        "t_core": t_core, "tau_core": core_knee * t_core, "theta_core": theta_core,
    }
    return {name: characterise.checked(name, value) for name, value in lines.items()}


@dataclass
class PatternFigures:
    swing: float
    eye: float
    rise: float
    fall: float
    wake: float
    jitter: float
    power: float
    cpu: float


def crossing_jitter(time, differential, eye):
    """Peak-to-peak spread of the zero crossings of the second PRBS7 period, against the bit clock."""
    if not np.all(np.isfinite(differential)):
        raise MeasurementError("the differential output is not finite")
    # the window runs from bit centre to bit centre, so that no crossing sits on its edge
    first, last = SECOND_PERIOD.start - 1, SECOND_PERIOD.stop - 1
    if len(eye.bits) <= last:
        raise MeasurementError(f"the jitter window ends at bit {last}, {len(eye.bits)} bits were sent")
    start = eye.start + eye.phase + eye.tbit / 2
    if start + first * eye.tbit < time[0] or start + last * eye.tbit > time[-1]:
        raise MeasurementError("the run does not cover the second PRBS7 period")
    changes = int(np.count_nonzero(np.diff(eye.bits[first:last + 1])))
    return characterise.isi_jitter(time, differential, start, eye.tbit, first, last, changes)


def pattern_figures(raw, cpu):
    plot = open_transient(raw)
    time, values = plot.time(), differential(plot)
    bits = prbs7(2 * PRBS7_PERIOD)
    eye = measure_eye(time, values, bits, PATTERN_START, TBIT)
    edges = measure_edges(time, values, eye)
    end = PATTERN_START + len(bits) * TBIT
    bursts = measure_wake(time, values, [Burst(1, EN_RISE, end)], PATTERN_START, TBIT, prbs7)
    supplies = [(plot.voltage("vdd18"), plot.current("v18")), (plot.voltage("vdd33"), plot.current("v33"))]
    power = average_power(time, supplies, PATTERN_START + PRBS7_PERIOD * TBIT, end)
    return PatternFigures(swing=eye.high - eye.low, eye=eye.opening, rise=slowest(edges, True),
                          fall=slowest(edges, False), wake=bursts[0].wake,
                          jitter=crossing_jitter(time, values, eye), power=power, cpu=cpu)


def positive(value, what):
    if not (math.isfinite(value) and value > 0):
        raise MeasurementError(f"the {what} is {value:.4g}, a positive value is needed")
    return value


def percent(model, transistors, what):
    return 100.0 * (model - transistors) / positive(transistors, f"transistors' {what}")


def scaled_eye_error(model, transistors):
    """Error of the model's eye in percent, the model scaled to the transistors' swing.

    The swing is ratio_modulation times the termination, fitted on the same netlist, so only the
    closure of the eye below its swing is left to compare.
    """
    scale = transistors.swing / positive(model.swing, "model's swing")
    return percent(model.eye * scale, transistors.eye, "eye")


def agreement(model, transistors):
    """Figures of the model against the transistors on the same pattern."""
    return [("swing_error_pct", abs(percent(model.swing, transistors.swing, "swing"))),
            ("swing_model_v", model.swing), ("swing_transistors_v", transistors.swing),
            ("eye_error_pct", scaled_eye_error(model, transistors)),
            ("eye_model_v", model.eye), ("eye_transistors_v", transistors.eye),
            ("wake_error_ns", (model.wake - transistors.wake) * 1e9),
            ("wake_model_ns", model.wake * 1e9), ("wake_transistors_ns", transistors.wake * 1e9),
            ("jitter_error_ps", (model.jitter - transistors.jitter) * 1e12),
            ("jitter_model_ps", model.jitter * 1e12), ("jitter_transistors_ps", transistors.jitter * 1e12),
            ("rise_error_pct", percent(model.rise, transistors.rise, "rise time")),
            ("fall_error_pct", percent(model.fall, transistors.fall, "fall time")),
            ("rise_model_ps", model.rise * 1e12), ("rise_transistors_ps", transistors.rise * 1e12),
            ("fall_model_ps", model.fall * 1e12), ("fall_transistors_ps", transistors.fall * 1e12),
            ("power_error_pct", percent(model.power, transistors.power, "supply power")),
            ("power_model_mw", model.power * 1e3), ("power_transistors_mw", transistors.power * 1e3),
            ("cpu_ratio", transistors.cpu / model.cpu),
            ("cpu_model_s", model.cpu), ("cpu_transistors_s", transistors.cpu)]


def model_bench(environment):
    characterise_blocks(environment)
    folder = environment.folder
    model_cpu = run(folder, "model.sp", pattern_deck(environment, True))
    transistor_cpu = run(folder, "transistors.sp", pattern_deck(environment, False))
    if not model_cpu > 0:
        raise MeasurementError("the model run took no measurable CPU time")
    return agreement(pattern_figures(folder / "model.raw", model_cpu),
                     pattern_figures(folder / "transistors.raw", transistor_cpu))


def prbs31_bench(environment):
    characterise_blocks(environment)
    folder = environment.folder
    bits = prbs31(PRBS31_WINDOW)
    (folder / "prbs31_data.txt").write_text(prbs31_events(bits, PRBS31_START, TBIT, DATA_EDGE))
    try:
        fixture = FIXTURE.read_text()
    except OSError as error:
        raise MeasurementError(f"can't read {FIXTURE}: {error.strerror}") from None
    (folder / "fixture_prbs31.spice").write_text(stopped_clock_fixture(fixture, PRBS31_CLOCK_PERIODS))
    cpu = run(folder, "prbs31.sp", prbs31_deck(environment))
    plot = open_transient(folder / "prbs31.raw")
    time, values = plot.time(), differential(plot)
    window = slice(PRBS31_SKIP, PRBS31_WINDOW)
    eye = measure_eye(time, values, bits, PRBS31_START, TBIT, window)
    jitter = characterise.isi_jitter(time, values, PRBS31_START + eye.phase, TBIT, PRBS31_SKIP, PRBS31_WINDOW)
    return [("isi_jitter_ps", jitter * 1e12), ("eye_v", eye.opening), ("errors", eye.errors),
            ("cpu_model_s", cpu)]


BENCHES = {"model": model_bench, "prbs31": prbs31_bench}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print("usage: python3 -m ldd.model_bench model|prbs31", file=sys.stderr)
        return 2
    try:
        environment = Environment.from_os()
        figures = BENCHES[arguments[0]](environment)
    except MeasurementError as error:
        print(f"ldd.model_bench {arguments[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        if not math.isfinite(value):
            print(f"ldd.model_bench {arguments[0]}: figure {name} is not a finite number", file=sys.stderr)
            return 1
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
