Biopotential amplifier, no watch trip on signals that the loop follows
.include $ROOT/spice/bioamp.spice
.include $ROOT/bench/fixture.spice
.option gmin=1e-18 abstol=1e-15
* abstol is 1e-15, not 1e-18 as in the small-signal benches, as in the other transient benches
* (doc/notes/meas-transient-abstol.md).

* tone is the differential peak-to-peak, mains the peak-to-peak common mode at 50 Hz, and the
* record runs for periods periods of frequency (50 for the mains alone), given by --at
vdd vdd 0 pwl(0 0 20u {vdd})
ren vdd en 1k
vecm ecm 0 dc {vdd/2} sin({vdd/2} {mains/2} 50 0.5m)

* both from 0.5 ms, after the start-up reset
vsp sp ecm dc 0 sin(0 {tone/4} {frequency} 0.5m)
vsn sn ecm dc 0 sin(0 {-tone/4} {frequency} 0.5m)

xelectrodes sp sn inp inn electrodes
xreference iref reference
xdut inp inn outp outn iref en vdd 0 bioamp
xload outp outn load

.tran 1u {0.5m + periods / frequency} 0 {min(100u, 0.02 / frequency)} uic

.control
set wr_singlescale
set wr_vecnames
set numdgt=15
run
wrdata notrip.txt v(xdut.xloops.rst) v(vdd)
.endc
.end
