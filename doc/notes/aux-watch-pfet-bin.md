# pfet_01v8 bins with a negative saturation velocity

A first operating point of the watch alone, run by plain ngspice, stopped with "Vsat at current temperature is not positive" for a pfet_01v8 of W 4, L 4 with four fingers (kit model bin pshort_model.19), and again at L 5 (bin 18). The same devices ran without a message under signoff, whose spice init sets ng_nomodcheck, so the model's check is skipped and its currents are used as they come.

Cause: the kit's bins 18 and 19 of pfet_01v8 (W 3 to 5 um, L 2 to 8 um) give a negative vsat at 27 C. ngspice picks the bin from the total width of a multi-finger device, so a W 4 device of four W 1 fingers lands there while a single W 1 finger does not. In the same check a W 16 device of sixteen fingers carried 8.9 times, not 16 times, the current of one W 1 finger at the same bias, so copies that differ in finger count do not scale by their count.

Fix: no pfet_01v8 of the watch has a total width from 3 to 5 um at L 2 to 8 um (the bias diode has six fingers), and with the model check on, the watch and the bias block now load without a message. Every ratio that matters in the watch is between devices of similar total width, and the currents were taken from simulation, not from the finger counts.

Figures from operating points of single devices and of the watch with the bias block, run by plain ngspice with and without ng_nomodcheck at tt. These decks were not kept.
