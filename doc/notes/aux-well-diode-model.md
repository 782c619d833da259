# Well diode model for the pseudo-resistor

The first stack used sky130_fd_pr__model__parasitic__diode_ps2dn on every well, because the combined models have no n-well to p-substrate diode under that name. At ff, 1.9 V, 70 C it leaked about 0.5 pA from each 7 um² well (1.4 pA from a 3 um² one, since its sidewall term is large), which is more than any stack within the 4 Hz corner can carry. The stack's conductance collapsed to about 1e-15 S and the summing node would have been pulled by volts.

Cause: ps2dn describes a deep n-well, whose sidewall leakage is 160 times that of a plain n-well. The combined models carry the plain n-well junction data (the same js, jsw and cjsw as the legacy ps2nw model) under sky130_fd_pr__model__parasitic__diode_pd2nw.

Fix: every well diode in the pseudo-resistor and the reset switch uses diode_pd2nw, with the area and perimeter of the drawn well. At ff_hot one 3 um² well then leaks about 17 fA.

Figures from the schematic, by the pseudores element bench at ff_hot and runs made while the block was designed.
