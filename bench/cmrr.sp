Biopotential amplifier, common-mode rejection at 50 Hz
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
* bioamp.startup prints op_transient, the number of operating points that the transient gave.
optran 1 1 1 10u 20m 0
ac lin 1 50 50
let differential = mag(v(outp) - v(outn))

alter @vsp[acmag] = 1
alter @vsn[acmag] = 1
alter @vsn[acphase] = 0
ac lin 1 50 50
let common = mag(v(outp) - v(outn))

let cmrr_db = db(ac1.differential / common)
print cmrr_db
.endc
.end
