# Operating points from the start-up transient

Where Newton, gmin stepping and source stepping all fail, ngspice finds the operating point by running a start-up transient for the time that the deck's `optran` gives, and takes its last point. The benches ran 500 us of it, which ends the reset but leaves the slow nodes (the pseudo-resistors' inner nodes, the CMFB averager) short of their DC levels. The worst CMRR seed at tt (sample 4) was the only one of 30 whose operating point came from the transient, and it read 59.5 dB against 70 to 71 dB for every other seed. The noise bench takes its operating point from the transient at every corner, and there the unsettled pseudo-resistors added noise.

## What was run

Each figure below comes from one run folder of `signoff sim signoff/bioamp.toml BENCH --corner C --samples 0` (for cmrr `--samples 30`, sample 4), OTA and CMFB extracted, the rest schematic. The deck in the folder was run again with ngspice and signoff's own start-up file (SPICE_USERINIT_DIR set to the run's spice folder), with only the `optran` line changed. The noise rows are whole `signoff sim` runs with bench/noise.sp edited.

| Bench, corner, figure | 500 us | 20 ms | 40 ms |
|---|---|---|---|
| cmrr, tt sample 4, cmrr_db (dB) | 59.51 | 70.22 | 70.23 |
| ac, ss_cold, gain_db (dB) | 39.922 | 39.922 | 39.922 |
| ac, ss_cold, f_high_hz (Hz) | 11498 | 11515 | 11515 |
| ac, ss_cold, f_low_hz (Hz) | 1.9e-4 | 3.4e-5 | 1.9e-5 |
| loop_dm, ss_cold, pm_deg (deg) | 90.709 | 90.731 | 90.731 |
| loop_cm, ss_cold, pm_deg (deg), first pair of runs | 75.058 | 74.599 | 74.598 |
| noise, tt, vn_uvrms (uVrms) | 3.696 | 3.471 | not run |
| noise, ff_hot, vn_uvrms (uVrms) | 4.407 | 3.964 | 3.963 |
| noise, ss_cold, vn_uvrms (uVrms) | 3.241 | 3.243 | 3.243 |
| enable, ss_cold, electrodes at 0 V, settle_us (us) | 83.14 (ngspice's default of 10 us) | 83.08 | 83.78 |

With a step of 0.5 us the CMRR seed gave 68.58, 70.03, 70.20 and 70.23 dB after 2, 5, 10 and 20 ms, and 20 ms took 578 s. A step of 10 us gives the same figure within 0.01 dB in 14 s. In loop_dm at ss_cold, steps of 1, 2 and 5 us stopped the transient with 'timestep too small' at 5 to 20 ms, while 10 and 20 us ran through, so the benches use `optran ... 10u 20m`. With the watch in place, loop_dm at ss_cold stopped the same way at 10 us in a whole run and ran through at 5 and 20 us, so loop_dm uses 20 us, which gave 90.51, 90.71 and 90.30 deg at tt, ss_cold and ff_hot.

The figures that moved are CMRR (10.7 dB in seed 4), the noise (0.23 uVrms at tt and 0.44 uVrms at ff_hot), the common-mode phase margin at ss_cold (0.46 deg) and f_high at ss_cold (0.15%). The rest moved by less than the last digit that the table prints. Over the 30 seeds at tt, CMRR now reads 70.22 to 71.37 dB, where it read 59.51 to 71.37 dB (`signoff sim signoff/bioamp.toml cmrr --corner tt --samples 30 -j 2`).

f_low_hz at ss_cold keeps falling with the transient, because a pseudo-resistor conducts about 1e-16 S there and its inner nodes settle over hours. The row holds it at 1 Hz at most, which it meets by four decades at every length.

The enable bench's operating point is the disabled amplifier, whose floating nodes (vcm among them, 1.01 to 1.24 V after 10 to 80 ms) drift as long as the transient runs. The settle time scatters between 83.1 and 83.8 us over 10, 20, 40 and 80 ms without a trend, against a limit of 200 us. The transient does not hold the bench's .ic, so at ss_cold with the electrodes at 0 V the outputs start near 0 V instead of at VDD.

The headroom bench starts each point from its own start-up transient. Doubling it from 500 us to 1 ms left the tail limit and the margin at ss_cold unchanged (79.24 mV and 64.31 mV), so it stays at 500 us.

## What changed

The ac, cmrr, loop_dm, loop_cm and enable decks set `optran 1 1 1 10u 20m 0`, and noise sets `optran 0 0 0 10u 20m 0`. Each of the first five runs `python3 -m bioamp.startup` after the deck, which prints op_transient, the number of operating points in the run that came from the transient (the log's "Transient op started"). loop_cm's second pair of runs takes its operating point from the transient on purpose, 500 us after the electrodes step apart, since the step must be in it and Cfb holds the outputs apart only for about Cfb/g0. Those three operating points count in its op_transient at every corner.
