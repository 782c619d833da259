# CMFB averager resistive at 10 Hz at ff_hot

Over the 30 seeds at ff_hot, with a 10 mVpp tone at 10 Hz, the output common mode moved by 47 to 197 mV peak to peak (cm_ripple_mv) on the schematic and by 7 to 225 mV on the extracted core, against 0.35 and 0.28 mV at the nominal corner. In the worst seed the averaging node stayed at 0.9506 V while the output mean fell by about 120 mV during one half of each cycle and not the other.

Cause: each leg of the averager's DC path is about 2.8 Gohm at ff_hot, against 0.5 pF of MIM, so the averager's own corner is near 110 Hz there. At 10 Hz the sense node is set by the two legs' currents, not by the capacitors. The back-to-back pairs saturate at a 0.25 V swing, and with mismatch the two legs saturate at different currents, so the CM loop moves the outputs until the stronger leg comes out of saturation. Through the pseudo-resistors, whose DC then changes with the signal, the excursion also reaches the differential output.

Copies of the seeds' decks with the averager's DC path cut (each leg's last device tied back to its own output) show its share. The excursion fell to 10 mV. With a 16-unit pseudo-resistor and its own mismatch switched off, the worst of 30 seeds was -66.4 dBc, and single seeds moved from -53.7 to -68.6 dBc when the path was cut.

Fix: each side of the averager is now one back-to-back pfet_01v8 pair (W 0.42 um, L 0.37 um, about 330 Gohm at ff_hot) across two 30 x 30 um MIMs in series, whose middle node is the pair's gate, well and shared diffusion. The averager's corner at ff_hot is about 0.6 Hz, so at 10 Hz the MIMs set the sense node. Over the 30 seeds at ff_hot cm_ripple_mv is now 0.43 to 3.2 mV on the extracted core. The hot-corner sizing note gives the rest.

Figures from the schematic unless named, by `signoff sim signoff/bioamp.toml tran10 --corner ff_hot --samples 30 -j 2 --schematic` (without `--schematic` for the extracted core) and by copies of its run folders rerun by hand with the changes named. The averaging node was saved by adding v(xdut.xloops.xcmfb.avg) to a copy's wrdata line.
