* The cells of bench made up for the plot tests
* ota, extracted by Magic
.subckt ota gp gn outp outn cmfb vbt vbp vcp vcn vbn vdd vss
C0 outp vss 1f
.ends
* cmfb, extracted by Magic
.subckt cmfb outp outn vcm cmfb vbp vbn vdd vss rst rstb
C0 outn vss 1f
.ends
* bias
.subckt bias iref en vbt vbp vcp vcn vbn vcm vdd vss
R0 iref vss 1meg
.ends
