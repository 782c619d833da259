# Block sweeps for the model at ss_cold

The model's parameters come from DC and AC sweeps of the blocks at each corner (bench/model_*.sp). Three of the DC sweeps gave false figures at ss_cold, where the pseudo-resistor conducts about 1e-16 S and the CMFB averager's leak chain about 1e-15 S.

## Pseudo-resistor and leak chain

Cause: the stack's inner nodes and the leak chain's joins are tied to the rest only through those conductances. Newton's method found no operating point, gmin and source stepping failed, and the transient fallback left a state in which the sweep's current did not move with the voltage (a constant -8.2e-15 A across the whole pseudo-resistor sweep with reltol 1e-2, about -5e-8 A with the default reltol, and microamps through the leak chain). Changing gmin (1e-22 to 1e-15), rshunt (1e16 to 1e18 ohm), the solver and the iteration limits did not help.

Fix: both I-V curves come from a 0.6 V, 1 mHz sine over 3000 s instead. The inner nodes settle within seconds even at ss_cold, and the capacitive current is removed by averaging the rising and falling halves at each voltage (bioamp.fit.resistive_iv, with a test on a known R-C current). At ss_cold this gave a saturating odd current of 1.2e-15 A for the leak chain and about 1e-16 A at 0.5 V for the pseudo-resistor. The fitted tanh is taken from the odd part, because the wells' leakage adds an even part of about -4e-17 A that only moves the common mode.

## Output stage of the OTA

With the outputs held by sources and swept apart, many DC points fell back to transient ones and gave currents of the wrong sign near 0.2 V. A 0.1 Hz sine on the held outputs gave a conductance 3.6 times the one the open-loop gain implies at tt, which we did not explain, so it was dropped. The sweep now runs through the OTA deck's DC loop, which turns the output stage's current into the input voltage (vd + vid = vdiff at every true operating point). At ss_cold the loop's points past 0.53 V apart fall back to transient ones, so the fit keeps the smooth run about zero in which that identity holds (bioamp.fit.converged_region). The sweep stops at 1.0 V apart because each failed point costs seconds. Disabling the fallbacks (optran 1 0 0) stops the sweep at its first point instead.

At ss_cold the swing limit is therefore fitted from 0.40 to 0.53 V apart only, which makes the model's 1% THD input there an extrapolation.

## Runs

`signoff sim signoff/bioamp.toml model --corner ss_cold --samples 0`, extracted core, with the decks changed by hand in the run folder for each attempt above. The tt figure of the held-output sine came from the same kind of copy at tt.
