# What sets the THD at 1 kHz

The model can only follow the transistors across corners if it carries the mechanism that sets their distortion, so we took the amplifier apart in scratch copies of the project before writing it. At 1 kHz the loop gain is about 11, so every nonlinearity at the outputs shows through, and the THD of the 10 mVpp tone sits between -85 and -91 dBc.

## An abrupt tone start adds a second harmonic

With the tran bench's abrupt start, the differential output carries a second harmonic of -87.3 dBc at ff_hot and -95.6 dBc at tt, although the circuit is symmetric. It disappears (below -165 dBc) when the pseudo-resistors are taken out. The wells of the pseudo-resistor units are pumped by the signal through their diode-connected devices, and the two halves see opposite polarities in the first half cycle, so after an abrupt start the wells of the two sides sit at different voltages (w1 of the two sides 8 mV apart at 1 ms at ff_hot) and settle with the stack's time constant, which is tens of milliseconds at ff_hot and seconds at tt. While they differ, the stacks' even-order terms no longer cancel. When the tone rises over two periods, the second harmonic falls to -119 dBc at ff_hot and -111 dBc at tt.

This is a real, slowly decaying memory of the circuit after a step in signal level, and the tran bench, which starts abruptly, keeps it in the THD rows. The model has no wells, so the model bench compares model and transistors on a tone that rises over two periods (bench/model_tran.sp).

## Third harmonic with a rising tone

| Copy of the circuit | tt | ss_cold | ff_hot |
|---|---|---|---|
| as designed | -94.7 | -91.0 | -89.3 |
| pseudo-resistors removed | -95.4 | -91.1 | -88.7 |
| averager leak pairs replaced by linear 1e15 ohm | -94.6 | -91.0 | -95.5 |
| both | -95.3 | -91.1 | -96.8 |
| output devices without junctions (abrupt tone) | unchanged | unchanged | unchanged |

Third harmonic in dBc, on the schematic. At tt and ss_cold the OTA alone sets the THD. In the OTA the input pair sees about 0.7 mVpp, where its own third-order term is near -104 dBc, so the output stage's conductance, which rises with the swing (the DC gain falls from 45400 at 0.2 V apart to 43500 at 0.6 V at tt), is what is left. At ff_hot the averager's back-to-back leak pairs, which saturate at about 0.1 V and pass 42 pA there, add a third harmonic of opposite sign, which is larger than the OTA's. The pseudo-resistors add about 1 dB at tt and ff_hot. The junction capacitances at the outputs do not matter at this level.

The model therefore carries the output stage's fitted conductance with a cubic term, the averager's leak as a saturating tanh, the pseudo-resistor's tanh I-V and the transconductor's soft clip, each fitted from a block deck.

## Runs

Scratch copies of the project with the named change, each run by `signoff sim signoff/bioamp.toml tran --corner C --samples 0 --schematic`, with bench/tran.sp changed to raise the tone over 2 ms and to run 7 ms where the table says so. The harmonics were read from tran.txt with a 4096-point FFT over the last four periods. These copies and their runs are not kept in the project.
