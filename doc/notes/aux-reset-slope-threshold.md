# Slope threshold low enough for 10 ms ramps

The first attempt at slow ramps kept the slope detector as the only guard and lowered its threshold: 21 diode units against a quarter of a charge-current unit (four units in series) in place of 18 against one. It held rst through a 10 ms ramp, and the amplifier settled 121, 204 and 66 us after it at tt, ss_cold and ff_hot. But after a fast ramp rst now fell 327 to 406 us late, after a 2 ms ramp 243 to 363 us late, and in the tran bench, whose supply rises in 20 us, rst fell at 347, 425 and 309 us, inside the window from 300 us in which bioamp.offset reads the reset offset. The tran post failed at every corner, so the gain, THD and mismatch rows had no figure.

Cause: after the ramp the detector's diode current decays as n*UT*C/t, so a detector that still sees a slope S lets go about n*UT/S after any ramp ends. For a 10 ms ramp to 1.7 V that is about 0.2 ms, whatever the speed of the ramp that actually came.

Fix: the detector is back at 18 diode units against one unit, which lets go 20 to 50 us after a ramp, and ramps slower than about 3 ms to full scale are left to the vcm watch (aux-reset-slow-ramp.md). rst now falls 98, 117 and 89 us into the tran bench at tt, ss_cold and ff_hot, and the tran figures are those of the README.

Figures from the schematic: `signoff sim signoff/bioamp.toml ramp_slow --corner C --samples 0 --schematic --at ecm=0.5 --at ramp_time=10e-6,100e-6,1e-3,2e-3,5e-3,10e-3` and `signoff sim signoff/bioamp.toml tran --corner tt,ss_cold,ff_hot --samples 0 --schematic`, with rst read from tran.txt in the run folders.
