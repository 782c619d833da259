# Reset timer charge current

The first charge-current stack used nfet_01v8 at W 0.42 and L 20. With it the timer's operating point failed at ss, 1.7 V, 0 C even with the default gmin, while the same block converged with the stack removed. At W 0.5 it converged, but the current of that narrow copy of the bias unit moved 1.7x over the corners, so the timer ran 44 us at ff_hot and 66 us at ss_cold after vbn rose. At ff_hot that released rst while the outputs were still slewing up from 0 V, and the summing nodes were left 52 mV below vcm in the enable bench.

Cause: narrow devices do not track the wide fingers of the bias unit across corners, and the model fails to converge at W 0.42, L 20 in the cold slow corner.

Fix: the stack is one finger of the bias unit (W 4, L 2 x 20, 0.5 uA), and a 20:1 PMOS mirror of identical W 1 fingers gives 25 nA to each output. The timer now runs 55 to 73 us after vbn rises in the enable bench at tt, ss_cold and ff_hot.

Figures from the schematic, by the enable bench (`signoff sim signoff/bioamp.toml enable --corner C`) and operating points of the reset block alone.
