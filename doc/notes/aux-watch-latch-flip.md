# Watch latch that set itself

After a -0.6 V electrode common-mode step at tt the watch tripped once, the reset timer emptied and the latch let go, and 18 us later the latch set again with every trip input low. The reset ran twice, for 65 us and then 84 us, in one run, and as one stretched pulse in the next.

Cause: the trip was held in a cross-coupled NOR latch. Its nodes carry about a femtofarad, so at a time step of a few microseconds the simulator solves them as a DC problem with two stable answers, and it took the other one while kick rang under the trapezoidal rule. The latch in silicon would hold, but every bench that carries the watch would then be at the mercy of its time steps. The vcm watch that came before this one was flipped the same way.

Fix: the trip charges a capacitor (the hold node, a 6 x 6 um MIM with a gate), and an empty reset timer or en low discharges it. A small sink gives the node a single DC state. With a 100 pA sink the set device's leakage held the node at 0.45 V at tt, close to the next inverter's threshold, and a 12.5 ms bench with a 5 kHz tone took 3.8 CPU-minutes without finishing, against 18 s once the node sat at 0 V. The set device is therefore L 0.5 and the sink about 1 nA, which still keeps a set for about 100 us, far longer than the microsecond that the reset timer takes to empty. After the -0.6 V step at tt the watch now gives one reset of 64 us.

Figures from the schematic, with the common-mode and no-trip benches run with more probes at tt (`signoff sim` on a copy of those decks).
