# Reset switch open at a low summing node

In the enable bench with the electrodes at mid-supply and the floating nodes starting at 0 V, the summing nodes lagged the outputs by up to 0.3 V during reset, rst fell with them at 0.64 V, and they were left 454 mV below vcm at tt.

Cause: the summing-node side of the T-switch was a lone PMOS with its well on the middle node. With both of its ends below about 0.45 V it barely conducts (2.6 MOhm at 0.2 V at tt, 150 MOhm at ss_cold). An NMOS in the substrate in parallel fixes the conduction but draws 71 fA from the summing node at ff_hot through its drain junction.

Fix: the NMOS sits in an isolated p-well tied to the middle node, like the PMOS's well, so both junctions at the summing node see zero bias when open. The switch now closes to 130 kOhm or less from 0 V to 1.5 V at every corner, and the enable bench settles in 54 to 57 us at tt, ss_cold and ff_hot. The price is 2.2 pS from the summing node to vcm at ff_hot (the junction's zero-bias conductance), which adds noise but does not move the high-pass corner.

Figures from the schematic: the enable bench (`signoff sim signoff/bioamp.toml enable --corner C`) and DC sweeps of the switch alone, which were not kept. The enable times here predate the reset-release condition in bioamp.settle (see meas-settle-during-reset.md).
