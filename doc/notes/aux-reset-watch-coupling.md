# Held copy of vcm pulled by the comparators

With PMOS comparator pairs the vcm watch let the summing nodes fall behind during slow ramps. After a 10 ms ramp they sat 72 mV (tt), 34 mV (ss_cold) and 36 mV (ff_hot) under vcm, and after a 5 ms ramp 31 and 58 mV at tt and ss_cold. Reruns needed up to 127 mV of vcm.

Cause: the held copy (vhold) drives seven pair gates whose gate-to-bulk capacitance goes to the n-well at VDD. Together it is about as large as the 0.45 pF hold capacitor, so vhold rose with the supply and followed vcm within 7 to 12 mV. The first NMOS version had the same fault in a smaller form. The falling-vcm comparator had vhold on the device that drives its output, and the gate-drain capacitance pulled vhold down as the output fell, so the trip moved from 12 to 19 mV of vcm.

Fix: the pairs are NMOS, whose gate-to-bulk capacitance loads vhold to ground and only adds to the hold capacitor. In the falling-vcm comparator both drains sit on mirror diodes and the output compares the two copies, so no gate on vhold sees a swinging drain. vhold still follows vcm by about a fifth in either direction through the pairs' gate-source capacitance, and the trip points lie 12 to 15 mV of vcm from the value held at release at every corner.

Figures from the schematic: `signoff sim signoff/bioamp.toml ramp_slow --corner C --samples 0 --schematic --at ecm=0.5 --at ramp_time=5e-3,10e-3` and the deck that is now bench/watch.sp (`signoff sim signoff/bioamp.toml watch --corner C --samples 0 --schematic`), with the comparators of the time.
