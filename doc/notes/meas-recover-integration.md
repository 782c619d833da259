# Recovery after a differential step that changed with the time step

With the trapezoidal rule and a maximum time step of 20 us, the recover bench at ff_hot after a 25 mV differential step gave settle_us = 21000 with settled = 0, so the row recovery_differential_step missed at ff_hot (whole `bash .ci/run` on commit cfb3aa9, and `signoff sim signoff/bioamp.toml recover --corner ff_hot --at dstep=0.025` on the same design). In that record the watch trips and the reset runs, and from 3.8 ms to the end of the record the differential output sits at -105.0 mV while the two OTA gates are within 0.03 mV of each other, so the error sits as charge on the feedback capacitors, where the watch cannot see it.

A finer maximum step alone did not give one answer. On the same design, tt after a 25 mV step, trapezoidal rule (`signoff sim signoff/bioamp.toml recover --corner tt --at dstep=0.025` with the deck's step changed):

| Maximum step | settle_us | What the record shows |
|---|---|---|
| 5 us | 5210.6 | one reset of 66 us, the output left 14.6 mV apart to the end of the record |
| 2 us | 10483 | one reset of 96 us, the output rails again at release, a second reset 5.2 ms later |
| 1 us | 5243.0 | one reset of 95 us, 0.14 mV at the end |
| 0.5 us | 10367.9 | one reset of 55 us, the output rails the other way at release, a second reset 5.1 ms later |

Cause: the trapezoidal rule on the watch's nodes of a few femtofarads. A copy of the tt deck cut to 6.3 ms, with the watch's nodes written out and run by hand with the run folder's start-up file, shows nodes taking values that nothing drives them to at the edges of kick and of the reset timer: at a 0.5 us step the trip hold rose from 0 to 0.64 V with every trip input low, and at 1 us the 'above' detector node went to -0.40 V and tripped again during the reset, and kick rose three times in all, which stretched the reset to 84 us. Which of these happened, and so the reset's length and what the release left, changed with the time step. The watch's latch was replaced by a hold capacitor once before for the same kind of ringing (doc/notes/aux-watch-latch-flip.md).

Fix: the recover bench uses Gear integration (`method=gear`) with a maximum step of 5 us, and keeps its criterion and record length. With Gear the same tt case, run by hand from the run folder's deck, gives 5213.3, 5214.9, 5215.6 and 5214.6 us at 0.5, 1, 2 and 5 us, each with one reset of about 65 us and 0.14 mV at the end. Gear at 20 us was not run.

Figures from `signoff sim signoff/bioamp.toml recover --corner tt,ss_cold,ff_hot -j 4` on the design of commit cfb3aa9 (70 s of wall time for the six runs), OTA and CMFB extracted, every other block from its schematic, Gear at a maximum step of 5 us, and the same with the step changed to 1 us in a copy of the project (4.3 minutes):

| Step | tt | ss_cold | ff_hot |
|---|---|---|---|
| 100 mV, trapezoidal at 20 us (whole run on cfb3aa9) | 5205 | 8651 | 3183.4 |
| 25 mV, trapezoidal at 20 us (whole run on cfb3aa9) | 5210 | 8656 | 21000, not settled |
| 100 mV, Gear at 5 us | 5201.5 | 8648.0 | 3188.4 |
| 25 mV, Gear at 5 us | 5207.4 | 8656.1 | 3206.7 |
| 100 mV, Gear at 1 us | 5201.9 | 8647.1 | 3192.8 |
| 25 mV, Gear at 1 us | 5208.1 | 8665.6 | 3184.3 |

Every Gear record at 5 us and at 1 us holds one reset of 60 to 75 us and ends within 1.3 mV of zero, and the end values at the two steps agree within 0.01 mV. The settle figures differ by at most 22 us between the two steps, because the watch trips up to 9 us apart and the reset's length moves by up to 16 us (ff_hot after 25 mV: 75.3 us at 5 us and 59.6 us at 1 us).

The other transient benches with a reset in them (tran, tran10, ramp, enable, cmstep, cmrecover, notrip) still use the trapezoidal rule, and were not rerun with Gear.
