# Operating point lost at the summing nodes

At ss_cold the first ac run gave a gain of -23.8 dB. Newton's method, gmin stepping and source stepping all failed, and ngspice fell back to its default 10 us transient operating point, which stopped while the reset was still asserted and the common-mode loop had not started. With the pseudo-resistors swapped for 100 T resistors the operating point converged at once, and node sets from that solution did not rescue the real circuit. The pseudo-resistor's inner nodes conduct around 1e-19 S there, below gmin, so the DC problem is nearly singular.

The first tran bench at tt had a related fault. With reltol 1e-5 its operating point differed from the ac bench's, the outputs started 0.27 V low and the summing nodes kept a 0.43 V differential offset for the whole record, which read as -59 dBc of THD.

Every small-signal bench now takes its operating point from `optran 0 0 0 1u 500u 0`, a 500 us start-up transient that runs the reset as the chip does. The tran bench powers up from zero with `uic` and starts its sine after the reset has ended. At ss_cold the optran point is found in under a second, with the outputs 1.5 mV from VDD/2.
