OTA characterisation for the model: transconductance with the outputs held
.option gmin=1e-18 abstol=1e-18

vdd vdd 0 {vdd}
iref 0 iref dc 1u
rref iref 0 10meg
cref iref 0 0.5p
ven enable 0 {vdd}
ren enable en 1k
* The averager's reset is held on, which ties avg to outp. With the outputs held that is its DC
* level anyway, and at ss_cold the averager's nodes otherwise leave Newton's method no solution.
vrst rst 0 {vdd}
vrstb rstb 0 0

* outputs held at mid-supply, so their currents are the OTA's short-circuit currents
voutp outp 0 {vdd/2}
voutn outn 0 {vdd/2}

* gates about mid-supply, vid split equally
vgc gc 0 {vdd/2}
vidp gp gc dc 0 ac 0.5
eidn gn gc gp gc -1

* the CMFB reference brought out for the common-mode transconductance
vcmac vcmin vcm dc 0 ac 0

xbias iref en vbt vbp vcp vcn vbn vcm vdd 0 bias
xota gp gn outp outn cmfb vbt vbp vcp vcn vbn vdd 0 ota
xcmfb outp outn vcmin cmfb vbp vbn vdd 0 rst rstb avgwellp avgwelln cmfb
xdavgp 0 avgwellp sky130_fd_pr__model__parasitic__diode_pd2nw area=9.8 perim=12.7
xdavgn 0 avgwelln sky130_fd_pr__model__parasitic__diode_pd2nw area=9.8 perim=12.7

.control
set wr_singlescale
set wr_vecnames
set numdgt=12

op
let vcm_ref = v(vcm)
echo "vcm_ref = $&vcm_ref"

* differential transconductance and gate capacitance
ac lin 1 1k 1k
let gm = (i(voutp) - i(voutn)) / 2
let cgate = imag(-i(vidp)) / (2 * pi * 1k * 0.5)
print real(gm) cgate

* common-mode transconductance of the CMFB loop
alter vidp ac = 0
alter vcmac ac = 1
ac dec 10 1 100meg
let gcm = i(voutp) + i(voutn)
wrdata ota_gcm.txt gcm

* large-signal transfer
alter vcmac ac = 0
dc vidp -0.06 0.06 0.0005
let id = (i(voutp) - i(voutn)) / 2
let vid = v(gp) - v(gn)
wrdata ota_gm.txt vid id

.endc
.end
