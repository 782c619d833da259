Biopotential amplifier, 1 kHz response 50 ms after an electrode common-mode step
.include $ROOT/spice/bioamp.spice
.include $ROOT/bench/fixture.spice
.option gmin=1e-18 abstol=1e-15
* abstol is 1e-15, not 1e-18 as in the small-signal benches, as in the other transient benches
* (doc/notes/meas-transient-abstol.md).

* estep is the step of both electrodes and mains the peak-to-peak 50 Hz common mode on
* top of it, in V, given by --at estep=...,mains=...
vdd vdd 0 pwl(0 0 20u {vdd})
ren vdd en 1k
vstep step 0 pwl(0 {vdd/2} 0.5m {vdd/2} 0.51m {vdd/2+estep})
vmains ecm step dc 0 sin(0 {mains/2} 50 0.5m)

* 10 mVpp differential at 1 kHz for the last 6 ms, read over its last 4 cycles from 50.5 ms
vsp sp ecm dc 0 sin(0 2.5m 1k 48.5m)
vsn sn ecm dc 0 sin(0 -2.5m 1k 48.5m)

xelectrodes sp sn inp inn electrodes
xreference iref reference
xdut inp inn outp outn iref en vdd 0 bioamp
xload outp outn load

.control
set wr_singlescale
set wr_vecnames
set numdgt=15
tran 1u 54.5m 0 5u uic
wrdata cmrecover.txt v(outp) v(outn) v(inp) v(inn) v(vdd) v(xdut.xloops.rst)
.endc
.end
