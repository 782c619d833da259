#!/usr/bin/env python3
"""Input-tail headroom of the amplifier, with the pseudo-resistor's drift."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bioamp.waveform import read_wrdata  # noqa: E402
from bioamp import MeasurementError  # noqa: E402
from commandbench import BenchError, setup, simulate  # noqa: E402

SWING = 0.25
# transient after each start-up, the least of it that a point needs, and the window at the
# end of what ran over which currents are averaged
RUN = 60e-6
LEAST = 20e-6
WINDOW = 10e-6


def drift_deck(header, netlist, offset):
    # Summing-node end held at vcm plus the offset, output end swept quasi-statically over the
    # 0.25 V swing. The open reset switch sits on the same node, so its leakage counts too.
    # The stack's operating point converges at ss_cold only with a loose reltol and the default
    # abstol, as in the element bench. At tt the drift moved 0.16 mV between this and
    # abstol=1e-18 with reltol=1e-2, and 0.1 mV against reltol=1e-3.
    return f"""headroom drift, offset {offset:.6f} V
.include {header}
.include {netlist}
.option gmin=1e-18 reltol=1e-2 itl1=2000 itl2=2000
vdd vdd 0 {{vdd}}
vcm vcm 0 dc {{vdd/2}}
vsum sum vcm dc {offset:.9f}
vout out below dc 0
vbelow vcm below dc 0
vrst rst 0 dc 0
vrstb rstb 0 dc {{vdd}}
xres sum out 0 pseudores
xswitch sum out rst rstb vcm vdd 0 resetswitch
.control
set wr_singlescale
set wr_vecnames
set numdgt=15
* from 0 V outward each way, since the operating point converges there and each point starts
* from the one before: vout raises the output end, vbelow lowers it
dc vout 0 {SWING:.4f} {SWING / 50:.6f}
let i_sum = -i(vsum)
wrdata drift_up.txt i_sum
dc vbelow 0 {SWING:.4f} {SWING / 50:.6f}
let i_sum = -i(vsum)
wrdata drift_down.txt i_sum
.endc
.end
"""


def cycle_average(folder, header, netlist, offset):
    """Current out of the summing node, averaged over one cycle of the output sine."""
    log = simulate(folder, "drift", drift_deck(header, netlist, offset))
    # A stack that Newton's method missed falls back to a transient operating point, which
    # leaves its inner nodes far from DC; its currents are not a DC sweep.
    if re.search(r"transient op|stepping failed", log, re.IGNORECASE):
        raise BenchError(f"the drift operating point at an offset of {offset * 1e3:.3f} mV "
                         f"needed a fallback, see {folder / 'drift.log'}")
    up = read_wrdata(folder / "drift_up.txt")
    down = read_wrdata(folder / "drift_down.txt")
    swept = np.concatenate([-down.real("v-sweep")[::-1], up.real("v-sweep")[1:]])
    current = np.concatenate([down.real("i_sum")[::-1], up.real("i_sum")[1:]])
    phase = np.linspace(0, 2 * np.pi, 512, endpoint=False)
    return float(np.mean(np.interp(SWING * np.sin(phase), swept, current)))


def tail_deck(header, netlist, shifts, time_step, name, tail_off=False):
    # DC offsets at the OTA gates raise the input common mode. Each point is a fresh
    # start-up with its offsets in place, so the reset leaves the summing nodes at vcm and
    # the gates sit the offset above it. A DC sweep from point to point does not serve: at
    # ss_cold the summing nodes jump between solutions from one point to the next.
    # The tail current is read from the OTA's own supply, since a drawn core has no device
    # to probe. It is averaged over the last 10 us of a short transient after the start-up,
    # because the last step of a transient operating point carries trapezoidal ringing of
    # the capacitor currents, several uA here. That transient now and then stops with
    # 'timestep too small', and what it wrote up to then still serves if it ran 20 us.
    # abstol is 1e-15 here, not 1e-18 as in the drift decks. At 1e-18 the transient often
    # stopped at its first steps on the shift sources' branch current. In a transient the
    # summing nodes follow their capacitors' charge, so the looser abstol costs them nothing.
    steps = " ".join(f"{shift:.4f}" for shift in shifts)
    tail_gate = "vtailoff vbtota vdd dc 0" if tail_off else "vtailon vbtota vbt dc 0"
    return f"""headroom {name}
.include {header}
.include {netlist}
.include {ROOT / 'spice' / 'bioamp.spice'}
.include {ROOT / 'bench' / 'fixture.spice'}
.option gmin=1e-18 abstol=1e-15
vdd vdd 0 {{vdd}}
vota vdd vddota dc 0
{tail_gate}
ven enable 0 {{vdd}}
ren enable en 1k
vecm ecm 0 {{vdd/2}}
vsp sp ecm dc 0
vsn sn ecm dc 0
xelectrodes sp sn inp inn electrodes
xreference iref reference
xdut inp inn outp outn iref en vdd 0 sump sumn gatep gaten cmfb cmfb vddota vbt vbtota bioamp_loops
xload outp outn load
vshiftp gatep sump dc 0
vshiftn gaten sumn dc 0
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
optran 0 0 0 {time_step} 500u 0
foreach shift {steps}
  alter vshiftp dc = $shift
  alter vshiftn dc = $shift
  tran {time_step} {RUN}
  wrdata {name}_{{$shift}}.txt i(vota) v(gatep) v(gaten)
  destroy all
end
.endc
.end
"""


def find_drift(folder, header, netlist, step=0.005, reach=0.1, resolution=20e-6):
    """Offset at which the cycle-averaged current is zero, by bisection.

    The stack's operating point is hardest to find far from zero offset, so the bracket is
    found by walking out from zero in the direction that the current points.
    """

    def current(offset):
        return cycle_average(folder, header, netlist, offset)

    at_zero = current(0.0)
    if at_zero == 0:
        return 0.0
    # a positive current out of the node means the offset must fall to meet zero
    direction = -1.0 if at_zero > 0 else 1.0
    low, at_low = 0.0, at_zero
    while True:
        high = low + direction * step
        if abs(high) > reach:
            raise BenchError(f"no zero of the averaged current within {reach} V of vcm")
        at_high = current(high)
        if at_low * at_high <= 0:
            break
        low, at_low = high, at_high
    while abs(high - low) > resolution:
        middle = (low + high) / 2
        at_middle = current(middle)
        if (at_middle > 0) == (at_high > 0):
            high, at_high = middle, at_middle
        else:
            low, at_low = middle, at_middle
    return (low + high) / 2


def tail_points(folder, header, netlist, shifts, time_step, name, tail_off=False):
    """{shift: (OTA supply current, gate)} for the points that worked, and the shifts that failed."""
    simulate(folder, name, tail_deck(header, netlist, shifts, time_step, name, tail_off),
             errors_allowed=True)
    good, failed = {}, []
    for shift in shifts:
        path = folder / f"{name}_{shift:.4f}.txt"
        # a transient that stopped early leaves a short record or none
        if not path.exists():
            failed.append(shift)
            continue
        table = read_wrdata(path, min_points=2)
        time = table.real("time")
        if time[-1] < LEAST:
            failed.append(shift)
            continue
        inside = time >= time[-1] - WINDOW
        if np.count_nonzero(inside) < 4:
            raise BenchError(f"{path.name} has {np.count_nonzero(inside)} points in its window")

        def mean(values):
            return float(np.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0]))

        gate = (table.real("v(gatep)") + table.real("v(gaten)")) / 2
        good[round(shift, 6)] = (mean(table.real("i(vota)")), mean(gate))
    return good, failed


def tail_limit(folder, header, netlist, step=0.01, stage=0.15, reach=0.45):
    """Rise of the input common mode at which the tail current falls 1%, the tail current, and
    the points lost.

    The tail current is the OTA's supply current less that with its tail gate at VDD, which
    leaves the cascode branches alone on the supply. Their current is set by the PMOS sources
    and does not depend on the input common mode.
    The sweep runs in stages of 0.15 V, and a stage is added only while the tail current still
    holds within 1%, so a corner with a wide margin (tt) costs one or two stages more than
    ss_cold, where the row is set.
    Now and then the start-up transient of one point stops with 'timestep too small'. Those
    points run once more with a finer step, and then half a step to either side with a coarser
    one. A point that fails every time is dropped, but the first point and the two that bracket
    the 1% crossing must be good and no more than two and a half steps apart, or the bench fails.
    """
    branches, lost = tail_points(folder, header, netlist, [0.0], "0.5u", "branches", tail_off=True)
    if lost:
        raise BenchError("no operating point with the tail off")
    branches = branches[0.0][0]
    per_stage = int(round(stage / step))
    good, shifts = {}, []
    for index in range(int(round(reach / stage))):
        first = 0 if index == 0 else index * per_stage + 1
        batch = [round(count * step, 6) for count in range(first, (index + 1) * per_stage + 1)]
        shifts += batch
        good.update(stage_points(folder, header, netlist, batch, step, f"tail{index}"))
        points = [(shift, good[shift][0] - branches, good[shift][1]) for shift in sorted(good)]
        if not points or points[0][0] != 0 or points[0][1] <= 0:
            raise BenchError("no tail current at the operating point")
        crossing = one_percent(points, step)
        if crossing is not None:
            return crossing, points[0][2], points[0][1], len([shift for shift in shifts if shift not in good])
    raise BenchError(f"the tail current stays within 1% up to a rise of {reach} V")


def stage_points(folder, header, netlist, shifts, step, name):
    """Tail points of one stage of the sweep, with the retries for points that failed."""
    good, failed = tail_points(folder, header, netlist, shifts, "0.5u", name)
    if failed:
        again, failed = tail_points(folder, header, netlist, failed, "0.3u", f"{name}_again")
        good.update(again)
    if failed:
        # half a step to either side, since a point that failed twice tends to fail again
        beside = sorted({round(max(shift + side * step / 2, 0.0), 6) for shift in failed for side in (-1, 1)}
                        | ({0.0} if 0.0 in failed else set()))
        third, _ = tail_points(folder, header, netlist, beside, "0.4u", f"{name}_beside")
        good.update(third)
    return good


def one_percent(points, step):
    """Shift at which the tail current first falls through 99% of its first point, or None."""
    threshold = 0.99 * points[0][1]
    for (shift_a, tail_a, _), (shift_b, tail_b, _) in zip(points, points[1:]):
        if tail_a >= threshold > tail_b:
            if shift_b - shift_a > 2.5 * step:
                raise BenchError(f"the points between {shift_a:.3f} V and {shift_b:.3f} V failed, "
                                 "where the tail current falls through 1%")
            return shift_a + (shift_b - shift_a) * (tail_a - threshold) / (tail_a - tail_b)
    return None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args()
    try:
        folder, header, netlist = setup()
        limit, operating, tail, lost = tail_limit(folder, header, netlist)
        print(f"input_cm_v = {operating:.4f}")
        print(f"tail_ua = {tail * 1e6:.4f}")
        print(f"tail_points_lost = {lost}")
        print(f"tail_limit_mv = {limit * 1e3:.2f}")
        sys.stdout.flush()
        drift = find_drift(folder, header, netlist)
    except (BenchError, MeasurementError) as error:
        print(f"headroom: {error}", file=sys.stderr)
        return 1
    # A drift of either sign is taken off the margin, so the figure never gains from it.
    print(f"drift_mv = {drift * 1e3:.4f}")
    print(f"tail_margin_mv = {(limit - abs(drift)) * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
