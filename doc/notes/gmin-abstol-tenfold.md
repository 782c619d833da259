# gmin and abstol cut tenfold

The benches with a summing node set gmin and abstol to 1e-18. To show that this is low enough,
the ac deck that `signoff sim signoff/bioamp.toml ac --corner C` wrote (run.sp in the run folder)
was run again by hand with ngspice after its option line was changed to gmin=1e-19 abstol=1e-19.
Schematic, 2026-12-25.

| corner | figure | 1e-18 | 1e-19 |
|---|---|---|---|
| tt | gain_db | 39.904 | 39.904 |
| tt | f_high_hz | 11062 | 11062 |
| tt | f_low_hz | 0.011941 | 0.011938 |
| ss_cold | gain_db | 39.928 | 39.928 |
| ss_cold | f_high_hz | 11879 | 11879 |
| ss_cold | f_low_hz | 0.000177 | 0.000189 |

At tt the operating point came from gmin stepping and nothing moved by more than 0.03%. At
ss_cold Newton's method, gmin stepping and source stepping all fail and the operating point is
the 500 us start-up transient, whose pseudo-resistor inner nodes have not settled; there f_low_hz
moved 7% and is not a settled figure either way (the highpass row is set at tt only). Only the ac
bench was run this way; the other benches were not.
