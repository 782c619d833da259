# Slope detector left charged at the start of a run

In the enable bench at ss_cold with the electrodes at 0 V, rst fell 134 us after en instead of 73 us. The slope detector's node started at 0.47 V and held the timer empty while it decayed.

Cause: the operating point at ss_cold did not converge and ngspice found it by ramping the sources, which the detector saw as a supply ramp. A real supply step would do the same.

Fix: an NMOS gated by the inverted enable empties the detector while en is low. rst now falls 81 us after en at ss_cold for every electrode level.

Figures from the schematic, `signoff sim signoff/bioamp.toml enable --corner ss_cold`.
