Biopotential amplifier, start-up from a supply that settles exponentially
.include $ROOT/spice/bioamp.spice
.include $ROOT/bench/fixture.spice
.option gmin=1e-18 abstol=1e-18

* VDD*(1-exp(-t/2.2 ms)) with en tied to the supply. The settle time counts
* from 11 ms (five time constants, 0.7% of VDD still to come).
vdd vdd 0 exp(0 {vdd} 0 2.2m 1 1)
ren vdd en 1k
vecm ecm 0 {0.5*vdd}
vsp sp ecm dc 0
vsn sn ecm dc 0

xelectrodes sp sn inp inn electrodes
xreference iref reference
xdut inp inn outp outn iref en vdd 0 bioamp
xload outp outn load

.control
set wr_singlescale
set wr_vecnames
set numdgt=15
tran 1u 12m uic
wrdata supply_exp.txt v(outp) v(outn) v(xdut.gp) v(xdut.gn) v(xdut.xloops.vcm) v(xdut.xloops.rst) v(vdd)
.endc
.end
