# Junction noise missing from .noise

The open reset switch has a conductance of 2.2 pS from the summing node to vcm at ff_hot (the zero-bias junctions of its two summing-node devices), but .noise reported a current density about 1e-6 times smaller in power than 4kT times that conductance. The pseudo-resistor's own .noise current is 0.43 of 4kT*g0 at ff_hot, 0.04 at tt and lower still at ss_cold.

Cause: ngspice's BSIM4 gives little or no noise for a junction or a channel at zero bias in deep weak inversion.

Fix: none in the blocks. The noise at the summing node must be taken as 4kT times the simulated conductances, which at ff_hot are 1.87 pS for the pseudo-resistor and 2.2 pS for the open switch on each side.

Figures from the schematic: the pseudores element bench (`signoff sim signoff/bioamp.toml pseudores --corner C`) and .noise and AC runs of the reset switch alone at ff_hot made while it was designed, which were not kept.
