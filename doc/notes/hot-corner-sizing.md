# Pseudo-resistor and averager sized for the hot corner

At ff_hot the pseudo-resistor and the CMFB averager's DC path conduct most, and their nonlinearity and mismatch set the THD at 10 Hz. Both are now sized there.

## Pseudo-resistor

The stack is sixteen units in series. A unit is two halves, each half two pfet_01v8 in parallel (W 0.42 um, L 0.33 um), with gate, well and the inner diffusion on one node and a 4 x 4 um MIM from that node to each end. Sixteen units split the swing finely enough that the third harmonic drops out, and the two parallel devices average the threshold draws that make a unit lopsided. L 0.33 um puts g0 at 0.75 pS at ff_hot, so the high-pass corner is 0.62 Hz there and the stack carries less of the feedback current at 10 Hz than the first cut did (1.87 pS).

## Averager

Each side of the averager is two 30 x 30 um MIMs in series from the output to avg (about 0.9 pF a side), and across them one back-to-back pfet_01v8 pair (W 0.42 um, L 0.37 um) whose gate, well and shared diffusion are the MIMs' middle node. The MIMs hold that node at the midpoint, so neither device pumps charge at 1 kHz. The pair is about 320 Gohm at ff_hot, where the side's conductance equals its susceptance at 0.62 Hz. The first cut's lvt chain had its corner near 110 Hz.

The corner comes from the device type and from capacitance, not from a chain, because the well of every pair leaks to the substrate and a chain sags at its middle with the square of its length. A pair's well is 3.74 x 2.62 um and leaks about 30 fA at ff_hot, which lowers avg by about 3 mV against the outputs. The two wells are ports of cmfb (wellp, welln) and their pd2nw diodes sit in bioamp_loops and in every bench that places cmfb alone, since Magic extracts no well diode and LVS compares MOS devices and MIMs only. The reset still ties avg to outp. Tying the wells to VDD instead failed (see the note on the averager's wells at VDD).

## Figures

OTA and CMFB from their extracted layout, every other block from its schematic, unless named.

| Figure | tt | ss_cold | ff_hot | Command |
|---|---|---|---|---|
| High-pass corner, ac bench (Hz) | 0.0018 | 0.00059 | 0.62 | `signoff sim signoff/bioamp.toml ac --corner tt,ss_cold,ff_hot -j 2` |
| High-pass corner, element bench (Hz) | 0.0050 | below the simulator's floor | 0.58 | `signoff sim signoff/bioamp.toml pseudores --corner C` |
| Averager corner (Hz), schematic | 0.0049 | not run | 0.62 | one averager side in a small ngspice deck, avg held, where Re(Y) = Im(Y) |
| Gain at 1 kHz, ac (dB) | 39.87 | 39.89 | 39.90 | as the ac row above |
| Upper corner (Hz) | 10288 | 10795 | 9461 | as the ac row above |
| Noise, 10 Hz to 5 kHz (uVrms) | 3.63 | 3.26 | 4.27 | `signoff sim signoff/bioamp.toml noise --corner C` |
| THD at 10 Hz, 30 seeds (dBc) | | | -67.5 worst, -73.0 power mean, -74.2 mean in dB | `signoff sim signoff/bioamp.toml tran10 --corner ff_hot --samples 30 -j 2` |
| THD at 10 Hz, nominal (dBc) | -93.6 | | -82.1 | the same run at ff_hot, `signoff sim signoff/bioamp.toml tran10 --corner tt --samples 0` at tt |
| Output CM ripple at 10 Hz, 30 seeds (mV) | | | 0.43 to 3.2 | the same run |
| THD at 1 kHz, 30 seeds (dBc) | -84.0 worst | | | `signoff sim signoff/bioamp.toml tran --corner tt --samples 30 -j 2` |
| Gain at 1 kHz, 30 seeds (dB) | 39.906 to 39.920 | | | the same run |
| Output CM error, 30 seeds (mV) | 5.28 worst | | | the same run |
| Reset offset, 30 seeds (mV) | 1.49 worst | | | the same run |
| Open-loop gain, ota_open (dB) | 93.17 | 93.14 | 93.00 | `signoff run signoff/core.toml` |
| THD at 1 kHz, nominal (dBc) | -94.0 | | -92.1 | tt from the 30-seed run below, ff_hot from `signoff sim signoff/bioamp.toml tran --corner ff_hot,ss_cold` |
| THD at 1 kHz, 30 seeds (dBc) | | | -63.8 worst | the same run, whose ss_cold seeds were stopped (no row sits here) |
| CM loop phase margin (deg) | 74.6 | 74.2 | 74.9 | `signoff sim signoff/bioamp.toml loop_cm --corner C` |
| Differential loop phase margin (deg) | 91.1 | 91.3 | 90.3 | `signoff sim signoff/bioamp.toml loop_dm --corner tt,ss_cold,ff_hot` |
| Supply current (uA) | 24.36 | | | `signoff sim signoff/bioamp.toml idd --corner tt` |
| CMRR at 50 Hz, 30 seeds (dB) | 53.6 worst (seed 21), next 58.9 | | | `signoff sim signoff/bioamp.toml cmrr --corner tt -j 1` |
| Settling after a 2 ms supply ramp, ecm 0, 0.5, 1 (us) | | 121.7 to 122.0 | | `signoff sim signoff/bioamp.toml ramp --corner ss_cold -j 2` |
| Settling after enable, ecm 0, 0.5, 1 (us) | | 83.5 to 83.7 | | `signoff sim signoff/bioamp.toml enable --corner ss_cold -j 2` |

On the schematic the THD at 10 Hz over the 30 seeds is -65.3 dBc worst and -72.4 dBc in the power mean (`... tran10 --corner ff_hot --samples 30 -j 2 --schematic`). The power mean is 10 log10 of the mean of the 30 seeds' THD as a power ratio, read from values.csv in the run folder.

The ac bench's operating point at tt and ss_cold is the start-up transient that it falls back to, which leaves the pseudo-resistors unsettled, so f_low_hz reads low there. The element bench shifts every voltage down by VDD/2 (the stack at 0 V, the substrate at -VDD/2), which lets the sixteen-unit stack converge at ss_cold, but its conductance there is at the simulator's floor and reads -1.1e-18 S. The noise replica is shifted the same way (see the note on the noise replica with sixteen units).

With gmin and abstol cut tenfold to 1e-19, the ac deck at ff_hot (run.sp of the ac run folder, run by hand with its .spiceinit) gives f_low_hz = 0.61772 Hz against 0.61772 Hz, and the gain and upper corner move by less than 0.001%.

Not run with this sizing: the headroom bench beyond its failed drift sweep (see the note on the headroom bench with sixteen units), tran at ss_cold at abstol 1e-18 (see the note on the slow ramp bench), tran10 at ss_cold (stopped after eleven minutes), cmstep, model and records, and the crossings other than the tran bench at ff, 1.7 V, 70 C (see the crossings note). CMRR over mismatch met its row but its worst seed fell from the first release's 59.5 dB to 53.6 dB, which was not looked into.
