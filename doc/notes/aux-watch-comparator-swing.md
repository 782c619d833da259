# Watch comparators stuck at their source voltage

In the first recovery run (100 mV step at tt) the watch tripped once and then held kick high for the rest of the record. The reset timer had emptied to 0.1 mV, but the 'empty' comparator's output sat at 0.49 V and the latch never saw it.

Cause: the comparators for the reset timer and the common-mode window were PMOS pairs with an NMOS mirror load, and the output was the drain of one pair device. That node can rise no higher than the pair's common source, which is only about 0.45 V above an input near 0 V. Once that was mended, the timer comparator still failed in an operating point of the block alone: with its input at 0 V its pair device had 2 mV across it, because the nfet diode of its load needed as much voltage as the lvt pair gave (0.46 V).

Fix: each pair now steers its tail (20 nA) into an lvt nfet diode on one side only, and a copy of that diode is compared with a 10 nA PMOS copy, half the tail, on a node that swings from rail to rail. The lvt load leaves the pair about 0.15 V of drain headroom with its input at 0 V. In a DC sweep of the watch alone at tt the timer comparator switches at 0.145 V (tap 1 is 0.15 V) and the window edges lie at 0.615 V and 1.051 V against 0.6 V and 1.05 V.

Figures from the schematic: `signoff sim signoff/bioamp.toml recover --corner tt --samples 0 --at dstep=0.1` and DC sweeps of the watch with the bias block alone, which were not kept.
