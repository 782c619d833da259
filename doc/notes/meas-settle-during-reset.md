# Start-up settled while reset was still held

The ramp bench gave settle_us = 0 at every corner and electrode level, and enable gave 25 to 57 us,
although the reset timer holds rst for 77 to 122 us after the supply settles.

Cause: while rst is high the reset switches hold the summing nodes at vcm and the CMFB averager on
the outputs, so every settling condition already holds. The figure measured the held state, not
the amplifier coming out of reset.

Fix: bioamp.settle takes the reset line (--rst) as one more condition, which must be below VDD/2,
and the ramp and enable benches record it. With it, `signoff sim signoff/bioamp.toml ramp` gives
95, 122 and 77 us and enable gives 73, 81 and 66 us at tt, ss_cold and ff_hot (schematic).
