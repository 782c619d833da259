* Reset timer with a supply slope detector

.subckt reset en kick vbn rst rstb timer vdd vss

* enable inverter
xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* charge current from vbn
* One finger of the 1 uA bias unit (W 4, L 2 x 20) gives 0.5 uA that tracks iref at every corner,
* and a 20:1 PMOS mirror of identical fingers passes 25 nA to each output. A narrow NMOS copy would
* save the 0.5 uA, but its current moved 1.7x over the corners.
xchg1 pgate vbn chgmid vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ table nfet_01v8 L=20 VGS=0.725, as the bias unit
xchg2 chgmid vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lower half of the same stack
xpdia pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 nf=20 ad=2.9 as=3.19 pd=25.8 ps=28.38 $ mirror diode, 20 fingers of W 1
xpout timer pgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 25 nA into the timer capacitor
xpoff pgate en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirror off while disabled

* timer capacitor, about 1.27 pF, held empty while the flag is up
* It reaches the 0.6 VDD trip point 55 to 75 us after vbn rises.
xctimer timer vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xclear timer flag vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* supply slope detector
* A rising supply drives about 1.7 nA (2 pF at 0.9 V/ms) into the diode, and its 18x copy is
* compared with one charge-current unit. While the copy is larger the flag holds the timer empty,
* so rst cannot fall while the supply still rises and drags vcm along. Once the supply is flat the
* copy decays as n*UT*C/t and loses within 20 to 50 us, and the timer then runs at full rate.
* Every extra factor of margin in the 18x costs about 37 us after the ramp.
* A ramp to full scale in 3 ms is still detected at every corner, and one of 4 ms is not.
* The detector is emptied while en is low, since a supply step or an operating point found by
* ramping the sources leaves it charged, and it would then hold the timer for tens of us.
xcslope vdd slope sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xsdia slope slope vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak inversion at 2 nA
xslopeoff slope enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ empties the detector while disabled
xsmir ramping slope vss vss sky130_fd_pr__nfet_01v8 w=18 l=1 nf=2 ad=2.61 as=5.22 pd=18.58 ps=37.16 $ 18 diode units
xpref ramping pgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one charge-current unit as the threshold
xrampoff ramping enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ flag up while disabled
xrampkick ramping kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ flag up while the watch trips, as en low does
xflagp flag ramping vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, to limit the crossing current
xflagn flag ramping vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Schmitt trigger, trips high near 0.6 VDD
xstp1 schp timer vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstp2 trip timer schp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstpf schp trip vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstn1 schn timer vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstn2 trip timer schn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstnf schn trip vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output drivers
xrbp rstb trip vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrbn rstb trip vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrp rst rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrn rst rstb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends reset
