* Common-mode feedback amplifier with a capacitive averager

.subckt cmfb outp outn vcm cmfb vbp vbn vdd vss rst rstb

* capacitive averager
xavgp outp avg sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ about 0.5 pF, ten times the sense gate
xavgn outn avg sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ about 0.5 pF

* DC path of the averager, back-to-back PMOS pairs in their own wells
xleakp1 outp midp midp midp sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off at VGS 0, about 1 Tohm at tt, table pfet_01v8_lvt L=8 VGS=0.025
xleakp2 avg midp midp midp sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirrored half
xleakn1 outn midn midn midn sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off at VGS 0, about 1 Tohm at tt, table pfet_01v8_lvt L=8 VGS=0.025
xleakn2 avg midn midn midn sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirrored half

* The averager is tied to both outputs while rst is high, because otherwise the
* sense node can sit tens of mV off the output mean for seconds after power-up.
* PMOS switches only, since an NMOS drain leaks to the substrate and the
* teraohm path turns a femtoampere into millivolts.
xrstp outp rstb avg vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, little charge injection
xrstn outn rstb avg vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size

* tail, 3 uA, six OTA source units
xtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=42 l=8 nf=6 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ gm/ID 10.5 VDSAT 0.145, table pfet_01v8_lvt L=8 VGS=0.625

* sense pair, own well at the tail
xsense dump avg tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gm/ID 15.2 at 1.5 uA, table pfet_01v8_lvt L=2 VGS=0.5
xref cmfb vcm tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gm/ID 15.2 at 1.5 uA, table pfet_01v8_lvt L=2 VGS=0.5

* diode loads, same device as the OTA controlled sinks
xdump dump dump vss vss sky130_fd_pr__nfet_01v8 w=6 l=16 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ keeps the pair balanced, table nfet_01v8 L=16 VGS=0.7
xdiode cmfb cmfb vss vss sky130_fd_pr__nfet_01v8 w=6 l=16 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ gm/ID 10.9, table nfet_01v8 L=16 VGS=0.7

.ends cmfb
