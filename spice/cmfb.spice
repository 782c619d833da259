* Common-mode feedback amplifier with a capacitive averager

.subckt cmfb outp outn vcm cmfb vbp vbn vdd vss rst rstb

* capacitive averager
xavgp outp avg sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ about 0.5 pF, MIM at 2 fF/um2
xavgn outn avg sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ about 0.5 pF

* DC path of the averager, two back-to-back PMOS pairs a side, each in its own well
xleakp1 outp midp1 midp1 midp1 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off at VGS 0, 0.24 Tohm at tt and 1.4 Gohm at ff_hot a pair
xleakp2 joinp midp1 midp1 midp1 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xleakp3 joinp midp2 midp2 midp2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xleakp4 avg midp2 midp2 midp2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xleakn1 outn midn1 midn1 midn1 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two pairs keep the differential load above 5 Gohm at ff_hot
xleakn2 joinn midn1 midn1 midn1 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xleakn3 joinn midn2 midn2 midn2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xleakn4 avg midn2 midn2 midn2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* The averager is tied to outp while rst is high, because otherwise the sense node can sit tens
* of mV off the output mean for seconds after power-up. Tying it to both outputs would short
* them together, so the reset would store the summing nodes without the OTA's offset, and the
* output would then settle to that offset times 1 + Cin/Cfb (25 mV from 0.22 mV at tt).
* The switch on outn is a dummy held off, for equal loading of the outputs.
* PMOS only, since an NMOS drain leaks to the substrate and the teraohm path turns a
* femtoampere into millivolts.
xrstp outp rstb avg vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, little charge injection
xrstn outn vdd avg vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dummy, the same device held off

* tail, 4 uA, eight OTA source units
xtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=56 l=8 nf=8 ad=8.12 as=10.15 pd=58.32 ps=72.9 $ gm/ID 10.5 VDSAT 0.145, table pfet_01v8_lvt L=8 VGS=0.625

* sense pair, own well at the tail
xsense dump avg tail tail sky130_fd_pr__pfet_01v8_lvt w=80 l=2 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.7 $ gm/ID 17.5 at 2 uA, table pfet_01v8_lvt L=2 VGS=0.44, wide for a small static CM error
xref cmfb vcm tail tail sky130_fd_pr__pfet_01v8_lvt w=80 l=2 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.7 $ gm/ID 17.5 at 2 uA, table pfet_01v8_lvt L=2 VGS=0.44, wide for a small static CM error

* diode loads, same device as the OTA controlled sinks
xdump dump dump vss vss sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ keeps the pair balanced, table nfet_01v8 L=16 VGS=0.7
xdiode cmfb cmfb vss vss sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ gm/ID 10.9, table nfet_01v8 L=16 VGS=0.7

.ends cmfb
