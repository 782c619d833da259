# Open-loop bench operating point with the outputs apart

At ss_cold the operating point with the outputs held 0.5 V apart often does not converge. ngspice then falls back to a transient operating point, which stops short (0.45 V apart) with the feedback inductors still unsettled, and the bench printed a gain for the wrong state. A bench with three copies of the block (middle, upper and lower swing) failed outright at ss_cold, and tighter tolerances made every point fail.

The cause is the averager inside the CMFB. With the outputs apart, each teraohm DC path is in saturation, so its incremental conductance at ss_cold is far below 1e-16 S and the averaging node is held by almost nothing. A dc sweep that steps the offset shows the same node drifting 20 mV off the output mean at ss_cold.

The bench now sets a nodeset at the upper swing and measures only that polarity, which converges at tt, ss_cold and ff_hot. It prints swing_v, so a state that is not 0.5 V apart can be seen. Without mismatch the other polarity gives the same gain by symmetry.

With gmin and abstol cut to 1e-19, the tt and ff_hot figures do not move (a0_db 93.167 and 91.438, a0_peak_db 92.314 and 92.26), while ss_cold fails to converge. A failed swing now voids the run rather than printing a gain.

Figures from the schematic, by the ota_open bench and copies of it with other options, run while the block was designed.
