# Averager pairs with their wells at VDD

To lower the averager's corner at ff_hot by a hundredfold, we first tied the wells of the existing lvt leak pairs (L = 8 um, two pairs a side) to VDD instead of their middle nodes. The reverse body bias raises the threshold, and one pair then measured 548 Gohm at ff_hot against 1.4 Gohm, so the corner would have fallen to about 0.3 Hz with the same 0.5 pF MIMs. The well's junction to the substrate would sit on the supply, where it does no harm.

It failed at ff_hot. The ota_open bench put the output common mode 122 mV below VDD/2 (3 mV before), and the operating point with the outputs 0.5 V apart gave 47 dB of gain. At tt and ss_cold that operating point did not converge.

Cause: every p+ diffusion of the pairs now sits in a well at VDD, reverse biased by about 0.95 V, and leaks into the averager's nodes. At ff_hot those junctions together push a fraction of a picoampere into a path of teraohms, which lifts avg by about a tenth of a volt. With the wells on the middle nodes the same diffusions see no bias across their junctions.

Fix: the wells stay on the middle nodes, and the corner comes from the device type and the capacitance instead (see the hot-corner sizing note). Each side is one back-to-back pfet_01v8 pair (L 0.37 um, about 330 Gohm at ff_hot) across two 30 x 30 um MIMs in series, whose middle is the pair's well.

Figures from the schematic, by `signoff sim signoff/bioamp.toml ota_open --corner C --schematic`, and for the single pair by a small ngspice deck with the corner's model header, a pair between two sources, and its conductance from an AC run at 0 V across. The change was not committed.
