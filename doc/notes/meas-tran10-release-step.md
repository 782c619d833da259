# Reset release in one long time step

The tran10 bench runs for a second with time steps of up to 0.25 ms. With a plain supply ramp the simulator had already reached that step when the reset timer released, about 0.1 ms after the supply settled. Over 30 seeds at tt the differential output then sat up to 405 mV off zero (sigma 91 mV) in the window, and the worst THD was -66.6 dBc.

The supply source now repeats its final value every 5 us up to 0.5 ms. Each PWL corner is a breakpoint, so the step stays short until the tone starts. The same 30 seeds then give at most 8.3 mV of differential offset (sigma 4.7 mV) and a worst THD of -87.8 dBc.

Figures from the schematic, by `signoff sim signoff/bioamp.toml tran10 --corner tt --samples 30 -j 2 --schematic`, once with the plain ramp `pwl(0 0 20u {vdd})` in a copy of the bench and once as committed. The offset is the mean of v(outp) - v(outn) after 0.6 s.
