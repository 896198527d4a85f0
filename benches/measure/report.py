# ---------------------------------------------------------------------------
# report.py  Figure printing and entry point of the measures
# ---------------------------------------------------------------------------

import os
import sys
from pathlib import Path

from rawfile import RawError, read_plot
from waves import MeasureError


def run_folder(argv):
    if len(argv) > 1:
        return Path(argv[1])
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set and no run folder was given")
    return Path(folder)


def signoff_file(name):
    """A file that signoff names in the environment of a command bench."""
    value = os.environ.get(name)
    if not value or not Path(value).is_file():
        raise MeasureError(f"{name} is not set to a file: run this as a signoff command bench")
    return Path(value)


def load(folder, name, analysis):
    path = Path(folder) / name
    if not path.is_file():
        raise MeasureError(f"{path} is missing: the simulation wrote no raw file")
    return read_plot(path, analysis)


def emit(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(measure, raw_name, analysis="transient"):
    """Run measure(plot) on the raw file of the run folder and print its figures."""
    try:
        folder = run_folder(sys.argv)
        figures = measure(load(folder, raw_name, analysis))
    except (RawError, MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    emit(figures)
    return 0
