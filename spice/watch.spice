* Watch: runs the reset again when the loop or the input common mode is lost

.subckt watch gatep gaten en vbn timer kick vdd vss

* enable inverter
xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* currents from vbn
* A narrow copy of the bias unit's stack gives about 60 nA, which moves with the corner like the
* reset's narrow copies. Every current below is mirrored from it or from vbn directly.
xref1 pbias vbn refmid vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 1/16 of a bias unit finger; at W 0.42 the model fails to converge at ss_cold
xref2 refmid vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ lower half of the same stack
xpbias pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=5 nf=6 ad=0.87 as=1.16 pd=7.74 ps=10.32 $ 6 fingers; at W 5 the kit's model has a negative vsat
xpslow slow pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one finger, 10 nA
xnslow slow slow vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=20 ad=2.9 as=3.19 pd=25.8 ps=28.38 $ W/L 20, so a W 0.5 copy of L 8 or more gives picoamperes

* own reference ladder
* Twelve equal lvt diodes in their own wells split VDD into twelfths in weak inversion, with no
* load on vcm. Tap 7 is vcm + 0.15 V, tap 4 is vcm - 0.3 V and tap 1 (0.083 VDD) marks an empty
* reset timer.
xs12 lev11 lev11 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs11 lev10 lev10 lev11 lev11 sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs10 lev9 lev9 lev10 lev10 sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs9 lev8 lev8 lev9 lev9 sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs8 lev7 lev7 lev8 lev8 sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs7 lev6 lev6 lev7 lev7 sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs6 lev5 lev5 lev6 lev6 sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs5 lev4 lev4 lev5 lev5 sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs4 lev3 lev3 lev4 lev4 sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs3 lev2 lev2 lev3 lev3 sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2 lev1 lev1 lev2 lev2 sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1 vss vss lev1 lev1 sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* gate pair, the only devices on the summing nodes
* Their mismatch sets the loop threshold's spread. W 1 L 2 put 5 fF on each gate and gave about
* 5 mV of offset (one sigma), and W 4 L 4 gave 1.75 mV, which left one seed of 30 at ff_hot with
* its threshold at zero. W 8 L 8 puts about 160 fF on each summing node, under 2% of Cin.
xlt1 ltail vbn ltmid vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ about 60 nA, as the reference copy
xlt2 ltmid vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xgp dp gatep ltail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgn dn gaten ltail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* signed loop comparators
* Each side's current is copied 15/16 against the other side's whole current, so a side wins only
* when it carries 16/15 of the other, a gate difference of about 5 mV at tt. Units of W 2 keep
* the mirrors' share of the offset under a millivolt.
xdpd dp dp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=5 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22
xdnd dn dn vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=5 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22
xposp above dp vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=5 nf=15 ad=4.64 as=4.64 pd=36.64 ps=36.64 $ 15/16 of the gatep side
xnegp below dn vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=5 nf=15 ad=4.64 as=4.64 pd=36.64 ps=36.64 $ 15/16 of the gaten side
xcpp cpd dp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=5 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 $ half of the gatep side
xcnp cnd dn vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=5 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 $ half of the gaten side
xcpd cpd cpd vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xcnd cnd cnd vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xposn above cnd vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22 $ whole gaten side
xnegn below cpd vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22 $ whole gatep side
xabp aboveb above vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, to limit the crossing current
xabn aboveb above vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbep belowb below vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xben belowb below vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* replicas of the gate pair at the window levels
* Each has both pair devices and the same tail, so its source equals the pair's common source
* when the mean of the gates sits at its level.
xrht1 highsrc vbn rhmid vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrht2 rhmid vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrh vdd lev7 highsrc vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xrlt1 lowsrc vbn rlmid vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrlt2 rlmid vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrl vdd lev4 lowsrc vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16

* common-mode comparators, PMOS pairs for their low inputs
* W 4 L 2 keeps their offset near a millivolt. They see only the pair's common source.
* A pair's output can swing no higher than its sources, so each compares the current of one side
* with half the tail instead, on a node that swings from rail to rail. Their loads are lvt, so
* the pair keeps its drain headroom with an input near 0 V.
xht hsrc pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=5 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ 20 nA
xha vss ltail hsrc hsrc sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhb hd highsrc hsrc hsrc sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhd hd hd vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhn highb hd vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls highb down while the gates sit above the window
xhp highb pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 10 nA, half the tail
xlt lsrc pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=5 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ 20 nA
xla ld ltail lsrc lsrc sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlb vss lowsrc lsrc lsrc sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xld ld ld vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln lowb ld vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls lowb down while the gates sit below the window
xlp lowb pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 10 nA, half the tail
xop1 outside highb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ outside = NAND(highb, lowb)
xop2 outside lowb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xon1 outside highb onmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xon2 onmid lowb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoip outsideb outside vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoin outsideb outside vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* persistence timers
* Each capacitor charges while its condition holds and discharges at the same rate while it does
* not, so only a condition present for more than half of the time fills it. It trips near the
* detector's threshold (about 0.45 V, 10 nA into an nfet). The loop timers take about 100 pA for
* about 5 ms, the common-mode timer about 25 pA for about 20 ms. Every timer is emptied while the
* watch trips, while en is low and while the reset timer is empty (start-up, supply ramps), through
* long switches that leak well under a picoampere.
* The detector node falls over about a millisecond as its capacitor fills, so a Schmitt trigger
* (as in the reset timer) turns it into a clean trip. With a plain inverter the trip rose slowly,
* the clearing of the detector caught the trip half held, and the reset lasted 6 us.
* above
xapd apup slow vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ about 100 pA (measured), fed to the PMOS diode below
xapm apup apup vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ diode of the up current
xapu apmir apup vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaps acap aboveb apmir vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xadn adown slow vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ down current, same copy
xads acap aboveb adown vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xacap acap vss sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xaek acap kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaee acap enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaem acap empty vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xadt adet acap vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xadp adet pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 10 nA
xadf adet kickb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clears the trip once kick is up
xas1 asp adet vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xas2 atrip adet asp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xas3 asp atrip vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xas4 asn adet vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xas5 atrip adet asn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xas6 asn atrip vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* below
xbpd bpup slow vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbpm bpup bpup vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbpu bpmir bpup vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbps bcap belowb bpmir vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbdn bdown slow vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbds bcap belowb bdown vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbcap bcap vss sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xbek bcap kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbee bcap enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbem bcap empty vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbdt bdet bcap vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbdp bdet pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbdf bdet kickb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbs1 bsp bdet vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbs2 btrip bdet bsp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbs3 bsp btrip vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbs4 bsn bdet vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbs5 btrip bdet bsn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbs6 bsn btrip vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* common mode
xmpd cpup slow mpmid vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ about 25 pA, L 32 in two halves
xmpe mpmid slow vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpm cpup cpup vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpu cpmir cpup vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmps ccap outsideb cpmir vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdn cdown slow mdmid vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmde mdmid slow vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmds ccap outsideb cdown vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xccap ccap vss sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xmek ccap kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmee ccap enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmem ccap empty vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdt cdet ccap vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdp cdet pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdf cdet kickb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms1 csp cdet vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms2 ctrip cdet csp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms3 csp ctrip vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms4 csn cdet vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms5 ctrip cdet csn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms6 csn ctrip vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* empty reset timer, timer under tap 1
xet esrc pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=5 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ 20 nA
xea ed timer esrc esrc sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xeb vss lev1 esrc esrc sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xed ed ed vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen emptyb ed vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xep emptyb pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 10 nA, half the tail
xeip empty emptyb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xein empty emptyb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* trip hold
* Any trip charges the hold node, and only an empty reset timer or en low clears it, so a trip
* always gives a whole reset. The trips are forced off through kickb as soon as kick is up, so the
* set has gone before the clear arrives. A cross-coupled latch did the same on the bench but
* flipped by itself under trapezoidal ringing at a long time step, which a capacitor does not.
* A small sink gives the node one DC state (cleared) and lets a set that no clear follows decay
* in about 100 us. With 100 pA the set device's leakage held the node at 0.45 V at tt.
xto1 anym atrip vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ anyb = NOR(atrip, btrip, ctrip)
xto2 anym2 btrip anym vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xto3 anyb ctrip anym2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtn1 anyb atrip vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn2 anyb btrip vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn3 anyb ctrip vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhset hold anyb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 0.5 for low leakage into the hold node
xhclr hold empty vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ wins over the set, so a trip while the timer is empty waits
xhoff hold enb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhsink hold slow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 1 nA, well above the set device's leakage
xhcap hold vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xkbp kickb hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xkbn kickb hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkp kick kickb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xkn kick kickb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends watch
