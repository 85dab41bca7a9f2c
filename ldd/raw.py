from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .errors import MeasurementError
from .names import GROUND_NAMES

ALLOWED_FLAGS = {"real", "padded", "forward", "log"}
BLOCK_ROWS = 16384


@dataclass
class RawPlot:
    path: Path
    title: str
    plotname: str
    names: list
    kinds: list
    points: int
    binary: bool
    offset: int = 0
    values: np.ndarray = None
    _lookup: dict = field(default=None, repr=False)

    @property
    def variables(self):
        return len(self.names)

    def blocks(self, rows=None):
        """Yield (first row, rows x variables array) over the whole plot."""
        rows = rows or BLOCK_ROWS
        if self.binary:
            data = np.memmap(self.path, dtype="<f8", mode="r", offset=self.offset,
                             shape=(self.points, self.variables))
        else:
            data = self.values
        for start in range(0, self.points, rows):
            yield start, np.asarray(data[start:start + rows], dtype=float)

    def array(self):
        result = np.empty((self.points, self.variables))
        for start, block in self.blocks():
            result[start:start + len(block)] = block
        return result

    def columns(self, indices):
        indices = list(indices)
        result = np.empty((len(indices), self.points))
        for start, block in self.blocks():
            result[:, start:start + len(block)] = block[:, indices].T
        return result

    def _build_lookup(self):
        lookup = {}
        for index, (name, kind) in enumerate(zip(self.names, self.kinds)):
            key = _signal_key(name, kind)
            if key is not None:
                lookup.setdefault(key, []).append(index)
        self._lookup = lookup

    def _find(self, key, description):
        if self._lookup is None:
            self._build_lookup()
        found = self._lookup.get(key)
        if not found:
            raise MeasurementError(f"{description} is not in {self.path}")
        if len(found) > 1:
            raise MeasurementError(f"{description} appears {len(found)} times in {self.path}")
        return found[0]

    def time_index(self):
        return self._find(("time", "time"), "the time axis")

    def voltage_index(self, node):
        """Column of a node voltage, or None for ground."""
        node = node.lower()
        if node in GROUND_NAMES:
            return None
        return self._find(("voltage", node), f"node {node}")

    def current_index(self, source):
        source = source.lower()
        return self._find(("current", source), f"the branch current of {source}")

    def time(self):
        time = self.columns([self.time_index()])[0]
        if not np.all(np.isfinite(time)) or np.any(np.diff(time) < 0):
            raise MeasurementError(f"the time axis of {self.path} is not increasing")
        return time

    def voltage(self, node):
        index = self.voltage_index(node)
        if index is None:
            return np.zeros(self.points)
        return self.columns([index])[0]

    def current(self, source):
        return self.columns([self.current_index(source)])[0]


def _signal_key(name, kind):
    name = name.lower()
    kind = kind.lower()
    if name.startswith("v(") and name.endswith(")"):
        return ("voltage", name[2:-1])
    if name.startswith("i(") and name.endswith(")"):
        return ("current", name[2:-1])
    if name.endswith("#branch"):
        return ("current", name[:-len("#branch")])
    if kind == "time":
        return ("time", "time")
    if kind in ("voltage", "current"):
        return (kind, name)
    return None


def _header_lines(handle, path):
    """Read header lines up to and including the data marker."""
    lines = []
    while True:
        raw_line = handle.readline()
        if not raw_line:
            if lines:
                raise MeasurementError(f"{path} ends inside a header")
            return None
        try:
            line = raw_line.decode("ascii").rstrip("\r\n")
        except UnicodeDecodeError:
            raise MeasurementError(f"{path} has a header line that is not text") from None
        lines.append(line)
        if line.strip() in ("Binary:", "Values:"):
            return lines


def _parse_header(lines, path):
    fields = {}
    names, kinds = [], []
    position = 0
    while position < len(lines):
        line = lines[position]
        position += 1
        if not line.strip():
            continue
        key, colon, rest = line.partition(":")
        if not colon:
            raise MeasurementError(f"{path}: unreadable header line '{line}'")
        key = key.strip().lower()
        rest = rest.strip()
        if key == "variables":
            count = _header_int(fields, "no. variables", path)
            pending = [rest] if rest else []
            while len(pending) < count and position < len(lines):
                pending.append(lines[position].strip())
                position += 1
            if len(pending) != count:
                raise MeasurementError(f"{path} lists fewer variables than it declares")
            for expected, text in enumerate(pending):
                parts = text.split()
                if len(parts) < 3 or parts[0] != str(expected):
                    raise MeasurementError(f"{path}: unreadable variable line '{text}'")
                names.append(parts[1].lower())
                kinds.append(parts[2].lower())
        elif key in ("binary", "values"):
            fields["data"] = key
        else:
            fields[key] = rest
    for required in ("plotname", "flags", "no. variables", "no. points", "data"):
        if required not in fields:
            raise MeasurementError(f"{path} has no '{required}' in its header")
    if not names:
        raise MeasurementError(f"{path} has no variables")
    flags = set(fields["flags"].lower().split())
    if "complex" in flags:
        raise MeasurementError(f"{path} holds complex data, and only real data can be read")
    if "real" not in flags or not flags <= ALLOWED_FLAGS:
        raise MeasurementError(f"{path} has unknown flags '{fields['flags']}'")
    points = _header_int(fields, "no. points", path)
    if points == 0:
        raise MeasurementError(f"{path} holds no points")
    return fields, names, kinds, points


def _header_int(fields, key, path):
    try:
        value = int(fields[key].strip())
    except (KeyError, ValueError):
        raise MeasurementError(f"{path} has no usable '{key}' in its header") from None
    if value < 0:
        raise MeasurementError(f"{path} declares a negative '{key}'")
    return value


def _ascii_values(handle, path, points, variables):
    """Parse the ascii data block and leave the handle after it."""
    values = np.empty((points, variables))
    for point in range(points):
        tokens = []
        while len(tokens) < variables + 1:
            line = handle.readline()
            if not line:
                raise MeasurementError(f"{path} ends at point {point} of {points}")
            tokens.extend(line.decode("ascii", "replace").split())
        if len(tokens) != variables + 1 or tokens[0] != str(point):
            raise MeasurementError(f"{path}: point {point} is garbled")
        try:
            values[point] = [float(token) for token in tokens[1:]]
        except ValueError:
            raise MeasurementError(f"{path}: point {point} holds a value that is not a real number") from None
    return values


def read_plots(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"raw file {path} is missing")
    size = path.stat().st_size
    plots = []
    with open(path, "rb") as handle:
        while True:
            while True:
                mark = handle.tell()
                peek = handle.readline()
                if not peek or peek.strip():
                    handle.seek(mark)
                    break
            lines = _header_lines(handle, path)
            if lines is None:
                break
            fields, names, kinds, points = _parse_header(lines, path)
            binary = fields["data"] == "binary"
            plot = RawPlot(path=path, title=fields.get("title", ""), plotname=fields["plotname"],
                           names=names, kinds=kinds, points=points, binary=binary)
            if binary:
                plot.offset = handle.tell()
                end = plot.offset + 8 * points * len(names)
                if end > size:
                    raise MeasurementError(
                        f"{path} is truncated: {points} points of {len(names)} variables "
                        f"need {end - plot.offset} bytes, {size - plot.offset} are there")
                handle.seek(end)
            else:
                plot.values = _ascii_values(handle, path, points, len(names))
            plots.append(plot)
    if not plots:
        raise MeasurementError(f"raw file {path} is empty")
    return plots


def open_transient(path):
    plots = [plot for plot in read_plots(path)
             if plot.plotname.lower().startswith("transient")]
    if len(plots) != 1:
        raise MeasurementError(f"{path} holds {len(plots)} transient plots, one is needed")
    plot = plots[0]
    if plot.kinds[0] != "time":
        raise MeasurementError(f"{path}: the first variable of the transient is not time")
    return plot


def read_raw(path):
    """Names and points x variables data of the first plot in a raw file."""
    plot = read_plots(path)[0]
    return plot.names, plot.array()


def write_raw(path, names, kinds, data, binary=True, title="ldd", plotname="Transient Analysis"):
    data = np.asarray(data, dtype=float)
    points, variables = data.shape
    if variables != len(names) or len(kinds) != len(names):
        raise ValueError("names, kinds and data columns must agree")
    header = [f"Title: {title}", "Date: none", f"Plotname: {plotname}", "Flags: real",
              f"No. Variables: {variables}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(zip(names, kinds))]
    with open(path, "wb") as handle:
        if binary:
            header.append("Binary:")
            handle.write(("\n".join(header) + "\n").encode("ascii"))
            handle.write(data.astype("<f8").tobytes())
        else:
            header.append("Values:")
            handle.write(("\n".join(header) + "\n").encode("ascii"))
            for point, row in enumerate(data):
                lines = [f" {point}\t{row[0]:.15e}"] + [f"\t{value:.15e}" for value in row[1:]]
                handle.write(("\n".join(lines) + "\n\n").encode("ascii"))
