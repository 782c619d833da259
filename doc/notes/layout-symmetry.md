# Symmetry of the drawn core

The OTA's summing nodes gp and gn see the electrodes only through the input capacitors, so any capacitance that one gate has to a fixed net and the other lacks turns an input common mode into a differential signal. In the drawn OTA of the first release gp had 5.9 fF more than gn to fixed nets, and over 30 seeds at tt 29 read a CMRR of 70 to 71 dB. The layout of layout/core.py now gives both gates, both outputs and both halves of the sinks the same surroundings, and the reset switch's gate buses no longer break the kit's antenna rule.

## Cause

The pair's gate buses swap places from row to row, so inside the array each one has the same neighbours. With four rows, though, one gate bus is always the topmost, and in the first release that was gp, beside the tail ring and, beyond it, the vdd bus of the tail band. In the channel the gp trunk came first, beside the empty space between the devices and the trunks, so its side faced the substrate while gn's faced the gp trunk. Together they gave gp 3.6 fF more to vss and 2.3 fF more to vdd than gn.

The output buses had a milder version of the same fault: outn and outp were neighbours in the middle of each band, but what lay beyond them differed, and in the CMFB the outp trunk had an empty place on one side while outn had the tail trunk. The sinks interleaved the n and p stacks with 9 fingers a device in 6 rows, which leaves their centroids a third of a row apart, with no dummies at the row ends.

## Changes

| Part | Change |
|---|---|
| Input pair | A tail bus over the last row, 1.2 um above the top gate bus, where the next row's tail bus would be, so the top gate bus has the same neighbour as every other. gp and gn trunks side by side between two tail trunks, drawn over the same length. |
| Substrate ring | A p-tap ring at vss 0.6 um outside the pair's well, with met1 on it and a vss rail along its top and bottom sides out to the channel. The CMFB's sense pair is drawn by the same function and has one too. |
| OTA outputs | Buses vss, foldn, outn, vss, outp, foldp, vss in the controlled-sink band and vdd, srcn, outn, vdd, outp, srcp, vdd in the PMOS cascode band. Trunks vss, outn, vss, outp, vss. |
| CMFB outputs | Buses tail, outp, avg, outn, tail, vdd in the tail band. Trunks vss, outp, vss, outn, vss. |
| Sinks | 8 rows of one series stack each (vss, X2, sinkX, X1, foldX, X1, sinkX, X2, vss) with a shorted dummy at each end, rows in the order p n n p p n n p. Both stacks and both devices of each stack have their centroid at the middle of the array. Each device has 8 fingers of 4.5 um instead of 9 of 4 um, and the schematic says nf=8 with its junction areas. |
| Reset gates | The met2 buses of rstb and of the dummy switch's gate (vdd) run from the gate to their trunk only, 31 um and 38.5 um instead of about 114 um. rstb's trunk moved next to the outputs' for this. |

The OTA grew from 36169 to 43081 um2 and the CMFB from 13615 to 14651 um2 (CELL.area_um2 of `signoff run signoff/core.toml`), mostly from the two extra sink rows and the extra trunks.

## Extracted capacitance

Every figure below is the sum of the C lines between the two nets in the extracted netlists that `signoff run signoff/core.toml` leaves in build/signoff/core/netlists/ (extracted layout, parasitics "c"). Before is the first release's layout, after is this one. Nets with 0.01 fF or less on every side (vbp, vcp, vcn, vbn and cmfb for the gates, vbp for the OTA's outputs, vbn, vcm and rst for the CMFB's) are left out of the rows and kept in the sums.

OTA gates (fF):

| Fixed net | gp before | gn before | gp after | gn after |
|---|---|---|---|---|
| vss | 16.10 | 12.51 | 14.64 | 14.63 |
| vdd | 2.34 | 0.03 | 0.01 | 0.00 |
| vbt | 0.08 | 0.08 | 0.00 | 0.00 |
| sum of fixed nets | 18.53 | 12.63 | 14.64 | 14.64 |
| every net | 178.23 | 180.99 | 184.93 | 184.82 |

OTA outputs (fF):

| Fixed net | outp before | outn before | outp after | outn after |
|---|---|---|---|---|
| vss | 10.65 | 12.66 | 30.45 | 31.27 |
| vdd | 7.95 | 5.12 | 18.42 | 17.60 |
| vbt | 0.65 | 0.23 | 0.55 | 0.24 |
| vcp | 1.33 | 1.33 | 1.33 | 1.33 |
| vcn | 0.42 | 0.57 | 0.41 | 0.41 |
| vbn | 0.10 | 0.07 | 0.07 | 0.03 |
| cmfb | 0.12 | 0.14 | 0.10 | 0.11 |
| sum of fixed nets | 21.22 | 20.15 | 51.34 | 50.99 |
| every net | 64.80 | 64.31 | 68.88 | 68.54 |

CMFB outputs (fF):

| Fixed net | outp before | outn before | outp after | outn after |
|---|---|---|---|---|
| vss | 18.08 | 11.37 | 21.56 | 17.80 |
| vdd | 2.24 | 8.10 | 1.11 | 8.23 |
| vbp | 1.51 | 0.19 | 0.13 | 0.15 |
| rstb | 0.10 | 0.10 | 0.09 | 0.09 |
| sum of fixed nets | 21.93 | 19.76 | 22.90 | 26.26 |
| every net | 66.31 | 69.32 | 72.88 | 74.80 |

The gates now differ by less than 0.01 fF to fixed nets and by 0.1 fF in all. The OTA's outputs differ by 0.35 fF, against their 10 pF loads. Moving the output buses apart cut the coupling between outp and outn from 28 fF to 2 fF and raised their capacitance to vss and vdd by about 30 fF each.

The CMFB's outputs still differ by 3.4 fF, mostly from the averager's leak band, which this change left as it was. There outn's bus lies beside the band's vdd bus and outp's does not (8.2 fF against 1.1 fF to vdd). An uncommitted trial with a second vdd bus above outp in the leak band, extracted by `signoff run signoff/core.toml`, gave 8.71 fF and 8.69 fF to vdd and left outp 1.1 fF more to vss, which was not traced further (outp's top-plate lead runs over the top of the cell, outn's between the leak band and the capacitors). The outputs are driven by the OTA, so this matters far less than the same difference at the gates.

## CMRR over 30 seeds

Run with the OTA and the CMFB extracted and every other block on its schematic, at tt:

    signoff sim signoff/bioamp.toml cmrr --corner tt --samples 30 -j 2 --out /tmp/layout/cmrr_before
    signoff sim signoff/bioamp.toml cmrr --corner tt --samples 30 -j 2 --out /tmp/layout/cmrr_after

The first ran in a copy of the tree at the first release's layout, the second in this one.

| Seed | Before (dB) | After (dB) |
|---|---|---|
| 1 | 70.6 | 102.6 |
| 2 | 71.1 | 105.0 |
| 3 | 70.9 | 115.8 |
| 4 | 59.5 | 104.2 |
| 5 | 70.5 | 109.5 |
| 6 | 70.8 | 100.7 |
| 7 | 70.4 | 106.4 |
| 8 | 70.8 | 103.7 |
| 9 | 71.0 | 100.1 |
| 10 | 70.8 | 101.9 |
| 11 | 71.4 | 106.3 |
| 12 | 71.1 | 107.1 |
| 13 | 70.7 | 100.3 |
| 14 | 71.2 | 102.2 |
| 15 | 70.4 | 105.5 |
| 16 | 70.9 | 112.3 |
| 17 | 71.1 | 100.7 |
| 18 | 71.2 | 103.6 |
| 19 | 70.9 | 96.5 |
| 20 | 70.6 | 115.2 |
| 21 | 71.2 | 98.8 |
| 22 | 70.7 | 119.6 |
| 23 | 71.2 | 99.4 |
| 24 | 70.8 | 104.5 |
| 25 | 71.1 | 108.8 |
| 26 | 71.0 | 100.9 |
| 27 | 70.6 | 96.4 |
| 28 | 71.1 | 119.5 |
| 29 | 71.1 | 104.0 |
| 30 | 70.6 | 103.4 |
| worst | 59.5 (seed 4) | 96.4 (seed 27) |
| median | 70.9 | 103.8 |

Note that the worst seed of the first release is not simply mismatch. Its run log shows that Newton's method, gmin stepping and source stepping all failed and the bench fell back to its 500 us transient operating point, which the bench itself says leaves the pseudo-resistors' inner nodes unsettled. Every other seed of both runs converged without it. The extracted OTA also has a different device list now (16 dummies added, 4 sink fingers fewer), so a seed need not draw the same mismatch in both runs, and the two columns compare spreads rather than single seeds.

The other figures measured on this layout, each with the OTA and the CMFB extracted:

| Run | Figures |
|---|---|
| `signoff run signoff/core.toml` | PASS (DRC, LVS, extraction); open_loop_gain 93.15 dB (tt), 93.11 dB (ss_cold), 91.42 dB (ff_hot) |
| `signoff sim signoff/bioamp.toml loop_dm --corner ff_hot --samples 0` | pm_deg 90.34, ugf_hz 9717 |
| `signoff sim signoff/bioamp.toml tran --corner tt --samples 0` | gain_db 39.90, thd_dbc -88.9, cm_ripple_mv 0.30 |

## Antenna check

signoff runs no antenna rules, so `make antenna` runs Magic's antenna check on every drawn cell (layout/antenna.tcl) and fails on any "Antenna error" entry in the saved feedback, on a missing feedback file, and on a log without the script's closing line. The kit's Magic technology file carries the rules (partial model, sidewall ratio 400 for met1 to met5 without a diode, 50 for poly, 75 for li). Its own comment says that checks with diode diffusion are not modelled, so a fix by an antenna diode could not be judged by this check, and the buses were shortened instead.

The script checks that the sky130A technology was loaded, that the cell was read and that its extraction found devices before it prints its closing line. Magic started with a wrong rcfile loads its minimum technology, reads nothing and still finishes the antenna check without a violation. `make antenna MAGICRC=/tmp/nokit.magicrc` now fails with "technology minimum loaded, not sky130A".

| Layout | ota | cmfb |
|---|---|---|
| first release | 0 | 20 entries on metal2 |
| this one | 0 | 0 |

The 20 entries of the first release lie on two buses, not one: rstb and the gate bus of the dummy switch xrstn, which is tied to vdd only through its trunk and so floats on metal2 as well. Both were about 114 um of met2 on a gate of 0.147 um2. The planted case tests/faults/cmfb_gate_bus_long.patch draws both buses across the whole band again, and tests/test_antenna.py applies it to a copy and requires `make antenna` to fail with errors in cmfb only.

## Whole run on this layout

`signoff run signoff/bioamp.toml -j 2` on this layout ended in SIGNOFF FAIL, and this layout must not be merged until the first two points below are solved.

- The tran bench at ss_cold had not finished after signoff's 30 minutes, so the rows function and thd have no ss_cold figure. The same bench on the first release's layout (`signoff sim signoff/bioamp.toml tran --corner ss_cold --samples 0`) finished within 4 minutes with gain_db 39.91 and thd_dbc -89.8.
- The model bench stopped at tt ("a sweep of 1 points is too short, 8 needed"), so model_thd and the stretch row dynamic_range have no figure. In the OTA deck's DC sweep the points at vdiff = ±20 mV came out with vid of the wrong sign (+0.70 uV at -20 mV, where about -0.44 uV fits the gain). That error is about the simulator's default voltage tolerance of 1 uV, so the fit's converged region shrank to the centre point.
- thd_10hz_mismatch, which is listed as missed, read -45.2 dBc in seed 29 at ff_hot with 27 seeds over -60 dBc.
- Every other row was met: cmrr 96.4 dB worst, supply current 24.36 uA, noise 4.39 uVrms at ff_hot, tail headroom 56.97 mV worst, differential and common-mode phase margins 90.34 and 74.2 degrees, ramp and enable settling 122.2 us and 83.7 us, and the planted faults were caught.

A trial with the old sink arrangement and every other change of this layout made ota_open fail its operating point at ss_cold in `signoff run signoff/core.toml`, and its tran bench at ss_cold had not finished after 16 minutes when it was stopped, while the same bench on this layout was stopped after 21 minutes. The ss_cold operating point and transient therefore look sensitive to small changes of the extracted OTA in general, rather than to the new sinks alone. The cause was not found.
