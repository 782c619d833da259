Biopotential amplifier, start-up from enable
.include $ROOT/spice/bioamp.spice
.include $ROOT/bench/fixture.spice
.option gmin=1e-18 abstol=1e-15
* abstol is 1e-15, not 1e-18 as in the small-signal benches. At 1e-18 the transient spends its
* time resolving attoampere currents on nodes that carry picoamperes, and any extra device on
* such a node could make it ten times slower; the figures agree with 1e-18 to the last digit
* that the rows print (doc/notes/meas-transient-abstol.md).

vdd vdd 0 {vdd}
ven enable 0 pulse(0 {vdd} 20u 10n 10n 1 2)
ren enable en 1k
vecm ecm 0 {ecm*vdd}
vsp sp ecm dc 0
vsn sn ecm dc 0

xelectrodes sp sn inp inn electrodes
xreference iref reference
xdut inp inn outp outn iref en vdd 0 bioamp
xload outp outn load

* Nodes that float while disabled start at the rail away from the electrodes.
.param floating = {ecm < 0.5 ? vdd : 0}
.ic v(outp)={floating} v(outn)={floating} v(xdut.gp)={floating} v(xdut.gn)={floating}

.control
set wr_singlescale
set wr_vecnames
set numdgt=15
* The disabled state at ss_cold with the electrodes at 0 V needs the start-up transient, which
* does not hold the .ic above, so there the outputs start near 0 V (op_transient = 1).
optran 1 1 1 10u 20m 0
tran 0.5u 320u
wrdata enable.txt v(outp) v(outn) v(xdut.gp) v(xdut.gn) v(xdut.xloops.vcm) v(xdut.xloops.rst) v(vdd)
.endc
.end
