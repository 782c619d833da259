# Start-up from slow supplies with en tied to VDD

With en tied to VDD the reset timer is held by a slope detector that sees only ramps of about 3 ms or faster to full scale. A linear 10 ms ramp releases rst at 1.09 to 1.33 V and leaves the summing nodes 277, 173 and 329 mV under vcm at tt, ss_cold and ff_hot, and a supply that settles as 1 - exp(-t/2.2 ms) leaves them 252, 166 and 287 mV under. Both fail the start-up criterion at every corner, and only the pseudo-resistors bring the nodes back, in about a second at ff_hot and in hours at tt. The figures are from `signoff sim signoff/bioamp.toml ramp_slow supply_exp --corner C --samples 0 --schematic` with this reset block, in a working tree that carried those two benches.

## Attempts

1. A lower slope threshold, low enough for 10 ms ramps, held rst for 200 us or more after every ramp. The locked 2 ms ramp row rose to 243 to 363 us, and in the tran bench rst fell at 309 to 425 us, inside the window where the reset offset is read, so that bench's post failed at every corner. Not kept.
2. The timer ran alongside the slope hold, and a vcm watch held a copy of vcm from the fall of rst and ran the reset again whenever vcm had moved about 12 mV. On the schematic every linear ramp from 10 us to 10 ms settled within 98 us at every corner, the exponential supply settled at every corner, and the watch tripped at 9.4 to 17.3 mV over 30 seeds. On the way its latch was flipped by trapezoidal ringing, a rerun could leave the timer partly cleared, and its comparators at first dragged the held copy along with VDD, each mended in turn.
3. The same reset with the OTA and CMFB from their extracted layout, in `signoff run signoff/bioamp.toml`: CMRR fell to 46.8 dB in seed 7 at tt (59.5 dB worst without the watch), the loop_dm operating point at tt failed, one nominal tran run at tt took over 20 CPU-minutes against under one minute, and the planted CMFB fault no longer gave a figure. The watch's seven NMOS gates load vcm by about 0.6 pF, and its comparators and latch switch near the VDD/2 reference that every block shares, which is the likely cause, but it was not traced further.

The vcm watch was therefore taken out again, and the reset block is the one described above. Start-up with en tied to VDD is specified for supply ramps of 2 ms or faster (the locked row), and a slower or exponential supply needs en to rise after the supply has settled. The case stays listed in signoff/pending.
