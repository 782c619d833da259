# Model bench with the sub-hertz averager

The model carries the CMFB averager's DC path as i0 tanh(v / v0), fitted to the I-V of model_cmfb.sp, because the first release's chain of lvt pairs saturated like a pair of subthreshold devices. The averager sized for the hot corner has one back-to-back pfet_01v8 pair a side across two series MIMs, and its I-V grows like a forward-biased junction instead: at tt it carries 1.1 fA at 0.46 V and 7.5 fA at 0.57 V. The tanh fit then runs to the top of its range (v0 = 11.4 V) and the model bench stops, so model_thd and the stretch row dynamic_range have no figure.

Two other stops came first and are mended. The stack's 3000 s I-V transient did not finish in 15 minutes at tt with abstol 1e-18, and ran in 12 s at 1e-17, where 1e-15, 1e-16 and 1e-17 gave the same I-V within 15% at 0.1 to 0.6 V. The OTA deck's DC sweep with the symmetric core puts the points at vd = +-20 mV about 1.1 uV off the trend of vid, against 2.2 uV per 100 mV, and the fit's converged region, which required vid to rise at every step, held only the centre point. It now lets vid step back by up to 2 uV, and a fallback point, which moves vid by millivolts, still cuts the region.

The leak is now carried as i0 sinh(v / v0) in model/bioamp.va and fitted the same way (i0 = 47 aA, v0 = 107 mV at tt, within 37% of the I-V at its ends). At ff_hot the leak is linear over the whole sweep, so the fit may end at the top of its range, where the sinh is linear within 0.01%. The transconductor deck (model_gm.sp) holds the averager's reset on, which ties avg to the held outputs, because with the averager's well diodes its operating point at ss_cold fell back to ngspice's transient and gave a transconductance of -9.4e-18 S.

| Corner | model_thd (dB) | dr_db (dB) |
|---|---|---|
| tt | 1.11 | 66.97 |
| ff_hot | 1.72 | 66.32 |
| ss_cold | not measured | not measured |

Not mended: at ss_cold the pseudo-resistor's I-V from the 3000 s transient reads a flat -0.2 fA from -0.57 V to 0.57 V at abstol 1e-17, so the sixteen-unit stack's current lies below what the transient resolves, and its tanh fit runs to the edge of its range. At 1e-18 the transient did not finish in 15 minutes at tt. The stack's conductance at ss_cold sits at the simulator's floor in the element bench too.

Figures from `signoff sim signoff/bioamp.toml model --corner C --samples 0`, OTA and CMFB extracted.
