# Static CM error from the tail current ratio

The CMFB sense pair must unbalance to carry any difference between the current that the sinks need and the nominal controlled share. With a 1.5 uA diode and a 20 um pair, the output CM sat 16 mV above VDD/2 at ff_hot, outside the 10 mV settling window. The OTA tail copy drifted against the sinks because its drain sat about 0.3 V lower than that of the vbt diode.

Three changes fixed it. The vbt diode now closes through a copy of one input device with its gate at vcm, so the reference sees the tail's drain voltage. The CMFB runs at 4 uA with an 80 um pair. The controlled sinks are 5 % wider than the CMFB diode to make up for the diode's larger VDS. The output CM is now within 2 mV of VDD/2 at all three corners.

Figures from the schematic, by the ota_open bench (`signoff sim signoff/bioamp.toml ota_open --corner C`).
