# Held copy of vcm without a DC path

With the vcm watch in place the loop_dm bench found no operating point at tt. Dynamic and true gmin stepping, source stepping and the 500 us transient operating point all failed, and every node came out NaN, so the row phase_margin_differential had no figure there. The other corners and the ac, noise and loop_cm benches converged.

Cause: after release the copy vhold reaches vcm only through the open hold switch, about 3 fS at tt. With the bench's gmin and abstol of 1e-18, Newton's method did not settle that node. In a scratch copy of the deck 10 fS from vhold to vcm was enough to converge.

Fix: a PMOS at VGS 0 from vhold to vcm, in the well at vcm, adds 17 fS at tt, 0.4 fS at ss_cold and 1.7 pS at ff_hot. With about 1 pF on vhold the copy follows vcm with a time constant of about a minute at tt and 0.5 s at ff_hot, far slower than any supply ramp. loop_dm gives 90.7, 90.8 and 90.5 degrees at tt, ss_cold and ff_hot, and the start-up and watch figures did not move by more than a rerun's timing.

Figures from the schematic: `signoff sim signoff/bioamp.toml loop_dm ac noise loop_cm --corner tt,ss_cold,ff_hot --samples 0 --schematic`, and the deck that loop_dm wrote at tt, run again by hand with a resistor or the leak device added. The conductances come from DC operating points of the three devices alone, which were not kept.
