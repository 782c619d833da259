* Pseudo-resistor, sixteen back-to-back PMOS units from b (output side) to a (summing node)

* One unit from high to low. Two pfet_01v8 in parallel make each half, so the forward and reverse
* halves average two threshold draws each. Gate, well and the inner diffusion sit on one node (well).
* Toward the higher end a half is diode connected, toward the lower end it sits at VSG = 0, so the
* I-V is odd. W 0.42 L 0.33 sets g0 = 0.8 pS for the stack at ff, 1.9 V, 70 C (0.6 Hz with Cfb).
* The conductance at VSG = 0 falls about twofold for each 30 nm of L here, so L must not be rounded.
*
* The well has its junction to the substrate, because its leakage and capacitance set the drift of
* the summing node. The kit has no n-well/p-substrate diode in the combined models, so we use
* sky130_fd_pr__model__parasitic__diode_pd2nw (the n-well junction data of the legacy ps2nw model).
* Drawn well for one unit: 1.0 um x 4.2 um, the strip w|g|high|g|w|g|low|g|w and an n-tap, so each
* end shares one diffusion between its two devices.
*
* The MIM pair across each unit holds its well at the midpoint of its two ends at 1 kHz. Without it
* the well capacitance to the substrate turns the units nearest the output into peak detectors.
.subckt pseudores_unit high low well vss
xhigh1 high well well well sky130_fd_pr__pfet_01v8 w=0.42 l=0.33 ad=0.105 as=0.1218 pd=0.71 ps=1.42
xhigh2 high well well well sky130_fd_pr__pfet_01v8 w=0.42 l=0.33 ad=0.105 as=0.1218 pd=0.71 ps=1.42
xlow1 low well well well sky130_fd_pr__pfet_01v8 w=0.42 l=0.33 ad=0.105 as=0.1218 pd=0.71 ps=1.42
xlow2 low well well well sky130_fd_pr__pfet_01v8 w=0.42 l=0.33 ad=0.105 as=0.1218 pd=0.71 ps=1.42
xchigh well high sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ about 33 fF, 6x the well's junction
xclow well low sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xwell vss well sky130_fd_pr__model__parasitic__diode_pd2nw area=4.2 perim=10.4
.ends pseudores_unit

* Sixteen units share the swing, which cuts the third harmonic about fourfold against eight at the
* same conductance and averages the halves' mismatch over more draws. Each unit is its own
* instance, so each device gets its own mismatch draw.
.subckt pseudores a b vss
xunit1 b n1 w1 vss pseudores_unit
xunit2 n1 n2 w2 vss pseudores_unit
xunit3 n2 n3 w3 vss pseudores_unit
xunit4 n3 n4 w4 vss pseudores_unit
xunit5 n4 n5 w5 vss pseudores_unit
xunit6 n5 n6 w6 vss pseudores_unit
xunit7 n6 n7 w7 vss pseudores_unit
xunit8 n7 n8 w8 vss pseudores_unit
xunit9 n8 n9 w9 vss pseudores_unit
xunit10 n9 n10 w10 vss pseudores_unit
xunit11 n10 n11 w11 vss pseudores_unit
xunit12 n11 n12 w12 vss pseudores_unit
xunit13 n12 n13 w13 vss pseudores_unit
xunit14 n13 n14 w14 vss pseudores_unit
xunit15 n14 n15 w15 vss pseudores_unit
xunit16 n15 a w16 vss pseudores_unit
.ends pseudores
