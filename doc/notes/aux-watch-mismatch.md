# Watch over mismatch

The watch's loop threshold, about 5.3 mV at tt, is set by copying each side of its nfet pair 15/16 against the other. Its spread comes from the pair's mismatch and that of the mirrors. No row runs the watch over mismatch, but the rows with 30 seeds do run it, and in the tran10 bench at ff_hot seed 13 the 'below' comparator sits at its trip point at rest (its output at 0.76 V, mid-rail, 50 ms into the run) and the loop timer for 'below' fills (0.38 V of its 0.45 V threshold at 50 ms). ngspice then crawls: 0.1 s of that run took 126 s with 104155 Newton iterations for 6081 timepoints, where every other seed runs the whole second in about 15 s, and the run reaches signoff's 30-minute limit. With the W 4, L 4 pair the row thd_10hz_mismatch had no figure for seed 13, and thd_mismatch and gain_mismatch missed in seed 13 at tt (whole `bash .ci/run` of this revision).

| Gate pair | Load on each summing node | Offset (one sigma, tt) | Result |
|---|---|---|---|
| W 1 um, L 2 um | about 5 fF | about 5 mV | offset larger than any usable threshold |
| W 4 um, L 4 um | about 40 fF | 1.75 mV over 10 seeds | every recovery and no-trip row met at the three corners before the sixteen-unit stack; seed 13 of 30 at its threshold at ff_hot, and at tt too, where the watch tripped at rest during the 1 kHz tone (-22.1 dBc, 39.34 dB), and with the new stack the reset after a 100 mV step at ff_hot left the outputs outside the settle criterion |
| W 6 um, L 6 um | about 90 fF | not measured | tran10 at ff_hot over 30 seeds -65.7 dBc worst with no stalled seed; after a 100 mV step at ff_hot the reset leaves -24 mV across the outputs against the settle criterion's 20 mV |
| W 8 um, L 8 um (kept) | about 160 fF | not measured | tran10 at ff_hot over 30 seeds -65.7 dBc worst, every no-trip and common-mode recovery row met at the three corners, loop recovery met at the three corners after 25 mV and 100 mV steps |

The W 8, L 8 pair is kept: its larger load on the summing nodes misses no measured row, and a watch that trips at rest in one chip of thirty is the worse fault. The recovery misses in the table, after a 100 mV step with W 4, L 4 and W 6, L 6 and the reading of the W 8, L 8 pair after a 25 mV step at ff_hot, were all read with the recover bench's former trapezoidal integration at a maximum time step of 20 us, whose outcome at the reset changes with the time step (doc/notes/meas-recover-integration.md). With Gear integration at 5 us the W 8, L 8 pair settles after both steps at the three corners (3.19 to 8.66 ms). The two smaller pairs were not rerun that way, so whether their misses came from the integration too is not known. The threshold cannot rise much, because a 25 mV step leaves only about 7.6 mV across the gates.

Figures from `signoff sim signoff/bioamp.toml tran10 --corner ff_hot --samples 30 -j 4` and `signoff sim signoff/bioamp.toml recover --corner tt,ss_cold,ff_hot --samples 0 -j 2` with the pair changed in spice/watch.spice, and from a copy of seed 13's tran10 deck cut to 0.05 s and 0.1 s with the watch's nodes written out (run by hand with the run folder's start-up file).
