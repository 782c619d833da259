# Output stage cubic from DC against 1 kHz

The first model took the output stage's whole conductance curve, cubic term included, from the OTA deck's DC sweep through its loop. Against the transistors (tone raised over a quarter period, OTA and CMFB extracted) its THD at 1 kHz was:

| | tt | ss_cold | ff_hot |
|---|---|---|---|
| transistors (dBc) | -92.6 | -90.1 | -89.9 |
| model, cubic from DC (dBc) | -95.5 | -94.5 | -88.1 |
| error (dB) | 2.9 | 4.4 | 1.8 |

So the row failed at ss_cold and passed at tt by 0.1 dB.

Cause: the fit itself was not at fault. A 0.5 V differential sine taken through the DC curve and through the fitted one gives third harmonics within 10% of each other at every corner. The DC curve misses part of the third-order current that the output stage draws at 1 kHz. With the outputs held apart by a 1 kHz sine of the tone's swing and the gates at mid-supply (bench/model_held.sp), the third harmonic of the output stage's current over the cube of the swing was 3.09e-11, 4.70e-11 and 4.84e-11 A/V^3 at tt, ss_cold and ff_hot, against 2.69e-11, 3.19e-11 and 5.0e-11 from the DC fit with the averager's leak taken into account. Its phase is within 11 degrees of a static nonlinearity, so it is a conductance and not a capacitance. In the DC sweep the common mode moves with the swing (by 17 mV over 0.54 V at ss_cold), which the capacitive averager prevents at 1 kHz, and the output stage's conductance depends on the common mode. The fundamental's conductance and capacitance from the held sine (1.05 nS and 0.38 pF at ss_cold) agree with the DC loop and the AC gain.

Fix: the cubic term is fitted to the held sine's in-phase third harmonic at 1 kHz, after the fitted averager leak and swing limit are taken out (bioamp.fit.tone_cubic). The DC sweep still gives the linear term and the swing limit.

Runs: `signoff sim signoff/bioamp.toml model --corner tt,ss_cold,ff_hot --samples 0 -j 3` for the first model's figures, and the held-output deck run by hand at each corner in a folder holding that run's header and cells.
