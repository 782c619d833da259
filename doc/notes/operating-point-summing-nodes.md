# Operating point lost at the summing nodes

At ss_cold the first ac run gave a gain of -23.8 dB. Newton's method, gmin stepping and source stepping all failed, and ngspice fell back to its default 10 us transient operating point, which stopped while the reset was still asserted and the common-mode loop had not started. With the pseudo-resistors swapped for 100 T resistors the operating point converged at once, and node sets from that solution did not rescue the real circuit. The pseudo-resistor's inner nodes conduct around 1e-19 S there, below gmin, so the DC problem is nearly singular.

The first tran bench at tt had a related fault. With reltol 1e-5 its operating point differed from the ac bench's, the outputs started 0.27 V low and the summing nodes kept a 0.43 V differential offset for the whole record, which read as -59 dBc of THD.

The small-signal benches then took their operating point from `optran 0 0 0 1u 500u 0`, a 500 us start-up transient that runs the reset as the chip does. That in turn gave a false high-pass corner: ac read f_low_hz = 6e-5 Hz at ff_hot and 0.0015 Hz at tt, against 1.45 Hz and 0.012 Hz from the pseudores element bench. 500 us leaves the stack's inner nodes where the start-up put them, far from their DC levels, and a longer transient (1 s, 75 s of CPU at tt) moved them further, to 6.5e-6 Hz.

Fix: ac, cmrr, loop_dm and loop_cm (its first run) use `optran 1 1 1 0.5u 500u 0`, which tries Newton's method, gmin stepping and source stepping first and runs the start-up transient only when all three fail. At tt true gmin stepping succeeds and ac gives f_low_hz = 0.0119 Hz, at ff_hot dynamic gmin stepping gives 1.61 Hz. At ss_cold all three still fail, so f_low_hz there (0.00018 Hz) is not a settled figure; the highpass row is set at tt only. The change also moved the worst CMRR sample at tt from 52.0 dB to 59.1 dB, since most samples now start from the settled point. The tran bench still powers up from zero with `uic` and starts its sine after the reset has ended. The amplifier deck of the noise bench keeps the start-up transient at every corner, because its pseudo-resistor term comes from the replica deck (see meas-noise-correction.md).

All figures are from the schematic, by `signoff sim signoff/bioamp.toml ac --corner C` (and cmrr, pseudores) and `signoff run signoff/bioamp.toml`.
