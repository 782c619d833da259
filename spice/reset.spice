* Reset timer with a supply slope detector and a vcm watch

.subckt reset en vbn vcm rst rstb vdd vss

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

* timer capacitor, about 1.27 pF, held empty while disabled
* It reaches the 0.6 VDD trip point 55 to 75 us after vbn rises. It runs alongside the slope hold,
* and rst stays high until it has tripped and the flag is down, so a 2 ms ramp releases rst as soon
* as the flag falls.
xctimer timer vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xclear timer enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* supply slope detector
* A rising supply drives about 1.7 nA (2 pF at 0.9 V/ms) into the diode, and its 18x copy is
* compared with one charge-current unit. While the copy is larger the flag holds rst high, so rst
* cannot fall while the supply still rises and drags vcm along. Once the supply is flat the copy
* decays as n*UT*C/t and loses within 20 to 50 us.
* Every extra factor of margin in the 18x costs about 37 us after the ramp.
* A ramp to full scale in 3 ms is still detected at every corner, and one of 4 ms is not. rst then
* falls while the supply still rises, and the vcm watch runs the reset again. A threshold low
* enough for 10 ms ramps held rst 200 us or more after every ramp.
* The detector is emptied while en is low, since a supply step or an operating point found by
* ramping the sources leaves it charged, and it would then hold rst for tens of us.
xcslope vdd slope sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xsdia slope slope vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak inversion at 2 nA
xslopeoff slope enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ empties the detector while disabled
xsmir ramping slope vss vss sky130_fd_pr__nfet_01v8 w=18 l=1 nf=2 ad=2.61 as=5.22 pd=18.58 ps=37.16 $ 18 diode units
xpref ramping pgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one charge-current unit as the threshold
xrampoff ramping enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ flag up while disabled
xflagp flag ramping vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, to limit the crossing current
xflagn flag ramping vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* vcm watch
* A copy of vcm is held from the fall of rst. Two comparators with a built-in offset of
* n*UT*ln(4/3) clear the timer when vcm has moved that far either way, so the reset runs again.
* The hold switch's far side is vcm itself and its well sits there too, so the held node sees no
* voltage across the open channel or its junction and does not drift.
xhold vhold trackb vcm vcm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least lvt size, VSG at least 0.85 V while closed
xchold vhold vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ about 0.45 pF, charge injection under 1 mV
* The copy needs a DC path to vcm. Through the open switch alone (3 fS at tt) the operating point
* of the loop_dm bench failed at tt. The leak device takes the copy to vcm with a time constant of
* about 0.5 s at ff_hot and a minute at tt, far slower than any supply ramp.
xleak vhold vcm vcm vcm sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off at VGS 0, 17 fS at tt and 1.7 pS at ff_hot

* comparator tails, 100 nA each
* Four charge-current units, so the mirrors settle within a few us after en rises. At 25 nA the
* comparators took 30 to 40 us to let go after enable, which held the timer.
xtlp tldia pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ four charge-current units
xtld tldia tldia vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ small, since the tails need no matching
xupt uptail tldia vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
xdnt dntail tldia vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74

* rise of vcm: a 3:4 NMOS pair in weak inversion, so vcm must sit about 12 mV above vhold to win
* NMOS, because the gate-to-bulk capacitance of the pair then loads vhold to ground. A PMOS pair
* coupled vhold to VDD, so the copy rose with the supply and a slow ramp never tripped it.
* The areas keep the trip point's sigma near 1.2 mV. With units of W 2, L 2 and a mirror of W 1,
* L 4 it spread from 1 to 35 mV over 30 seeds at tt.
xupa1 upok vcm uptail vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ three units, weak inversion at 14 nA each
xupa2 upok vcm uptail vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xupa3 upok vcm uptail vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xupb1 updia vhold uptail vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four units of the same device
xupb2 updia vhold uptail vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xupb3 updia vhold uptail vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xupb4 updia vhold uptail vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xupd updia updia vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror diode, long for matching
xupm upok updia vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ upok stays high while vcm has not risen

* fall of vcm: the same pair, vcm on four units and vhold on three
* Both drains sit on mirror diodes and the output compares the two copies. With vhold on the
* device that drives the output, its gate-drain capacitance pulled vhold down with the output and
* the trip point of a falling vcm moved from 12 to 19 mV.
xdnc1 dncd vcm dntail vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four units
xdnc2 dncd vcm dntail vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdnc3 dncd vcm dntail vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdnc4 dncd vcm dntail vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdnh1 dnhd vhold dntail vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ three units
xdnh2 dnhd vhold dntail vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdnh3 dnhd vhold dntail vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdncd dncd dncd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror diode
xdnhd dnhd dnhd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror diode
xdnsrc dnok dncd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the vcm side into dnok
xdnhc dnmir dnhd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the vhold side
xdnmd dnmir dnmir vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ turned around
xdnsnk dnok dnmir vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dnok stays high while vcm has not fallen

* moved rises when either comparator trips
* upok only falls to the tail, near 0.4 V, so upok and dnok drive PMOS gates only, against a 25 nA
* pull-down. moved rises slowly, so the timer is cleared through two inverters. A clear driven from
* moved itself began before movedb had fallen, and the copy caught up with a timer only partly
* empty. The clear acts only while the copy is held, so comparators that are still settling after
* enable cannot hold the timer.
xmvn moved tldia vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one charge-current unit
xmvp1 moved upok vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, for little crossing current while upok falls slowly
xmvp2 moved dnok vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbp movedb moved vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, for little crossing current on the slow input
xmbn movedb moved vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclp clearing movedb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
xcln clearing movedb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmvclear timer clearing clrmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, so the timer empties over about 0.1 us
xmvheld clrmid trackb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clears only while the copy is held

* hold switch control
* The copy tracks vcm while rst is high, except from a trip until the timer is empty. Held over
* that time, it keeps the comparator tripped and the timer clearing, so every rerun lasts a whole
* timer period. trackb = not(rst and (movedb or empty)).
xemp empty pgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one charge-current unit as the load
xemn empty timer vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sinks 25 nA from about 0.3 V, so empty rises only near the bottom
xemoff empty en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ empty while disabled, so the copy tracks vcm from the start
xtrp1 trackb rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic, series PMOS at twice the width
xtrp2 trpmid movedb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtrp3 trackb empty trpmid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtrn1 trackb rst trnmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrn2 trnmid movedb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrn3 trnmid empty vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Schmitt trigger, trips high near 0.6 VDD
xstp1 schp timer vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstp2 trip timer schp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstpf schp trip vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstn1 schn timer vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstn2 trip timer schn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstnf schn trip vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output drivers, rst = trip or flag
xrbp1 norp trip vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrbp2 rstb flag norp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrbn1 rstb trip vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrbn2 rstb flag vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrp rst rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrn rst rstb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends reset
