Biopotential amplifier, 1 kHz large-signal response
.include $ROOT/spice/bioamp.spice
.include $ROOT/bench/fixture.spice
.option gmin=1e-18 abstol=1e-18 reltol=1e-5 vntol=1e-9

vdd vdd 0 {vdd}
ven enable 0 {vdd}
ren enable en 1k
vecm ecm 0 {vdd/2}
* 10 mVpp differential, 1 kHz
vsp sp ecm dc 0 sin(0 2.5m 1k)
vsn sn ecm dc 0 sin(0 -2.5m 1k)

xelectrodes sp sn inp inn electrodes
xreference iref reference
xdut inp inn outp outn iref en vdd 0 bioamp
xload outp outn load

.control
set wr_singlescale
set wr_vecnames
set numdgt=15
tran 0.25u 5m 0 0.25u
wrdata tran.txt v(outp) v(outn) v(inp) v(inn)
.endc
.end
