#!/usr/bin/env python3
"""Build gm/ID tables for the kit's low-voltage devices from ngspice sweeps."""

import argparse
import csv
import os
import re
import subprocess
import sys
import tempfile

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LIB = os.path.join(PDK_ROOT, "sky130A", "libs.tech", "combined", "sky130.lib.spice")

DEVICES = {
    "nfet_01v8": {"polarity": 1, "lengths": [0.5, 1, 2, 4, 8, 16, 20]},
    "pfet_01v8": {"polarity": -1, "lengths": [0.5, 1, 2, 4, 8, 16, 20]},
    "pfet_01v8_lvt": {"polarity": -1, "lengths": [0.35, 0.5, 1, 2, 4, 8]},
}

WIDTH = 10.0
VDS = 0.6
VGS_STEP = 0.025
VGS_MAX = 1.2
FLICKER_HZ = 10.0

# the kit needs HSPICE compatibility for its um scale and nf handling
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

COLUMNS = ["l_um", "vgs", "id_a", "gm_id", "id_w", "gm_rds", "cgg_w", "vdsat", "flicker_10hz"]


def deck(device, polarity, length, workdir):
    """ngspice deck sweeping |VGS| at a fixed |VDS|, one .noise per point."""
    model = f"sky130_fd_pr__{device}"
    sign = "" if polarity > 0 else "-"
    out = os.path.join(workdir, "points.txt")
    return out, f"""gm/ID sweep {device} L={length}
.lib {LIB} tt
.temp 27
vg g 0 0 ac 1
rd d dd 1 noisy=0
vdd dd 0 {sign}{VDS}
xm d g 0 0 {model} w={WIDTH} l={length} nf=1 ad={WIDTH * 0.29} as={WIDTH * 0.29} pd={2 * WIDTH + 0.58} ps={2 * WIDTH + 0.58}
.control
set num_threads=1
set wr_singlescale
let v = {VGS_STEP}
while v <= {VGS_MAX + 1e-9}
  alter vg dc = {sign}v
  op
  let idv = abs(i(vdd))
  let gmv = @m.xm.msky130_fd_pr__{device}[gm]
  let gdsv = @m.xm.msky130_fd_pr__{device}[gds]
  let cggv = @m.xm.msky130_fd_pr__{device}[cgg]
  let vdsatv = abs(@m.xm.msky130_fd_pr__{device}[vdsat])
  set point = "$&v $&idv $&gmv $&gdsv $&cggv $&vdsatv"
  noise v(d) vg lin 1 {FLICKER_HZ} {FLICKER_HZ}
  let gatenoise = inoise_spectrum^2
  echo POINT $point $&gatenoise >> {out}
  destroy all
  let v = v + {VGS_STEP}
end
quit
.endc
.end
"""


def sweep(device, polarity, length):
    with tempfile.TemporaryDirectory() as workdir:
        out, text = deck(device, polarity, length, workdir)
        with open(os.path.join(workdir, "run.sp"), "w") as handle:
            handle.write(text)
        with open(os.path.join(workdir, ".spiceinit"), "w") as handle:
            handle.write(SPICEINIT)
        run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=workdir, capture_output=True, text=True)
        if run.returncode != 0 or not os.path.exists(out):
            sys.exit(f"gmid: ngspice failed for {device} L={length}:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
        rows = []
        with open(out) as handle:
            for line in handle:
                fields = line.split()
                if len(fields) != 8 or fields[0] != "POINT":
                    sys.exit(f"gmid: unreadable line from ngspice: {line!r}")
                vgs, drain, gm, gds, cgg, vdsat, svg = (float(x) for x in fields[1:])
                if drain <= 0 or gds <= 0:
                    continue
                rows.append({
                    "l_um": length,
                    "vgs": vgs,
                    "id_a": drain,
                    "gm_id": gm / drain,
                    "id_w": drain / WIDTH,
                    "gm_rds": gm / gds,
                    "cgg_w": abs(cgg) / WIDTH,
                    "vdsat": vdsat,
                    # gate-referred flicker density times gate area, V^2 um^2 / Hz
                    "flicker_10hz": svg * WIDTH * length,
                })
        return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gmid")
    args = parser.parse_args()
    os.makedirs(args.out, exist_ok=True)
    for device, info in DEVICES.items():
        rows = []
        for length in info["lengths"]:
            rows.extend(sweep(device, info["polarity"], length))
        if not rows:
            sys.exit(f"gmid: no points for {device}")
        path = os.path.join(args.out, f"{device}.csv")
        with open(path, "w", newline="") as handle:
            writer = csv.DictWriter(handle, fieldnames=COLUMNS)
            writer.writeheader()
            for row in rows:
                writer.writerow({key: f"{value:.6g}" for key, value in row.items()})
        print(f"{path}: {len(rows)} points")


if __name__ == "__main__":
    main()
