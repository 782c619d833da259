* Biopotential amplifier, top level

.subckt bioamp inp inn outp outn iref en vdd vss
xloops inp inn outp outn iref en vdd vss gp gn gp gn cmfb cmfb vdd vbt vbt bioamp_loops
.ends bioamp

* The amplifier with its two loops brought out, so benches can open them:
* sump/sumn are the summing nodes, gatep/gaten the OTA gates, cmfbout the
* CMFB output and cmfbin the sinks' control input. bioamp ties each pair.
* vddota feeds the OTA alone, and vbt/vbtota are the tail bias line on either side of the
* OTA's pin, so a bench can read the OTA's current with its tail on and off.
.subckt bioamp_loops inp inn outp outn iref en vdd vss sump sumn gatep gaten cmfbout cmfbin vddota vbt vbtota

* bias, reset timer, watch
xbias iref en vbt vbp vcp vcn vbn vcm vdd vss bias
xreset en kick vbn rst rstb timer vdd vss reset
xwatch gatep gaten en vbn timer kick vdd vss watch

* core
xota gatep gaten outp outn cmfbin vbtota vbp vcp vcn vbn vddota vss ota
xcmfb outp outn vcm cmfbout vbp vbn vdd vss rst rstb avgwellp avgwelln cmfb

* junctions of the averager's wells to the substrate, which the drawn cmfb cannot carry
xdavgp vss avgwellp sky130_fd_pr__model__parasitic__diode_pd2nw area=9.8 perim=12.7 $ drawn well 3.74 x 2.62 um
xdavgn vss avgwelln sky130_fd_pr__model__parasitic__diode_pd2nw area=9.8 perim=12.7

* input and feedback capacitors
xcinp inp sump capin
xcinn inn sumn capin
xcfbp outn sump capfb
xcfbn outp sumn capfb

* DC feedback and reset
xprp sump outn vss pseudores
xprn sumn outp vss pseudores
xswp sump outn rst rstb vcm vdd vss resetswitch
xswn sumn outp rst rstb vcm vdd vss resetswitch

* estimated wiring between blocks that are not drawn
* Summing-node wiring is kept short, because every fF across Cfb costs 0.045 dB of gain.
cwsp sump vss 20f
cwsn sumn vss 20f
cwfp sump outn 0.5f
cwfn sumn outp 0.5f
cwop outp vss 50f
cwon outn vss 50f
cwvcm vcm vss 50f

.ends bioamp_loops
