# Offset of the watch's loop comparators

The loop detector compares the two OTA gates with a threshold of a few millivolts. Its first pair, lvt nfets of W 1 and L 2, put 5.3 fF on each summing node, and the threshold was 8.1 mV at tt instead of the 4.5 mV that a ratio of 8/7 gives in weak inversion. Over 7 mismatch seeds at tt its offset spread over about 5 mV (one sigma), and in one seed the 'below' comparator read 3.4 mV, so it was asserted with the gates equal and would have tripped at rest every few milliseconds.

Cause: a pair small enough for a few fF of gate load has a threshold mismatch of several millivolts, larger than any threshold that still catches a 25 mV step (which leaves about 8 mV across the gates at tt). The pair also runs in moderate inversion at about 50 nA, which made the threshold larger than n*UT*ln(8/7).

Fix: the pair is W 4, L 4 (40 fF on each gate at 1 kHz), the mirror units are W 2, and the ratio is 16/15. At tt the threshold is ±5.26 mV, and over 10 seeds the offset lies between -2.1 and +3.8 mV (1.75 mV one sigma), so the threshold stays of the right sign in every seed and the smallest is 1.9 mV. A pair of W 8, L 8 (162 fF) gave 2.1 mV in seed 1 against 3.8 mV, so the mirrors then take a large share.

The load is about ten times the few femtofarads that were budgeted. It is a capacitance to ground, since the pair's common source is a virtual ground for differential signals, against about 20 pF of Cin on each summing node. A threshold above three sigma of offset with only a few fF of gate area is not reachable with a plain pair, and offset cancellation during the reset would be the next step.

Figures from the schematic: DC sweeps of the gate difference and an AC current into one gate, with the watch and the bias block alone, nominal and with the kit's mismatch on (seeds 1 to 7 for the first pair, 1 to 10 for the present one), at tt. These decks were not kept.
