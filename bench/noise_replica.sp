Summing-node elements, admittance for the noise correction
* Run by bench/noise.py. ngspice gives the pseudo-resistor and the open reset switch far less
* than their 4kT Re(Y) of noise (0.04 of it for the pseudo-resistor at tt), so bench/noise.py adds
* 4kT Re(Y) of one summing node's resistive elements, referred to the input through Cin, for
* each of the two summing nodes. These replicas give Re(Y) and Cin at every frequency of the
* noise sweep, biased as in the amplifier: both ends of the pseudo-resistor and switch at vdd/2,
* the switch open. They sit in a deck of their own because, beside the amplifier, the combined
* operating point defeats gmin stepping and falls back to a transient that leaves the
* pseudo-resistor's inner nodes unsettled.
.include $ROOT/spice/bioamp.spice
* As in the element bench, the stack's operating point at ss_cold converges only with reltol 1e-2
* and more iterations, and with every voltage shifted down by VDD/2 (mid-supply at 0 V, the
* substrate and the switch's low rail at -VDD/2). Each junction sees the same bias as in the
* amplifier.
.option gmin=1e-18 abstol=1e-18 itl1=2000 reltol=1e-2

vhigh high 0 {vdd/2}
vlow low 0 {-vdd/2}
* pseudo-resistor and switch on one summing node, driven together through a noiseless 1 Meg,
* without which Newton fails at ss_cold even shifted (far below 1/Re(Y) at every frequency)
vsum drive 0 dc 0 ac 1
rsum drive sum 1meg noisy=0
xpr sum 0 low pseudores
xsw sum 0 low high 0 high low resetswitch
* input capacitor
vcin cin 0 dc 0 ac 1
xcin cin 0 capin

.control
op
* A failed operating point falls back to a transient one that leaves the stack far from mid-supply.
* Referencing an undefined vector then stops the run with an error instead of writing false data.
let settled = abs(v(xpr.w8)) lt 0.1
if settled = 0
  echo "noise_replica operating point failed: v(xpr.w8) = $&v(xpr.w8)"
  let failed = no_such_vector
end
ac dec 20 10 20k
let g_sum = real(-i(vsum))
let c_in = imag(-i(vcin)) / (2 * pi * real(frequency))
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata admittance.txt g_sum c_in
.endc
.end
