# Common-mode loop with the outputs apart

The first loop_cm bench held the outputs apart with ±0.25 V DC sources between the summing nodes and the OTA gates. Its second run then reported |T| below 1 at every frequency at tt. The outputs sat at 1.80 V and 0.06 V.

Cause: with offsets at the gates, gmin stepping fails and the operating point is the 500 us start-up transient. Reset leaves the summing nodes at vcm, so after it the OTA sees the full 0.5 V difference, and only the pseudo-resistors (seconds at tt) could bring the outputs back. Offsets on the feedback side fail the same way. A PWL step in a source did nothing either, because the transient operating point holds every source at its DC value.

Fix: in the second run the electrodes step 5 mV apart, driven by a behavioural source that follows the amplifier's own rst line through a 20 us RC, so the step comes after reset and Cfb holds the outputs 0.5 V apart. The bench prints apart_v: 0.496, 0.497 and 0.495 V at tt, ss_cold and ff_hot, where pm_deg is 76.6, 76.2 and 76.3 deg, within 0.1 deg of the run with the outputs together. A first version probed v(xdut.xloops.rst), a node that does not exist in this bench (xdut is bioamp_loops itself), which left a floating node and voided the run.

Figures from the schematic, `signoff sim signoff/bioamp.toml loop_cm --corner C`.
