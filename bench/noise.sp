Biopotential amplifier, input-referred noise
* Run by bench/noise.py, which adds what ngspice leaves out of the pseudo-resistor and the open
* reset switch (see bench/noise_replica.sp).
.include $ROOT/spice/bioamp.spice
.include $ROOT/bench/fixture.spice
.option gmin=1e-18 abstol=1e-18

vdd vdd 0 {vdd}
ven enable 0 {vdd}
ren enable en 1k
vecm ecm 0 {vdd/2}
* The differential signal enters on one side only, so the input-referred noise is that of vsp.
vsp sp ecm dc 0 ac 1
vsn sn ecm dc 0

xelectrodes sp sn inp inn electrodes
xreference iref reference
xdut inp inn outp outn iref en vdd 0 bioamp
xload outp outn load

.control
* The operating point comes from 20 ms of start-up transient, reset included, at every corner.
* 500 us left the pseudo-resistors' inner nodes off their DC levels, which read 4.41 instead of
* 3.96 uVrms at ff_hot; 40 ms moves no corner by more than 0.001 uVrms
* (doc/notes/meas-operating-point-transient.md).
optran 0 0 0 10u 20m 0
noise v(outp, outn) vsp dec 20 10 10k
setplot noise2
* inoise_total here spans the whole sweep, 10 Hz to 10 kHz; the row's band is taken in Python
let vn_ngspice_uvrms = inoise_total * 1e6
print vn_ngspice_uvrms
setplot noise1
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata noise.txt inoise_spectrum
.endc
.end
