# Headroom bench with the sixteen-unit pseudo-resistor

With the sixteen-unit pseudo-resistor the headroom bench fails at ss_cold before its first figure. The drift deck's DC sweep of the output end needs the transient fallback already at zero offset, which the bench rightly refuses, so the locked row tail_headroom has no figure. The eight-unit stack converged there.

Cause: as in the element bench, the stack's inner nodes at ss_cold are tied together by about 1e-17 S a unit, and sixteen units in series leave Newton's method no slope to follow from one sweep point to the next.

Not fixed. Copies of the drift deck, run by hand with the run folder's .spiceinit, fell back five times each as it stands, with every voltage shifted down by VDD/2, and shifted with the summing node driven through 1 Meg at reltol 1e-2 and 1e-3. The shift and the 1 Meg that let the element bench and the noise replica converge do not carry a DC sweep. A drift found from a bias-independent form of the stack (for example the element bench's transient current under the sine, with the stack's nodes started from a settled operating point) would be the next attempt. The row is listed in signoff/pending.

Figures from `signoff sim signoff/bioamp.toml headroom --corner ss_cold --samples 0`, OTA and CMFB extracted.
