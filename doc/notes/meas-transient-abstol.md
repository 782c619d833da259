# abstol in the transient benches

The benches with a summing node set gmin and abstol to 1e-18, because at ss_cold a pseudo-resistor conducts about 1e-16 S and the operating point needs currents resolved that finely (doc/notes/gmin-abstol-tenfold.md). In a transient the same abstol made ngspice spend its time on attoampere currents at nodes that carry picoamperes. The ramp bench at ss_cold with the sixteen-unit pseudo-resistor and the averager's pfet_01v8 pairs had not finished two electrode levels after twelve minutes, where the first release took 44 s. The tran bench at ss_cold took about 12 CPU-minutes with the watch and never finished with the symmetric core, against 34 s for the first release. A single extra device held off on the reset timer's `ramping` node took 1.5 ms of the tran bench at ss_cold from 17 s to 135 s (7162 timepoints and 206123 Newton iterations, against 3311 and 24126), and at abstol 1e-15 the same deck ran in 7.5 s. With the whole watch in place it ran in 10.9 s at 1e-15, against 216 s at 1e-18.

The transient benches (tran, tran10, ramp, enable, cmstep) therefore set abstol to 1e-15 and keep gmin at 1e-18. The small-signal benches (ac, cmrr, loop_dm, loop_cm, noise, idd) keep 1e-18, since their figures come from the operating point. The model's transient benches already used 1e-15.

## Figures at both settings

First release (OTA and CMFB extracted, rest schematic), nominal sample, `signoff sim signoff/bioamp.toml BENCH --corner C --samples 0` in two copies of the project that differ only in the benches' option line.

| Bench, corner | Figure | abstol 1e-18 | abstol 1e-15 |
|---|---|---|---|
| tran, tt | gain_db, thd_dbc | 39.901, -89.005 | 39.901, -89.004 |
| tran, tt | offset_mv, cm_error_mv | 0.0045, 0.0828 | 0.0045, 0.0815 |
| tran, ss_cold | gain_db, thd_dbc | 39.909, -89.847 | 39.909, -89.846 |
| tran, ss_cold | offset_mv, cm_error_mv | 0.0036, 2.0292 | 0.0521, 2.0292 |
| tran, ff_hot | gain_db, thd_dbc | 39.887, -85.245 | 39.887, -85.246 |
| tran, ff_hot | offset_mv, cm_error_mv | -0.0019, 0.1729 | -0.0019, 0.1730 |
| tran10, tt | gain_db, thd_dbc | 39.937, -93.197 | 39.937, -93.202 |
| tran10, ff_hot | gain_db, thd_dbc | 39.950, -64.433 | 39.950, -64.427 |
| enable, ss_cold, electrodes at 0, VDD/2, VDD | settle_us | 83.08, 83.70, 83.69 | 83.46, 83.69, 83.69 |
| ramp, ss_cold, electrodes at 0, VDD/2, VDD | settle_us | 122 (worst, whole run of 2026-12-25) | 121.5, 122.0, 121.8 |

Only the reset offset at ss_cold moved by more than the last digit that the rows print, from 0.004 to 0.052 mV against a limit of 20 mV. Its size at ss_cold is set by charge injection into summing nodes that nothing else pulls, so a 50 uV difference is within what the solver leaves there. The cmstep bench was not rerun at either setting. The hand-run decks of the watch and of the timer device were copies of the tran deck cut to 1.5 ms, run with the run folder's start-up file (SPICE_USERINIT_DIR), which matters: without it the deck at 1e-18 also ran in about ten seconds.
