"""Shared plumbing of the post scripts."""

import argparse
import math
import os
import sys
from pathlib import Path

from . import MeasurementError


def parser(program, description):
    result = argparse.ArgumentParser(prog=program, description=description)
    result.add_argument(
        "--dir", default=None,
        help="run folder that holds the data file (default: $SIGNOFF_DIR)")
    return result


def data_path(arguments, name):
    path = Path(name)
    if path.is_absolute():
        return path
    folder = arguments.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("no run folder: SIGNOFF_DIR is not set and --dir was not given")
    return Path(folder) / path


def figure_line(name, value):
    if not math.isfinite(value):
        raise MeasurementError(f"{name} is not finite ({value})")
    return f"{name} = {value:.6g}"


def run(program, body):
    """Call body(), print its figures, and turn any measurement error into exit 1.

    Every figure is formatted before the first is printed, so a failure
    leaves no partial set of figures on stdout.
    """
    try:
        figures = body()
        lines = [figure_line(name, value) for name, value in figures.items()]
    except MeasurementError as error:
        print(f"{program}: error: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    return 0
