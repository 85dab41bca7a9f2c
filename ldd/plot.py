import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np
from matplotlib.collections import LineCollection

from .errors import MeasurementError
from .eye import SECOND_PERIOD, eye_of_run
from .netlist import read_deck
from .raw import open_transient

MAX_BYTES = 100_000
TRACE_POINTS = 161


def eye_traces(time, differential, eye):
    """Two-bit traces of the second PRBS7 period, centred on each sampling instant."""
    offsets = np.linspace(-eye.tbit, eye.tbit, TRACE_POINTS)
    centres = eye.centres[SECOND_PERIOD]
    centres = centres[(centres - eye.tbit >= time[0]) & (centres + eye.tbit <= time[-1])]
    values = np.interp(centres[:, None] + offsets[None, :], time, differential)
    return offsets, values


def draw_eye(time, differential, eye, output, label=None):
    offsets, values = eye_traces(time, differential, eye)
    figure, axes = plt.subplots(figsize=(4.0, 3.0), dpi=100)
    segments = np.stack([np.broadcast_to(offsets * 1e12, values.shape), values], axis=-1)
    axes.add_collection(LineCollection(segments, linewidths=0.5, colors="tab:blue", alpha=0.4))
    axes.set_xlim(offsets[0] * 1e12, offsets[-1] * 1e12)
    margin = 0.1 * (values.max() - values.min())
    axes.set_ylim(values.min() - margin, values.max() + margin)
    axes.axvline(0, color="0.5", linewidth=0.5)
    axes.set_xlabel("time from sampling instant (ps)")
    axes.set_ylabel("v(termn) - v(termp) (V)")
    title = f"opening {eye.opening:.3f} V"
    axes.set_title(f"{label}, {title}" if label else title, fontsize=9)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)
    size = Path(output).stat().st_size
    if size > MAX_BYTES:
        raise MeasurementError(f"{output} is {size} bytes, over {MAX_BYTES}")


def main(arguments):
    if len(arguments) != 3 or arguments[0] != "eye":
        print("usage: python3 -m ldd.plot eye FOLDER OUT.png", file=sys.stderr)
        return 2
    _, folder, output = arguments
    try:
        plot = open_transient(Path(folder) / "eye.raw")
        time, differential, eye = eye_of_run(plot, read_deck(Path(folder) / "run.sp"))
        Path(output).parent.mkdir(parents=True, exist_ok=True)
        draw_eye(time, differential, eye, output)
    except MeasurementError as error:
        print(f"ldd.plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
