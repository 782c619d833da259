* Reset T-switch across Cfb, a on the summing node and b on the output

.subckt resetswitch a b rst rstb vcm vdd vss

* summing-node side
* Both devices have their body on the middle node, so once open, a sees the middle node (held at
* vcm) across every channel and junction and draws no DC current. An NMOS in the substrate would draw
* 71 fA from a at ff_hot. The NMOS is needed because the summing node can start near 0 V (nodes left
* floating low), where the PMOS alone stays off and rst falls with the summing node stranded.
* Its junction at a adds 2.2 pS to vcm at ff_hot, which counts in the noise budget but leaves f_low alone.
xs1p a rstb mid mid sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lvt at its least L, VSG 0.85 V at ss_cold
xs1n a rst mid mid sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least size, in an isolated p-well
* n-well of xs1p (1.2 x 1.6 um) to the substrate
xdnwell vss mid sky130_fd_pr__model__parasitic__diode_pd2nw area=1.92 perim=5.6
* The p-well of xs1n sits in a deep n-well tied to vdd. Its junctions are left out because the kit's
* diode_pw2dn gives tens of nA of false current in ngspice, and they would only load mid and vdd.

* output side, a transmission gate since b swings 0.6 V to 1.2 V
xs2n mid rst b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least size, the switch closes to 130 kOhm or less at ss_cold
xs2p mid rstb b vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* middle node to vcm while open
xs3n mid rstb vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least size, it only carries leakage
xs3p mid rst vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends resetswitch
