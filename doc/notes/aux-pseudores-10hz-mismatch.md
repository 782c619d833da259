# THD at 10 Hz over mismatch at ff_hot

At ff_hot the pseudo-resistor is resistive at 10 Hz and carries about a seventh of the feedback current, so its nonlinearity reaches the output. The nominal THD there is -64.4 dBc, almost all third harmonic. Over the 30 fixed seeds 27 samples exceed -60 dBc on the extracted core and the worst reads -48.3 dBc, now mostly second harmonic (28 samples and -47.8 dBc on the schematic). The row thd_10hz_mismatch was missed with that stack. The stack and the CMFB averager were resized afterwards (see Fix at the end).

## Cause

Each unit has a forward and a reverse half, and at VSG = 0 the half that blocks sets the current in each direction. A threshold mismatch between the halves makes the unit's I-V lopsided, which gives even harmonics. Two runs on copies of the seeds' decks split the THD between two sources. With the pseudo-resistors' own mismatch switched off (mult = 1e12 on their devices, which scales the kit's mismatch term away without changing the draws), the second harmonic of the worst seed fell from -52.1 to -77.6 dBc. With the CMFB averager's DC path cut instead, the worst seed was still -53.5 dBc. The averager adds the rest (see core-averager-10hz.md).

## Stacks tried

Every stack below has about the same conductance at ff_hot as the committed one, so the high-pass corner and the noise stay where they are. The figures are THD at 10 Hz and ff_hot on the schematic. The mean is the power mean of the 30 samples.

| Stack | g0 at ff_hot (pS) | Nominal (dBc) | Worst of 30 (dBc) | Over -60 | Mean (dBc) |
|---|---|---|---|---|---|
| 8 units, one device a half, L 0.3 (committed) | 1.87 | -64.4 | -47.8 | 28 | -54.0 |
| 12 units, one device a half, L 0.29 | 1.72 | -76.8 | -47.2 | 19 | -56.9 |
| 16 units, one device a half, L 0.28 | 1.81 | -87.3 | -52.0 | 10 | -59.8 |
| 16 units, two devices a half, L 0.3 | 1.83 | -86.0 | -54.4 | 3 | -62.6 |
| 16 units, four devices a half, L 0.32 | 2.10 | not run | -56.3 | 3 | -64.2 |
| 32 units, one device a half, L 0.26 | 1.91 | not run | -57.4 | 1 | -66.4 |

More units cut the third harmonic as expected (16 units, L 0.28, nominal -87.3 dBc), but the even harmonics fall more slowly than the plan assumed. The plan's estimate for 16 units was -64 to -67 dBc at 3 sigma, while the worst of 30 seeds lies between -52 and -57 dBc for every 16-unit stack. The 16-unit stack with two devices a half, its well 1.0 x 4.2 um and its inner diffusions shared, passed all 30 seeds (worst -60.8 dBc) in one set of runs, where every terminal had the junction of an end diffusion. As drawn it missed three. A robust pass needs a mean near -70 dBc.

## Why the stacks were not kept

A longer stack breaks the operating point of the benches at ss_cold, where each unit conducts about 1e-17 S:

- The element bench and the noise replica find no operating point for 16 units (the transient fallback leaves the middle well near 0.05 V). Both work when every voltage is shifted down by VDD/2, so the stack sits at 0 V and the substrate at -VDD/2. The noise bench then gives 3.63, 3.25 and 4.50 uVrms at tt, ss_cold and ff_hot. The element bench converges but its g0 at ss_cold comes out at -1.2e-17 S, at the simulator's floor.
- The headroom bench's DC sweep of the drift still falls back to a transient operating point after a few 5 mV steps, shifted or not, so the locked tail_headroom row has no figure.
- The ac bench's operating point at tt falls back to a transient one, so f_low_hz at tt reads 0.0014 Hz against 0.012 Hz from the element bench.

With 16 units and two devices a half, the other benches gave gain 39.92, 39.93 and 39.90 dB, upper corner 11.0, 11.9 and 10.1 kHz, tran10 THD -94.9, -90.6 and -86.0 dBc at tt, ss_cold and ff_hot, and -87.9 dBc at 1 kHz at ff_hot. The wells leak 2.6 times as much (177 fA drawn from the summing-node end at ff_hot against 67 fA), so the static drift at ff_hot grows in proportion.

## What is left

The row needs both a pseudo-resistor whose even harmonics sit near -70 dBc in the mean and an averager that holds the output common mode at 10 Hz. A longer stack also needs benches that find the stack's operating point at ss_cold, of which the shifted reference is half.

The figures for the committed stack come from `signoff sim signoff/bioamp.toml tran10 --corner ff_hot --samples 30 -j 2`, on the extracted core and, with `--schematic`, on the schematic. The rest of this note is from the schematic. The 12-unit, the single-device 16-unit and the drawn two-device 16-unit stacks ran through the same command with the stack in spice/pseudores.spice, and the other rows of the table on copies of the committed seeds' run folders with the subcircuit replaced and ngspice run by hand. The conductances come from the pseudores element bench, run the same way. None of these stacks was committed.

## Fix

The stack is now sixteen units with two pfet_01v8 in parallel a half (W 0.42 um, L 0.33 um), about 0.75 pS at ff_hot, so it carries less of the feedback current at 10 Hz as well, and the CMFB averager's corner is near 0.6 Hz at ff_hot (see the note on the CMFB averager resistive at 10 Hz). Over the 30 seeds at ff_hot the worst THD at 10 Hz is -67.5 dBc on the extracted core (-65.3 dBc on the schematic), with a power mean of -73.0 dBc. The element bench and the noise replica run with every voltage shifted down by VDD/2, which fixes their operating points at ss_cold. The hot-corner sizing note gives the figures at each corner and the commands.
