Pseudo-resistor element: conductance, noise, third harmonic and well leakage

* The stack's operating point at ss_cold converges only with reltol 1e-2 and more iterations.
* At tt and ff_hot every figure agrees within 0.1% with the default reltol.
.option gmin=1e-18 abstol=1e-18 itl1=2000 reltol=1e-2

* Every voltage is shifted down by VDD/2, so the stack sits at 0 V and the substrate at -VDD/2. The
* bias across each junction is the same, and the sixteen-unit stack then finds its operating point at
* ss_cold, which it does not at mid-supply (pseudo-resistor operating point note).
vsub sub 0 {-vdd/2}

* summing-node end held at mid-supply through a noiseless 1 Meg, so v(a) reads its noise current
vmid mid 0 0
rsense mid a 1meg noisy=0

* output end driven through a small source resistance
vdrive drive 0 dc 0 ac 1 sin(0 0.25 1k)
rsource drive b 1k noisy=0

xdut a b sub pseudores

* temperature for 4kT
btemp celsius 0 v=temper

.control
op

* A failed operating point falls back to a transient one that leaves the stack far from mid-supply.
* Referencing an undefined vector then stops the run with an error instead of printing false figures.
let settled = abs(v(xdut.w8) - v(a)) lt 0.1
if settled = 0
  echo "pseudores operating point failed: v(xdut.w8) = $&v(xdut.w8)"
  let failed = no_such_vector
end

let i_dc_fa = -i(vmid) * 1e15
print i_dc_fa
let kt4 = 4 * 1.380649e-23 * (v(celsius) + 273.15)

* conductance at 0 V across, taken at the summing-node end
ac lin 1 0.01 0.01
let g0_s = real(i(vmid))
let f_low_hz = g0_s / (2 * pi * 206e-15)
print g0_s f_low_hz

* noise current at 10 Hz against the thermal value of g0
noise v(a) vdrive lin 1 10 10
setplot noise1
let noise_ratio = (onoise_spectrum / 1meg)^2 / (op1.kt4 * ac1.g0_s)
print noise_ratio

* third harmonic over the last five of twenty cycles
tran 1u 20m 15m 1u
linearize i(vmid)
let phase = 2 * pi * 3000 * time
let in_phase = 2 * mean(i(vmid) * sin(phase))
let quadrature = 2 * mean(i(vmid) * cos(phase))
let i3_pa = sqrt(in_phase^2 + quadrature^2) * 1e12
print i3_pa
.endc
.end
