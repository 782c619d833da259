Model input-referred noise from 10 Hz to 5 kHz
.include $ROOT/bench/fixture.spice

vdd vdd 0 {vdd}
ven enable 0 {vdd}
ren enable en 1k
vecm ecm 0 {vdd/2}
vsp sp ecm dc 0 ac 1
vsn sn ecm dc 0

xelectrodes sp sn inp inn electrodes
xreference iref reference
namp inp inn outp outn iref en vdd 0 amp
xload outp outn load

.control
noise v(outp, outn) vsp dec 20 10 5k
setplot noise2
let vn_model_uvrms = inoise_total * 1e6
print vn_model_uvrms
.endc
.end
