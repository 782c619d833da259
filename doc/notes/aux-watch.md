# Watch

The watch (spice/watch.spice, instance xwatch in bioamp_loops) runs the reset again when the amplifier is stuck after an overload, so that nobody has to toggle en. It looks at the two OTA gates, which are the summing nodes, through the gates of one nfet pair, and it loads nothing else of the amplifier. When it decides that the loop or the input common mode has been lost for long enough, it pulls the reset timer's `ramping` node low through one nfet beside the one that en uses, which empties the timer and gives one whole reset.

## Ports

| Port | Direction | Use |
|---|---|---|
| gatep, gaten | in | OTA gates (summing nodes), gate load only |
| en | in | the amplifier's enable; the watch stays cleared while it is low |
| vbn | in | NMOS bias line from the bias block, source of every current in the watch |
| timer | in | the reset timer's capacitor, read to see when it has emptied |
| kick | out | high while a trip holds the reset timer empty (input kick of the reset block) |
| vdd, vss | supply | |

## How it works

The nfet pair on the gates carries about 60 nA. Each side's current is copied 15/16 against the other side's whole current, so the 'above' comparator is asserted when gatep sits more than about 5 mV above gaten and 'below' when it sits more than 5 mV under. The pair's common source follows the mean of the gates, and two replicas of the pair, biased alike, sit at the window levels vcm + 0.15 V and vcm - 0.3 V. Two PMOS comparators read the common source against the replicas' sources, so the common-mode detector also loads the summing nodes through that one pair.

The window levels, and the level that marks an empty reset timer, come from the watch's own ladder of twelve lvt diodes from VDD to ground (taps 7, 4 and 1 are VDD/2 + VDD/12, VDD/2 - VDD/6 and VDD/12). Nothing in the watch touches vcm, because an earlier watch that compared vcm with a held copy loaded it by about 0.6 pF and cost CMRR and the loop_dm operating point.

Each condition ('above', 'below', and 'outside the window') has a persistence timer, a MIM capacitor of about 1.2 pF that is charged while the condition holds and discharged at the same current while it does not. A condition must therefore hold for more than half of the time to fill it, and a zero-mean signal never does. The loop timers run on about 100 pA and the common-mode timer on about 25 pA, copied from a 10 nA diode. When a capacitor reaches its detector's threshold a Schmitt trigger sets the trip hold, a small capacitor that drives kick. Kick empties the three persistence timers, forces the trips off and holds the reset timer empty. The hold is cleared only when the reset timer reads below tap 1 (0.083 VDD) or en is low, so every trip gives a reset that starts from an empty timer. The persistence timers are also emptied while en is low and while the reset timer is empty, which covers start-up and supply ramps.

For example, a 100 mV step between the electrodes at tt rails the outputs and leaves about 68 mV across the gates. 'above' is asserted, the loop timer fills in about 5.9 ms, and the reset then runs for 60 us. The amplifier comes out of it with the step stored on Cin and the outputs at mid-supply.

## Measured figures

The table below was measured with a W 4, L 4 gate pair and the first release's pseudo-resistor. The figures of this revision are in the datasheet and in signoff's table of the whole run. All figures are from the schematic of the watch with the OTA and CMFB from their extracted layout and every other block from its schematic, run by `signoff sim signoff/bioamp.toml BENCH --corner C --samples 0` (rows of the project's own, benches recover, cmrecover and notrip).

| Row or figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| recovery_differential_step, 100 mV step (settle_us, limit 20000) | 5212 | 8646 | 3188 |
| recovery_differential_step, 25 mV step (settle_us, limit 20000) | 5215 | 8639 | 3197 |
| trip after a differential step (ms), and the reset it gives (us) | 5.15, 65 | 8.58, 70 | 3.12, 73 |
| recovery_common_mode_gain, +0.4 V / -0.6 V step (dB, 39.5 to 40.5) | 39.900 / 39.901 | 39.908 / 39.908 | 39.886 / 39.884 |
| recovery_common_mode_thd, +0.4 V / -0.6 V step (dBc, at most -60) | -93.1 / -93.1 | -90.2 / -90.0 | -89.6 / -88.1 |
| recovery_common_mode_mains_gain and _thd, +0.25 V with 200 mVpp at 50 Hz (row at ss_cold only) | 39.897 dB, -69.6 dBc | 39.905 dB, -70.6 dBc | 39.881 dB, -68.4 dBc |
| trip after a common-mode step (ms), +0.4 V | 17.6 | 26.2 | 11.8 |
| no_trip_1hz, no_trip_10hz, no_trip_5khz, no_trip_mains (resets, limit 0) | 0, 0, 0, 0 | 0, 0, 0, 0 | 0, 0, 0, 0 |
| watch idle current, watch and bias block alone (nA) | 317 | 276 | 426 |
| supply_current row (idd bench, uA, limit 60 at tt) | 24.68 | 24.09 | not run |

The command for the rows was `signoff sim signoff/bioamp.toml recover cmrecover notrip --corner tt,ss_cold,ff_hot --samples 0 -j 2`, which also runs the mains case, a row at ss_cold, at tt and ff_hot. At ff_hot the -0.6 V step leaves the gates inside the window and the amplifier working, so the watch does not trip there and the row is met without it. The trip times and reset lengths were read from rst in the same records. The idle current comes from a 2 ms transient of the watch with the bias block, inputs at VDD/2 and the reset timer full, which was not kept, and the idd bench (`signoff sim signoff/bioamp.toml idd --corner tt,ss_cold --samples 0`) gives the whole amplifier. The first release gave 24.4 uA at tt.

A trip gives one reset of 64 to 131 us, which starts from an empty reset timer. The two longest (117 us at ss_cold and 131 us at tt) came after the -0.6 V step, and why they run longer was not traced.

## Rows of the first release

The rows of the first release that the watch could disturb were run on this tree with `signoff sim signoff/bioamp.toml BENCH --corner C --samples 0` (cmrr with `--samples 2`).

| Bench | tt | ss_cold | First release |
|---|---|---|---|
| tran (gain, THD, reset offset, CM error) | stopped after 7.5 CPU-minutes | 39.909 dB, -89.82 dBc, 0.0036 mV, 2.03 mV | ss_cold: 39.909 dB, -89.85 dBc, 0.0036 mV, 2.03 mV |
| idd (uA) | 24.68 | 24.09 | tt: 24.4 |
| enable, ecm 0 / 0.5 / 1 (settle_us) | 76.3 / 76.4 / 76.8 | 84.5 / 84.4 / 84.1 | |
| loop_dm (deg) | 90.49 | not run | |
| cmrr, seeds 1 and 2 (dB) | 57.0, 65.0 | not run | tt: 70.6, 71.1 |
| ramp | stopped after 9 CPU-minutes at ecm 0 | not run | |

Start-up from enable gives one reset (rst falls at 96 us at tt and 104 us at ss_cold) and no trip. The operating point and the simulation time are not in order, as the next section says.

## Limits

With the watch's kick on the reset timer, Newton's method, gmin stepping and source stepping no longer find the amplifier's DC operating point, and every bench that starts from it takes the 20 ms start-up transient instead (op_transient reads 2 in the cmrr bench). Since that transient settles (doc/notes/meas-operating-point-transient.md), CMRR over 30 seeds at tt reads 88.8 to 113.6 dB with the watch, the sixteen-unit pseudo-resistor and the symmetric core (`signoff sim signoff/bioamp.toml cmrr --corner tt --samples 30 -j 2`). The benches that step at 0.5 us were slow with the watch only because of their abstol of 1e-18, and at 1e-15 the tran deck at ss_cold runs in 11 s for 1.5 ms (doc/notes/meas-transient-abstol.md).

The loop threshold comes from a pair of W 8, L 8, which puts about 160 fF on each summing node, far more than the few femtofarads that were aimed at, because a smaller pair's offset was larger than any usable threshold. With W 4, L 4 the offset spread over 10 seeds at tt was 1.75 mV (one sigma) against a threshold of 5.26 mV, and one seed of 30 sat at its threshold and tripped at rest (see "Watch over mismatch"). No row covers the watch over mismatch by itself; the rows with 30 seeds run it.

Differential steps that leave less than the threshold across the gates are not caught. They leave the outputs offset or softly clipped, and only the high-pass time constant brings them back (seconds to hours, depending on the corner). The recovery bench was run with smaller steps (`signoff sim signoff/bioamp.toml recover --corner C --samples 0 --at dstep=...`) to find where the watch starts to act:

| Corner | Largest step not caught | Smallest step caught |
|---|---|---|
| tt | 19 mV | 20.5 mV |
| ss_cold | 17.5 mV | 19 mV |
| ff_hot | 19 mV | 20.5 mV |

Steps of 12 and 16 mV were not caught at any corner either, so every differential step below those edges is left to the high-pass corner.

A supply that ramps slower than about 3 ms with en tied to VDD is not covered either, as before. The summing nodes then sit 170 to 330 mV under vcm while the outputs stay in range, which neither detector sees.
