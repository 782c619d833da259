Biopotential amplifier, start-up from a 2 ms supply ramp
.include $ROOT/spice/bioamp.spice
.include $ROOT/bench/fixture.spice
.option gmin=1e-18 abstol=1e-15

* abstol is 1e-15, not 1e-18 as in the small-signal benches. At 1e-18 the transient spends its
* time resolving attoampere currents on nodes that carry picoamperes, and any extra device on
* such a node could make it ten times slower; the figures agree with 1e-18 to the last digit
* that the rows print (doc/notes/meas-transient-abstol.md).

* en is tied to the supply, so the reset must outlast the ramp by itself.
vdd vdd 0 pwl(0 0 2m {vdd})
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
tran 1u 2.6m uic
wrdata ramp.txt v(outp) v(outn) v(xdut.gp) v(xdut.gn) v(xdut.xloops.vcm) v(xdut.xloops.rst) v(vdd)
.endc
.end
