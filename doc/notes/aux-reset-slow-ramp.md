# Reset released during a slow supply ramp

With en tied to VDD and a linear supply ramp of 10 ms from 0 V, rst fell while the supply was still rising, at 1.22 V (tt), 1.33 V (ss_cold) and 1.09 V (ff_hot). The summing nodes kept the vcm of that moment, and 1 ms after the ramp they sat 277, 173 and 329 mV under vcm, so the start-up criterion failed at every corner. Only the pseudo-resistors would have brought them back, in about a second at ff_hot and hours at tt.

Cause: the slope detector holds rst only while the supply rises faster than about 0.5 V/ms, which a ramp to full scale in 3 ms still does at every corner and one of 10 ms does not. A threshold low enough for 10 ms ramps costs too much after fast ramps (see aux-reset-slope-threshold.md).

Fix: the reset block now keeps a copy of vcm from the fall of rst and runs the reset again whenever vcm moves about 12 mV either way (the vcm watch in spice/reset.spice). During a slow ramp the reset therefore runs again every 12 mV of vcm, and the last run ends within one timer period of the end of the ramp. The timer now also runs alongside the slope hold, so rst falls as soon as the flag does after a 2 ms ramp. After a 10 ms ramp the amplifier settles at once at tt and ff_hot and 52 us after the ramp at ss_cold, where the last rerun came at the end of the ramp. The locked 2 ms ramp row went from 95, 122 and 77 us to 35, 54 and 23 us (worst electrode level). The row startup_supply_slow holds the 10 ms case, and aux-reset-ramp-sweep.md has ramps from 10 us to 10 ms.

Figures from the schematic. Before: `signoff sim signoff/bioamp.toml ramp_slow --corner tt,ss_cold,ff_hot --samples 0 --schematic` in a copy of this tree with the earlier spice/reset.spice and spice/bioamp.spice. After: the same command in this tree. The 2 ms figures come from `signoff sim signoff/bioamp.toml ramp --corner tt,ss_cold,ff_hot --samples 0 --schematic` in both.
