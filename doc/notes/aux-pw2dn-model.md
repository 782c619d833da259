# False current in the p-well to deep n-well diode

With sky130_fd_pr__model__parasitic__diode_pw2dn on the isolated p-well of the reset switch, vcm rose by 96 mV after reset in the enable bench. A lone pw2dn diode fed through 1 MOhm from 0.9 V and reverse biased from 1.8 V moved its node by 44 to 50 mV, in the operating point and in transient, which is tens of nA where the model's own js and jsw give well under 1 fA.

Cause: the diode model misbehaves in ngspice here. pd2nw and ps2dn, checked the same way, do not.

Fix: the switch leaves out the p-well and deep n-well junctions. They would only load the middle node (held by vcm) and the supply.

Figures from the schematic: the enable bench (`signoff sim signoff/bioamp.toml enable`) and a one-diode deck that was not kept.
