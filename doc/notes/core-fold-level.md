# Fold node too low for the sinks

The first vcn self-cascode (bottom device W = 1 um, L = 8 um) put the fold nodes at 0.18 V. The upper sink device then sat at the edge of saturation and A0 was 76 dB at tt. A narrower bottom device (W = 0.5 um) raised the fold to 0.28 V, and W = 0.42 um with L = 9 um raised it to 0.33 V at tt and 0.34 V at ss_cold and ff_hot. This gives the sinks and the controlled sinks about 0.1 V above their VDSAT and still leaves the NMOS cascode more than 0.1 V inside saturation at a 0.6 V trough. A0 rose to 93 dB at tt.

Figures from the schematic, by the ota_open bench (`signoff sim signoff/bioamp.toml ota_open --corner C`).
