* Wide-swing cascode bias generator and VDD/2 reference

.subckt bias iref en vbt vbp vcp vcn vbn vcm vdd vss

* enable inverter
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ logic only, full VDD drive
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic only

* reference diode, 1 uA from iref, one unit of the OTA sink stack
xrefa iref iref refmid vss sky130_fd_pr__nfet_01v8 w=8 l=20 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ VDSAT 0.18 for L 40 in all, table nfet_01v8 L=20 VGS=0.725
xrefb refmid iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=20 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ lower half of the reference stack

* vbn follows iref only while enabled, so iref keeps its own diode in every state
xpassbn iref en vbn vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch on a gate line, no DC current
xoffbn vbn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull-down while disabled

* tail bias, 4 uA
* The tail and its sinks are mirrored from different lines, so any error between them is carried
* by the CMFB pair and shows as output common-mode error. At 1 uA (two tail fingers) the tail
* mirror alone moved the output common mode by up to 10 mV over 30 seeds at tt. Eight fingers at
* 4 uA halve that term for 3 uA of supply current.
xnbt1 vbt vbn nbt vss sky130_fd_pr__nfet_01v8 w=32 l=20 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ four copies of the reference stack
xnbt2 nbt vbn vss vss sky130_fd_pr__nfet_01v8 w=32 l=20 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ lower half of the same stack
xpbt tailrep vbt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=8 nf=8 ad=18.56 as=23.2 pd=130.32 ps=162.9 $ eight fingers of the tail, so the tail is a 3:1 copy
* The diode is closed through a copy of one input device at vcm, so the tail
* reference sees the same drain voltage as the OTA tail at every corner.
xpinrep vbt vcm tailrep tailrep sky130_fd_pr__pfet_01v8_lvt w=200 l=4 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38 $ input device at 4 uA for about its current density, table pfet_01v8_lvt L=4 VGS=0.46
xoffbt vbt en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull-up while disabled, high-VT for low leakage

* PMOS source bias, 1 uA
xnbp1 vbp vbn nbp vss sky130_fd_pr__nfet_01v8 w=8 l=20 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ copy of the reference stack
xnbp2 nbp vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=20 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ copy of the reference stack
xpbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=8 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16 $ two OTA source units, gm/ID 10.5, table pfet_01v8_lvt L=8 VGS=0.625
xoffbp vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull-up while disabled

* PMOS cascode bias, 1 uA into a self-cascode stack
xncp1 vcp vbn ncp vss sky130_fd_pr__nfet_01v8 w=8 l=20 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ copy of the reference stack
xncp2 ncp vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=20 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ copy of the reference stack
xpcpd vcp vcp srccp vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16 $ two OTA cascode units, gm/ID 13.3, table pfet_01v8_lvt L=8 VGS=0.55
xpcpt srccp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ narrow, so it sits near 0.3 V in triode, like the OTA sources
xoffcp vcp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull-up while disabled

* NMOS cascode bias, 1 uA into a self-cascode stack
xpcn vcn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=8 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16 $ two OTA source units
xncnd vcn vcn srccn vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ two OTA cascode units, gm/ID 17.3, table nfet_01v8 L=8 VGS=0.6
xncnb srccn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ narrow and long, so the fold sits near 0.33 V, about 0.15 V above the sink VDSAT
xoffcn vcn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull-down while disabled

* VDD/2 from two identical diode-connected PMOS, each in its own well
xcmsw vcmtop enb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ enable switch, drop under 1 mV
xcmtop vcm vcm vcmtop vcmtop sky130_fd_pr__pfet_01v8_lvt w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ strong inversion at VSG 0.9, about 0.6 uA; six times the area of W 1 L 8 at the same W/L, because vcm mismatch adds to the output common-mode error
xcmbot vcmbot vcmbot vcm vcm sky130_fd_pr__pfet_01v8_lvt w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ same device as the top one
xcmen vcmbot en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ enable switch, drop under 1 mV
xcmdec vcm vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ about 0.8 pF against kickback from the reset switches

.ends bias
