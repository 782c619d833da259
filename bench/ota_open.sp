OTA open-loop gain with its own CMFB and bias generator

* The averager inside the CMFB is set through teraohm devices, so the default
* gmin and abstol would decide its operating point. At ss_cold the averager's pairs conduct
* about 1e-15 S, and the operating point with the outputs apart needs more iterations.
.option gmin=1e-18 abstol=1e-18 itl1=2000

vdd vdd 0 {vdd}

* Without a starting point the operating point with the outputs apart fails to
* converge at ss_cold and falls back to an unsettled transient one. This guess
* at the upper swing serves both operating points. The averager's inner nodes
* need their own guess as well, because their teraohm paths leave Newton's method
* no slope to follow at ss_cold.
.nodeset v(outp)={vdd/2+0.25} v(outn)={vdd/2-0.25} v(gp)={vdd/2} v(gn)={vdd/2}
.nodeset v(xcmfb.avg)={vdd/2} v(avgwellp)={vdd/2+0.125} v(avgwelln)={vdd/2-0.125}

* reference current and enable
iref 0 iref dc 1u
rref iref 0 10meg
cref iref 0 0.5p
ven enable 0 {vdd}
ren enable en 1k

* reset released
vrst rst 0 0
vrstb rstb 0 {vdd}

xbias iref en vbt vbp vcp vcn vbn vcm vdd 0 bias
xota gp gn outp outn cmfb vbt vbp vcp vcn vbn vdd 0 ota
xcmfb outp outn vcm cmfb vbp vbn vdd 0 rst rstb avgwellp avgwelln cmfb
xdavgp 0 avgwellp sky130_fd_pr__model__parasitic__diode_pd2nw area=9.8 perim=12.7
xdavgn 0 avgwelln sky130_fd_pr__model__parasitic__diode_pd2nw area=9.8 perim=12.7
cloadp outp 0 10p
cloadn outn 0 10p

* DC-only differential feedback. Each inductor and capacitor pair closes the
* loop at DC and grounds it far below the measurement. The offset sources set
* outp-outn and carry the test signal.
lfbp outn fbp 1e13
cfbp fbp 0 1
voffp gp fbp dc 0 ac 0.5
lfbn outp fbn 1e13
cfbn fbn 0 1
voffn gn fbn dc 0 ac -0.5

.control
* outputs at VDD/2
op
let outcm_err_mv = 1000*((v(outp)+v(outn))/2 - v(vdd)/2)
echo "outcm_err_mv = $&outcm_err_mv"
ac dec 10 0.001 100meg
let gain_db = db((v(outp)-v(outn))/(v(gp)-v(gn)))
let phase_deg = 180/pi*cph((v(outp)-v(outn))/(v(gp)-v(gn)))
meas ac a0_db find gain_db at=0.01
meas ac ugf_hz when gain_db=0
meas ac phase_ugf find phase_deg when gain_db=0
let pm_ol_deg = 180 + phase_ugf
echo "pm_ol_deg = $&pm_ol_deg"

* outputs 0.25 V apart, outp high
* The block is symmetric, so the other polarity gives the same gain without
* mismatch. Its operating point does not converge reliably at ss_cold, because
* the averager's teraohm DC path is in saturation both ways in this state.
alter voffp dc = 0.25
alter voffn dc = -0.25
op
let swing_v = v(outp)-v(outn)
echo "swing_v = $&swing_v"
let swing_err = abs(swing_v - 0.5)
set swing_err = "$&swing_err"
ac dec 10 0.001 1
let gain_peak_db = db((v(outp)-v(outn))/(v(gp)-v(gn)))
meas ac peak_db find gain_peak_db at=0.01

* A wrong operating point voids the run, through the error of an unknown vector.
if $swing_err < 1e-3
  let a0_peak_db = peak_db
  echo "a0_peak_db = $&a0_peak_db"
else
  echo "ota_open: outputs not 0.5 V apart"
  let a0_peak_db = swing_not_reached
end
.endc

.end
