* Common-mode feedback amplifier with a capacitive averager

.subckt cmfb outp outn vcm cmfb vbp vbn vdd vss rst rstb wellp welln

* Capacitive averager, two MIMs in series a side. The middle node of each side is also the gate,
* well and shared diffusion of a back-to-back pfet_01v8 pair across the two MIMs, which sets the DC
* level of avg. The pair's well (wellp, welln) is a port, because its junction to the substrate is
* in bioamp_loops (Magic extracts no well diode).
* Corner of the averager at ff_hot: 1/(2 pi 320 Gohm 0.9 pF), about 0.6 Hz, so at 10 Hz the MIMs set
* avg and the pairs carry a twentieth of the current. Each well leaks about 30 fA at ff_hot, which
* lowers avg by about 3 mV, and a chain of pairs would raise that with the square of its length.
xavgp1 outp wellp sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ about 1.8 pF, 0.9 pF a side in series
xavgp2 avg wellp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xavgn1 outn welln sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xavgn2 avg welln sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* DC path, one back-to-back pair a side, each across one MIM, so the MIMs hold its well at the
* midpoint and neither half pumps charge
xleakp1 outp wellp wellp wellp sky130_fd_pr__pfet_01v8 w=0.42 l=0.37 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 330 Gohm a pair at ff_hot, 36 Tohm at tt
xleakp2 avg wellp wellp wellp sky130_fd_pr__pfet_01v8 w=0.42 l=0.37 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xleakn1 outn welln welln welln sky130_fd_pr__pfet_01v8 w=0.42 l=0.37 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xleakn2 avg welln welln welln sky130_fd_pr__pfet_01v8 w=0.42 l=0.37 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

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
