Biopotential amplifier, common-mode loop gain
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
xdut inp inn outp outn iref en vdd 0 sump sumn gatep gaten cmfbout cmfbin bioamp_loops
xload outp outn load

* DC offsets at the gates hold the outputs apart in the second pair of runs
voffp gatep sump dc 0
voffn gaten sumn dc 0

* Middlebrook probe on the sinks' control line
vinj cmfbin cmfbout dc 0 ac 1
iinj 0 cmfbin dc 0 ac 0

.control
* The teraohm summing nodes defeat Newton's method at ss_cold, so the operating
* point comes from 500 us of start-up transient, reset included.
optran 0 0 0 0.5u 500u 0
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

* outputs 0.25 V each side of their common mode
alter voffp dc = 0.25
alter voffn dc = -0.25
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
