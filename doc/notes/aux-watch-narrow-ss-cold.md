# Watch stops every bench at ss_cold

With the watch in bioamp_loops, every bench at ss_cold (tran, recover, cmrecover) stopped at its first time point with "Timestep too small; initial timepoint", while tt and ff_hot ran.

Cause: the watch's tail and reference stacks and its picoampere copies were nfet_01v8 of W 0.42 and L 8 to 20, the same narrow long device whose model fails to converge at ss, 1.7 V, 0 C, as the first charge-current stack of the reset timer did.

Fix: every nfet_01v8 of the watch with L of 8 or more is W 0.5. The watch and the bias block then start at every corner, and the watch draws 276, 317 and 426 nA at ss_cold, tt and ff_hot from a transient of the watch and bias block alone (inputs at VDD/2, reset timer full).

Figures from the schematic: `signoff sim signoff/bioamp.toml tran --corner ss_cold --samples 0` and the recovery benches at ss_cold before and after, and a transient deck of the watch with the bias block, which was not kept.
