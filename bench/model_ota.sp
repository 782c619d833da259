OTA characterisation for the model: open-loop gain and noise
.option gmin=1e-18 abstol=1e-18

vdd vdd 0 {vdd}
iref 0 iref dc 1u
rref iref 0 10meg
cref iref 0 0.5p
ven enable 0 {vdd}
ren enable en 1k
vrst rst 0 0
vrstb rstb 0 {vdd}

.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(gp)={vdd/2} v(gn)={vdd/2}
.nodeset v(xcmfb.avg)={vdd/2} v(avgwellp)={vdd/2} v(avgwelln)={vdd/2}

xbias iref en vbt vbp vcp vcn vbn vcm vdd 0 bias
xota gp gn outp outn cmfb vbt vbp vcp vcn vbn vdd 0 ota
xcmfb outp outn vcm cmfb vbp vbn vdd 0 rst rstb avgwellp avgwelln cmfb
xdavgp 0 avgwellp sky130_fd_pr__model__parasitic__diode_pd2nw area=9.8 perim=12.7
xdavgn 0 avgwelln sky130_fd_pr__model__parasitic__diode_pd2nw area=9.8 perim=12.7
cloadp outp 0 10p
cloadn outn 0 10p

* DC-only differential feedback: each inductor closes the loop at DC, each capacitor grounds
* it far below the measurement. The offsets split vdiff between the two sides, so the gates keep
* the outputs' common mode and outp - outn = vdiff - (gp - gn).
lfbp outn fbp 1e13
cfbp fbp 0 1
eoffp offp fbp vdiff 0 0.5
voffp gp offp dc 0 ac 1
lfbn outp fbn 1e13
cfbn fbn 0 1
eoffn gn fbn vdiff 0 -0.5
vdiff vdiff 0 dc 0

.control
set wr_singlescale
set wr_vecnames
set numdgt=12

op
let idd_ua = -i(vdd) * 1e6
let outcm_mv = 1000 * ((v(outp) + v(outn)) / 2 - v(vdd) / 2)
echo "idd_ua = $&idd_ua"
echo "outcm_mv = $&outcm_mv"
let viref = v(iref)
echo "viref = $&viref"

ac dec 10 0.01 100meg
let gain = (v(outp) - v(outn)) / (v(gp) - v(gn))
wrdata ota_ac.txt gain

noise v(outp, outn) voffp dec 10 1 100k
setplot noise1
wrdata ota_noise.txt inoise_spectrum

* Output stage through the loop, which turns its current into vid. Past the swing limit at
* ss_cold the operating points fail and fall back to transient ones, which the fit leaves out.
dc vdiff -1.0 1.0 0.02
let vd = v(outp) - v(outn)
let vid = v(gp) - v(gn)
let vc = (v(outp) + v(outn)) / 2
wrdata ota_dc.txt vd vid vc
.endc
.end
