# Pseudo-resistor rectifying the output swing

With a 0.25 V, 1 kHz swing on the output end, the bare stack pushed 113 fA into the summing-node end at ff_hot, against 67 fA drawn at rest. That is about +100 mV of equivalent drift at ff_hot, and about +160 mV at tt.

Cause: each well sits on one stack node and has a few fF to the substrate. At 1 kHz the stack is capacitive, so the units nearest the output take most of the swing. Their wells charge quickly through whichever device is diode connected and discharge slowly through the one at VSG = 0, so they act as peak detectors and pump charge along the stack.

Fix: a 4 x 4 um MIM capacitor from each well to each of its unit's two ends holds the well at the unit's midpoint. The pumped current fell to 43 fA at ff_hot and to about zero at tt (checked with 20 ms and 2 s transients). The stack now adds about 0.4 fF across Cfb. With 3 x 3 um caps the pumped current at ff_hot was still 65 fA, and with 5 x 5 um caps tt overshot to the other sign.

Figures from the schematic, by transients of the pseudo-resistor alone with the output end swinging, run while the block was designed; those decks were not kept.
