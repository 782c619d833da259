# Ramp bench slow at ss_cold

With the averager's pfet_01v8 pairs the ramp bench at ss_cold had not finished its first two electrode levels after twelve minutes, where the first cut's core and pseudo-resistor took 44 s for the same deck. A copy with the first cut's pseudo-resistor and the new averager did not finish within 150 s either, and the new deck ran in about ten seconds with abstol 1e-15 instead of 1e-18. The time goes into resolving attoampere currents at the averager's nodes, which at ss_cold are tied together by about 1e-15 S.

Fix: the ramp bench sets abstol to 1e-15 and keeps gmin at 1e-18. It starts from uic, so the summing nodes follow their capacitors' charge as in the headroom bench's start-up decks. At ss_cold it then gives 121.7 to 122.0 us for the three electrode levels. We have not shown that this figure matches a run at 1e-18: the one such run started by hand ended before it finished.

The 1 kHz tran bench is slow at ss_cold for the same reason (more than eleven minutes at 1e-18 without finishing, against 34 s at 1e-15, where a copy gave 39.92 dB and -90.0 dBc). It keeps abstol 1e-18 for now. tran10 at ss_cold had not finished after eleven minutes and was stopped, and cmstep at ss_cold was not run. A whole sign-off run may therefore meet a bench time-out at ss_cold.

Figures from `signoff sim signoff/bioamp.toml ramp --corner ss_cold -j 2` and from copies of its deck run by hand with the run folder's .spiceinit, which matters: without it (ngbehavior=hsa among others) the deck at 1e-18 also ran in ten seconds.
