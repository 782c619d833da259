# Pseudo-resistor operating point at ss_cold

With gmin and abstol at 1e-18, the operating point of the eight-unit stack did not converge at ss, 1.7 V, 0 C (nor at 10 C), and ngspice fell back to a transient operating point that left inner nodes near 0.3 V and reported microamps through the element. Three units converged and four did not. More iterations, nodesets, pivtol and rshunt did not help.

Cause: at 0 C the stack's nodes are tied together by conductances near 1e-17 S, and Newton's current checks cannot settle at that level with the default reltol.

Fix: the element bench uses reltol 1e-2 with itl1 2000. Every figure at tt and ff_hot agrees within 0.1% with the default reltol (the tt leakage within 5%). The bench also checks that the middle well sits within 0.1 V of the summing-node end and stops with an error otherwise, so a fallback operating point never prints figures. With gmin and abstol cut to 1e-19, tt and ff_hot do not move, while ss_cold fails again and is caught by that check. At ss_cold the leakage and noise figures sit at the simulator's floor.

Figures from the schematic, by the pseudores element bench and copies of it with other options, run while the block was designed.
