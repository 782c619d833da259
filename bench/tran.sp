Biopotential amplifier, 1 kHz large-signal response
.include $ROOT/spice/bioamp.spice
.include $ROOT/bench/fixture.spice
.option gmin=1e-18 abstol=1e-15
* abstol is 1e-15, not 1e-18 as in the small-signal benches. At 1e-18 the transient spends its
* time resolving attoampere currents on nodes that carry picoamperes, and any extra device on
* such a node could make it ten times slower; the figures agree with 1e-18 to the last digit
* that the rows print (doc/notes/meas-transient-abstol.md).

* Power-up and reset first, so the summing nodes start from the state the
* reset leaves and not from an operating point that gmin decides.
vdd vdd 0 pwl(0 0 20u {vdd})
ren vdd en 1k
vecm ecm 0 {vdd/2}

* 10 mVpp differential at 1 kHz, from 0.5 ms, after the reset has ended
vsp sp ecm dc 0 sin(0 2.5m 1k 0.5m)
vsn sn ecm dc 0 sin(0 -2.5m 1k 0.5m)

xelectrodes sp sn inp inn electrodes
xreference iref reference
xdut inp inn outp outn iref en vdd 0 bioamp
xload outp outn load

.control
set wr_singlescale
set wr_vecnames
set numdgt=15
tran 0.5u 5m 0 0.5u uic
wrdata tran.txt v(outp) v(outn) v(inp) v(inn) v(vdd) v(xdut.xloops.rst)
.endc
.end
