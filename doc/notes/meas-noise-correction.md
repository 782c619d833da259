# Summing-node noise correction

The noise bench adds 4kT Re(Y) of each summing node's pseudo-resistor and open reset switch, which ngspice under-reports. Three things went wrong on the way.

Replicas of those two blocks in the amplifier's deck gave Re(Y) = 40 pS at tt, where the element bench gives 16 fS for the pseudo-resistor. With the replicas beside the amplifier, gmin stepping failed for the whole deck, and the transient fallback left the replica's inner nodes 0.15 to 0.5 V from vcm. Each part alone converged. The replicas now sit in a deck of their own (bench/noise_replica.sp), which checks that the stack's middle well is within 0.1 V of vcm and stops otherwise, and bench/noise.py runs both decks as one command bench.

`noise ... dec 20 10 5k` stops at 4467 Hz, so inoise_total had left out the top of the band (3.32 uVrms at tt). The sweep now runs to 10 kHz and bioamp.noise integrates 10 Hz to 5 kHz.

.noise and .ac place the points of a decade differently, so the admittance is interpolated onto the noise grid, log-log, and must span it.

With the correction, noise gives 3.66, 3.20 and 4.37 uVrms at tt, ss_cold and ff_hot, of which the added term is 0.10, 0.012 and 1.14 uVrms. Figures from the schematic, `signoff sim signoff/bioamp.toml noise --corner C`.
