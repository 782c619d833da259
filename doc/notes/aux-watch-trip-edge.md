# Watch trip that gave a 6 us reset

After a 25 mV differential step at tt the watch tripped 5.1 ms after the step, but rst stayed high for only 6 us. The summing nodes were released while they still lagged the outputs, the output railed the other way (-1.74 V) and a second trip 5.2 ms later gave a full reset of 56 us.

Cause: each persistence timer was read by an nfet against a 10 nA pull-up and a plain inverter. The capacitor fills at about 0.1 V/ms, so the detector node fell over a millisecond and the trip rose just as slowly. The latch sets on the trip, and its output at once forces the detector node high again to clear the trip. With a slow trip edge the clearing caught the latch half set, so kick rose only for a moment and cleared the reset timer only part of the way.

Fix: a Schmitt trigger, the same six devices as in the reset timer, turns each detector node into a clean trip, so the trip is held before the clearing arrives (the latch itself was later replaced, as told in "Watch latch that set itself"). With that latch, 25 mV and 100 mV steps at tt then gave one reset of 77 and 95 us and settled 5.18 and 5.19 ms after the step.

Figures from the schematic: `signoff sim signoff/bioamp.toml recover --corner tt --samples 0 --at dstep=0.025` (and dstep=0.1).
