# Layout of the OTA and CMFB core

The core is two cells, `ota` and `cmfb`, drawn by layout/core.py into build/gds/ (`make layout`). The hand-written netlists spice/ota.spice and spice/cmfb.spice stay the schematics for LVS, and every bench of signoff/bioamp.toml now simulates both cells from their extracted layout with capacitance only.

## Structure

Each cell is a column of bands. A band holds one or more devices with their fingers vertical, a tap stripe under the diffusion, met2 buses under the tap for sources and drains, and met2 buses over the gate contacts for the gates. Every source/drain stripe carries li and met1 down to its own bus, and every run of gates with the same net has one poly-contact strap and one met1 stub up to its bus. The buses run out to a channel of met3 trunks on the right of the cell, one trunk per net (two or three where trunks of one net flank a matched pair), and each port is labelled on its first trunk. Only vss taps the substrate, and a substrate ring at vss surrounds the well of the OTA's input pair and that of the CMFB's sense pair. The well of each PMOS group is tied to its own net (vdd, tail, or the middle node of an averager pair, which is a port of cmfb so that its junction to the substrate can sit in bioamp_loops).

The pictures doc/layout-ota.png and doc/layout-cmfb.png are generated from the GDS by `make layout-png` (layout/png.py, KLayout's Python module) and show wells, diffusion, poly, metals and MIM only.

The lowest bus of every band is a static net (vss, vdd or tail), so no signal bus of one band runs beside a signal bus of the band below it. The fold and output buses are ordered as mirror images, so each fold node sees the same neighbours as its twin. The gate buses of the input pair, the outputs of both cells and the sinks' centroids are matched as the note Symmetry of the drawn core describes.

| Device | Arrangement |
|---|---|
| xin1, xin2 | 4 rows of 16 fingers (W 10 um, L 4 um), units of two fingers sharing a drain, ABBAABBA over BAABBAAB, one shorted dummy at each row end, one n-well at tail with a metal tap ring, a tail bus over the last row, a substrate ring at vss outside the well |
| xsinkn1/2, xsinkp1/2 | 8 rows of 4 fingers (W 4.5 um, L 20 um), one series stack a row (vss, X2, X1, X1, X2, vss) with a shorted dummy at each end, rows of the p and n stacks in the order pnnppnnp |
| xctrln, xctrlp | one diffusion, drains outside, shared vss source in the middle |
| xtail | 2 rows of 12 fingers (W 16 um, L 8 um) with vdd and tail stripes alternating, taps on three sides, in the vdd well |
| xcasn1/2, xcasp1/2 | side by side, mirrored; the 16 um PMOS cascodes have taps on three sides |
| xsrcn, xsrcp | one diffusion between the PMOS cascodes, shared vdd source in the middle, each drain next to its own cascode |
| xsense, xref | AB over BA in units of two 20 um fingers, shorted dummies at the row ends, tail well with a metal tap ring, substrate ring at vss |
| xdump, xdiode | one diffusion, diode ties in li, shared vss source |
| xrstp, xrstn | one diffusion sharing avg; the gate of the dummy xrstn goes to a vdd bus, so it is held off; both gate buses end at their trunks |
| xleakp1/2, xleakn1/2 | one back-to-back pfet_01v8 pair a side (W 0.42 um, L 0.37 um), each pair one diffusion in its own well tied to its middle node (wellp, welln) |
| xavgp1/2, xavgn1/2 | 30 x 30 um MIMs in a 2 x 2 array, one met3 bottom plate a row (wellp below, welln above, each strapped down to its pair's bus); the output's top plate on the left, avg's on the right, avg's two plates joined on met4 |

| Cell | Area (um2) |
|---|---|
| ota | 43081 |
| cmfb | 18720 |

The areas are signoff's CELL.area_um2 figures from `signoff run signoff/core.toml`. The OTA is large mostly because of the sinks (32 fingers of 4.5 x 20 um and 16 dummies), the tail (24 fingers of 16 x 8 um) and the met3 channel.

## Extracted parasitics

The figures below come from the extracted OTA of `signoff run signoff/core.toml` (build/signoff/core/netlists/ota.spice, the same netlist that `signoff extract signoff/core.toml ota` writes).

| Net | Wiring capacitance | Largest parts |
|---|---|---|
| foldn, foldp | 376 fF, 378 fF | 136 fF between the two folds, 82 fF to its own sink midpoint |
| gp, gn | 185 fF, 185 fF | 51 fF to the other gate, 89 fF to tail |
| outn, outp | 69 fF, 69 fF | 31 fF and 30 fF to vss, 18 fF to vdd |
| tail | 1072 fF | 738 fF to vss, mostly the pair's n-well |
| vbt | 159 fF | 111 fF to vdd |

The taller sink array raised the fold capacitance from 311 fF, which lowers the fold pole by at most a fifth from the 2.5 MHz first estimated for this layout, still far above the differential loop's crossing (9.7 kHz at ff_hot, below). The coupling from a gate to the opposite fold node is 2.1 fF on both gates. The two gates differ by 0.1 fF in total and by less than 0.01 fF to fixed nets. The first release gave gp 5.9 fF more than gn to fixed nets, which held CMRR near 71 dB (the note Symmetry of the drawn core). The wider tail raised vbt from 48 fF and tail from 980 fF.

## Figures on the extracted core

The table below was measured on the first release's layout, and the note Symmetry of the drawn core gives the figures measured again after the symmetry changes. Each bench below was run once with `signoff sim signoff/bioamp.toml BENCH --corner C --samples 0 --out build/layout/NAME`. The OTA and CMFB come from their extracted layout and every other block from its schematic, which signoff labels "on the schematic".

| Bench, corner | Figures | Row |
|---|---|---|
| ota_open, ss_cold | a0_db 93.13, pm_ol_deg 56.0, outcm_err_mv 3.29 | (open_loop_gain in core.toml: 93.17, 93.13 and 91.44 dB at tt, ss_cold and ff_hot) |
| tran, tt | gain_db 39.90, thd_dbc -89.0, cm_ripple_mv 0.48 | function_typical, function and thd met |
| tran, ss_cold | gain_db 39.91, thd_dbc -89.8, cm_ripple_mv 0.60 | function and thd met |
| loop_dm, ff_hot | pm_deg 90.4, ugf_hz 9705 | phase_margin_differential met |
| headroom, ss_cold | tail_ua 11.147, tail_limit_mv 79.24, drift_mv -14.93, tail_margin_mv 64.31 | (tail_headroom runs with mismatch only) |

The headroom bench first stopped on both netlists, because the start-up transients of its tail points ended with "timestep too small" at the branch current of a shift source. Its tail decks now run with abstol 1e-15 (doc/notes/meas-headroom-supply.md), and the row above comes from `signoff sim signoff/bioamp.toml headroom --corner ss_cold --samples 0 --out build/head_ext` on the extracted core.

## Design failures met

**Tied dummy strap too close to the next gate strap.** The first draft tied every dummy gate to the nearest tail stripe, including the inner one, so the li strap of the dummy came 0.125 um from the strap of the first real unit (li.3 in both decks). A stripe is now tied to a gate strap only where no gate of another net sits beside it, which for the dummies is the outer stripe.

**Tap ring corners.** The li of the vertical ring sides stopped short of the horizontal sides, leaving 0.08 to 0.125 um gaps (li.3 in Magic). The side li now reaches 0.3 um into the horizontal stripes.

**Asymmetric couplings from the bus order.** In the first extraction foldp had 42 fF to vbn and foldn 5 fF, gn had 15 fF to foldn while gp had 8 fF to foldp, and outp had 7.5 fF to vbn and vbp where outn had 0.2 fF. The cause was the top gate bus of one band running beside the bottom source/drain bus of the next. With a static net as the lowest bus of every band and mirrored fold and output buses, the pairs match within 0.3 fF.

**Open-loop operating point at ss_cold.** The ota_open bench voided its ss_cold run on the schematic as well as on the layout, because the operating point with the outputs 0.5 V apart fell back to a transient operating point that left the averager's teraohm nodes unsettled (swing 0.563 V). A nodeset on avg, joinp and joinn (VDD/2 and ±0.125 V) lets Newton's method converge, and the 0.5 V check still guards the result. With the averager's single pfet_01v8 pair a side (about 1e-15 S at ss_cold) the nodeset moved to avg and the pairs' wells, and the bench also needs itl1 = 2000 there.

**The bias generator in the core configuration.** Listed as a cell with `layout = ""`, it made signoff report the row as not measured ("bias has no layout yet"). signoff/core.toml therefore lists only the two drawn cells and brings in spice/bias.spice as a plain include.
