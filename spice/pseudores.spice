* Pseudo-resistor, eight back-to-back PMOS units from b (output side) to a (summing node)

.subckt pseudores a b vss

* Each unit is two pfet_01v8 with gate, well and the shared diffusion on one node (w1..w8). Toward
* the higher end a device is diode connected, toward the lower end it sits at VSG = 0, so the I-V is odd.
* W 0.42 L 0.3 sets g0 = 1.9 pS for the stack at ff, 1.9 V, 70 C (1.4 Hz with Cfb). The conductance at
* VSG = 0 falls four- to sixfold for each 50 nm of L here, so L must not be rounded.
*
* Every well has its junction to the substrate, because its leakage and capacitance set the drift
* of the summing node. The kit has no n-well/p-substrate diode in the combined models, so we use
* sky130_fd_pr__model__parasitic__diode_pd2nw (the n-well junction data of the legacy ps2nw model).
* The deep n-well diode ps2dn would put 1.4 pA on each well at ff_hot, 80 times this, with sidewall
* data for a structure that is not drawn here.
* Drawn well for one unit: 1.0 um x 3.0 um (one diffusion strip x|gate|w|gate|y and an n-tap).
*
* The MIM pair across each unit holds its well at the midpoint of its two ends at 1 kHz. Without it
* the well capacitance to the substrate turns the units nearest the output into peak detectors, and
* a 0.25 V swing pumps 180 fA into the summing node at ff_hot (about +100 mV of drift). With 4 x 4 um
* caps the pumped current is 43 fA at ff_hot and near zero at tt. The stack adds 0.4 fF across Cfb.

* unit 1, output end
xm1a b w1 w1 w1 sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ g0 at VSG = 0, off the gm/ID tables (VDS 0.6 V)
xm1b n1 w1 w1 w1 sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc1a w1 b sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ about 33 fF, 7x the well's junction
xc1b w1 n1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xd1 vss w1 sky130_fd_pr__model__parasitic__diode_pd2nw area=3.0 perim=8.0 $ 1.0 x 3.0 um well

* unit 2
xm2a n1 w2 w2 w2 sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm2b n2 w2 w2 w2 sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc2a w2 n1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc2b w2 n2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xd2 vss w2 sky130_fd_pr__model__parasitic__diode_pd2nw area=3.0 perim=8.0

* unit 3
xm3a n2 w3 w3 w3 sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm3b n3 w3 w3 w3 sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc3a w3 n2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc3b w3 n3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xd3 vss w3 sky130_fd_pr__model__parasitic__diode_pd2nw area=3.0 perim=8.0

* unit 4
xm4a n3 w4 w4 w4 sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm4b n4 w4 w4 w4 sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc4a w4 n3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc4b w4 n4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xd4 vss w4 sky130_fd_pr__model__parasitic__diode_pd2nw area=3.0 perim=8.0

* unit 5
xm5a n4 w5 w5 w5 sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm5b n5 w5 w5 w5 sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc5a w5 n4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc5b w5 n5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xd5 vss w5 sky130_fd_pr__model__parasitic__diode_pd2nw area=3.0 perim=8.0

* unit 6
xm6a n5 w6 w6 w6 sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm6b n6 w6 w6 w6 sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc6a w6 n5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc6b w6 n6 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xd6 vss w6 sky130_fd_pr__model__parasitic__diode_pd2nw area=3.0 perim=8.0

* unit 7
xm7a n6 w7 w7 w7 sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm7b n7 w7 w7 w7 sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc7a w7 n6 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc7b w7 n7 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xd7 vss w7 sky130_fd_pr__model__parasitic__diode_pd2nw area=3.0 perim=8.0

* unit 8, summing-node end
xm8a n7 w8 w8 w8 sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm8b a w8 w8 w8 sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc8a w8 n7 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc8b w8 a sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xd8 vss w8 sky130_fd_pr__model__parasitic__diode_pd2nw area=3.0 perim=8.0

.ends pseudores
