"""Reset pulses that start after a given time, for the watch's no-trip benches."""

import sys

import numpy as np

from . import MeasurementError
from .cli import data_path, parser, run
from .waveform import read_wrdata

PROGRAM = "bioamp.resets"


def count_rises(time, signal, vdd, after):
    """Rises of signal through VDD/2 after the given time, which must lie in the record."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    vdd = np.asarray(vdd, dtype=float)
    if len(time) != len(signal) or len(time) != len(vdd) or len(time) < 2:
        raise MeasurementError("columns differ in length or hold under two points")
    if not np.all(np.isfinite(signal)):
        raise MeasurementError("the reset line holds a value that is not finite")
    if not time[0] <= after < time[-1]:
        raise MeasurementError(
            f"start {after * 1e3:g} ms lies outside the record "
            f"({time[0] * 1e3:g} ms to {time[-1] * 1e3:g} ms)")
    high = signal > vdd / 2
    rises = np.flatnonzero(~high[:-1] & high[1:]) + 1
    return int(np.count_nonzero(time[rises] > after))


def main(argv=None):
    options = parser(PROGRAM, "Count the reset pulses that start after a given time.")
    options.add_argument("--file", required=True, help="wrdata file in the run folder")
    options.add_argument("--after", type=float, required=True,
                         help="time in s after which a rise counts (past the start-up reset)")
    options.add_argument("--time", default="time")
    options.add_argument("--rst", default="v(xdut.xloops.rst)")
    options.add_argument("--vdd", default="v(vdd)")
    arguments = options.parse_args(argv)

    def body():
        table = read_wrdata(data_path(arguments, arguments.file))
        time = table.real(arguments.time)
        rst = table.real(arguments.rst)
        vdd = table.real(arguments.vdd)
        low = time > arguments.after
        if np.any(low) and rst[np.argmax(low)] > vdd[np.argmax(low)] / 2:
            raise MeasurementError(
                f"the reset line is still high at {arguments.after * 1e3:g} ms, "
                "so the start-up reset has not ended there")
        return {"resets": count_rises(time, rst, vdd, arguments.after)}

    return run(PROGRAM, body)


if __name__ == "__main__":
    sys.exit(main())
