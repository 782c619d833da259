# vcm watch holding the timer after enable

With 25 nA comparator tails the enable bench settled in 104 to 106 us at tt, 115 to 123 us at ss_cold and 96 to 97 us at ff_hot, 26 to 40 us later than without the watch (75.7 to 75.8, 83.0 to 83.6 and 69.3 to 69.5 us).

Cause: when en rose the copy of vcm still held the disabled-state vcm (1.63 V), so the falling-vcm comparator tripped, and its W 4, L 16 mirrors then took 30 us at a few nA to let go. The tails' own mirror loaded the 25 nA with 2 pF of gate. The trip kept the timer empty.

Fix: empty is forced high while en is low, so the copy tracks vcm from the start. The tails run at 100 nA from a small mirror of their own, and the timer is cleared only while the copy is held, so comparators that are still settling cannot hold it. The enable bench now settles in 75.3 to 75.8 us at tt, 83.5 us at ss_cold and 69.2 to 69.3 us at ff_hot, as without the watch. The watch adds about 0.4 uA to the supply current (24.75 uA at tt, 24.36 uA without it).

Figures from the schematic: `signoff sim signoff/bioamp.toml enable idd --corner tt,ss_cold,ff_hot --samples 0 --schematic`, the figures without the watch in a copy of this tree with the earlier spice/reset.spice and spice/bioamp.spice.
