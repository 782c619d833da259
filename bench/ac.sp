Biopotential amplifier, small-signal response
.include $ROOT/spice/bioamp.spice
.include $ROOT/bench/fixture.spice
.option gmin=1e-18 abstol=1e-18

vdd vdd 0 {vdd}
ven enable 0 {vdd}
ren enable en 1k
vecm ecm 0 {vdd/2}
vsp sp ecm dc 0 ac 0.5
vsn sn ecm dc 0 ac 0.5 180

xelectrodes sp sn inp inn electrodes
xreference iref reference
xdut inp inn outp outn iref en vdd 0 bioamp
xload outp outn load

.control
* Operating point: Newton, then gmin stepping, then source stepping; where all three fail
* (ss_cold, whose pseudo-resistors conduct about 1e-16 S) 20 ms of start-up transient, reset
* included. 500 us left the worst CMRR seed 10 dB low, and doubling to 40 ms moved the figures
* by little (doc/notes/meas-operating-point-transient.md).
* The pseudo-resistors' inner nodes still settle at ss_cold, so f_low_hz reads low there.
* bioamp.startup prints op_transient, the number of operating points that the transient gave.
optran 1 1 1 10u 20m 0
ac dec 20 1e-6 1meg
let gain = db(v(outp) - v(outn))
meas ac gain_db find gain at=1k
let corner = gain_db - 3
meas ac f_high_hz when gain=corner fall=last
meas ac f_low_hz when gain=corner rise=1

* Response for the plots. numdgt is set only after the measures, so the printed figures keep
* their format.
set wr_singlescale
set wr_vecnames
set numdgt=15
let differential = v(outp) - v(outn)
wrdata ac.txt differential
.endc
.end
