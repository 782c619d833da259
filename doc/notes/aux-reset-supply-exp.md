# Reset released while the supply settles exponentially

A supply that rises as VDD*(1 - exp(-t/2.2 ms)) with en tied to VDD never looks flat to the slope detector, only slower and slower. rst fell at 1.27 V (tt), 1.34 V (ss_cold) and 1.18 V (ff_hot), and at 12 ms the summing nodes sat 252, 166 and 287 mV under vcm. With the lower slope threshold of aux-reset-slope-threshold.md (revision 9903b46) it fell later, at 1.57, 1.54 and 1.59 V, and still left them 111, 76 and 147 mV under vcm.

Cause: any slope threshold lets go with threshold times 2.2 ms of rise still to come, and every threshold that keeps the 2 ms ramp row leaves more than the 30 mV that the start-up criterion allows the summing nodes.

Fix: the vcm watch runs the reset again each time vcm has moved about 12 mV since rst fell. It ran 12 to 16 times during the exponential rise, the last time near 9 ms, and at 12 ms the summing nodes sat 12.8, 9.3 and 11.1 mV under vcm. The bench counts from 11 ms (five time constants, 0.7% of VDD still to come) and settles at once at every corner. The row startup_supply_exp holds it.

The watch's hold switch and comparators switch once per rerun, and with the bench's 1 us steps ngspice's trapezoidal rule rings on those edges. In one version of the watch a rerun at ss_cold shifted the held copy by 3.7 mV. The same decks with method=gear gave copies within 0.5 mV of vcm at every release and left the summing nodes 5.1, 1.1 and 9.2 mV under vcm at 12 ms, and at ss_cold one more rerun came at 11.1 ms, so the figure there would be about 0.2 ms. The bench keeps the default method, like the other start-up benches. The gear figures are from the version before the leak device of aux-reset-watch-dc-path.md.

Figures from the schematic: `signoff sim signoff/bioamp.toml supply_exp --corner tt,ss_cold,ff_hot --samples 0 --schematic`, before the watch in a copy of this tree with the earlier spice/reset.spice and spice/bioamp.spice. The gear figures come from the run folders' decks run again by hand with method=gear added to the option line.
