* Fully differential current-scaled folded-cascode OTA

.subckt ota gp gn outp outn cmfb vbt vbp vcp vcn vbn vdd vss

* tail, 12 uA, a 3:1 copy of the bias diode (24 fingers against its 8)
xtail tail vbt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=384 l=8 nf=24 ad=55.68 as=60.32 pd=390.96 ps=423.54 $ W/L 48 for a low VDSAT, L 8 for the output resistance that sets how far the input common mode may rise (1% at 81 mV, ss_cold)

* input pair, own well at the tail
* gp drives the outn side, so raising gp raises outp
xin1 foldn gp tail tail sky130_fd_pr__pfet_01v8_lvt w=320 l=4 nf=32 ad=46.4 as=49.3 pd=329.3 ps=349.9 $ gm/ID 16.6 at 6 uA, table pfet_01v8_lvt L=4 VGS=0.46, L 4 for gm*rds 220 at the fold
xin2 foldp gn tail tail sky130_fd_pr__pfet_01v8_lvt w=320 l=4 nf=32 ad=46.4 as=49.3 pd=329.3 ps=349.9 $ gm/ID 16.6 at 6 uA, table pfet_01v8_lvt L=4 VGS=0.46, L 4 for gm*rds 220 at the fold

* fixed sinks, 4.5 uA, two devices in series
xsinkn1 foldn vbn sinkn vss sky130_fd_pr__nfet_01v8 w=36 l=20 nf=8 ad=5.22 as=6.525 pd=38.32 ps=47.9 $ VDSAT 0.18 for L 40 in all, table nfet_01v8 L=20 VGS=0.725, 4.5 bias units
xsinkn2 sinkn vbn vss vss sky130_fd_pr__nfet_01v8 w=36 l=20 nf=8 ad=5.22 as=6.525 pd=38.32 ps=47.9 $ lower half of the same stack
xsinkp1 foldp vbn sinkp vss sky130_fd_pr__nfet_01v8 w=36 l=20 nf=8 ad=5.22 as=6.525 pd=38.32 ps=47.9 $ VDSAT 0.18 for L 40 in all, table nfet_01v8 L=20 VGS=0.725, 4.5 bias units
xsinkp2 sinkp vbn vss vss sky130_fd_pr__nfet_01v8 w=36 l=20 nf=8 ad=5.22 as=6.525 pd=38.32 ps=47.9 $ lower half of the same stack

* controlled sinks, 2 uA each, copies of the CMFB diode made 5 % wider to make
* up for the diode's larger VDS
xctrln foldn cmfb vss vss sky130_fd_pr__nfet_01v8 w=8.4 l=16 ad=2.436 as=2.436 pd=17.38 ps=17.38 $ gm/ID 10.9 VDSAT 0.16, table nfet_01v8 L=16 VGS=0.7, L 16 keeps the mirror pole near 1.5 MHz
xctrlp foldp cmfb vss vss sky130_fd_pr__nfet_01v8 w=8.4 l=16 ad=2.436 as=2.436 pd=17.38 ps=17.38 $ gm/ID 10.9 VDSAT 0.16, table nfet_01v8 L=16 VGS=0.7

* NMOS cascodes, 0.5 uA
xcasn1 outn vcn foldn vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm/ID 17.3 near peak gm*rds 350, table nfet_01v8 L=8 VGS=0.6
xcasn2 outp vcn foldp vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm/ID 17.3 near peak gm*rds 350, table nfet_01v8 L=8 VGS=0.6

* PMOS cascodes, 0.5 uA
xcasp1 outn vcp srcn vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ gm/ID 13.3 VDSAT 0.10 gm*rds 508, table pfet_01v8_lvt L=8 VGS=0.55
xcasp2 outp vcp srcp vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ gm/ID 13.3 VDSAT 0.10 gm*rds 508, table pfet_01v8_lvt L=8 VGS=0.55

* PMOS sources, 0.5 uA, one bias unit each
xsrcn srcn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ gm/ID 10.5 VDSAT 0.145, table pfet_01v8_lvt L=8 VGS=0.625
xsrcp srcp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ gm/ID 10.5 VDSAT 0.145, table pfet_01v8_lvt L=8 VGS=0.625

.ends ota
