Biopotential amplifier, 10 Hz large-signal response
.include $ROOT/spice/bioamp.spice
.include $ROOT/bench/fixture.spice
.option gmin=1e-18 abstol=1e-15
* abstol is 1e-15, not 1e-18 as in the small-signal benches. At 1e-18 the transient spends its
* time resolving attoampere currents on nodes that carry picoamperes, and any extra device on
* such a node could make it ten times slower; the figures agree with 1e-18 to the last digit
* that the rows print (doc/notes/meas-transient-abstol.md).

* Power-up and reset first, as in the 1 kHz bench. The supply repeats its final value every
* 5 us up to 0.5 ms, because each PWL corner is a breakpoint and keeps the time step short
* while rst falls. A release taken in one long step leaves a false differential offset.
vdd vdd 0 pwl(0 0 20u {vdd} 25u {vdd} 30u {vdd} 35u {vdd} 40u {vdd} 45u {vdd} 50u {vdd} 55u {vdd} 60u {vdd} 65u {vdd} 70u {vdd}
+ 75u {vdd} 80u {vdd} 85u {vdd} 90u {vdd} 95u {vdd} 100u {vdd} 105u {vdd} 110u {vdd} 115u {vdd} 120u {vdd} 125u {vdd} 130u {vdd}
+ 135u {vdd} 140u {vdd} 145u {vdd} 150u {vdd} 155u {vdd} 160u {vdd} 165u {vdd} 170u {vdd} 175u {vdd} 180u {vdd} 185u {vdd} 190u {vdd}
+ 195u {vdd} 200u {vdd} 205u {vdd} 210u {vdd} 215u {vdd} 220u {vdd} 225u {vdd} 230u {vdd} 235u {vdd} 240u {vdd} 245u {vdd} 250u {vdd}
+ 255u {vdd} 260u {vdd} 265u {vdd} 270u {vdd} 275u {vdd} 280u {vdd} 285u {vdd} 290u {vdd} 295u {vdd} 300u {vdd} 305u {vdd} 310u {vdd}
+ 315u {vdd} 320u {vdd} 325u {vdd} 330u {vdd} 335u {vdd} 340u {vdd} 345u {vdd} 350u {vdd} 355u {vdd} 360u {vdd} 365u {vdd} 370u {vdd}
+ 375u {vdd} 380u {vdd} 385u {vdd} 390u {vdd} 395u {vdd} 400u {vdd} 405u {vdd} 410u {vdd} 415u {vdd} 420u {vdd} 425u {vdd} 430u {vdd}
+ 435u {vdd} 440u {vdd} 445u {vdd} 450u {vdd} 455u {vdd} 460u {vdd} 465u {vdd} 470u {vdd} 475u {vdd} 480u {vdd} 485u {vdd} 490u {vdd}
+ 495u {vdd} 500u {vdd})
ren vdd en 1k
vecm ecm 0 {vdd/2}

* 10 mVpp differential at 10 Hz from zero phase at 0.5 ms, after the reset has ended.
* The high-pass transient that this start leaves decays with about 0.1 s at ff_hot, so the
* post reads the four cycles that open 0.6 s after the tone starts and fits out what is left.
vsp sp ecm dc 0 sin(0 2.5m 10 0.5m)
vsn sn ecm dc 0 sin(0 -2.5m 10 0.5m)

xelectrodes sp sn inp inn electrodes
xreference iref reference
xdut inp inn outp outn iref en vdd 0 bioamp
xload outp outn load

* 0.25 ms steps (1/400 of a period)
.control
set wr_singlescale
set wr_vecnames
set numdgt=15
tran 10u 1.0005 0 0.25m uic
wrdata tran10.txt v(outp) v(outn) v(inp) v(inn)
.endc
.end
