#!/usr/bin/env python3
"""Input-tail headroom of the amplifier, with the pseudo-resistor's drift."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
TAIL = "@m.xdut.xloops.xota.xtail.msky130_fd_pr__pfet_01v8_lvt[id]"
ROOT = Path(__file__).resolve().parent.parent


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run this through signoff")
    return value


def simulate(folder, name, text):
    """Run one deck in the bench folder and return its output."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(log)
    if run.returncode != 0 or re.search(r"^\s*Error", log, re.MULTILINE):
        raise BenchError(f"ngspice failed on {name}, see {folder / (name + '.log')}")
    return log


def value(log, name):
    found = re.findall(rf"^{name}\s*=\s*(\S+)", log, re.MULTILINE)
    if not found:
        raise BenchError(f"{name} missing from the simulation output")
    try:
        return float(found[-1])
    except ValueError:
        raise BenchError(f"{name} is not a number: {found[-1]!r}") from None


def drift_deck(header, netlist, offset):
    # Summing-node end held at vcm plus the offset, output end swinging 0.25 V at 1 kHz.
    # The open reset switch sits on the same node, so its leakage counts too.
    return f"""headroom drift, offset {offset:.6f} V
.include {header}
.include {netlist}
.option gmin=1e-18 abstol=1e-19 reltol=1e-6
vdd vdd 0 {{vdd}}
vsum sum 0 dc {{vdd/2 + {offset:.9f}}}
vout out 0 dc {{vdd/2}} sin({{vdd/2}} 0.25 1k)
vrst rst 0 dc 0
vrstb rstb 0 dc {{vdd}}
vcm vcm 0 dc {{vdd/2}}
xres sum out 0 pseudores
xswitch sum out rst rstb vcm vdd 0 resetswitch
.control
tran 2u 3m 0 2u
meas tran average avg i(vsum) from=2m to=3m
print average
.endc
.end
"""


def tail_deck(header, netlist, shifts):
    # DC offsets at the OTA gates raise the input common mode, while the
    # pseudo-resistors keep the summing nodes at the outputs' DC level.
    steps = " ".join(f"{shift:.4f}" for shift in shifts)
    return f"""headroom tail
.include {header}
.include {netlist}
.include {ROOT / 'spice' / 'bioamp.spice'}
.include {ROOT / 'bench' / 'fixture.spice'}
.option gmin=1e-18 abstol=1e-18
vdd vdd 0 {{vdd}}
ven enable 0 {{vdd}}
ren enable en 1k
vecm ecm 0 {{vdd/2}}
vsp sp ecm dc 0
vsn sn ecm dc 0
xelectrodes sp sn inp inn electrodes
xreference iref reference
xdut inp inn outp outn iref en vdd 0 sump sumn gatep gaten cmfb cmfb bioamp_loops
xload outp outn load
vshiftp gatep sump dc 0
vshiftn gaten sumn dc 0
.control
foreach shift {steps}
  alter vshiftp dc = $shift
  alter vshiftn dc = $shift
  op
  let tail = abs({TAIL})
  let gate = (v(gatep) + v(gaten)) / 2
  echo point $shift $&tail $&gate
  destroy all
end
.endc
.end
"""


def find_drift(folder, header, netlist, span=0.2, resolution=20e-6):
    """Offset at which the cycle-averaged current is zero, by bisection."""

    def current(offset):
        log = simulate(folder, "drift", drift_deck(header, netlist, offset))
        return value(log, "average")

    low, high = -span, span
    at_low, at_high = current(low), current(high)
    if at_low * at_high > 0:
        raise BenchError(f"no zero of the averaged current within +-{span} V ({at_low:.3g} A, {at_high:.3g} A)")
    while high - low > resolution:
        middle = (low + high) / 2
        at_middle = current(middle)
        if (at_middle > 0) == (at_high > 0):
            high, at_high = middle, at_middle
        else:
            low, at_low = middle, at_middle
    return (low + high) / 2


def tail_limit(folder, header, netlist, step=0.005, top=0.5):
    """Rise of the input common mode at which the tail current falls 1%."""
    count = int(round(top / step))
    shifts = [index * step for index in range(count + 1)]
    log = simulate(folder, "tail", tail_deck(header, netlist, shifts))
    points = []
    for line in log.splitlines():
        fields = line.split()
        if fields[:1] == ["point"]:
            if len(fields) != 4:
                raise BenchError(f"unreadable line: {line!r}")
            points.append(tuple(float(field) for field in fields[1:]))
    if len(points) != len(shifts):
        raise BenchError(f"{len(points)} of {len(shifts)} operating points came back")
    reference = points[0][1]
    if reference <= 0:
        raise BenchError("no tail current at the operating point")
    threshold = 0.99 * reference
    for (shift_a, tail_a, _), (shift_b, tail_b, _) in zip(points, points[1:]):
        if tail_a >= threshold > tail_b:
            return shift_a + (shift_b - shift_a) * (tail_a - threshold) / (tail_a - tail_b), points[0][2]
    raise BenchError(f"the tail current stays within 1% up to a rise of {top} V; widen the sweep")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args()
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        (folder / ".spiceinit").write_text(SPICEINIT)
        drift = find_drift(folder, header, netlist)
        limit, operating = tail_limit(folder, header, netlist)
    except BenchError as error:
        print(f"headroom: {error}", file=sys.stderr)
        return 1
    # A drift of either sign is taken off the margin, so the figure never gains from it.
    print(f"drift_mv = {drift * 1e3:.4f}")
    print(f"input_cm_v = {operating:.4f}")
    print(f"tail_limit_mv = {limit * 1e3:.2f}")
    print(f"tail_margin_mv = {(limit - abs(drift)) * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
