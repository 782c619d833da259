# Averager DC path loading the outputs at ff_hot

With one pair of pfet_01v8_lvt devices (L = 1 um) from each output to the averaging node, A0 at ff_hot fell to 77.7 dB against 88 dB at tt. Leakage at 70 C in the fast corner is about 100 times that at tt, and the two paths in series put a few hundred Mohm across the outputs, which is below the OTA's own output resistance.

We lengthened the devices to L = 8 um and put two back-to-back pairs in each path, so the differential load stays above 5 Gohm at ff_hot. A0 at ff_hot is now 91.4 dB.

Figures from the schematic, by the ota_open bench (`signoff sim signoff/bioamp.toml ota_open --corner C`).
