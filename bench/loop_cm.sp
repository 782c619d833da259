Biopotential amplifier, common-mode loop gain
.include $ROOT/spice/bioamp.spice
.include $ROOT/bench/fixture.spice
.option gmin=1e-18 abstol=1e-18

vdd vdd 0 {vdd}
ven enable 0 {vdd}
ren enable en 1k
vecm ecm 0 {vdd/2}
* In the second pair of runs the electrodes step 5 mV apart once reset has ended, which puts the
* outputs 0.25 V each side of their common mode; Cfb holds them there for Cfb/g0, 0.1 s at ff_hot.
* The operating-point transient holds sources at their DC values, so the step follows the
* amplifier's own reset line, filtered to a 20 us edge.
.param apart=0
bsp stepp ecm v = {2.5m*apart} * (1 - v(xdut.rst) / v(vdd))
rsp stepp sp 20k noisy=0
csp sp ecm 1n
bsn stepn ecm v = {-2.5m*apart} * (1 - v(xdut.rst) / v(vdd))
rsn stepn sn 20k noisy=0
csn sn ecm 1n

xelectrodes sp sn inp inn electrodes
xreference iref reference
xdut inp inn outp outn iref en vdd 0 gp gn gp gn cmfbout cmfbin vdd vbt vbt bioamp_loops
xload outp outn load

* Middlebrook probe on the sinks' control line
vinj cmfbin cmfbout dc 0 ac 1
iinj 0 cmfbin dc 0 ac 0

.control
* Operating point: Newton, then gmin stepping, then source stepping; where all three fail
* (ss_cold, whose pseudo-resistors conduct about 1e-16 S) 20 ms of start-up transient, reset
* included. 500 us left the worst CMRR seed 10 dB low, and doubling to 40 ms moved the figures
* by little (doc/notes/meas-operating-point-transient.md).
* bioamp.startup prints op_transient, the number of operating points that the transient gave.
optran 1 1 1 10u 20m 0
set wr_singlescale
set wr_vecnames
set numdgt=15
ac dec 20 10 100meg
let tv = -v(cmfbout) / v(cmfbin)
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 10 100meg
let toward = i(vinj)
let ti = toward / (1 - toward)
let t = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let t_re = real(t)
let t_im = imag(t)
wrdata loop.txt t_re t_im

* outputs 0.25 V each side of their common mode: the operating point is the start-up
* transient alone, so that the step is in it
alterparam apart=1
reset
optran 0 0 0 0.5u 500u 0
op
let apart_v = v(outp) - v(outn)
print apart_v
alter @vinj[acmag] = 1
alter @iinj[acmag] = 0
ac dec 20 10 100meg
let tv = -v(cmfbout) / v(cmfbin)
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 10 100meg
let toward = i(vinj)
let ti = toward / (1 - toward)
let t = (ac3.tv * ti - 1) / (ac3.tv + ti + 2)
let t_re = real(t)
let t_im = imag(t)
wrdata loop_apart.txt t_re t_im
.endc
.end
