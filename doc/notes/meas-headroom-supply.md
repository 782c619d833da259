# Tail current without a device probe

The headroom bench read the tail current through the device probe of the OTA's tail transistor. A drawn and extracted core is flat and renumbered, so that probe has nothing to name, and every tail point would fail.

The OTA now has a supply of its own in bioamp_loops (vddota), and its tail bias line is brought out on both sides of the OTA's pin (vbt from the bias generator, vbtota into the OTA). The bioamp top level ties them back to vdd and vbt. The bench reads the OTA's supply current at each point and subtracts the current with the tail gate at VDD, which leaves only the cascode branches. Their current is set by the PMOS sources and does not depend on the input common mode.

Two traps came up on the way. The last step of a transient operating point carries trapezoidal ringing of the capacitor currents, and the supply current jumped between 7.4, 12.1 and 16.3 uA from one point to the next while the device probe read a smooth 11.2 uA. Each point now runs 60 us of transient after its start-up and averages the last 10 us of what ran. That transient now and then stops with "timestep too small" part way, and a record of 20 us or more still serves. Raising the gates far above the operating point does not turn the pair off either, because the reset loop then drags the summing nodes and outputs down until the pair conducts again (at a 0.6 V shift the gates sat at 1.07 V with 7.4 uA in the tail), which is why the tail gate itself is pulled up for the branch current.

Check against the device probe, on the schematic at ss_cold without mismatch, in a scratch copy of the bench's tail deck that also wrote the probe: the supply current less the tail current was 0.9083 uA at every point from 0 to 0.15 V of rise, to within 1 nA, and the 1% crossing came out at 42.16 mV from the supply and 42.14 mV from the probe. Both with the first circuit's tail (W 96, L 4).

## Lost points at ss_cold

Over 30 seeds at ss_cold the tail points still stopped with "timestep too small", now at the first steps of the transient and on the branch current of a shift source (vshiftn#branch). One seed lost its point at zero rise in both passes and gave no figure, and on the extracted core the nominal run lost it too. Two changes mend it. The tail decks run with abstol 1e-15 instead of 1e-18, since in a transient the summing nodes follow their capacitors' charge, and the drift decks keep 1e-18. A point that fails twice is replaced by the points half a step to either side.

The two tolerances compared over the same 30 seeds on the schematic, `signoff sim signoff/bioamp.toml headroom --corner ss_cold --samples 30 --schematic`: with 1e-18 one seed gave no figure and 29 seeds lost 36 points between them; with 1e-15 no point was lost, and the 1% limits of the 29 seeds that both gave moved by 0.43 mV at most (79.17 to 79.60 mV in the worst). The worst tail margin is 55.38 mV (sample 18, limit 80.46 mV, drift -25.09 mV), against 16.6 mV with the first circuit's tail.
