Reset timer, vcm watch: how far vcm moves after release before the reset runs again
.include $ROOT/bench/fixture.spice
.option gmin=1e-18 abstol=1e-18

* The supply moves vcm through the VDD/2 reference: steady until the reset has ended, then 50 mV
* over 1 ms, so vcm moves 25 mV, far slower than the slope detector sees.
vdd vdd 0 pwl(0 {vdd} 300u {vdd} 1.3m {vdd + direction*50m})
ven enable 0 pulse(0 {vdd} 5u 10n 10n 1 2)
ren enable en 1k
xreference iref reference
xbias iref en vbt vbp vcp vcn vbn vcm vdd 0 bias
xreset en vbn vcm rst rstb vdd 0 reset

.csparam sense = {direction}
.csparam half = {vdd/2}

.control
tran 0.5u 1.3m

* The copy is read at 290 us, so the reset must have ended by then.
meas tran released when v(rst)=$&half fall=1
if released > 290e-6
  echo "reset still running at 290 us: rst fell at $&released s"
  let failed = no_such_vector
end
meas tran held find v(xreset.vhold) at=290e-6
meas tran cleared when v(xreset.clearing)=$&half rise=1 from=300e-6
meas tran moved find v(vcm) at=cleared
let trip_mv = (moved - held) * 1000 * sense
print trip_mv
.endc
.end
