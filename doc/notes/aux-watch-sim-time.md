# Watch slows the 1 kHz bench at ss_cold

With the watch in the amplifier, the tran bench at ss_cold took about 12 CPU-minutes against 34 s without it, and the ramp bench at tt with the electrodes at 0 V had not finished after 9 CPU-minutes. The figures of the tran bench did not move (gain 39.909 dB, THD -89.82 against -89.85 dBc, offset 0.0036 mV, common-mode error 2.03 mV). The recovery, common-mode and no-trip benches, whose time steps are 5 to 100 us, run in 20 s to about 2 minutes each.

What was found: over the first 0.6 ms of the tran bench at ss_cold (start-up and reset) the watch costs twice the time, 30.9 s against 15.4 s. From 0.6 ms on, when the 1 kHz tone runs at a time step of 0.5 us, the run with the watch crawls, while the same 1.5 ms take 15.8 s without it. With the watch's pair connected to one of its own ladder taps instead of the OTA gates, the 1.5 ms took 37.9 s, so most of the cost comes from the pair on the summing nodes. The record shows point-to-point ringing on several nodes that sit at a rail through a device carrying picoamperes (for example emptyb, outside and the picoampere mirrors), and a handful of steps cut to 8 ns. Gear integration did not help (it had not finished 1.5 ms after 2 minutes). The cause is not found and not mended.

Figures from the schematic: `signoff sim signoff/bioamp.toml tran --corner ss_cold --samples 0` in this tree and in the first release, and copies of the tran deck cut to 0.6, 0.75 and 1.5 ms with ngspice's rusage, which were not kept.

Fix: the time went into abstol. At 1e-18 ngspice resolves attoampere currents at every node, and the watch adds many nodes that carry picoamperes. A single device held off on the reset timer's `ramping` node without the watch took the same 1.5 ms from 17 s to 135 s, and at abstol 1e-15 the deck with the whole watch ran in 10.9 s. The transient benches now set abstol to 1e-15, which leaves their figures where they were (doc/notes/meas-transient-abstol.md).
