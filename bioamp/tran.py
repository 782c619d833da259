"""Post script of the tran benches: gain, THD and output common-mode ripple."""

import sys

from .cli import data_path, parser, run
from .spectrum import analyse
from .waveform import read_wrdata

PROGRAM = "bioamp.tran"


def main(argv=None):
    options = parser(PROGRAM, "Coherent FFT of the tran bench's last whole cycles.")
    options.add_argument("--file", default="tran.txt", help="wrdata file in the run folder")
    options.add_argument("--frequency", type=float, default=1e3, help="fundamental, Hz")
    options.add_argument("--cycles", type=int, default=4, help="whole cycles at the end of the record")
    options.add_argument("--settle", type=float, required=True,
                         help="time in s before which the window must not start")
    options.add_argument("--points", type=int, default=None,
                         help="resampled points per window (default: a power of two, 1024 or more per cycle)")
    options.add_argument("--decay", action="store_true",
                         help="take a fitted decaying exponential out of the window before the FFT")
    options.add_argument("--inverting", action="store_true",
                         help="expect outp-outn in antiphase with inp-inn")
    options.add_argument("--time", default="time")
    options.add_argument("--outp", default="v(outp)")
    options.add_argument("--outn", default="v(outn)")
    options.add_argument("--inp", default="v(inp)")
    options.add_argument("--inn", default="v(inn)")
    arguments = options.parse_args(argv)

    def body():
        table = read_wrdata(data_path(arguments, arguments.file), min_points=4)
        return analyse(
            table.real(arguments.time),
            table.real(arguments.outp), table.real(arguments.outn),
            table.real(arguments.inp), table.real(arguments.inn),
            frequency=arguments.frequency, cycles=arguments.cycles, settle=arguments.settle,
            points=arguments.points, inverting=arguments.inverting, decay=arguments.decay)

    return run(PROGRAM, body)


if __name__ == "__main__":
    sys.exit(main())
