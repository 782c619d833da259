# Biopotential amplifier for SKY130: datasheet

The IP is an AC-coupled, capacitive-feedback amplifier with a fully differential output and a fixed gain of 40 dB. It is the analog front end of a wearable cardiac and muscle-monitoring chip and drives the chip's SAR converter, 10 pF on each output. It runs from one 1.7 V to 1.9 V supply from 0 C to 70 C with no trim. The input capacitors block the electrodes' DC offset, the capacitor ratio Cin/Cfb of 100 sets the gain, and PMOS pseudo-resistors across the feedback capacitors set a high-pass corner of at most 1 Hz at every corner. The OTA is a current-scaled folded cascode whose PMOS input pair takes nearly all of its current, so that the pair sets the noise.

## Block diagram

```
            Cfb, pseudo-resistor, reset switch
           +--------||----/\/\----o/ o---------+
           |                                   |
 inp --||--+ sump   +-----------+              |
      Cin  +--------|+        -|---------------+---- outn --- 10 pF
                    |   OTA     |
      Cin  +--------|-        +|---------------+---- outp --- 10 pF
 inn --||--+ sumn   +-----+-----+              |
           |              | cmfb   +------+    |
           |              +--------| CMFB |<---+ (both outputs, vcm)
           |                       +------+    |
           +--------||----/\/\----o/ o---------+

 iref, en --> bias (cascode bias lines, vcm = VDD/2) --> OTA, CMFB
 en, vbn  --> reset timer --> rst, rstb --> reset switches, CMFB averager
```

## Pins

| Pin | Direction | Description |
|---|---|---|
| inp, inn | input | Electrode inputs, AC-coupled. The DC level may lie anywhere from 0 V to VDD. |
| outp, outn | output | Differential output, common mode VDD/2, for 10 pF on each pin, connected at all times |
| iref | input | Reference current, 1 uA into the pin from the chip's bias distribution |
| en | input | Enable, active high. Each rising edge runs the reset of the summing nodes (about 70 to 80 us). The watch runs the same reset by itself after an overload, so en need not be toggled in use. With a supply that ramps slower than 3 ms, en must rise after the supply has settled. |
| vdd | supply | 1.7 V to 1.9 V |
| vss | supply | Ground, also the substrate |

## Operating conditions

| Parameter | Least | Typical | Greatest | Unit |
|---|---|---|---|---|
| Supply voltage | 1.7 | 1.8 | 1.9 | V |
| Temperature | 0 | 27 | 70 | C |
| Reference current into iref | | 1 | | uA |
| Load on each output, connected at all times | 10 | 10 | | pF |
| Source impedance of each electrode, as simulated | | 10 kohm with 10 pF | | |
| Supply ramp with en tied to VDD, linear, to full scale | | | 2 | ms |

The load must stay connected. With much less than 10 pF on an output, as when a converter disconnects its sampling capacitor while it converts, the common-mode loop oscillates. Such lighter loads fail. The benches load each output with 10 pF only, and every figure in this datasheet is for that load.

The figures below were simulated at three corners: tt (typical process, 1.8 V, 27 C), ss_cold (slow process, 1.7 V, 0 C, high resistance and capacitance) and ff_hot (fast process, 1.9 V, 70 C, low resistance and capacitance). Rows over mismatch use 30 fixed seeds.

## Electrical characteristics

| Parameter | Conditions | Least | Typical | Greatest | Unit | Source |
|---|---|---|---|---|---|---|
| Gain | 1 kHz, 10 mVpp, transient | 39.90 | 39.91 | 39.92 | dB | extracted core, tran |
| Gain | 1 kHz, small signal | 39.90 | 39.90 | 39.92 | dB | extracted core, ac |
| Gain over mismatch | 1 kHz, 10 mVpp, tt, 30 seeds | 39.91 | | 39.92 | dB | extracted core, tran |
| Upper -3 dB corner | | 9.37 | 10.24 | 11.00 | kHz | extracted core, ac |
| Lower -3 dB corner | see the application note | | 0.0050 | 0.62 | Hz | schematic, pseudores (tt); extracted core, ac (ff_hot) |
| THD | 1 kHz, 10 mVpp, tone starting abruptly | -93.6 | -93.6 | -89.5 | dBc | extracted core, tran |
| THD | 1 kHz, 10 mVpp, tone raised over a quarter period, tt and ff_hot | -93.8 | -93.8 | -92.1 | dBc | extracted core, model bench |
| THD over mismatch | 1 kHz, 10 mVpp, tt, 30 seeds | -94.7 | | -82.0 | dBc | extracted core, tran |
| THD | 10 Hz, 10 mVpp | -93.2 | -93.2 | -82.1 | dBc | extracted core, tran10 |
| THD over mismatch | 10 Hz, 10 mVpp, ff_hot, 30 seeds (power mean -72.6) | -81.0 | | -65.7 | dBc | extracted core, tran10 |
| Input-referred noise | 10 Hz to 5 kHz | 3.24 | 3.47 | 4.06 | uVrms | extracted core, noise |
| Input-referred noise density | 1 kHz | 45.5 | 48.7 | 54.1 | nV/sqrt(Hz) | extracted core, noise |
| Input-referred noise density | 10 Hz | 263 | 276 | 496 | nV/sqrt(Hz) | extracted core, noise |
| CMRR | 50 Hz, tt, 30 seeds | 88.0 | | 115.2 | dB | extracted core, cmrr |
| Supply current | tt, iref included | | 24.7 | | uA | extracted core, idd |
| Input common-mode margin of the tail | 0.25 V swing | | 192.6 | | mV | extracted core, headroom at tt; not measured at ss_cold (see below) |
| Phase margin, differential loop | | 90.3 | 90.5 | 90.7 | deg | extracted core, loop_dm |
| Phase margin, common-mode loop | | 73.2 | 73.3 | 82.6 | deg | extracted core, loop_cm |
| Settling after a 2 ms supply ramp | en tied to VDD, electrodes at 0, VDD/2, VDD | 77.6 | 96.2 | 122.8 | us | extracted core, ramp |
| Settling after en rises | electrodes at 0, VDD/2, VDD | 70.3 | 76.8 | 84.7 | us | extracted core, enable |
| Settling after a differential electrode step | 25 mV and 100 mV, the watch's reset | 3.19 | 5.21 | 8.66 | ms | extracted core, recover |
| Differential offset after the reset | tt, 30 seeds | 0.02 | | 0.91 | mV | extracted core, tran |
| Output common mode against VDD/2 | after the reset, tt, 30 seeds | 0.51 | | 7.39 | mV | extracted core, tran |
| Open-loop gain of the OTA | drawn core alone | 92.98 | 93.16 | 93.16 | dB | extracted layout, ota_open |
| Input at 1% THD | 1 kHz, tt and ff_hot | 20.1 | 20.1 | 20.7 | mVpp | model |
| Dynamic range | input at 1% THD over the model's noise, 10 Hz to 5 kHz, tt and ff_hot | 66.3 | 67.0 | 67.0 | dB | model |
| Model THD against the transistors | 1 kHz, 10 mVpp, tt and ff_hot | 1.35 | 1.35 | 1.78 | dB | model bench |

Least and greatest are over tt, ss_cold and ff_hot, or over the 30 seeds where the conditions say so, and typical is tt. The ac bench's operating point at tt and ss_cold comes from its start-up transient, in which the pseudo-resistors' inner nodes are still settling, so its lower corner reads low there (5.8e-5 Hz at tt); the table gives the element bench's 0.0050 Hz at tt instead, and at ss_cold the stack's conductance lies at the simulator's floor. The tail margin at ss_cold, where the specification sets it, has no figure, because the headroom bench's DC sweep of the sixteen-unit pseudo-resistor does not converge there (doc/notes/meas-headroom-sixteen-units.md); the first release's eight-unit stack gave 55.5 mV in the worst of 30 seeds. The model bench stops at ss_cold, where it cannot resolve the pseudo-resistor's current (doc/notes/model-averager-leak.md), so the model's figures are for tt and ff_hot.

The source column names where a figure comes from. "Extracted core" means the OTA and the CMFB simulated from their extracted layout (capacitance only) and every other block, the watch included, from its schematic with estimated wire loads, which signoff's own table calls "on the schematic". "Model" means the Verilog-A model fitted at the same corner. Every figure in the table is from `bash .ci/run` (`make test`, which runs `signoff run signoff/bioamp.toml` and `signoff run signoff/core.toml`) of 2026-12-26 on commit cfb3aa9, which took 23 minutes of wall time and 159 CPU-minutes on this 8-core machine. The exceptions are the noise densities, read from the same run's density.txt of the noise bench, the lower corner at tt, from the pseudores element bench of the same run (`make elements`), the tail margin at tt, from `signoff sim signoff/bioamp.toml headroom --corner tt --samples 0` on the same design, and the settling after a differential electrode step, from `signoff sim signoff/bioamp.toml recover --corner tt,ss_cold,ff_hot` on the same design, with the recover bench's Gear integration and maximum time step of 5 us.

## Curves

The curves below were drawn by `make plots` from the first release's runs of 2026-12-25, before the watch, the sixteen-unit pseudo-resistor and the new averager, and were not redrawn for this revision. Its lower corner at ff_hot is 0.62 Hz instead of 1.6 Hz, and its noise at ff_hot 4.06 instead of 4.41 uVrms.

Gain and phase against frequency (bench ac, extracted core):

![gain](plots/gain.png)

Input-referred noise density (bench noise, extracted core):

![noise](plots/noise.png)

THD against input amplitude at 1 kHz, and against frequency at 10 mVpp (model, with transistor points):

![THD against amplitude](plots/thd-amplitude.png)

![THD against frequency](plots/thd-frequency.png)

Start-up after a 2 ms supply ramp with en tied to VDD, and after en rises (benches ramp and enable, electrodes at VDD/2, extracted core):

![start-up after a supply ramp](plots/startup-ramp.png)

![start-up after enable](plots/startup-enable.png)

Recovery from a 100 mV differential electrode step without the watch (model of the first release, with the transistors at ff_hot). The watch now ends such an overload after about 5 ms.

![recovery](plots/recovery.png)

## Area

The OTA and the CMFB are drawn (layout/core.py). Their drawn areas, from signoff's figures in `signoff run signoff/core.toml`, are 43081 um2 for the OTA and 18720 um2 for the CMFB.

![OTA layout](layout-ota.png)

![CMFB layout](layout-cmfb.png)

The other blocks are not drawn yet. Their area was estimated from the netlists, as twice the sum of each device's W times L plus 1 um, and each MIM capacitor on a pitch 1.5 um larger than its plate. That gives about 26500 um2 for the two Cin arrays of 100 units each, 1760 um2 for the reset timer's capacitors, 5700 um2 for the bias generator with its decoupling capacitor, 1400 um2 for the two pseudo-resistors, and 41600 um2 for all the undrawn blocks together. With the drawn core the whole IP comes to about 91000 um2, or about 0.11 mm2 with a fifth more for routing between the blocks.

## Behavioural model

model/bioamp.va is a continuous-time Verilog-A model with the same pins, compiled by OpenVAF (`make model`, into build/model/bioamp.osdi) and loaded by every simulation through signoff's `[spice] osdi`. It holds the capacitor network, the OTA as a soft-clipping transconductor behind a second pole with its output conductance, cubic term and swing limit, the CMFB as its averager with the leak's I-V as a sinh and a common-mode transconductance behind a pole, the pseudo-resistor's saturating I-V with its thermal noise, the OTA's white and flicker noise referred to the input, the supply current, the reference input and en as smooth switches, and the reset as a first-order timer.

The model bench (bench/model.py) fits every parameter at each corner from block decks of the same netlist that signoff simulates (bench/model_*.sp). Among those, the output stage's cubic term comes from a 1 kHz sine on the held outputs, because the DC sweep misses part of it (doc/notes/model-output-stage.md). The supply threshold, the iref slope and the reset switch's conductance are fixed values of the model, not fitted. The model does not carry the pumping of the pseudo-resistors' wells after an abrupt change of signal level, which adds a second harmonic that decays over tens of milliseconds at ff_hot and seconds at tt (doc/notes/model-thd-mechanism.md).

`make records` runs the model's longer records at every corner with a few transistor points, and `make plots` draws them. The model is compared with the transistors at 1 kHz and 10 mVpp, where it agrees within 1.1 to 1.8 dB (first release; 1.35 and 1.78 dB at tt and ff_hot on this revision). The records and the table below are from the first release, and `make records` was not rerun on this revision. Away from that point the curves show where it does not hold, and those records should be read with that in mind:

| Point | Corner | Transistors | Model |
|---|---|---|---|
| 20 mVpp at 1 kHz | ss_cold | -43.6 dBc | -77 dBc (1% THD only at 47.9 mVpp) |
| 100 Hz, 10 mVpp | ff_hot | -96.5 dBc | -80.5 dBc |
| 5 kHz, 10 mVpp | tt | -90.8 dBc | -101.1 dBc |

At ss_cold the swing limit is extrapolated from 0.54 V apart, so the model's 1% THD input and dynamic range there are far too high. The transistors reach 1% THD between 10 and 20 mVpp at ss_cold and near 21 to 22 mVpp at tt and ff_hot. At ff_hot and 100 Hz the model's averager leak and pseudo-resistor, fitted from slow sines, carry more distortion than the transistors show. At 5 kHz the loop gain is low and the model's single second pole and static output stage miss part of the transistors' third harmonic.

## Application notes

### High-pass corner

The pseudo-resistors set the lower -3 dB corner. Their conductance still moves by more than two decades over the corners, and the stack is sized so that the corner stays at 1 Hz or below at ff_hot, where it conducts most. An ECG band edge of 0.67 Hz therefore passes at every corner.

| Corner | Lower -3 dB corner | From |
|---|---|---|
| tt | 0.0050 Hz | schematic, element bench (`signoff sim signoff/bioamp.toml pseudores --corner tt`) |
| ss_cold | below 1e-4 Hz | the element bench reads its conductance at the simulator's floor there |
| ff_hot | 0.62 Hz | extracted core, ac bench (`signoff sim signoff/bioamp.toml ac --corner ff_hot`) |

The ac bench's operating point at tt and ss_cold comes from its start-up transient, in which the stack's inner nodes are still settling, so its f_low_hz reads low there (0.0018 Hz at tt). The row high_pass_corner holds the ac bench's figure to 1 Hz at every corner.

### Recovery after an input overload

A large differential step at the electrodes drives the outputs to their limits. The watch sees that the OTA's gates stay apart by more than about 5 mV of one sign, and after about 5 ms of net excess it runs the reset, which stores the step on the input capacitors and brings the outputs back to the common mode. No user action is needed.

| Corner | Settled again after a 100 mV step | After a 25 mV step | Largest step not caught |
|---|---|---|---|
| tt | 5.20 ms | 5.21 ms | 19 mV |
| ss_cold | 8.65 ms | 8.66 ms | 17.5 mV |
| ff_hot | 3.19 ms | 3.21 ms | 19 mV |

The settling figures are from the recover bench, `signoff sim signoff/bioamp.toml recover --corner tt,ss_cold,ff_hot` on the design of this revision, with the OTA and the CMFB extracted and the watch from its schematic. They are counted from the step. The bench integrates with Gear's method at a maximum time step of 5 us, and a 1 us step moves the six figures by at most 22 us (doc/notes/meas-recover-integration.md). The last column is from `signoff sim signoff/bioamp.toml recover --corner C --samples 0 --at dstep=...` with the earlier W 4, L 4 gate pair and the first release's pseudo-resistor, and was not rerun. Settled means the settle criterion of the start-up rows: output common mode within 10 mV of VDD/2, differential output within 20 mV, both summing nodes within 30 mV of vcm. A smaller step is left to the high-pass corner. It leaves the output offset by 100 times the step, up to the edge of the output range for steps beyond about 16 mV, and the offset decays with the high-pass time constant, about 30 s at tt, 0.26 s at ff_hot and hours at ss_cold. Where that matters, toggle en, which runs the same reset.

Without the watch the first release needed 1.5 s at ff_hot, 197 s at tt and about 3.4 hours at ss_cold to recover from a 100 mV step (model, `make records`).

### Electrode common-mode steps

An electrode common-mode step after the reset reaches the OTA's gates almost whole, because Cin is a hundred times Cfb, and stays there for the pseudo-resistors' time constant. When the mean of the gates leaves the window from vcm - 0.3 V to vcm + 0.15 V for more than half of about 20 ms, the watch runs the reset, which stores the new level on the input capacitors.

| Corner | Gain, THD 50 ms after +0.4 V | After -0.6 V |
|---|---|---|
| tt | 39.911 dB, -93.7 dBc | 39.911 dB, -93.7 dBc |
| ss_cold | 39.920 dB, -89.6 dBc | 39.920 dB, -89.6 dBc |
| ff_hot | 39.898 dB, -91.1 dBc | 39.895 dB, -91.1 dBc |

A +0.25 V step at ss_cold with 200 mVpp of 50 Hz common mode on top gives 39.920 dB and -89.8 dBc 50 ms after the step. The figures are from the cmrecover bench in the whole run of this revision (`bash .ci/run`, commit cfb3aa9), with the watch from its schematic. Smaller steps that keep the gates inside the window need no reset, and the first release's step table (doc/notes/core-cm-step.md) gives their limits.

### Supply ramp with en tied to VDD

With en tied to VDD the reset timer holds off while the supply rises and the amplifier settles within 500 us of the end of a linear ramp of 2 ms or faster. Slower ramps, and a supply that settles exponentially with a time constant of 2.2 ms, leave the summing nodes 166 to 329 mV under vcm (schematic, doc/notes/aux-reset-slow-supply.md). With such a supply, en must rise after the supply has settled.

### Reference current

iref must be 1 uA into the pin. The benches feed it from an ideal 1 uA source with 10 Mohm and 0.5 pF in parallel, so the bias takes about 0.93 uA. The bias currents, and with them the bandwidth, the noise and the supply current, scale with iref. Other values of iref were not simulated.
