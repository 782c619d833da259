# Timestep collapse in the model bench's tone at tt

The model bench runs the whole amplifier on transistors with a tone that rises over a quarter period (bench/model_tran.sp). At tt, with the OTA and CMFB extracted and gmin and abstol at 1e-18, the timestep fell to about 10 ns near 3 ms and the run did not reach 4 ms in 10 minutes. The same happened with the amplitude ramped by a behavioural source, by two sines, and with an abrupt tone in a deck whose lines were ordered differently from bench/tran.sp, and with method=gear. The tran bench itself, with an abrupt tone, runs its 5 ms in 25 s, and also runs 7 ms in 31 s.

Cause: not found. The collapse depends on the deck's order of elements and on the stimulus, which points at the solver's pivoting on a node resolved only to 1e-18 A.

Fix: the tone deck takes abstol 1e-15 with gmin left at 1e-18. The tt run then takes 31 s. At ff_hot, where all three settings run, the transistors' THD is -89.936 dBc at 1e-15, -89.933 dBc at 1e-16 and -89.936 dBc at 1e-18, and the gain 39.8861 dB in all three. The summing nodes are held by their capacitors over the 7 ms run, so the looser abstol does not reach the figures that the model bench compares.

Runs: copies of the model bench's amp_tran.sp at tt and ff_hot (`signoff sim signoff/bioamp.toml model --corner C --samples 0`, extracted core), rerun by hand in the run folder with the options named above.
