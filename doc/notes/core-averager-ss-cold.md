# Averager DC path at ss_cold

The averager's DC path uses leakage of off PMOS devices, which changes by about seven decades between ss_cold and ff_hot. At ff_hot a path is about 2.8 Gohm. At ss_cold it is above 1e16 ohm, so the output CM found by an operating point there moves with gmin (-2.6 mV at 1e-18 S, -6.7 mV at 1e-16 S, -90 mV at 1e-15 S).

In operation the reset switches set the averaging node when rst falls, and the node then holds its charge. Its drift is set by femtoampere leakage on about 1 pF, which is far slower than any bench. We have not fixed the DC path itself. A path whose conductance follows a bias current (a replica-biased pseudo-resistor) would give a well-defined operating point at every corner.

Figures from the schematic, by the ota_open bench at ss_cold with gmin changed by hand.
