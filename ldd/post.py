import math
import os
import sys
from pathlib import Path

from . import bias, eye, imod, stress, supply, wake
from .errors import MeasurementError
from .netlist import read_deck
from .raw import open_transient

BENCH_MEASUREMENTS = {"eye": eye.measure, "wake": wake.measure, "pdown": supply.measure, "imod": imod.measure,
                      "bias": bias.measure, "startup": wake.measure}
# the bias bench saves its lines alone, and its stress is that of the macro benches
WITHOUT_STRESS = ("bias",)
USAGE = "usage: python3 -m ldd.post eye|wake|pdown|imod|bias|startup [FOLDER]"


def run_folder(bench, folder):
    """Figures, notes and problems of one run folder, stress included where the bench saves it."""
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasurementError(f"run folder {folder} is missing")
    plot = open_transient(folder / f"{bench}.raw")
    deck = read_deck(folder / "run.sp")
    figures, notes, problems = BENCH_MEASUREMENTS[bench](plot, deck)
    if bench in WITHOUT_STRESS:
        return figures, notes, problems
    stress_figures, stress_notes, stress_problems = stress.measure(plot, deck)
    return figures + stress_figures, notes + stress_notes, problems + stress_problems


def format_figure(name, value):
    if isinstance(value, int):
        return f"{name} = {value}"
    if not math.isfinite(value):
        raise MeasurementError(f"figure {name} is not a finite number")
    return f"{name} = {value:.6g}"


def main(arguments):
    if not 1 <= len(arguments) <= 2 or arguments[0] not in BENCH_MEASUREMENTS:
        print(USAGE, file=sys.stderr)
        return 2
    bench = arguments[0]
    folder = arguments[1] if len(arguments) == 2 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("ldd.post: no FOLDER given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures, notes, problems = run_folder(bench, folder)
        lines = [format_figure(name, value) for name, value in figures]
    except MeasurementError as error:
        problems, lines, notes = [str(error)], [], []
    for line in lines + [note.replace(" = ", " is ") for note in notes]:
        print(line)
    for problem in problems:
        print(f"ldd.post {bench}: {problem.replace(' = ', ' is ')}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
