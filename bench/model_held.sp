OTA characterisation for the model: output stage at 1 kHz with the outputs held apart
* The loop's DC sweep misses part of the output stage's third-order current at 1 kHz (at ss_cold
* a third of it), because the common mode moves with the swing at DC and not at 1 kHz, so the
* cubic term is taken from this sine on the held outputs (doc/notes/model-output-stage.md).
.option gmin=1e-18 abstol=1e-15

vdd vdd 0 {vdd}
iref 0 iref dc 1u
rref iref 0 10meg
cref iref 0 0.5p
ven enable 0 {vdd}
ren enable en 1k
vrst rst 0 0
vrstb rstb 0 {vdd}

* outputs held 0.5 V apart at the peak, the comparison tone's swing
vmid mid 0 {vdd/2}
vsp heldp mid dc 0 sin(0 0.25 1k)
vsn heldn mid dc 0 sin(0 -0.25 1k)
voutp outp heldp dc 0
voutn outn heldn dc 0

* gates at mid-supply
vgp gp 0 {vdd/2}
vgn gn 0 {vdd/2}

.nodeset v(xcmfb.avg)={vdd/2} v(avgwellp)={vdd/2} v(avgwelln)={vdd/2}
xbias iref en vbt vbp vcp vcn vbn vcm vdd 0 bias
xota gp gn outp outn cmfb vbt vbp vcp vcn vbn vdd 0 ota
xcmfb outp outn vcm cmfb vbp vbn vdd 0 rst rstb avgwellp avgwelln cmfb
xdavgp 0 avgwellp sky130_fd_pr__model__parasitic__diode_pd2nw area=9.8 perim=12.7
xdavgn 0 avgwelln sky130_fd_pr__model__parasitic__diode_pd2nw area=9.8 perim=12.7

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 0.2u 6m 0 0.2u
let vd = v(outp) - v(outn)
let istage = (i(voutn) - i(voutp)) / 2
wrdata ota_held.txt vd istage
.endc
.end
