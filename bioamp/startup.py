"""How the deck's operating points were found, from its ngspice log.

ngspice tries Newton, gmin stepping and source stepping, and where all three fail it runs the
start-up transient that the deck's optran sets. Its log then says "Transient op started". A figure
from such an operating point depends on how long that transient ran, so the bench prints how many
of its operating points came from it.
"""

import re
import sys

from . import MeasurementError
from .cli import data_path, parser, run

PROGRAM = "bioamp.startup"

_ANALYSIS = re.compile(r"^Doing analysis at TEMP", re.M)
_STARTED = re.compile(r"^Note: Transient op started", re.M)
_FINISHED = re.compile(r"^Note: Transient op finished successfully", re.M)


def transient_points(text):
    """Number of operating points that came from the start-up transient."""
    if not _ANALYSIS.search(text):
        raise MeasurementError("the log holds no analysis")
    started = len(_STARTED.findall(text))
    finished = len(_FINISHED.findall(text))
    if started != finished:
        raise MeasurementError(f"{started} start-up transients began and {finished} finished")
    return started


def main(argv=None):
    options = parser(PROGRAM, "Operating points that came from the start-up transient.")
    options.add_argument("--log", default="run.log", help="ngspice log in the run folder")
    arguments = options.parse_args(argv)

    def body():
        path = data_path(arguments, arguments.log)
        if not path.is_file():
            raise MeasurementError(f"no log at {path}")
        return {"op_transient": transient_points(path.read_text(errors="replace"))}

    return run(PROGRAM, body)


if __name__ == "__main__":
    sys.exit(main())
