import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np

from . import names
from .errors import MeasurementError
from .eye import eye_of_run
from .netlist import read_deck
from .plot import MAX_BYTES, draw_eye
from .raw import open_transient
from .stress import measure_stress
from .sweep_table import read_config, read_values

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
HIGH_SUPPLY = "ff_hot_vdd_1.89"
RATING_V = 1.98
PD_LIMIT_UA = 10.0
BLOCKS = {names.INPUT_BUFFER: "ldd_inbuf", names.PREDRIVER: "ldd_predrv", names.GATE_DRIVER: "ldd_gdrv",
          names.CORE: "ldd_core", names.BIAS: "ldd_bias", names.SEQUENCER: "sequencer cells"}
FIGURE_LINE = re.compile(r"^(\w+) = ([-+0-9.eE]+)$")
TRANSISTORS = "transistors, ldd_core extracted"


@dataclass
class Characteristic:
    parameter: str
    conditions: str
    rows: tuple
    source: str
    names_greatest: bool = False


CHARACTERISTICS = (
    Characteristic("Differential eye opening", "PRBS7 at 1.25 Gb/s, at the termination",
                   ("eye_opening", "eye_opening_mismatch"), TRANSISTORS),
    Characteristic("Differential eye opening, long pattern", "2^15 bits of PRBS31 at 1.25 Gb/s",
                   ("prbs31_eye",), "model"),
    Characteristic("ISI jitter, peak to peak", "2^15 bits of PRBS31 at 1.25 Gb/s",
                   ("isi_jitter",), "model"),
    Characteristic("Rise time, 20 to 80%", "differential, at the termination",
                   ("rise_time", "rise_time_mismatch"), TRANSISTORS),
    Characteristic("Fall time, 20 to 80%", "differential, at the termination",
                   ("fall_time", "fall_time_mismatch"), TRANSISTORS),
    Characteristic("Wake-up time", "EN to swing within 10% of final",
                   ("wake_time", "wake_time_mismatch"), TRANSISTORS),
    Characteristic("Active power", "both supplies, terminations included, tt",
                   ("power",), "transistors, schematic cells and extracted ldd_core"),
    Characteristic("Power-down current", "both supplies, the reference's current included",
                   ("pd_current_corners", "pd_current", "pd_current_mismatch"), TRANSISTORS, names_greatest=True),
    Characteristic("IREF current, power-down", "EN low, IREF at the source's compliance",
                   ("iref_power_down", "iref_power_down_high_supply"), TRANSISTORS, names_greatest=True),
    Characteristic("Settled differential swing", "each data level held for 1 us",
                   ("swing_settled",), TRANSISTORS),
    Characteristic("Peak device voltage, data",
                   "every 1.8 V device of the analog blocks, sequencer co-simulated, \\|Vds\\|, \\|Vgs\\|, \\|Vgd\\|",
                   ("stress_data", "stress_data_mismatch"), TRANSISTORS),
    Characteristic("Peak device voltage, wake-up", "every 1.8 V device of the analog blocks, sequencer co-simulated",
                   ("stress_wake", "stress_wake_mismatch"), TRANSISTORS),
    Characteristic("Peak device voltage, power-down", "every 1.8 V device, outputs at VDD33",
                   ("stress_pdown", "stress_pdown_mismatch", "stress_pdown_high_supply"), TRANSISTORS),
    Characteristic("Peak device voltage, power-down, analog blocks",
                   "every 1.8 V device but the sequencer's kit cells",
                   ("stress_pdown_blocks", "stress_pdown_blocks_mismatch", "stress_pdown_blocks_high_supply"),
                   TRANSISTORS),
    Characteristic("Model swing error", "model against transistors, wake-up and PRBS7",
                   ("model_agreement",), "model and transistors"),
    Characteristic("Modulation current, code 15", "IREF 100 uA, data held at one level",
                   ("imod_full_scale",), TRANSISTORS),
    Characteristic("Least step between codes", "IREF 100 uA", ("imod_step_min", "imod_step_min_mismatch"),
                   TRANSISTORS),
    Characteristic("Greatest step between codes", "IREF 100 uA", ("imod_step_max", "imod_step_max_mismatch"),
                   TRANSISTORS),
    Characteristic("Integral error of the code", "after endpoint correction",
                   ("imod_integral_error", "imod_integral_error_mismatch"), TRANSISTORS),
)
CODES = 16
CODE_NOTE = re.compile(r"^modulation current of codes 0 to 15 in mA: (.+)$")


def _check_size(path):
    size = Path(path).stat().st_size
    if size > MAX_BYTES:
        raise MeasurementError(f"{path} is {size} bytes, over {MAX_BYTES}")


def _save(figure, path):
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    _check_size(path)


def _format(value):
    return f"{value:.4g}"


# characteristics table

def characteristic_values(values, characteristic):
    """Least, typical (tt) and greatest value over every corner and sample of the rows."""
    found = [value for value in values if value.row in characteristic.rows]
    if not found:
        raise MeasurementError(f"the run has no value of {', '.join(characteristic.rows)}")
    typical = [value.value for value in found
               if value.row == characteristic.rows[0] and value.corner == "tt" and value.sample is None]
    numbers = [value.value for value in found]
    return min(numbers), typical[0] if typical else None, max(numbers), len(numbers)


def point_text(value):
    """Corner, supply changes and sample of one value, as the table names them."""
    words = [value.corner] + [f"{name} {level} V" for name, level in value.changes]
    if value.sample is not None:
        words.append(f"sample {value.sample}")
    return ", ".join(words)


def greatest_point(values, characteristic):
    found = [value for value in values if value.row in characteristic.rows]
    return point_text(max(found, key=lambda value: value.value))


def limit_text(limits, row):
    minimum, maximum = limits[row]
    if minimum is not None and maximum is not None:
        return f"{minimum:g} to {maximum:g}"
    if minimum is not None:
        return f"at least {minimum:g}"
    return f"at most {maximum:g}"


def table_line(parameter, conditions, least, typical, greatest, limit, unit, count, source):
    return [f"   * - {parameter}", f"     - {conditions}", f"     - {_format(least)}",
            f"     - {'' if typical is None else _format(typical)}", f"     - {_format(greatest)}",
            f"     - {limit}", f"     - {unit}", f"     - {count}", f"     - {source}"]


def characteristics_table(values, limits, units, source_line, measured=()):
    """The table, from the run's values and from figures measured here on its waveforms."""
    lines = [f".. generated by python3 -m ldd.datasheet, edit ldd/datasheet.py instead", "",
             source_line, "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Parameter", "     - Conditions", "     - Min", "     - Typ", "     - Max",
             "     - Limit", "     - Unit", "     - Points", "     - Simulated on"]
    for characteristic in CHARACTERISTICS:
        least, typical, greatest, count = characteristic_values(values, characteristic)
        first = characteristic.rows[0]
        conditions = characteristic.conditions
        if characteristic.names_greatest:
            conditions += f", max at {greatest_point(values, characteristic)}"
        lines += table_line(characteristic.parameter, conditions, least, typical, greatest,
                            limit_text(limits, first), units[first], count, characteristic.source)
    for parameter, conditions, by_corner, unit, source in measured:
        numbers = list(by_corner.values())
        lines += table_line(parameter, conditions, min(numbers), by_corner.get("tt"), max(numbers), "none",
                            unit, len(numbers), source)
    return "\n".join(lines) + "\n"


def read_limits(config_rows):
    limits = {row.name: (row.minimum, row.maximum) for row in config_rows}
    units = {row.name: row.unit for row in config_rows}
    return limits, units


# figures

def run_folder(run, bench, corner):
    folder = Path(run) / "spec" / bench / corner
    if not folder.is_dir():
        raise MeasurementError(f"the run has no folder {folder}")
    return folder


def printed_figure(folder, name):
    try:
        lines = (Path(folder) / "post.log").read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"can't read {folder}/post.log: {error.strerror}") from None
    for line in lines:
        match = FIGURE_LINE.match(line.strip())
        if match and match.group(1) == name:
            return float(match.group(2))
    raise MeasurementError(f"{folder}/post.log prints no {name}")


def worst_eye_corner(values):
    eyes = [value for value in values if value.row == "eye_opening" and value.sample is None]
    if not eyes:
        raise MeasurementError("the run has no value of eye_opening")
    return min(eyes, key=lambda value: value.value).corner


def draw_eye_of(run, corner, output):
    folder = run_folder(run, "eye", corner)
    time, differential, eye = eye_of_run(open_transient(folder / "eye.raw"), read_deck(folder / "run.sp"))
    draw_eye(time, differential, eye, output, label=corner)


def block_of(device_name):
    parts = device_name.lower().split(".")
    if len(parts) < 3 or parts[0] != names.DUT or parts[1] not in BLOCKS:
        raise MeasurementError(f"device {device_name} is in no block of the macro")
    return BLOCKS[parts[1]]


def block_peaks(stress):
    """Largest |Vds|, |Vgs| or |Vgd| of each block's devices."""
    peaks = {}
    for device, device_peaks in zip(stress.devices, stress.peaks):
        # the bench's own devices, such as the reference's pfets, are not the macro's
        if device.name.lower().split(".")[0] != names.DUT:
            continue
        block = block_of(device.name)
        peaks[block] = max(peaks.get(block, 0.0), float(np.max(device_peaks)))
    return peaks


def merge_peaks(runs):
    merged = {}
    for peaks in runs:
        for block, peak in peaks.items():
            merged[block] = max(merged.get(block, 0.0), peak)
    return merged


def code_currents_of(run, corner):
    """Modulation current of every code at one corner, as the imod bench printed it, in mA."""
    folder = run_folder(run, "imod", corner)
    try:
        lines = (folder / "post.log").read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"can't read {folder}/post.log: {error.strerror}") from None
    found = [match[1] for match in map(CODE_NOTE.match, (line.strip() for line in lines)) if match]
    if len(found) != 1:
        raise MeasurementError(f"{folder}/post.log gives the codes' currents {len(found)} times, not once")
    try:
        currents = [float(word) for word in found[0].split()]
    except ValueError:
        raise MeasurementError(f"{folder}/post.log: the codes' currents are not numbers") from None
    if len(currents) != CODES:
        raise MeasurementError(f"{folder}/post.log gives {len(currents)} codes' currents, not {CODES}")
    return currents


def modulation_table(currents, source_line):
    """Least, typical and greatest current of each code over the corners."""
    lines = [".. generated by python3 -m ldd.datasheet, edit ldd/datasheet.py instead", "", source_line, "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Code", "     - Min (mA)", "     - Typ (mA)", "     - Max (mA)", "     - Design (mA)"]
    for code in range(CODES):
        values = [corner_currents[code] for corner_currents in currents.values()]
        typical = currents["tt"][code] if "tt" in currents else None
        lines += [f"   * - {code}", f"     - {min(values):.3f}", f"     - {'' if typical is None else f'{typical:.3f}'}",
                  f"     - {max(values):.3f}", f"     - {8 + 0.8 * code:.1f}"]
    return "\n".join(lines) + "\n"


def draw_modulation(currents, output):
    codes = np.arange(CODES)
    figure, axes = plt.subplots(figsize=(4.5, 3.0), dpi=100)
    table = np.array(list(currents.values()))
    axes.fill_between(codes, table.min(axis=0), table.max(axis=0), color="tab:blue", alpha=0.3,
                      label="min to max over the corners")
    if "tt" in currents:
        axes.plot(codes, currents["tt"], color="tab:blue", marker="o", markersize=3, linewidth=1, label="tt")
    axes.plot(codes, 8 + 0.8 * codes, color="tab:red", linewidth=0.8, linestyle="--", label="8 mA + 0.8 mA x code")
    axes.set_xlabel("IMOD code")
    axes.set_ylabel("modulation current (mA)")
    axes.legend(fontsize=8, loc="upper left")
    _save(figure, output)


def muted_output(time, differential, mute, enable, threshold):
    """Largest |differential output| from EN rising until mute first falls below threshold."""
    after = time >= enable
    released = np.flatnonzero(after & (mute < threshold))
    if not released.size:
        raise MeasurementError("mute is never released after EN rises")
    window = after & (time < time[released[0]])
    if np.count_nonzero(window) < 2:
        raise MeasurementError("mute is released before the run has two points after EN")
    return float(np.max(np.abs(differential[window])))


def muted_output_of(run, corner):
    folder = run_folder(run, "wake", corner)
    plot = open_transient(folder / "wake.raw")
    deck = read_deck(folder / "run.sp")
    differential = plot.voltage(names.TERMINATION_N) - plot.voltage(names.TERMINATION_P)
    mute = plot.voltage(f"{names.DUT}.mute")
    return muted_output(plot.time(), differential, mute, deck.parameter("en_rise1"), 0.5 * deck.parameter("vdd"))


def draw_stress(peaks, output):
    blocks = [block for block in BLOCKS.values() if block in peaks]
    figure, axes = plt.subplots(figsize=(4.5, 3.0), dpi=100)
    axes.bar(range(len(blocks)), [peaks[block] for block in blocks], color="tab:blue")
    axes.axhline(RATING_V, color="tab:red", linewidth=1, label=f"rating {RATING_V} V")
    axes.set_xticks(range(len(blocks)), blocks, rotation=30, ha="right", fontsize=8)
    axes.set_ylim(0, max(2.2, 1.05 * max(peaks[block] for block in blocks)))
    axes.set_ylabel("peak |Vds|, |Vgs|, |Vgd| (V)")
    axes.legend(fontsize=8, loc="lower right")
    _save(figure, output)


def draw_power_down(currents, output):
    labels = list(currents)
    figure, axes = plt.subplots(figsize=(4.5, 3.0), dpi=100)
    axes.bar(range(len(labels)), [currents[label] for label in labels], color="tab:blue")
    axes.axhline(PD_LIMIT_UA, color="tab:red", linewidth=1, label=f"limit {PD_LIMIT_UA:g} uA")
    axes.set_xticks(range(len(labels)), [label.replace("_vdd_", "\nVDD18 ") for label in labels], fontsize=8)
    axes.set_ylabel("power-down current (uA)")
    axes.legend(fontsize=8, loc="upper left")
    _save(figure, output)


def draw_wake(run, output, before=5e-9, after=60e-9):
    folder = run_folder(run, "wake", "tt")
    plot = open_transient(folder / "wake.raw")
    deck = read_deck(folder / "run.sp")
    enable = deck.parameter("en_rise1")
    wake = printed_figure(folder, "wake_ns") * 1e-9
    time = plot.time()
    window = (time >= enable - before) & (time <= enable + after)
    if np.count_nonzero(window) < 10:
        raise MeasurementError(f"{folder}/wake.raw holds too few points around the first enable")
    shown = (time[window] - enable) * 1e9
    differential = plot.voltage(names.TERMINATION_N)[window] - plot.voltage(names.TERMINATION_P)[window]
    lines = [(line, plot.voltage(f"{names.DUT}.{line}")[window]) for line in ("bias_en", "fast_charge", "mute")]

    figure, axes = plt.subplots(len(lines) + 1, 1, sharex=True, figsize=(5.0, 4.5), dpi=100,
                                gridspec_kw={"height_ratios": [1] * len(lines) + [2.5]})
    for axis, (line, voltage) in zip(axes, lines):
        axis.plot(shown, voltage, color="tab:green", linewidth=0.8)
        axis.set_ylabel(line, fontsize=8, rotation=0, ha="right", va="center")
        axis.set_yticks([])
    axes[-1].plot(shown, differential, color="tab:blue", linewidth=0.6)
    axes[-1].axvline(wake * 1e9, color="tab:red", linewidth=0.8, label=f"wake-up {wake * 1e9:.1f} ns")
    axes[-1].set_ylabel("v(termn) - v(termp) (V)", fontsize=8)
    axes[-1].set_xlabel("time from EN rising (ns)")
    axes[-1].legend(fontsize=8, loc="upper left")
    _save(figure, output)


def write_datasheet(run, config, figures, table, commit, modulation=None):
    run = Path(run)
    figures = Path(figures)
    figures.mkdir(parents=True, exist_ok=True)
    values = read_values(run / "spec" / "values.csv")
    _, config_rows, _ = read_config(config)
    limits, units = read_limits(config_rows)
    source_line = (f"Values of the run of ``signoff run {config}`` at commit {commit}: ldd_core from its "
                   f"extracted layout, the other blocks from their schematics, the model where noted.")
    muted = {corner: muted_output_of(run, corner) * 1e3 for corner in CORNERS}
    measured = [("Differential output while muted", "EN high until mute is released, data running",
                 muted, "mV", TRANSISTORS + ", read from the wake runs")]
    imod_folders = {corner: run_folder(run, "imod", corner) for corner in CORNERS}
    gain = {corner: printed_figure(folder, "current_code10_ma") / printed_figure(folder, "iref_code10_ua")
            for corner, folder in imod_folders.items()}
    measured.append(("Modulation current per IREF, code 10", "modulation current over the current into IREF",
                     gain, "mA/uA", TRANSISTORS + ", read from the imod runs"))
    for code in (0, 10, 15):
        power = {corner: printed_figure(folder, f"power_code{code}_mw") for corner, folder in imod_folders.items()}
        measured.append((f"Active power, code {code}", "both supplies, terminations included, data held",
                         power, "mW", TRANSISTORS + ", read from the imod runs"))
    Path(table).write_text(characteristics_table(values, limits, units, source_line, measured))

    draw_eye_of(run, "tt", figures / "datasheet_eye_tt.png")
    worst = worst_eye_corner(values)
    draw_eye_of(run, worst, figures / "datasheet_eye_worst.png")
    draw_wake(run, figures / "datasheet_wake_tt.png")

    stress_runs = []
    for bench in ("eye", "wake", "pdown"):
        for corner in CORNERS:
            folder = run_folder(run, bench, corner)
            stress = measure_stress(open_transient(folder / f"{bench}.raw"), read_deck(folder / "run.sp").devices())
            stress_runs.append(block_peaks(stress))
    draw_stress(merge_peaks(stress_runs), figures / "datasheet_stress.png")

    currents = {corner: printed_figure(run_folder(run, "pdown", corner), "idd_ua")
                for corner in CORNERS + (HIGH_SUPPLY,)}
    draw_power_down(currents, figures / "datasheet_power_down.png")

    codes = {corner: code_currents_of(run, corner) for corner in CORNERS}
    draw_modulation(codes, figures / "datasheet_modulation.png")
    if modulation:
        Path(modulation).write_text(modulation_table(codes, source_line))
    return worst


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m ldd.datasheet")
    parser.add_argument("--run", required=True, help="folder of a signoff run of the configuration")
    parser.add_argument("--config", required=True)
    parser.add_argument("--figures", required=True)
    parser.add_argument("--table", required=True)
    parser.add_argument("--commit", required=True)
    parser.add_argument("--modulation", help="where to write the table of the modulation current per code")
    args = parser.parse_args(arguments)
    try:
        worst = write_datasheet(args.run, args.config, args.figures, args.table, args.commit, args.modulation)
    except MeasurementError as error:
        print(f"ldd.datasheet: {error}", file=sys.stderr)
        return 1
    print(f"ldd.datasheet: table in {args.table}, figures in {args.figures}, least eye at {worst}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
