Biopotential amplifier, recovery after a differential electrode step
.include $ROOT/spice/bioamp.spice
.include $ROOT/bench/fixture.spice
.option gmin=1e-18 abstol=1e-15 method=gear
* abstol is 1e-15, not 1e-18 as in the small-signal benches, as in the other transient benches
* (doc/notes/meas-transient-abstol.md).
* Gear, because under the trapezoidal rule the watch's femtofarad nodes jumped at the reset's edges
* and the outcome changed with the time step (doc/notes/meas-recover-integration.md).

* dstep is the step between the electrodes, in V, given by --at dstep=...
vdd vdd 0 pwl(0 0 20u {vdd})
ren vdd en 1k
vecm ecm 0 {vdd/2}

* the step at 0.5 ms, split between the electrodes, with a 10 us edge
vsp sp ecm pwl(0 0 0.5m 0 0.51m {dstep/2})
vsn sn ecm pwl(0 0 0.5m 0 0.51m {-dstep/2})

xelectrodes sp sn inp inn electrodes
xreference iref reference
xdut inp inn outp outn iref en vdd 0 bioamp
xload outp outn load

.control
set wr_singlescale
set wr_vecnames
set numdgt=15
tran 1u 21.5m 0 5u uic
wrdata recover.txt v(outp) v(outn) v(xdut.gp) v(xdut.gn) v(xdut.xloops.vcm) v(xdut.xloops.rst) v(vdd)
.endc
.end
