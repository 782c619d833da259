# Model bench with the sub-hertz averager

The model carries the CMFB averager's DC path as i0 tanh(v / v0), fitted to the I-V of model_cmfb.sp, because the first release's chain of lvt pairs saturated like a pair of subthreshold devices. The averager sized for the hot corner has one back-to-back pfet_01v8 pair a side across two series MIMs, and its I-V grows like a forward-biased junction instead: at tt it carries 1.1 fA at 0.46 V and 7.5 fA at 0.57 V. The tanh fit then runs to the top of its range (v0 = 11.4 V) and the model bench stops, so model_thd and the stretch row dynamic_range have no figure.

Two other stops came first and are mended. The stack's 3000 s I-V transient did not finish in 15 minutes at tt with abstol 1e-18, and ran in 12 s at 1e-17, where 1e-15, 1e-16 and 1e-17 gave the same I-V within 15% at 0.1 to 0.6 V. The OTA deck's DC sweep with the symmetric core puts the points at vd = +-20 mV about 1.1 uV off the trend of vid, against 2.2 uV per 100 mV, and the fit's converged region, which required vid to rise at every step, held only the centre point. It now lets vid step back by up to 2 uV, and a fallback point, which moves vid by millivolts, still cuts the region.

Not mended: the leak's form in model/bioamp.va and its fit. The pseudo-resistor's tanh fit still holds (v0 = 1.10 V, i0 = 7.5 fA at tt).

A trial that was not kept carried the leak as i0 sinh(v / v0), fitted the same way (i0 = 47 aA, v0 = 107 mV at tt, within 37% of the I-V at its ends). At tt the model bench then gave model_thd 1.11 dB and dr_db 66.97 dB. At ff_hot the leak is linear over the whole sweep, so the sinh fit ran to the top of its range, and at ss_cold the transconductor deck (model_gm.sp), whose operating point now falls back to ngspice's transient with the averager's well diodes in place, gave a transconductance of -9.4e-18 S. The leak needs a form that is linear at ff_hot and steep at tt (for example the sum of a conductance and a sinh), and the transconductor deck an operating point that converges at ss_cold.

Figures from `signoff sim signoff/bioamp.toml model --corner tt --samples 0`, OTA and CMFB extracted, and from the fits of bioamp/fit.py run on that folder's cmfb_iv.txt and pseudores_iv.txt.
