# Start-up over linear supply ramps

`make ramps` runs the ramp_slow bench with the electrodes at VDD/2 and en tied to VDD, for linear supply ramps from 0 V to full scale in 10 us to 10 ms, at tt, ss_cold and ff_hot. The settle time counts from the end of the ramp, by the same criterion as the start-up rows. Ramps up to 3 ms are held by the slope detector, and slower ones by the vcm watch, which runs the reset again every 12 mV of vcm.

| Ramp | tt (us) | ss_cold (us) | ff_hot (us) |
|---|---|---|---|
| 10 us | 78.9 | 97.7 | 69.1 |
| 100 us | 76.4 | 94.9 | 66.7 |
| 1 ms | 56.2 | 74.9 | 46.0 |
| 2 ms | 35.2 | 54.3 | 23.0 |
| 5 ms | 0 | 43.6 | 0 |
| 10 ms | 0 | 52.2 | 0 |

On the schematic every case settles. A 0 means that the last rerun ended before the ramp did and the summing nodes were still within 30 mV of vcm at its end. At ss_cold the last rerun of the 5 and 10 ms ramps came at their end. On the extracted core (`make ramps`) every case fails at every corner, with the output common mode 0.70 to 0.76 V under VDD/2 at the end of the record. The drawn core does not match its schematic at this revision (LVS: the OTA tail is drawn at W 96, L 4 against W 384, L 8 in spice/ota.spice), and the enable bench on it fails the same way, so these failures are the core's and say nothing about the reset.

Figures in the table from the schematic: `make ramps RAMP_FLAGS=--schematic`, which runs `signoff sim signoff/bioamp.toml ramp_slow --corner C --at ecm=0.5 --at ramp_time=10e-6,100e-6,1e-3,2e-3,5e-3,10e-3 --schematic -j 2`.
