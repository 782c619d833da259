# Noise replica operating point with sixteen units

With the sixteen-unit pseudo-resistor the noise bench failed at ss_cold. Its replica deck (one summing node's pseudo-resistor and reset switch) found no operating point, and the transient fallback left the stack's middle well at -0.83 V, which the deck's own check caught.

Shifting every voltage down by VDD/2 (the stack at 0 V, the substrate and the switch's low rail at -VDD/2), as in the element bench, was not enough. The fallback then passed the check but gave Re(Y) = 54 pS at 10 Hz, about 40000 times the stack's conductance there, so the check alone would have let a false figure through. Driving the summing node through a noiseless 1 Meg, as the element bench does, lets Newton's method converge directly, and Re(Y) at 10 Hz reads 1.2 fS.

Fix: the replica deck is shifted and drives the node through 1 Meg. The added noise at ff_hot was 1.0934 uVrms with the replica as it was and 1.0933 uVrms with both changes, and at tt 0.10165 uVrms shifted alone and 0.10183 uVrms with the 1 Meg, for a total of 3.6298 uVrms either way.

Figures from `signoff sim signoff/bioamp.toml noise --corner C`, with the OTA and CMFB extracted, and from copies of its ss_cold replica deck run by hand with ngspice.
