# One-pole loop case with its pole in the wrong place

The ngspice format case for the loop post first had its 10 Hz pole at 10 kHz, because the RC capacitor was written as 15.9 nF instead of 15.9 uF. The phase margin still came out at 90 degrees, since every one-pole loop gives that, and only ugf_hz gave the slip away (10 MHz, right at the top of the sweep, instead of 10 kHz).

The capacitor is now 15.9 uF, and the test checks ugf_hz as well as pm_deg. We check the crossing frequency in every loop test for the same reason.

The figures come from the test case tests/cases/ngspice_formats.sp run by pytest, not from the amplifier.
