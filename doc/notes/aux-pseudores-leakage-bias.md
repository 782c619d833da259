# Pseudo-resistor biased by its own well leakage

With pfet_01v8 at W 0.42 and L 1 the stack conducted only about 0.1 pS at ff_hot, less than its own well leakage could drive through it. The leakage then set the devices' operating point, g0 followed the leakage, and the summing-node drift (the current drawn from the summing-node end over g0) came out near 0.9 V.

Cause: the drift is roughly half the total well leakage divided by g0, so g0 must sit near the top of what the 4 Hz corner and the noise budget allow.

Fix: L was cut to 0.3, which gives g0 = 1.9 pS at ff_hot (1.4 Hz with Cfb) and a static drift of about 36 mV there. The conductance at VSG = 0 changes four- to sixfold for every 50 nm of L near this point.

Figures from the schematic, by the pseudores element bench (`signoff sim signoff/bioamp.toml pseudores --corner ff_hot`) at each stack size tried.
