# Reset offset from the averager's switches

Over 30 seeds at tt the differential output sat -14.8 to +24.7 mV off zero after the reset (sigma 10.5 mV), against a 20 mV limit, in `signoff sim signoff/bioamp.toml tran --corner tt --samples 30` on the schematic. The output difference was 0.66 mV while rst was high in the worst seed and grew to 24.7 mV in about 50 us after rst fell, with the closed loop's time constant, so it looked like charge injection. Taking the pseudo-resistors out of a scratch copy of that seed's deck changed nothing (24.68 mV).

The cause was the CMFB averager's two reset switches. While rst is high they tie the averager node to both outputs, which shorts outp to outn through about twice the switch resistance. The OTA, a follower during the reset, could then not set its outputs apart by its own offset, so the summing nodes were stored without it. After release the loop settled to the OTA's offset (0.22 mV here) times 1 + Cin/Cfb.

The averager is now tied to outp alone while rst is high, and the switch on outn stays as a dummy with its gate at VDD, so both outputs see the same device. The common mode sensed during the reset is then off by half the OTA's offset, well under a millivolt. In the same scratch deck the worst seed's offset fell from 24.7 to 1.0 mV and its common-mode error moved from 1.72 to 1.49 mV.
