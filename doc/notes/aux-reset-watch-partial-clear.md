# Rerun with the timer only partly empty

In the exponential supply bench at ff_hot a rerun lasted 31 us in place of the 47 us of a full timer period. The timer had been cleared only to 0.36 V.

Cause: moved is pulled up by 25 nA and rises over a few us. Driven from moved itself, the clear device conducted from about 0.6 V, before the inverter that holds the copy (movedb) had switched. rst rose, the copy caught up with vcm, the comparator let go and the clear stopped with the timer partly charged.

Fix: the timer is cleared through two inverters from moved, so the clear starts only after movedb has fallen and the copy is held, and a series device lets it act only while the copy is held (trackb high). Every rerun now empties the timer and lasts a whole period.

Figures from the schematic: the deck that `signoff sim signoff/bioamp.toml supply_exp --corner ff_hot --samples 0 --schematic` wrote, run again by hand with method=gear and the watch's inner nodes saved.
