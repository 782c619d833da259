"""Start-up settle time after a supply ramp or an enable edge."""

import sys

import numpy as np

from . import MeasurementError
from .cli import data_path, parser, run
from .waveform import read_wrdata

PROGRAM = "bioamp.settle"


class Condition:
    """One settling rule as a signed margin per sample (negative means violated)."""

    def __init__(self, label, margin, describe):
        self.label = label
        self.margin = margin
        self.describe = describe


def _conditions(outp, outn, gp, gn, vcm, vdd, rst, cm_tolerance, diff_tolerance,
                summing_tolerance, range_margin):
    mode = (outp + outn) / 2 - vdd / 2
    difference = outp - outn
    conditions = [
        Condition("output common mode", cm_tolerance - np.abs(mode),
                  lambda i: f"{mode[i] * 1e3:+.3f} mV from VDD/2, limit "
                            f"+-{cm_tolerance * 1e3:g} mV"),
        Condition("differential output", diff_tolerance - np.abs(difference),
                  lambda i: f"{difference[i] * 1e3:+.3f} mV, limit +-{diff_tolerance * 1e3:g} mV"),
    ]

    for name, node in (("gp", gp), ("gn", gn)):
        offset = node - vcm
        conditions.append(Condition(
            f"summing node {name}", summing_tolerance - np.abs(offset),
            lambda i, offset=offset: f"{offset[i] * 1e3:+.3f} mV from vcm, limit "
                                     f"+-{summing_tolerance * 1e3:g} mV"))

    for name, output in (("outp", outp), ("outn", outn)):
        low = range_margin
        high = vdd - range_margin
        conditions.append(Condition(
            f"{name} range", np.minimum(output - low, high - output),
            lambda i, output=output, high=high: f"at {output[i]:.4f} V, range "
                                                f"{low:g} V to {high[i]:.4f} V"))

    # While rst is high the summing nodes and outputs are held, not settled
    if rst is not None:
        conditions.append(Condition(
            "reset released", vdd / 2 - rst,
            lambda i: f"rst at {rst[i]:.4f} V, must be below VDD/2 ({vdd[i] / 2:.4f} V)"))
    return conditions


class Unsettled(MeasurementError):
    """The record ends before every condition holds for good; span is the record after t0, in s."""

    def __init__(self, message, span):
        super().__init__(message)
        self.span = span


def settle_time(time, outp, outn, gp, gn, vcm, vdd, t0, cm_tolerance=10e-3,
                diff_tolerance=20e-3, summing_tolerance=30e-3, range_margin=0.25,
                hold=50e-6, rst=None):
    """Seconds from t0 until every condition holds for good, or MeasurementError.

    The instant is the latest zero crossing of the margins that were still
    violated at the last bad sample, linearly interpolated. The record must
    run at least `hold` beyond it.
    """
    time = np.asarray(time, dtype=float)
    arrays = [np.asarray(values, dtype=float) for values in (outp, outn, gp, gn, vcm, vdd)]
    if rst is not None:
        rst = np.asarray(rst, dtype=float)
    if any(len(values) != len(time) for values in arrays + ([rst] if rst is not None else [])):
        raise MeasurementError("columns differ in length")
    if not time[0] <= t0 < time[-1]:
        raise MeasurementError(
            f"t0 = {t0 * 1e6:.6g} us lies outside the record "
            f"({time[0] * 1e6:.6g} us to {time[-1] * 1e6:.6g} us)")

    conditions = _conditions(*arrays, rst, cm_tolerance, diff_tolerance, summing_tolerance,
                             range_margin)
    margins = np.array([condition.margin for condition in conditions])
    after = time >= t0
    bad = np.flatnonzero(after & np.any(margins < 0, axis=0))

    if len(bad) == 0:
        if time[-1] - t0 < hold:
            raise MeasurementError(
                f"the record runs only {(time[-1] - t0) * 1e6:.6g} us after t0, "
                f"{hold * 1e6:g} us of hold needed")
        return 0.0

    last = int(bad[-1])
    failing = [condition for condition in conditions if condition.margin[last] < 0]
    if last == len(time) - 1:
        details = "; ".join(f"{condition.label} {condition.describe(last)}" for condition in failing)
        raise Unsettled(
            f"never settles: at the end of the record ({(time[last] - t0) * 1e6:.6g} us after t0) "
            f"{details}", time[-1] - t0)

    crossings = []
    for condition in failing:
        before, now = condition.margin[last], condition.margin[last + 1]
        crossings.append(time[last] + (time[last + 1] - time[last]) * (-before) / (now - before))
    instant = max(max(crossings), t0)

    remaining = time[-1] - instant
    if remaining < hold:
        labels = ", ".join(condition.label for condition in failing)
        raise Unsettled(
            f"settles only {remaining * 1e6:.6g} us before the end of the record "
            f"(last to settle: {labels}), {hold * 1e6:g} us of hold needed", time[-1] - t0)
    return instant - t0


def half_supply_crossing(time, signal, vdd):
    """First time that signal rises through VDD/2, interpolated."""
    offset = np.asarray(signal) - np.asarray(vdd) / 2
    above = offset >= 0
    rises = np.flatnonzero(~above[:-1] & above[1:])
    if len(rises) == 0:
        raise MeasurementError("the start signal never rises through VDD/2")
    i = int(rises[0])
    return time[i] + (time[i + 1] - time[i]) * (-offset[i]) / (offset[i + 1] - offset[i])


def recovery_time(time, vd, start, band):
    """Time from start until |vd| stays within band; the record must end inside it."""
    time, vd = np.asarray(time, dtype=float), np.asarray(vd, dtype=float)
    if len(time) != len(vd) or len(time) < 2 or not np.all(np.isfinite(vd)):
        raise MeasurementError("the step record is garbled")
    outside = np.nonzero(np.abs(vd) > band)[0]
    if len(outside) == 0:
        raise MeasurementError("the output never left the recovery band, so the step did not overload it")
    if outside[-1] == len(vd) - 1:
        raise MeasurementError(f"the output is still {vd[-1]:.3g} V at the end of the record")
    return float(time[outside[-1] + 1] - start)


def main(argv=None):
    options = parser(PROGRAM, "Start-up settle time of the amplifier.")
    options.add_argument("--file", default="settle.txt", help="wrdata file in the run folder")
    start = options.add_mutually_exclusive_group(required=True)
    start.add_argument("--t0", type=float, help="start time in s (end of the supply ramp)")
    start.add_argument("--t0-crossing", metavar="COLUMN",
                       help="start at this column's first rise through VDD/2 (enable)")
    options.add_argument("--cm-tolerance", type=float, default=10e-3, help="V")
    options.add_argument("--diff-tolerance", type=float, default=20e-3, help="V")
    options.add_argument("--summing-tolerance", type=float, default=30e-3, help="V")
    options.add_argument("--range-margin", type=float, default=0.25,
                         help="outputs must stay this far inside 0 V and VDD, V")
    options.add_argument("--hold", type=float, default=50e-6,
                         help="record needed after the settle instant, s")
    options.add_argument("--bound", action="store_true",
                         help="where the record ends unsettled, print its length after t0 as settle_us, "
                              "which is then a lower bound, with settled = 0")
    options.add_argument("--time", default="time")
    options.add_argument("--outp", default="v(outp)")
    options.add_argument("--outn", default="v(outn)")
    options.add_argument("--gp", default="v(xdut.gp)")
    options.add_argument("--gn", default="v(xdut.gn)")
    options.add_argument("--vcm", default="v(xdut.vcm)")
    options.add_argument("--vdd", default="v(vdd)")
    options.add_argument("--rst", metavar="COLUMN",
                         help="reset line, which must also be below VDD/2 for the time to end")
    arguments = options.parse_args(argv)

    def body():
        table = read_wrdata(data_path(arguments, arguments.file))
        time = table.real(arguments.time)
        vdd = table.real(arguments.vdd)
        if arguments.t0_crossing:
            t0 = half_supply_crossing(time, table.real(arguments.t0_crossing), vdd)
        else:
            t0 = arguments.t0
        try:
            seconds = settle_time(
                time, table.real(arguments.outp), table.real(arguments.outn),
                table.real(arguments.gp), table.real(arguments.gn), table.real(arguments.vcm),
                vdd, t0, cm_tolerance=arguments.cm_tolerance,
                diff_tolerance=arguments.diff_tolerance,
                summing_tolerance=arguments.summing_tolerance,
                range_margin=arguments.range_margin, hold=arguments.hold,
                rst=table.real(arguments.rst) if arguments.rst else None)
        except Unsettled as error:
            if not arguments.bound:
                raise
            # An amplifier that has not settled by the end of the record fails its row with the
            # record's length, which is less than the true settle time.
            print(f"{PROGRAM}: {error}; settle_us is the record's length after t0", file=sys.stderr)
            return {"settle_us": error.span * 1e6, "settled": 0}
        if arguments.bound:
            return {"settle_us": seconds * 1e6, "settled": 1}
        return {"settle_us": seconds * 1e6}

    return run(PROGRAM, body)


if __name__ == "__main__":
    sys.exit(main())
