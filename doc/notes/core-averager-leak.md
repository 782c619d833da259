# CMFB averager pulled off the output mean by leakage

The first CMFB set the DC level of its averaging node through back-to-back high-VT PMOS devices (pfet_01v8, L = 1 um). At tt their conductance near zero bias is about 1e-17 S, and the NMOS half of each reset transmission gate leaked about 0.6 fA from the averaging node to the substrate. The node settled 0.13 V below the output mean, so the CM loop held the outputs 0.13 V above vcm.

We changed the DC path to pfet_01v8_lvt devices with L = 8 um (about 0.24 Tohm a pair at tt), two pairs a side, and made the reset switches PMOS only with their wells at VDD. The output CM now sits within 2 mV of VDD/2 at tt, ss_cold and ff_hot (ota_open bench, outcm_err_mv).

Figures from the schematic, by the ota_open bench (`signoff sim signoff/bioamp.toml ota_open --corner C`).
