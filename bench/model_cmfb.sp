CMFB characterisation for the model: averager capacitance and leak chain
* The leak chain conducts about 1e-15 S at ss_cold, where its DC operating point fails, so its I-V
* comes from a 1 mHz sine as in the pseudo-resistor's deck.
.option gmin=1e-18 abstol=1e-18

vdd vdd 0 {vdd}
iref 0 iref dc 1u
rref iref 0 10meg
cref iref 0 0.5p
ven enable 0 {vdd}
ren enable en 1k
vrst rst 0 0
vrstb rstb 0 {vdd}

* outputs driven apart about mid-supply, vside on each
voutc oc 0 {vdd/2}
vside outp oc dc 0 ac 0.5 sin(0 0.6 1m)
eside outn oc outp oc -1


.nodeset v(xcmfb.avg)={vdd/2} v(avgwellp)={vdd/2} v(avgwelln)={vdd/2}

xbias iref en vbt vbp vcp vcn vbn vcm vdd 0 bias
xcmfb outp outn vcm cmfb vbp vbn vdd 0 rst rstb avgwellp avgwelln cmfb
xdavgp 0 avgwellp sky130_fd_pr__model__parasitic__diode_pd2nw area=9.8 perim=12.7
xdavgn 0 avgwelln sky130_fd_pr__model__parasitic__diode_pd2nw area=9.8 perim=12.7

.control
set wr_singlescale
set wr_vecnames
set numdgt=12

op
ac lin 1 1k 1k
let cavg = imag(-i(vside)) / (2 * pi * 1k * 0.5)
print cavg

tran 2 3000 0 2
let ileak = -i(vside)
wrdata cmfb_iv.txt v(outp, oc) ileak
.endc
.end
