# Headroom bench with the sixteen-unit pseudo-resistor

With the sixteen-unit pseudo-resistor the headroom bench fails at ss_cold before its first figure. The drift deck's DC sweep of the output end needs the transient fallback already at zero offset, which the bench rightly refuses, so the locked row tail_headroom has no figure. The eight-unit stack converged there.

Cause: as in the element bench, the stack's inner nodes at ss_cold are tied together by about 1e-17 S a unit, and sixteen units in series leave Newton's method no slope to follow from one sweep point to the next.

Not fixed. Copies of the drift deck, run by hand with the run folder's .spiceinit, fell back five times each as it stands, with every voltage shifted down by VDD/2, and shifted with the summing node driven through 1 Meg at reltol 1e-2 and 1e-3. The shift and the 1 Meg that let the element bench and the noise replica converge do not carry a DC sweep. A drift found from a bias-independent form of the stack (for example the element bench's transient current under the sine, with the stack's nodes started from a settled operating point) would be the next attempt. The row is listed in signoff/pending.

Figures from `signoff sim signoff/bioamp.toml headroom --corner ss_cold --samples 0`, OTA and CMFB extracted.

## Further attempts

Each was a copy of the drift deck at zero offset, written by bench/headroom.py's drift_deck for the nominal sample at ss_cold, run by hand with the run folder's .spiceinit. The log names the singular node: the internal body node of a pfet_01v8 in the last unit (m.xres.xunit16.xlow2...#body), whose bin has rbodymod = 1.

| Attempt | Result |
|---|---|
| .nodeset on every inner node and well at VDD/2 | both sweeps fall back at their first point |
| pivtol 1e-30, pivrel 1e-6 | the same |
| KLU instead of Sparse | gmin stepping now carries four of the five points that needed it, and the sweep still falls back once, at 80 mV |
| KLU with 1 mV sweep steps, or with 100 gmin and source steps | one fallback each |
| KLU with a separate op at each of the 102 points | 18 points fall back, and the converged points give currents of -1e-10 to 1e-9 A at random where the stack carries well under a femtoampere, so single operating points do not resolve the stack with the default abstol either |

The row stays pending with the best figure of the eight-unit stack, 55.5 mV worst of 30 samples with the OTA and the CMFB extracted. A drift from the sixteen-unit stack needs a form of the sweep that the solver carries at ss_cold, for example the stack's units solved one at a time with their series current matched in Python.

At tt the drift sweep converges with sixteen units: `signoff sim signoff/bioamp.toml headroom --corner tt --samples 0` gives a drift of -13.1 mV, a tail limit of 205.8 mV and a margin of 192.6 mV, so the main job's headroom bench runs.
