# Unsettled start-up records gave no figure

With the planted fault pmos_cascode_gate_on_vbp (the PMOS cascodes' gates on vbp), the enable bench's record ended with the differential output 59 mV off at tt and 507 mV off at ff_hot. bioamp.settle then stopped with "never settles" and printed no settle_us, so 5 of the 9 runs of startup_enable gave no value. signoff counts a row without a value as an error, not as a fail, so the fault was not caught (`make signoff` of 2026-12-25 at 21:27 UTC).

Cause: an amplifier that has not settled by the end of its record is a failed row, but the post reported it as a failed measurement.

Fix: with --bound, which the ramp and enable benches now pass, a record that ends unsettled gives settle_us equal to its length after t0, a lower bound of the true settle time, and settled = 0, and the message still names what was off. Both records are longer after t0 than their rows' limits (300 us against 200 us after enable, 600 us against 500 us after the ramp), so such a run always fails its row. Without --bound the post still prints no figure. The faulted runs then gave settle_us = 299.995 at tt (ecm 0.5 and 1.0) and at ff_hot, and `signoff run signoff/bioamp.toml --only faults` caught both planted circuit faults (2 of 2 items, 1958 s).
