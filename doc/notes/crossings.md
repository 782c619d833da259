# Crossings of the specification's ranges

The locked corners pair slow process with 1.7 V and 0 C and fast process with 1.9 V and 70 C. `make crossings` runs each block's shortest bench once at the other ends of those ranges: ss at 1.7 V and 70 C, ff at 1.7 V and 70 C, ff at 1.9 V and 0 C, and ss and ff with the resistors and capacitors at the opposite extreme to the transistors (corners ss_rclow and ff_rchigh of bench/crossings.toml). The benches are ota_open (the OTA with its CMFB), pseudores (the pseudo-resistor alone), loop_cm (the common-mode loop), enable (bias, reset timer and start-up of the whole amplifier) and tran (the whole amplifier at 1 kHz). The tran bench ran its 30 fixed mismatch seeds as well, since its rows over mismatch come with it.

| Crossing | A0 (dB) | Pseudo-resistor f_low (Hz) | CM loop phase margin (deg) | Settling after enable (us) | Gain (dB) | THD (dBc) | THD, worst of 30 seeds (dBc) | Output CM error, worst of 30 seeds (mV) |
|---|---|---|---|---|---|---|---|---|
| ss, 1.7 V, 70 C | 93.45 | 0.30 | 74.5 | 83.1 | 39.90 | -77.1 | -74.1 | 5.86 |
| ff, 1.7 V, 70 C | 91.12 | 1.45 | 76.0 | 63.9 | 39.88 | -84.2 | **-58.4** | 6.15 |
| ff, 1.9 V, 0 C | 92.41 | 0.0018 | 75.3 | 68.8 | 39.90 | -92.9 | -79.5 | 5.18 |
| ss_rclow | 93.13 | 0.00012 | 75.1 | 69.5 | 39.91 | -88.7 | -80.8 | 7.10 |
| ff_rchigh | 91.44 | 1.45 | 75.6 | 83.9 | 39.89 | -84.2 | -61.5 | 4.98 |

Every block works at every crossing, and every row that these benches carry is met without mismatch. One row is missed over mismatch: THD at 1 kHz at ff, 1.7 V, 70 C, where seed 16 gives -58.4 dBc against -60 dBc, and the same seed gives -61.5 dBc at ff_rchigh. In that seed the output common mode ripples by 13.5 mV at 1 kHz, against about 1 mV in the other seeds. The cause is the one found at 10 Hz (doc/notes/core-averager-10hz.md and doc/notes/aux-pseudores-10hz-mismatch.md): at 70 C with fast devices the CMFB averager's leak pairs and the pseudo-resistors conduct enough that their mismatch reaches the output. It is not mended. The case is listed in signoff/pending rather than kept as a row, because a row over 30 seeds at that crossing would add about as much CPU time to every sign-off run as the tran rows over mismatch at tt.

The figures come from `make crossings`, which runs `signoff sim bench/crossings.toml BENCH --corner C [--at vdd=1.7 | --at temp=...]` for each case, with the OTA and CMFB from their extracted layout and every other block from its schematic. The summary is in build/crossings/summary.txt.

## After the hot-corner sizing

With the sixteen-unit pseudo-resistor and the sub-hertz averager (see the hot-corner sizing note) only the tran bench at ff, 1.7 V, 70 C was run again, by `signoff sim bench/crossings.toml tran --corner ff_hot --at vdd=1.7 -j 1`, OTA and CMFB extracted. It gives 39.90 dB and -83.3 dBc without mismatch, and over the 30 seeds a worst THD of -64.2 dBc (seed 10, against -58.4 dBc in seed 16 before), gain 39.890 to 39.903 dB, reset offset at most 1.11 mV and output CM error at most 5.23 mV. That case is met and has left signoff/pending. `make crossings` was not rerun as a whole, so the table above still shows the first sizing.

## Partial rerun with the watch

`make crossings` was started once more on this revision (watch, sixteen-unit pseudo-resistor, sub-hertz averager, symmetric core) and stopped after the first crossing, ss at 1.7 V and 70 C, for time. There the OTA gives 93.47 dB, the common-mode loop 73.0 to 74.4 deg and the start-up from enable 83.7 to 84.0 us, so those blocks work. The pseudo-resistor's element bench stops on its own check: with every voltage shifted down by VDD/2 its operating point puts the last unit's well at -0.28 V (v(xdut.w8)), which the bench refuses. The other four crossings and the tran bench at this one were not rerun, so the table at the top still shows the first sizing, and the tran figures above the first hot-corner sizing.
