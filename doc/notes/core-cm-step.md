# Electrode common-mode step after the reset

An electrode common-mode step after the reset reaches the OTA gates almost whole, because Cin is a hundred times Cfb, and it stays there for the pseudo-resistors' time constant (minutes at tt, hours at ss_cold). A rising step lifts the input pair's common source toward the tail's drain, and a falling one pushes the pair's drains toward the fold. The cmstep bench steps both electrodes by estep 0.3 ms into the run (10 us edge, after the reset), then applies a 10 mVpp differential tone at 1 kHz from 0.5 ms and reads gain and THD from the last four cycles of 5 ms, as the tran bench does.

| estep (V) | tt gain (dB) | tt THD (dBc) | ss_cold gain (dB) | ss_cold THD (dBc) | ff_hot gain (dB) | ff_hot THD (dBc) |
|---|---|---|---|---|---|---|
| -0.6 | 39.85 | -67.1 | 39.87 | -69.8 | 39.83 | -66.1 |
| -0.4 | 39.89 | -91.5 | 39.91 | -90.6 | 39.84 | -70.5 |
| -0.2 | 39.90 | -90.9 | 39.91 | -90.3 | 39.89 | -90.3 |
| +0.1 | 39.90 | -88.0 | no figure | no figure | 39.89 | -83.9 |
| +0.2 | 39.90 | -87.1 | 39.90 | -81.5 | 39.89 | -82.7 |
| +0.25 | 39.90 | -86.7 | 37.24 | -38.6 | 39.89 | -82.0 |
| +0.3 | 39.90 | -86.3 | 4.66 | -67.6 | 39.88 | -80.7 |
| +0.4 | 39.88 | -82.3 | -10.95 | -81.8 | 39.87 | -73.0 |

The largest steps that keep the gain (39.5 to 40.5 dB) and THD (at most -60 dBc) rows are therefore:

| Corner | Falling step | Rising step |
|---|---|---|
| tt | at least 0.6 V | at least 0.4 V |
| ss_cold | at least 0.6 V | 0.2 V |
| ff_hot | at least 0.6 V | at least 0.4 V |

"At least" means the largest step of the sweep still passed, and larger steps were not run. At ss_cold a rising step of 0.25 V starves the tail and clips the output, and 0.3 V leaves almost no gain until en is toggled, which runs the reset again and brings the gates back to vcm. The ss_cold run at +0.1 V did not finish within signoff's 30-minute time-out and gave no figure, while +0.2 V passed.

All figures are from `make steps JOBS=3` (`signoff sim signoff/bioamp.toml cmstep --corner C --samples 0 --at estep=...`) with the OTA and CMFB from their extracted layout and every other block from its schematic, without mismatch.
