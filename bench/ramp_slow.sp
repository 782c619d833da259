Biopotential amplifier, start-up from a slow linear supply ramp
.include $ROOT/spice/bioamp.spice
.include $ROOT/bench/fixture.spice
.option gmin=1e-18 abstol=1e-18

* ramp_time comes from the row or from --at, so the ramp sweep reuses this deck.
.csparam stop_time={ramp_time + 1m}

* en is tied to the supply, so the reset must outlast the ramp by itself.
vdd vdd 0 pwl(0 0 {ramp_time} {vdd})
ren vdd en 1k
vecm ecm 0 {ecm*vdd}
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
tran 1u $&stop_time uic
wrdata ramp.txt v(outp) v(outn) v(xdut.gp) v(xdut.gn) v(xdut.xloops.vcm) v(xdut.xloops.rst) v(vdd)
.endc
.end
