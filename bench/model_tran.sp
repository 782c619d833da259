Biopotential amplifier tone for the model bench, raised over a quarter period
.include $ROOT/bench/fixture.spice
* At tt the extracted core's timestep collapses near 3 ms with abstol 1e-18, so this deck takes
* 1e-15 (doc/notes/model-abstol.md).
.option gmin=1e-18 abstol=1e-15

vdd vdd 0 pwl(0 0 20u {vdd})
ren vdd en 1k
vecm ecm 0 {vdd/2}

* The tone starts at 0.5 ms and its amplitude rises as 1 - exp(-4 f t), from the difference of
* two sines, so the pseudo-resistors' wells are pumped alike on both sides. An abrupt start leaves
* them apart for longer than the run (doc/notes/model-thd-mechanism.md).
.param amplitude=5m frequency=1k
vsp sp spr dc 0 sin(0 {amplitude/2} {frequency} 0.5m)
vspr spr ecm dc 0 sin(0 {-amplitude/2} {frequency} 0.5m {4*frequency})
vsn sn snr dc 0 sin(0 {-amplitude/2} {frequency} 0.5m)
vsnr snr ecm dc 0 sin(0 {amplitude/2} {frequency} 0.5m {4*frequency})

xelectrodes sp sn inp inn electrodes
xreference iref reference
AMPLIFIER
xload outp outn load

.control
set wr_singlescale
set wr_vecnames
set numdgt=15
tran TSTEP TSTOP 0 TSTEP uic
wrdata DATAFILE v(outp) v(outn) v(inp) v(inn)
.endc
.end
