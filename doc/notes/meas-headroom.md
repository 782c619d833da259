# Headroom bench

The first headroom bench failed at every corner, in four ways.

The tail current was probed as @m.xdut.xloops.xota.xtail..., but the bench instantiates bioamp_loops as xdut, so the device is m.xdut.xota.xtail.

The drift was a bisection over 3 ms transients at reltol 1e-6 with the output end swinging. The pseudo-resistor's operating point did not converge even at tt, the transient stopped with 'timestep too small', and with looser tolerances the averaged current (tens of fA at tt) was the inner nodes still settling from their start, not a drift. The drift is now found from two DC sweeps of the output end over ±0.25 V from zero outward, averaged over a sine in Python, with reltol 1e-2 and the default abstol, where the stack converges at ss_cold as in the element bench. At tt the drift moved by 0.16 mV between abstol 1e-18 and the default, and by 0.1 mV against reltol 1e-3. A sweep whose operating point needed the transient fallback fails the bench. Far from zero offset (-10 mV and beyond at ss_cold) the stack fails to converge, so the bisection's bracket is walked out from zero in 5 mV steps in the direction of the current.

A DC sweep of the gate offsets for the tail limit jumped between solutions at ss_cold (the gate level went 0.855, 0.967, 0.866 V over three 5 mV steps). Each point is now a fresh 500 us start-up with its offsets in place.

Now and then one of those start-ups stopped with 'timestep too small'. A failed point is run once more with a 0.3 us step. A point that fails again is dropped, but the first point and the pair around the 1% crossing must be good and at most two steps apart, and the bench prints tail_points_lost.

With this, `signoff sim signoff/bioamp.toml headroom --corner ss_cold` (30 samples, schematic) gives a drift of -6.6 to -25.1 mV, a tail limit of 36.6 to 52.3 mV and a margin of 16.6 to 41.6 mV.

## The main job at tt

The sweep of the tail limit stopped at a rise of 0.15 V, which is enough at ss_cold, where the row is set, but at tt the tail current stayed within 1% over the whole sweep and the bench failed, so `make` (every bench at tt) ended with exit 2. The sweep now runs in stages of 0.15 V up to 0.45 V, and a stage is added only while no point has fallen through 99% of the first one. The point with the tail off runs first, so each stage can be judged as it ends.

| Corner | Tail limit (mV) | Margin (mV) | Wall time (s) | Run |
|---|---|---|---|---|
| tt | 203.63 | 200.07 | about 90 | `signoff sim signoff/bioamp.toml headroom --corner tt --samples 0` |
| ss_cold | 79.24 | 64.31 | 50 | `signoff sim signoff/bioamp.toml headroom --corner ss_cold --samples 0` |

Both runs are on the nominal sample with the OTA and CMFB extracted. The ss_cold figures are those of the bench before the change, since its first stage already holds the crossing there.
