# Watch breaks the amplifier's operating point

With the watch's kick on the reset timer, the whole amplifier's operating point fails at tt: in the loop_dm bench (nominal) and in the cmrr bench (seeds 1 and 2) dynamic gmin stepping, true gmin stepping and source stepping all fail, and the benches fall back to their 500 us start-up transient. loop_dm still gives 90.49 deg, but CMRR at 50 Hz falls to 57.0 and 65.0 dB in seeds 1 and 2, against 70.6 and 71.1 dB without the watch, because the transient leaves the circuit unsettled (the first release's worst CMRR seed fell back the same way). The row's limit of 50 dB is still met in those two seeds, and the row over 30 seeds was not run.

What was found: with the reset's kick input tied to ground in bioamp_loops (the watch still present and running), the operating point of loop_dm converges by dynamic gmin stepping, as it does without the watch. With the watch held cleared (its en at ground) and kick connected, it converges by true gmin stepping. So the trouble lies in the loop from kick through the reset timer and the 'empty' comparator back to the watch. A DC solution has kick low, and the likely reason is that a kick even partly up during the iterations empties the reset timer, which clears the hold again. Without the hold's clear from the 'empty' comparator, loop_dm's operating point converged by source stepping, but CMRR in seeds 1 and 2 fell to 51.5 and 56.2 dB, so that alone is not the fix. A first pair of W 1, L 2 gave the same CMRR in both seeds, so the pair's gate capacitance is not the cause. Not mended: the kick path needs a form whose DC solution the solver finds, for example one that a DC solution cannot reach through the reset timer.

Figures from the schematic: `signoff sim signoff/bioamp.toml loop_dm --corner tt --samples 0` and `signoff sim signoff/bioamp.toml cmrr --corner tt --samples 2`, in this tree, in the first release, and in copies of this tree with the reset's kick tied to ground, with the watch's en tied to ground, without the hold's clear from the 'empty' comparator, and with the pair at W 1, L 2.

Fix: the benches that can fall back now run 20 ms of start-up transient, which settles the operating point (doc/notes/meas-operating-point-transient.md). With the watch, the sixteen-unit pseudo-resistor and the symmetric core, every one of 30 seeds at tt takes its operating point from the transient, and CMRR reads 88.8 to 113.6 dB (`signoff sim signoff/bioamp.toml cmrr --corner tt --samples 30 -j 2`). The DC solution itself is still not found by Newton's method, which costs each bench about 20 s more.
