# vcm watch trip point over mismatch

The first comparators of the vcm watch were 3:2 PMOS pairs of W 2, L 2 units with NMOS mirrors of W 1, L 4 at 25 nA. Over 30 seeds at tt their trip points spread from 0.9 to 30.1 mV for a rising vcm and from 4.7 to 35.0 mV for a falling one (sigma 5.5 and 7.0 mV). At 0.9 mV the reset runs again on any disturbance of vcm, and at 35 mV the summing nodes can be left outside the start-up criterion's 30 mV.

Cause: small devices. The pair's threshold mismatch and the mirror's, referred to the input, each came to several mV.

Fix: the pairs are 4:3 of W 8, L 4 units and the mirrors W 4, L 16. The built-in offset drops to n*UT*ln(4/3), and over 30 seeds the trip points now lie between 9.4 and 17.3 mV of vcm at tt, ss_cold and ff_hot (sigma 1.1 to 1.3 mV). The rows watch_trip and watch_trip_mismatch hold them between 4 and 20 mV.

Figures from the schematic: `signoff sim signoff/bioamp.toml watch --corner C --samples 30 --schematic`. The first figures came from an earlier form of bench/watch.sp in a scratch configuration, with the earlier comparators and vcm driven from a bench source. bench/watch.sp now moves vcm through the VDD/2 reference by moving the supply 50 mV, because a bench source on vcm failed to converge at ff_hot.
