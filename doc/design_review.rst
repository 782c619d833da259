Design review
=============

The plan was read by reviewers who saw only the requirements and the plan, and who worked concrete cases through it by hand from the kit's model parameters. Each row below is a case that failed on the plan as first written, with the change that was made and the bench that now shows it. A second reading added rows 12 and 13. Nothing in this table was found by simulation. The benches named in the last column are where the simulated figures live.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1. A plain gate-sensing pair in the CMFB needs about 0.25 V of overdrive for a 0.25 V swing, so at ss, 1.7 V, 0 C its common source reaches a rail and the common-mode loop opens over most of each cycle.
     - serious
     - The CMFB senses the outputs linearly over 0.25 V each way and keeps its own devices inside the slow-corner stack.
     - ``loop_cm`` at every corner, also with the outputs 0.25 V apart after a 5 mV electrode step (``apart_v``), and ``cm_ripple_mv`` from ``tran``
   * - 2. At ff, 70 C the pseudo-resistor conducts 100 to 300 times more than at tt. Sized for 1 Hz at tt it gives a high-pass corner of 100 Hz or more, a third-harmonic current far over budget, several uVrms of its own noise and gain droop at 1 kHz.
     - serious
     - The pseudo-resistor is sized at ff_hot for a high-pass corner of at most 4 Hz, a third-harmonic current of at most 0.3 pA at 0.25 V and at most 1 uVrms of noise. Odd symmetry removes its even harmonics and its drift only.
     - ``pseudores`` at every corner, ``ac`` prints ``f_low_hz`` at every corner, ``tran`` and ``noise`` at ff_hot
   * - 3. Only the pseudo-resistors restore the summing nodes, with a time constant of seconds to hours. Charge sharing at power-up, an electrode step or a power-down at 70 C leaves the input pair off and the outputs railed.
     - serious
     - A T-switch across each Cfb closes while en is low and for 50 to 100 us after the bias comes up, so the OTA runs as a follower and the summing nodes sit at vcm. Toggling en runs the reset again.
     - ``ramp`` and ``enable`` with the electrodes at 0, VDD/2 and VDD
   * - 4. A settle figure that looks only at the output common mode against the internal vcm passes outputs latched at opposite rails, a wrong vcm, stranded summing nodes and a disabled state held by gmin.
     - serious
     - The settle time ends only when the output common mode is within 10 mV of the bench's VDD/2, the differential output within 20 mV, both summing nodes within 30 mV of vcm, both outputs in range and rst below VDD/2, all at once and to the end of the record.
     - ``ramp`` and ``enable`` through ``bioamp.settle``
   * - 5. A transient of a few ms sees almost none of the summing-node drift, while the forward and reverse threshold mismatch of the pseudo-resistor moves the input common mode by 11 to 33 mV at 3 sigma.
     - serious
     - The drift is found quasi-statically, as the DC offset at which the pseudo-resistor's and open switch's current, averaged over a 0.25 V sine swept at DC, is zero, and its size is taken out of the tail margin. The stack's inner nodes sit at their DC levels at each point of the sweep, while at 1 kHz the MIM pairs hold them at the capacitive division, which the sweep does not model.
     - ``headroom`` over 30 mismatch samples at ss_cold
   * - 6. At ss_cold a pseudo-resistor conducts about 1e-16 S, under the simulator's default gmin, and the default abstol leaves the summing-node operating point unresolved.
     - serious
     - Benches with a summing node set gmin and abstol to 1e-18. Pseudo-resistor wells tie to its own nodes. One recorded run shows the figures do not move when both are cut tenfold.
     - every bench with a summing node, and ``doc/notes/gmin-abstol-tenfold.md`` (ac at tt and ss_cold)
   * - 7. With a short input pair the lvt device's output resistance limits A0 to 76 to 79 dB, which costs 0.1 to 0.2 dB of gain and most of the distortion suppression.
     - serious
     - The input pair uses L of at least 1 um. The budget asks for A0 times beta of at least 500 at ss_cold at the swing peaks.
     - ``ota_open`` prints ``a0_db`` and ``a0_peak_db`` at every corner. On the schematic, ``make elements`` gives 90.2 dB at the swing peaks at ss_cold, so A0 times beta is about 275, under the budget's 500. The gain (39.93 dB) and THD (-90.7 dBc) rows of ``signoff run signoff/bioamp.toml`` still hold there with margin, so the budget stays open for the corner closure.
   * - 8. The kit's FETs use tnoimod 1, and ngspice can under-report the thermal noise of a device at zero VDS in deep weak inversion, so the noise bench would miss the pseudo-resistor's term.
     - serious
     - A one-element bench compares the pseudo-resistor's .noise current with 4kT times its conductance at every corner. The noise bench adds 4kT Re(Y) of each summing node's pseudo-resistor and open switch, taken from replicas and referred through Cin, to what ngspice reports.
     - ``pseudores`` prints ``noise_ratio``, ``noise`` prints ``vn_added_uvrms``
   * - 9. Strong-inversion NMOS flicker at the input depends on L alone, and the sink term needs L beyond the model bins.
     - minor
     - Each sink is two devices in series inside the bins, and the budget gives the sinks 2.5 uVrms.
     - ``noise``
   * - 10. With the trough near 0.30 V the stretch dynamic range lands near 65 dB.
     - minor (stretch)
     - A sink VDSAT near 0.15 to 0.2 V and a noise aim of 4 uVrms.
     - ``model`` prints ``dr_db``: 67.7, 75.1 and 66.8 dB at tt, ss_cold and ff_hot in ``make signoff`` of 2026-12-25 at 21:27 UTC, on the model's own noise. With the noise row's 4.41 uVrms it would be 65.1 dB at ff_hot. The ss_cold figure rests on an extrapolated swing limit and is not credible, because the transistors there reach 1% THD between 10 and 20 mVpp (``make records``).
   * - 11. The long sinks have an fT of only 3.5 to 4.5 MHz, so a large controlled share pulls the CMFB mirror pole below 1 MHz.
     - minor
     - The controlled share is at most about twice the CMFB's diode current.
     - ``loop_cm`` at every corner
   * - 12. With en tied to VDD and a 2 ms supply ramp, a plain timer ends the reset near 1.3 V while vcm is still rising, which strands the summing nodes tens to hundreds of mV away from vcm for seconds.
     - serious
     - The reset timer's capacitor is held discharged while the supply is still rising, so the reset ends only after the supply settles. The ramp bench ties en to VDD.
     - ``ramp`` at three electrode levels
   * - 13. The PMOS model has no well-to-substrate junction. The wells of a teraohm pseudo-resistor then carry the 1 kHz swing unevenly and leak, which makes a drift the headroom bench cannot see.
     - serious
     - The pseudo-resistor has a substrate port, and every one of its wells carries the kit's well-to-substrate diode with a drawn area and perimeter, in every bench.
     - ``pseudores`` (``i_dc_fa``, ``i3_pa``) and ``headroom``

Review of the first circuit
---------------------------

Once the first circuit met every locked row at the three corners on the schematic, it was run outside its benches with ``signoff sim`` at the corners named, and the plan for the next step was read once more. The rows below come from those runs, so each failing case here was simulated.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14. With en tied to VDD, a linear supply ramp slower than about 3 ms to full scale releases rst at 1.09 to 1.33 V, because the slope detector holds the timer only for faster ramps, and a 10 ms ramp leaves the summing nodes 173 to 329 mV under vcm at every corner. A supply settling as 1 - exp(-t/2.2 ms) leaves them 166 to 287 mV under. At ff_hot the DC across each pseudo-resistor cut THD from -85 to -68.6 dBc at 1 kHz.
     - serious
     - Not fixed. A lower slope threshold broke the 2 ms row and the tran bench. A vcm watch that runs the reset again when vcm moves about 12 mV settled every ramp on the schematic, but with the extracted core it cost CMRR (46.8 dB in one seed), the loop_dm operating point at tt and the planted CMFB fault, so it was taken out. The pin table asks for en to rise after a slower supply has settled, and the case is listed in signoff/pending.
     - the locked ``ramp`` rows (2 ms), and doc/notes/aux-reset-slow-supply.md
   * - 15. A 10 mVpp tone at 10 Hz read 0.6 s after a zero-phase start gave -64.4 dBc at ff_hot, where the pseudo-resistor is resistive and carries about a seventh of the feedback current. Over 30 seeds at ff_hot the worst is -48.3 dBc on the extracted core, with 27 seeds over -60 dBc. Mismatch between the halves of each pseudo-resistor unit gives a second harmonic, and the CMFB averager, whose own corner is near 110 Hz at ff_hot, lets mismatch move the output common mode by up to 225 mV at 10 Hz.
     - serious
     - The pseudo-resistor is sixteen units of two pfet_01v8 a half (W 0.42 um, L 0.33 um), and the averager is two 30 x 30 um MIMs in series a side with one back-to-back pfet_01v8 pair across them, whose well is a port of cmfb with its junction in bioamp_loops. Over 30 seeds at ff_hot THD at 10 Hz is -67.5 dBc worst and -73.0 dBc in the power mean, and the high-pass corner is 0.62 Hz there (doc/notes/hot-corner-sizing.md). The headroom bench's drift sweep does not converge at ss_cold with sixteen units, so the tail margin row is pending (doc/notes/meas-headroom-sixteen-units.md).
     - ``tran10`` rows ``thd_10hz`` (every corner) and ``thd_10hz_mismatch`` (30 seeds at ff_hot), ``high_pass_corner`` from ``ac``, doc/notes/aux-pseudores-10hz-mismatch.md and doc/notes/core-averager-10hz.md
   * - 16. An electrode common-mode step after the reset reaches the OTA gates almost whole and stays there for minutes. At ss_cold +0.3 V left 3 dB of gain until en toggled, and the tail margin was 16.6 mV in the worst of 30 samples.
     - moderate
     - The tail is 24 fingers of W 16 um, L 8 um, a 3:1 copy of an eight-finger reference at 4 uA, so it stays in saturation up to a rise of about 80 mV at ss_cold. The worst tail margin of 30 samples at ss_cold is 55.4 mV on the schematic and 55.5 mV with the OTA and CMFB extracted. The largest step of each sign that keeps the gain and THD rows is recorded for each corner.
     - ``headroom`` over 30 samples at ss_cold, and ``make steps`` (doc/notes/core-cm-step.md)
   * - 17. The tail and the sinks are mirrored from different lines, so their mismatch is carried by the CMFB pair. Over 30 seeds at tt the output common mode sat up to 10.6 mV from VDD/2, and the reset left up to 24.7 mV of differential offset because the averager's two reset switches shorted the outputs during the reset.
     - moderate
     - The averager is reset from outp alone, with a dummy on outn. The tail reference runs at 4 uA with eight fingers, and the two diodes that make vcm have six times the area. Over 30 seeds at tt the common-mode error is at most 7.2 mV and the offset at most 1.0 mV on the schematic, and 5.5 mV and 1.3 mV with the OTA and CMFB extracted (``signoff run signoff/bioamp.toml``).
     - rows ``cm_error``, ``reset_offset``, ``gain_mismatch`` and ``thd_mismatch`` over 30 seeds at tt, from ``tran`` and its ``bioamp.offset`` post
   * - 18. An extracted netlist is flat and renumbered, so the headroom bench's device probe on the tail has nothing to name and every point fails.
     - serious
     - The OTA has a supply pin of its own inside ``bioamp_loops``, and the bench reads its current with the tail on and with the tail gate at VDD. On the schematic at ss_cold the 1% crossing came out at 42.16 mV from the supply current and 42.14 mV from the device probe.
     - ``headroom`` on the extracted core, doc/notes/meas-headroom-supply.md
   * - 19. A crossing of the passives kept as a row would need a corner of its own, which reruns every locked row there.
     - minor
     - Supply and temperature crossings become rows limited to one corner with ``at``. Passive crossings are recorded runs of a make target.
     - ``make crossings``, doc/notes/crossings.md

Review of the drawn core
------------------------

With the OTA and the CMFB drawn and extracted, the whole amplifier was read again against its first release: the main job was run on a clean clone, the extracted capacitances of the core were compared net by net, the drawn cells went through Magic's antenna check, and recovery from overloads was worked through on the schematic. Each case below was simulated or measured with the OTA and the CMFB extracted.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20. CMRR at 50 Hz over 30 seeds at tt. 29 seeds read 70 to 71 dB because gp had 5.9 fF more than gn to fixed nets (3.6 fF to vss, 2.3 fF to vdd). The gate buses swapped places from row to row, which left gp as the top bus beside the tail band's vdd bus, and the gp trunk sat beside the empty space before the channel. The worst seed (59.5 dB) came from the bench's transient operating point, which Newton's method and both stepping methods had failed to replace.
     - moderate
     - A tail bus over the pair's last row and gp and gn trunks side by side between two tail trunks, output buses and trunks in both cells on either side of a supply net, the sinks in 8 rows of one stack each with shorted dummies at the row ends and both centroids at the middle, and a substrate ring at vss around the pair's well. The gates now differ by less than 0.01 fF to fixed nets, and the 30 seeds read 96.4 to 119.6 dB (``signoff sim signoff/bioamp.toml cmrr --corner tt --samples 30``). The CMFB's outputs still differ by 3.4 fF, mostly from the averager's leak band.
     - ``cmrr`` over 30 seeds at tt, and the capacitance tables of the note Symmetry of the drawn core
   * - 21. rstb's met2 bus of 114 um drove one gate of 0.147 um², an antenna ratio near 540 against the kit's 400, and the gate bus of the dummy reset switch was as long. signoff runs no antenna rules.
     - moderate
     - Both gate buses run from their gate to their trunk only (31 um and 38.5 um). ``make antenna`` runs Magic's antenna check on every drawn cell and fails on any violation, a missing feedback file or a run that did not load the kit's technology. A 'tool:' row in signoff/pending says that this check stands in.
     - ``make antenna`` (part of ``make test``) with its planted case tests/faults/cmfb_gate_bus_long.patch in tests/test_antenna.py
   * - 22. A 100 mV differential electrode step rails the outputs until the saturated pseudo-resistor current brings the summing nodes back: 1.5 s at ff_hot, 197 s at tt and 3.4 hours at ss_cold.
     - serious
     - The watch (spice/watch.spice) runs the reset again when the gate difference stays beyond about 5 mV of one sign for more than half of about 5 ms. The settle criterion holds again 5.2 ms (tt), 8.7 ms (ss_cold) and 3.2 ms (ff_hot) after a 100 mV step (whole run of this revision).
     - row ``recovery_differential_step`` at every corner (``recover``), doc/notes/aux-watch.md
   * - 23. A +0.3 V electrode common-mode step after the reset left 4.7 dB of gain at ss_cold until en toggled.
     - moderate
     - The watch's common-mode detector trips when the mean of the gates stays outside vcm - 0.3 V to vcm + 0.15 V. 50 ms after +0.4 V and -0.6 V steps the gain is 39.90 to 39.92 dB and THD -89.6 to -93.7 dBc at every corner.
     - rows ``recovery_common_mode_gain`` and ``recovery_common_mode_thd`` (``cmrecover``)
   * - 24. ``make``, the main job, stopped with exit 2 at the headroom bench at tt, because the tail current stayed within 1% over the bench's whole 0.15 V sweep there.
     - moderate
     - The sweep runs in stages of 0.15 V up to 0.45 V and adds a stage only while no 1% crossing has been found. At tt the margin is 200.1 mV (tail limit 203.6 mV), and at ss_cold the figures are unchanged (64.31 mV at the nominal sample).
     - ``headroom`` at every corner, doc/notes/meas-headroom.md
   * - 26. A +0.25 V common-mode step with 200 mVpp of 50 Hz at ss_cold keeps the gates outside the window for 92% of each cycle, and a persistence timer that empties whenever they dip back inside never trips.
     - serious
     - Each persistence timer discharges at its charge current, so a condition present for more than half of each cycle builds up. At ss_cold the case gives 39.920 dB and -89.8 dBc 50 ms after the step.
     - rows ``recovery_common_mode_mains_gain`` and ``recovery_common_mode_mains_thd`` at ss_cold
   * - 27. A detector on the output level trips on a 1 Hz tone of 18 mVpp, stores its own peak in the reset and trips again every cycle.
     - serious
     - The watch detects loss of loop control on the difference of the OTA gates, which any signal that the loop follows leaves zero-mean. Tones of 16 mVpp at 1 Hz, 10 Hz and 5 kHz and 200 mVpp of 50 Hz common mode give no reset at any corner.
     - rows ``no_trip_1hz``, ``no_trip_10hz``, ``no_trip_5khz`` and ``no_trip_mains`` (``notrip``), with the planted case tests/faults/watch_above_sink_half.patch
   * - 28. Magic extracts no n-well junction, so a drawn pseudo-resistor, switch or leak device loses its well diodes in LVS and in every extracted bench.
     - serious
     - The averager's two wells are ports of cmfb (wellp, welln) and their pd2nw diodes sit in bioamp_loops, so LVS of the drawn cmfb compares MOS devices and MIMs alone. The pseudo-resistor and the switches are not drawn yet.
     - ``signoff run signoff/core.toml`` (LVS of cmfb), doc/notes/hot-corner-sizing.md
   * - 29. The averager's leak chain had no junctions in its schematic, and a chain long enough for a sub-hertz corner sags at its middle by i r N²/2.
     - moderate
     - One back-to-back pfet_01v8 pair a side across two series MIMs gives about 320 Gohm and a corner of 0.62 Hz at ff_hot, with the wells' junctions in the schematic. Each well leaks about 30 fA at ff_hot, which lowers avg by about 3 mV.
     - ``cm_error`` over 30 seeds at tt, ``thd_10hz_mismatch``
   * - 30. A watch trip cleared at the Schmitt trigger's lower threshold gives about 22 us of reset and leaves the summing node lagging its output at release.
     - moderate
     - The trip is held on a capacitor and cleared only when the reset timer reads below VDD/12 or en is low, so every trip gives a reset that starts from an empty timer (64 to 131 us).
     - ``recover`` and ``cmrecover`` with the settle criterion
   * - 31. A differential step too small to clip is never caught and decays with the high-pass time constant.
     - moderate
     - The datasheet gives the range that the watch leaves to the high-pass corner at each corner: steps up to 19 mV at tt and ff_hot and up to 17.5 mV at ss_cold are not caught.
     - doc/datasheet.md, ``recover`` with ``--at dstep``
   * - 33. The worst CMRR seed at tt (sample 4, 59.5 dB) was the only one of 30 whose operating point came from ngspice's start-up transient, and 500 us of it left the circuit unsettled. The same transient set the noise bench's operating point at every corner and read 4.41 instead of 3.96 uVrms at ff_hot.
     - moderate
     - Every bench that can take its operating point from the transient runs 20 ms of it, and doubling to 40 ms moved no figure but f_low_hz at ss_cold by more than 0.01 dB, 0.001 uVrms or 0.7 us. The benches print op_transient. CMRR over 30 seeds at tt reads 70.22 to 71.37 dB.
     - ``ac``, ``cmrr``, ``loop_dm``, ``loop_cm``, ``enable`` and ``noise``, doc/notes/meas-operating-point-transient.md
   * - 34. A loop detector with a 20 mV threshold misses every electrode step up to about 40 mV, which rails the output.
     - serious
     - Signed detection with a threshold of about 5 mV and a persistence that only a steady excess fills. The nfet pair that sets the threshold is W 8 um, L 8 um, about 160 fF on each summing node, because W 1, L 2 had about 5 mV of offset at one sigma and W 4, L 4 left one seed of 30 at its threshold, tripping at rest (doc/notes/aux-watch-mismatch.md).
     - row ``recovery_differential_step`` with a 25 mV step (5.2 ms at tt, 8.7 ms at ss_cold, 3.2 ms at ff_hot)
   * - 35. Under the trapezoidal rule the recover bench's outcome changed with time step: -105 mV left after 25 mV at ff_hot (20 us), a second reset at tt (2 us).
     - moderate
     - Gear integration, 5 us step: 3.21 ms.
     - ``recover``, doc/notes/meas-recover-integration.md
