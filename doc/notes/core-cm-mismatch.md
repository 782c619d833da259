# Output common mode over mismatch

Over 30 seeds at tt the output common mode sat -10.6 to +9.9 mV from VDD/2 after the reset (sigma 3.95 mV), against the settle criterion's 10 mV, in `signoff sim signoff/bioamp.toml tran --corner tt --samples 30` on the schematic.

In the worst seed, read from device probes at the end of a scratch run of its deck, the OTA tail carried 11.01 uA against 11.22 uA without mismatch (-1.9%) while the sinks were unchanged. The controlled sinks gave up the 0.105 uA a side, which needs the CMFB pair 0.2 uA apart, about 8.7 mV at its input. The internal vcm was 1.9 mV low on top of that. Two changes in scratch copies of the deck barely moved the error, because neither touched the tail mirror: a controlled share of twice the CMFB diode current (-8.3 mV, without re-centring the pair) and a CMFB pair of four times the area (-8.0 mV).

The tail reference in the bias generator now runs at 4 uA with eight tail fingers, four times the area of the two it had, so the tail is a 3:1 copy and the tail mirror's error about halves. It costs 3 uA of supply current.

With the 4 uA reference the worst seed still sat 9.35 mV off (sigma 3.36 mV). In that seed the internal vcm itself was 5.7 mV off VDD/2, so the two diode-connected PMOS that make vcm went from W 1 L 8 to W 2.5 L 20, six times the area at about the same W/L. Over the same 30 seeds the output common mode then sat -7.24 to +5.80 mV from VDD/2 (sigma 2.5 mV) and the reset offset at most 0.99 mV, from `signoff sim signoff/bioamp.toml tran --corner tt --samples 30` on the schematic.
