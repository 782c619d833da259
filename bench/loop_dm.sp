Biopotential amplifier, differential loop gain
.include $ROOT/spice/bioamp.spice
.include $ROOT/bench/fixture.spice
.option gmin=1e-18 abstol=1e-18

vdd vdd 0 {vdd}
ven enable 0 {vdd}
ren enable en 1k
vecm ecm 0 {vdd/2}
vsp sp ecm dc 0
vsn sn ecm dc 0

xelectrodes sp sn inp inn electrodes
xreference iref reference
xdut inp inn outp outn iref en vdd 0 sump sumn gatep gaten cmfb cmfb vdd vbt vbt bioamp_loops
xload outp outn load

* Middlebrook probe at the OTA gates, driven in antiphase
vinjp gatep sump dc 0 ac 1
vinjn gaten sumn dc 0 ac 1 180
iinjp 0 gatep dc 0 ac 0
iinjn 0 gaten dc 0 ac 0 180

.control
* Operating point: Newton, then gmin stepping, then source stepping; where all three fail
* (ss_cold, whose pseudo-resistors conduct about 1e-16 S) 20 ms of start-up transient, reset
* included. 500 us left the worst CMRR seed 10 dB low, and doubling to 40 ms moved the figures
* by little (doc/notes/meas-operating-point-transient.md).
* bioamp.startup prints op_transient, the number of operating points that the transient gave.
* The step is 20 us here: with the watch in place 10 us stopped at ss_cold with 'timestep too
* small', and 20 us gave the same phase margin within 0.04 deg.
optran 1 1 1 20u 20m 0
set wr_singlescale
set wr_vecnames
set numdgt=15
ac dec 20 10 100meg
let tv = -(v(sump) - v(sumn)) / (v(gatep) - v(gaten))

alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter @iinjp[acmag] = 1
alter @iinjn[acmag] = 1
ac dec 20 10 100meg
let toward = i(vinjp) - i(vinjn)
let ti = toward / (2 - toward)

let t = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let t_re = real(t)
let t_im = imag(t)
wrdata loop.txt t_re t_im
.endc
.end
