import argparse
import csv
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from .errors import MeasurementError

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
WHERE = re.compile(r"(?P<corner>[\w+-]+)(?P<changes>(?: [\w.]+=[^\s=]+)*)(?: sample (?P<sample>\d+))?")
STRESS_NOTE = re.compile(r"stress peak \|(?P<quantity>v[dg][sd])\| (?P<peak>[-+\d.e]+) V on (?P<device>\S+) "
                         r"\((?P<model>[^)]+)\)")
NETLISTS = ("schematic", "configured", "layout")
VERDICT_LINE = re.compile(r"Not a sign-off\. (?P<netlists>.+?); runs in \S+")


@dataclass
class Row:
    name: str
    figure: str
    unit: str
    about: str
    minimum: float = None
    maximum: float = None
    at: dict = field(default_factory=dict)

    @property
    def bench(self):
        return self.figure.split(".")[0]

    @property
    def key(self):
        return (self.figure, self.minimum, self.maximum, tuple(sorted(self.at.items())))

    def limit(self):
        parts = []
        if self.minimum is not None:
            parts.append(f"at least {_number(self.minimum)} {self.unit}")
        if self.maximum is not None:
            parts.append(f"at most {_number(self.maximum)} {self.unit}")
        return ", ".join(parts)

    def within(self, value):
        return ((self.minimum is None or value >= self.minimum)
                and (self.maximum is None or value <= self.maximum))

    def title(self):
        words = self.about or self.name
        if self.at:
            words += ", " + ", ".join(f"{_condition_name(name)} at {_text(value)}{_condition_unit(name)}"
                                      for name, value in sorted(self.at.items()))
        return words


@dataclass
class Value:
    row: str
    corner: str
    changes: tuple
    sample: int
    value: float
    netlist: str


def _number(value):
    return f"{value:g}"


def _condition_name(name):
    return {"vdd": "VDD18", "vdd33": "VDD33", "temp": "temperature"}.get(name, name)


def _condition_unit(name):
    return {"vdd": " V", "vdd33": " V", "temp": " C"}.get(name, "")


def _figure(value):
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    return f"{value:.4g}"


# configuration

def read_config(path, seen=()):
    """The sweep's configuration with its includes merged: corners and rows add up."""
    path = Path(path)
    if path.resolve() in seen:
        raise MeasurementError(f"{path} includes itself")
    try:
        table = tomllib.loads(path.read_text())
    except OSError as error:
        raise MeasurementError(f"can't read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise MeasurementError(f"{path} is not valid TOML: {error}") from None
    corners, rows, cells = [], [], []
    includes = table.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        more_corners, more_rows, more_cells = read_config(include, seen + (path.resolve(),))
        corners += more_corners
        rows += more_rows
        cells += more_cells
    corners += table.get("corner", [])
    cells += table.get("library", {}).get("cells", [])
    for entry in table.get("spec", []):
        try:
            rows.append(Row(entry["name"], entry["figure"], entry.get("unit", ""), entry.get("about", ""),
                            entry.get("min"), entry.get("max"), dict(entry.get("at", {}))))
        except KeyError as error:
            raise MeasurementError(f"{path}: a [[spec]] row has no {error.args[0]}") from None
    return corners, rows, cells


# run

def read_values(path):
    path = Path(path)
    try:
        with open(path, newline="") as stream:
            lines = list(csv.reader(stream))
    except OSError as error:
        raise MeasurementError(f"can't read {path}: {error.strerror}") from None
    if not lines or lines[0] != VALUES_HEADER:
        raise MeasurementError(f"{path} does not start with the header {','.join(VALUES_HEADER)}")
    values = []
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(VALUES_HEADER):
            raise MeasurementError(f"{path}:{number}: {len(line)} fields, {len(VALUES_HEADER)} expected")
        row, where, text, _, netlist = line
        match = WHERE.fullmatch(where)
        if not match:
            raise MeasurementError(f"{path}:{number}: can't read the point '{where}'")
        try:
            value = float(text)
        except ValueError:
            raise MeasurementError(f"{path}:{number}: '{text}' is not a number") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{path}:{number}: the value of {row} is not finite")
        if netlist not in NETLISTS:
            raise MeasurementError(f"{path}:{number}: unknown netlist '{netlist}'")
        changes = tuple(tuple(change.split("=", 1)) for change in match.group("changes").split())
        sample = int(match.group("sample")) if match.group("sample") else None
        values.append(Value(row, match.group("corner"), changes, sample, value, netlist))
    if not values:
        raise MeasurementError(f"{path} holds no values")
    return values


def netlists_of(log, cells, run):
    """signoff's own words on the netlists that ran, from the line that sim printed last.

    signoff shortens a long list to 'and 2 more', so a cell that the line leaves out counts as
    simulated from its schematic only where the run holds its schematic netlist."""
    try:
        lines = Path(log).read_text(errors="replace").splitlines()
    except OSError as error:
        raise MeasurementError(f"can't read {log}: {error.strerror}") from None
    found = [match for line in lines if (match := VERDICT_LINE.fullmatch(line.strip()))]
    if len(found) != 1:
        raise MeasurementError(f"{log} holds {len(found)} lines that say which netlists ran, one is expected")
    words = found[0].group("netlists")
    if words in ("Configured netlists", "Extracted netlists"):
        return "the extracted netlists of every cell"
    match = re.fullmatch(r"Schematic of (?P<names>[\w, ]+?)(?: and (?P<more>\d+) more)?", words)
    if not match:
        raise MeasurementError(f"{log}: can't read the netlists '{words}'")
    named = re.split(r",\s*|\s+and\s+", match.group("names"))
    plain = [cell for cell in cells if cell in named
             or match.group("more") and (Path(run) / "netlists" / f"{cell}.schematic.spice").is_file()]
    drawn = [cell for cell in cells if cell not in plain]
    if not plain:
        raise MeasurementError(f"{log} names none of the cells {', '.join(cells)}: '{words}'")
    if not drawn:
        return "the schematic netlists of every cell"
    return f"the extracted netlists of {', '.join(drawn)} and the schematics of {', '.join(plain)}"


def stress_device(run, bench, where):
    """Device and quantity of the stress peak, from the note that ldd.post printed for that run."""
    folder = Path(run) / "spec" / bench / re.sub(r"[^\w.+-]", "_", where)
    log = folder / "post.log"
    try:
        text = log.read_text()
    except OSError:
        raise MeasurementError(f"can't read {log}") from None
    found = STRESS_NOTE.findall(text)
    if len(found) != 1:
        raise MeasurementError(f"{log} holds {len(found)} stress notes, one is expected")
    quantity, _, device, _ = found[0]
    return device, quantity


# table

def _cell(row, value):
    if value is None:
        return "no figure (miss)"
    text = _figure(value.value)
    return text if row.within(value.value) else f"**{text} (miss)**"


def _list_table(header, lines, widths=None):
    out = [".. list-table::", "   :header-rows: 1"]
    if widths:
        out.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    out.append("")
    for line in [header] + lines:
        out.append(f"   * - {line[0]}")
        out += [f"     - {cell}" if cell != "" else "     -" for cell in line[1:]]
    return out


def columns_of(corners, samples):
    if samples:
        return [(corner, sample) for corner in corners for sample in range(1, samples + 1)]
    return [(corner, None) for corner in corners]


def build_tables(config_rows, values, corners, samples, benches):
    """(rows shown, {(row key, corner, sample): Value}, misses, netlists)."""
    by_name = {row.name: row for row in config_rows}
    unknown = sorted({value.row for value in values} - set(by_name))
    if unknown:
        raise MeasurementError(f"the run holds rows that the configuration lacks: {', '.join(unknown)}")
    strange = sorted({value.corner for value in values} - set(corners))
    if strange:
        raise MeasurementError(f"the run holds corners that the sweep does not name: {', '.join(strange)}")

    shown = {}
    for row in config_rows:
        if row.bench in benches and row.key not in shown:
            shown[row.key] = row
    cells = {}
    for value in values:
        row = by_name[value.row]
        if value.sample is None and samples or value.sample is not None and not samples:
            continue
        if dict(value.changes) != {name: _text(setting) for name, setting in row.at.items()}:
            raise MeasurementError(f"{value.row} at {value.corner} ran with {value.changes}, "
                                   f"the row asks for {row.at}")
        place = (row.key, value.corner, value.sample)
        if place in cells and cells[place].value != value.value:
            raise MeasurementError(f"{row.figure} at {value.corner} has two values in the run")
        cells[place] = value
    rows = [row for row in shown.values()
            if any((row.key, corner, sample) in cells for corner, sample in columns_of(corners, samples))]
    if not rows:
        raise MeasurementError("the run holds no figure of the swept benches")
    return rows, cells


def _text(setting):
    return f"{setting:g}" if isinstance(setting, float) else str(setting)


def write_document(args, corner_entries, rows, cells, made_from):
    corners = args.corners
    misses = []
    lines = [f".. Generated by {args.command} (python3 -m ldd.sweep_table) from the run in {args.run} "
             f"at {args.commit}, simulated on {made_from}. Do not edit.", ""]
    lines += [args.title, "=" * len(args.title), ""]
    lines += [f"Every figure below comes from one run of ``{args.command}`` at {args.commit}, "
              f"simulated on {made_from}. A figure outside its limit is marked as a miss.", ""]

    definitions = {entry["name"]: entry for entry in corner_entries}
    header = ["Corner", "Process", "Temperature", "Resistors and capacitors", "VDD18", "VDD33"]
    table = []
    for corner in corners:
        entry = definitions.get(corner)
        if entry is None:
            raise MeasurementError(f"corner {corner} is not defined in {args.config}")
        wiring = "typical" if "res" not in entry else f"res {entry['res']}, cap {entry.get('cap', 'typical')}"
        table.append([corner, entry["process"], f"{entry['temp']} C", wiring, f"{entry['vdd']} V",
                      f"{entry.get('params', {}).get('vdd33', 3.3)} V"])
    lines += _list_table(header, table) + [""]

    for corner_group in ([corners] if not args.samples else [[corner] for corner in corners]):
        columns = columns_of(corner_group, args.samples)
        if args.samples:
            title = f"Mismatch samples at {corner_group[0]}"
            lines += [title, "-" * len(title), ""]
            header = ["Figure", "Limit"] + [f"sample {sample}" for _, sample in columns]
        else:
            header = ["Figure", "Limit"] + [corner for corner, _ in columns]
        table = []
        for row in rows:
            line = [row.title(), row.limit()]
            for corner, sample in columns:
                value = cells.get((row.key, corner, sample))
                line.append(_cell(row, value))
                if value is None or not row.within(value.value):
                    where = corner + (f" sample {sample}" if sample else "")
                    misses.append((row, where, value))
            table.append(line)
        lines += _list_table(header, table) + [""]

    stress_rows = [row for row in rows if row.figure.endswith(".stress_v") and not row.at]
    if stress_rows:
        title = "Largest device voltage"
        lines += [title, "-" * len(title), ""]
        lines += ["The device and quantity of the largest \\|Vds\\|, \\|Vgs\\| or \\|Vgd\\| in each run, "
                  "as printed by the stress measurement.", ""]
        header = ["Bench", "Point", "Peak", "Device", "Quantity"]
        table = []
        for row in stress_rows:
            for corner, sample in columns_of(corners, args.samples):
                value = cells.get((row.key, corner, sample))
                if value is None:
                    continue
                where = corner + (f" sample {sample}" if sample else "")
                device, quantity = stress_device(args.run, row.bench, where)
                peak = f"{_figure(value.value)} V" + ("" if row.within(value.value) else ", miss")
                table.append([row.bench, where, peak, f"``{device}``", quantity])
        lines += _list_table(header, table) + [""]

    title = "Misses"
    lines += [title, "-" * len(title), ""]
    if not misses:
        lines += ["Every figure is within its limit.", ""]
    for row, where, value in misses:
        figure = "no figure, the run failed" if value is None else f"{_figure(value.value)} {row.unit}"
        lines.append(f"- {row.title()} at {where}: {figure}, limit {row.limit()}.")
    return "\n".join(lines).rstrip("\n") + "\n", misses


def parse(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m ldd.sweep_table",
                                     description="table of a sweep's figures against their limits")
    parser.add_argument("--config", required=True)
    parser.add_argument("--run", required=True, help="the out folder of signoff sim")
    parser.add_argument("--log", required=True, help="what signoff sim printed")
    parser.add_argument("--corners", required=True, type=lambda text: text.split(","))
    parser.add_argument("--samples", type=int, default=0)
    parser.add_argument("--benches", default="eye,wake,pdown", type=lambda text: text.split(","))
    parser.add_argument("--command", required=True)
    parser.add_argument("--commit", required=True)
    parser.add_argument("--title", required=True)
    parser.add_argument("--output", required=True)
    return parser.parse_args(arguments)


def main(arguments):
    args = parse(arguments)
    try:
        if not args.commit.strip():
            raise MeasurementError("no commit is given for the run")
        corner_entries, config_rows, library = read_config(args.config)
        values = read_values(Path(args.run) / "spec" / "values.csv")
        rows, cells = build_tables(config_rows, values, args.corners, args.samples, args.benches)
        made_from = netlists_of(args.log, library, args.run)
        text, misses = write_document(args, corner_entries, rows, cells, made_from)
    except MeasurementError as error:
        print(f"ldd.sweep_table: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text)
    for row, where, value in misses:
        figure = "no figure" if value is None else _figure(value.value)
        print(f"miss: {row.name} at {where}: {figure} {row.unit}, limit {row.limit()}")
    missing = [miss for miss in misses if miss[2] is None]
    if missing:
        print(f"ldd.sweep_table: {len(missing)} figures are missing from the run", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
