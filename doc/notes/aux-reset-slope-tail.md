# Reset timer held too long after a supply ramp

In the first timer the slope detector's mirror discharged the timer capacitor directly. After a 2 ms ramp, rst fell 185 to 248 us after the supply settled, against a target of 50 to 100 us.

Cause: once the supply is flat, the current of a weak-inversion diode fed from a capacitor decays as n*UT*C/t, not exponentially. The fading sink kept fighting the charge current for well over 100 us, so the timer charged at a fraction of its rate.

Fix: the mirror now only pulls a comparison node against one charge-current unit, and an inverter turns that into a flag that holds the timer empty. Once the sink falls below the unit, the timer runs at full rate. In the ramp bench rst now falls 77 us (ff_hot), 95 us (tt) and 122 us (ss_cold) after the ramp ends. The mirror ratio (18) trades this delay against the slowest ramp that is still detected (3 ms to full scale at every corner).

Figures from the schematic, `signoff sim signoff/bioamp.toml ramp --corner C`.
