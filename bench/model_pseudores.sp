Pseudo-resistor characterisation for the model: I-V and capacitance
* The stack's DC operating point fails at ss_cold, where it conducts about 1e-16 S, so its I-V is
* taken from a 1 mHz sine instead. The inner nodes settle within seconds even there, and the
* capacitive current is removed by averaging the rising and falling halves.
* Its operating point, which only sets the capacitance here, needs a loose reltol at ss_cold.
.option gmin=1e-18 abstol=1e-18 itl1=2000 reltol=1e-2

vmid mid 0 {vdd/2}
vsense mid a dc 0
vbase base 0 {vdd/2}
vdrive drive base dc 0 ac 1 sin(0 0.6 1m)
rsource drive b 1k noisy=0

xdut a b 0 pseudores

.control
set wr_singlescale
set wr_vecnames
set numdgt=12

op
ac lin 1 1k 1k
let cpr = imag(-i(vsense)) / (2 * pi * 1k)
print cpr

* The transient resolves currents to 1e-17 A. At 1e-18 the sixteen-unit stack's 3000 s did not
* finish in 15 minutes at tt, and 1e-15, 1e-16 and 1e-17 gave the same I-V there within 15%.
option reltol=1e-3 abstol=1e-17
tran 2 3000 0 2
let ipr = -i(vsense)
wrdata pseudores_iv.txt v(b, a) ipr
.endc
.end
