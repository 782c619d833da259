"""Output offset and common-mode error that the reset leaves, before any signal."""

import sys

import numpy as np

from . import MeasurementError
from .cli import data_path, parser, run
from .waveform import read_wrdata

PROGRAM = "bioamp.offset"


def offsets(time, outp, outn, vdd, rst, start, stop):
    """Mean differential output and output common mode against VDD/2 over [start, stop], in V.

    The reset must have ended before the window opens, or the outputs are held, not released.
    """
    time = np.asarray(time, dtype=float)
    columns = [np.asarray(values, dtype=float) for values in (outp, outn, vdd, rst)]
    if any(len(values) != len(time) for values in columns):
        raise MeasurementError("columns differ in length")
    if not start < stop:
        raise MeasurementError(f"the window from {start:g} s to {stop:g} s is empty")
    if start < time[0] or stop > time[-1]:
        raise MeasurementError(
            f"the window from {start:g} s to {stop:g} s leaves the record "
            f"({time[0]:g} s to {time[-1]:g} s)")
    outp, outn, vdd, rst = columns

    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 4:
        raise MeasurementError(f"{np.count_nonzero(inside)} points in the window, at least 4 needed")
    held = inside & (rst > vdd / 2)
    if np.any(held):
        raise MeasurementError(f"rst is still high at {time[held][0]:g} s, inside the window")

    # time-weighted means, since the simulator's step is not uniform
    def mean(values):
        return float(np.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0]))

    difference = mean(outp - outn)
    mode = mean((outp + outn) / 2 - vdd / 2)
    return difference, mode


def main(argv=None):
    options = parser(PROGRAM, "Differential offset and common-mode error of the outputs after reset.")
    options.add_argument("--file", default="tran.txt", help="wrdata file in the run folder")
    options.add_argument("--start", type=float, required=True, help="window start, s")
    options.add_argument("--stop", type=float, required=True, help="window end, s")
    options.add_argument("--time", default="time")
    options.add_argument("--outp", default="v(outp)")
    options.add_argument("--outn", default="v(outn)")
    options.add_argument("--vdd", default="v(vdd)")
    options.add_argument("--rst", default="v(xdut.xloops.rst)")
    arguments = options.parse_args(argv)

    def body():
        table = read_wrdata(data_path(arguments, arguments.file), min_points=4)
        difference, mode = offsets(
            table.real(arguments.time), table.real(arguments.outp), table.real(arguments.outn),
            table.real(arguments.vdd), table.real(arguments.rst), arguments.start, arguments.stop)
        return {
            "offset_mv": difference * 1e3,
            "offset_abs_mv": abs(difference) * 1e3,
            "cm_error_mv": mode * 1e3,
            "cm_error_abs_mv": abs(mode) * 1e3,
        }

    return run(PROGRAM, body)


if __name__ == "__main__":
    sys.exit(main())
