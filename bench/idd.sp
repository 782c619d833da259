Biopotential amplifier, idle supply current
.include $ROOT/spice/bioamp.spice
.include $ROOT/bench/fixture.spice
.option gmin=1e-18 abstol=1e-18

* A power-up from zero, so a latched or half-started state shows in the current.
vdd vdd 0 pwl(0 0 100u {vdd})
ren vdd en 1k
vecm ecm 0 {vdd/2}
vsp sp ecm dc 0
vsn sn ecm dc 0

xelectrodes sp sn inp inn electrodes
xreference irefsource reference
viref irefsource iref dc 0
xdut inp inn outp outn iref en vdd 0 bioamp
xload outp outn load

.control
tran 0.5u 600u uic
meas tran supply avg i(vdd) from=500u to=600u
meas tran reference avg i(viref) from=500u to=600u
let idd_ua = (-supply + reference) * 1e6
print idd_ua
.endc
.end
