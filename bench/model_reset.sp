Reset timer for the model: length of the reset after en rises
vdd vdd 0 {vdd}
iref 0 iref dc 1u
rref iref 0 10meg
cref iref 0 0.5p
ven enable 0 pwl(0 0 20u 0 20.005u {vdd})
ren enable en 1k

xbias iref en vbt vbp vcp vcn vbn vcm vdd 0 bias
xreset en 0 vbn rst rstb timer vdd 0 reset
crst rst 0 20f
crstb rstb 0 20f

.control
tran 0.2u 400u
let above = v(rst) - v(vdd) / 2
meas tran rst_fall when above=0 fall=last
let treset = rst_fall - 20.005u
print treset
.endc
.end
