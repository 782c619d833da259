# Rerun latch flipped by the simulator

The first vcm watch kept clearing the timer through a set-reset latch, set by a comparator trip and reset once the timer was empty. In the exponential supply bench at ss_cold the latch set three times within 0.25 ms with no trip, each time at the step in which the Schmitt trigger beside it switched, and each set restarted the timer.

Cause: with the bench's 1 us steps, ngspice's trapezoidal rule rings on the nodes of the Schmitt trigger and the latch, and Newton's method settled the idle latch into its other stable state. With the time step held to 0.1 us the same deck set the latch only on the real trip.

Fix: there is no latch. The copy of vcm tracks while rst is high, except from a trip until the timer is empty, so a trip holds itself until the timer has been emptied, and nothing in the watch has two stable states while idle (trackb = not(rst and (movedb or empty)) in spice/reset.spice).

Figures from the schematic: the deck that `signoff sim signoff/bioamp.toml supply_exp --corner ss_cold --samples 0 --schematic` wrote, run again by hand with the watch's inner nodes saved, once as written and once with a maximum step of 0.1 us.
