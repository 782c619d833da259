Biopotential amplifier recovery from an electrode step
.include $ROOT/bench/fixture.spice
.option gmin=1e-18 abstol=1e-15

vdd vdd 0 pwl(0 0 20u {vdd})
ren vdd en 1k
vecm ecm 0 {vdd/2}

* differential electrode step with a 10 us edge, 1 ms after the supply
.param step=100m
vsp sp ecm dc 0 pwl(0 0 1m 0 1.01m {step/2})
vsn sn ecm dc 0 pwl(0 0 1m 0 1.01m {-step/2})

xelectrodes sp sn inp inn electrodes
xreference iref reference
AMPLIFIER
xload outp outn load

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
tran TSTEP TSTOP 0 TMAX uic
let vd = v(outp) - v(outn)
wrdata DATAFILE vd
.endc
.end
