# Biopotential amplifier for SKY130

This IP is the analog front end of a wearable cardiac and muscle-monitoring chip. It is an AC-coupled, capacitive-feedback amplifier with a fully differential output, 40 dB of gain and at most 6 uVrms of input noise, and it drives the chip's SAR converter from one 1.7 V to 1.9 V supply between 0 C and 70 C, with no trim. The input capacitors block the electrodes' DC offset, the capacitor ratio sets the gain, and PMOS pseudo-resistors across the feedback capacitors give the DC path and a high-pass corner of at most 1 Hz at every corner (0.62 Hz at ff_hot, where they conduct most, from the ac bench on the extracted core in the run named under Results). The OTA is a fully differential, current-scaled folded cascode: each cascode branch carries about a tenth of an input device's current, so nearly all of the current goes into the weak-inversion PMOS input pair, which dominates the noise, while the long NMOS sinks keep the output resistance and the open-loop gain high (93.2 dB at tt on the schematic, from the ota_open bench of `make elements`). A watch (spice/watch.spice) looks at the OTA's gates and runs the reset again by itself when an electrode overload leaves the loop or the input common mode lost, so the outputs come back within 3 to 9 ms of a 100 mV step instead of seconds to hours (recover bench, extracted core, the run named under Results).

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
 OTA gates --> watch --> reset timer (runs the reset again after an overload)
```

## Pins

| Pin | Direction | Description |
|---|---|---|
| inp, inn | input | Electrode inputs, AC-coupled, DC level anywhere from 0 V to VDD |
| outp, outn | output | Differential output, common mode VDD/2, for 10 pF on each pin, connected at all times. With much less than 10 pF on an output, as when a converter disconnects its sampling capacitor while it converts, the common-mode loop oscillates. |
| iref | input | Reference current, 1 uA into the pin |
| en | input | Enable, active high. Each rising edge runs the reset of the summing nodes, and the watch runs the same reset by itself after an overload. With en tied to VDD the amplifier starts from linear supply ramps of 2 ms or faster to full scale. With a slower or exponentially settling supply, en must rise after the supply has settled (doc/notes/aux-reset-slow-supply.md). |
| vdd, vss | supply | 1.7 V to 1.9 V, and ground |

## Results

The figures below are signoff's own table from `bash .ci/run` (`make test`, which runs `signoff run signoff/bioamp.toml`) of 2026-12-26 on commit aa8d4b1, on the design of this revision. It took 29 minutes of wall time and 204 CPU-minutes on this 8-core machine. The datasheet, doc/datasheet.md, gives the figures by corner with the application notes. The OTA and the CMFB are simulated from their extracted layout (capacitance only) and every other block from its schematic with estimated wire loads between blocks, which signoff's table calls "on the schematic" because part of the circuit is still schematic. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, 0 C, high R and C) and ff_hot (ff, 1.9 V, 70 C, low R and C). Rows with mismatch use 30 fixed seeds. The rows after the stretch high-pass row are the project's own.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole amplifier on transistors amplifies a 1 kHz, 10 mVpp differential input | at least 39.5, at most 40.5 | 39.911 | dB | tt | 39.911 | 39.911 | met on the schematic |
| whole amplifier on transistors amplifies a 1 kHz, 10 mVpp differential input, at every corner | at least 39.5, at most 40.5 | 39.898 | dB | ff_hot | 39.898 | 39.92 | met on the schematic |
| midband differential gain at 1 kHz | at least 39.5, at most 40.5 | 39.897 | dB | ff_hot | 39.897 | 39.915 | met on the schematic |
| upper -3 dB corner | at least 5000 | 9373.8 | Hz | ff_hot | 9373.8 | 11001 | met on the schematic |
| THD for a 10 mVpp differential input at 1 kHz | at most -60 | -89.547 | dBc | ss_cold | -93.617 | -89.547 | met on the schematic |
| input-referred noise integrated from 10 Hz to 5 kHz by .noise | at most 6 | 4.0562 | uVrms | ff_hot | 3.2425 | 4.0562 | met on the schematic |
| CMRR at 50 Hz, worst of the fixed-seed mismatch samples | at least 50 | 88.033 | dB | tt sample 14 | 88.033 | 115.23 | met on the schematic |
| supply current at 1.8 V and 27 C, reference current included | at most 60 | 24.681 | uA | tt | 24.681 | 24.681 | met on the schematic |
| input common-mode rise, drift at a 0.25 V output swing included, that the input tail takes before its current falls 1% | at least 0 |  | mV |  |  |  | not measured |
| phase margin of the differential loop | at least 55 | 90.299 | deg | ff_hot | 90.299 | 90.713 | met on the schematic |
| phase margin of the common-mode feedback loop | at least 55 | 73.157 | deg | ss_cold | 73.157 | 82.611 | met on the schematic |
| bias, common-mode loop and summing nodes settle after a 2 ms supply ramp, electrodes at ecm times VDD | at most 500 | 122.82 | us | ss_cold ecm=0.5 | 77.634 | 122.82 | met on the schematic |
| bias, common-mode loop and summing nodes settle after enable rises, electrodes at ecm times VDD | at most 200 | 84.656 | us | ss_cold ecm=0.5 | 70.276 | 84.656 | met on the schematic |
| model THD at 1 kHz against the transistors' THD at the same corner | at most 3 |  | dB |  |  |  | not measured |
| input at 1% THD over integrated input noise, on the model | at least 66 |  | dB |  |  |  | not measured (stretch) |
| lower -3 dB corner | at most 1 | 5.8053e-05 | Hz | tt | 5.8053e-05 | 5.8053e-05 | met on the schematic (stretch) |
| THD for a 10 mVpp differential input at 1 kHz, worst of the mismatch samples | at most -60 | -82.035 | dBc | tt sample 14 | -94.74 | -82.035 | met on the schematic |
| gain at 1 kHz, 10 mVpp, worst of the mismatch samples | at least 39.5, at most 40.5 | 39.906 | dB | tt sample 3 | 39.906 | 39.919 | met on the schematic |
| differential output offset that the reset leaves, before any signal, worst of the mismatch samples | at most 20 | 0.9091 | mV | tt sample 19 | 0.021148 | 0.9091 | met on the schematic |
| output common mode against VDD/2 after the reset, worst of the mismatch samples, as the settle criterion asks | at most 10 | 7.3911 | mV | tt sample 21 | 0.50912 | 7.3911 | met on the schematic |
| THD for a 10 mVpp differential input at 10 Hz, the lower end of the noise band, read from 0.6 s after the tone starts | at most -60 | -82.064 | dBc | ff_hot | -93.245 | -82.064 | met on the schematic |
| lower -3 dB corner from the ac bench at every corner; at tt and ss_cold its operating point falls back to a start-up transient that leaves the pseudo-resistors unsettled, so it reads low there, and the pseudores element bench gives 0.005 Hz at tt | at most 1 | 0.61766 | Hz | ff_hot | 4.5662e-05 | 0.61766 | met on the schematic |
| THD for a 10 mVpp differential input at 10 Hz, worst of the fixed-seed mismatch samples | at most -60 | -65.72 | dBc | ff_hot sample 11 | -81.019 | -65.72 | met on the schematic |
| settle criterion holds again after a differential electrode step, from the step | at most 20000 | 8656.1 | us | ss_cold dstep=0.025 | 3188.4 | 8656.1 | met on the schematic |
| gain at 1 kHz, 10 mVpp, read 50 ms after an electrode common-mode step | at least 39.5, at most 40.5 | 39.895 | dB | ff_hot estep=-0.6 mains=0 | 39.895 | 39.92 | met on the schematic |
| THD at 1 kHz, 10 mVpp, read 50 ms after an electrode common-mode step | at most -60 | -89.573 | dBc | ss_cold estep=-0.6 mains=0 | -93.709 | -89.573 | met on the schematic |
| gain at 1 kHz read 50 ms after a +0.25 V electrode common-mode step with 200 mVpp of 50 Hz on top | at least 39.5, at most 40.5 | 39.92 | dB | ss_cold estep=0.25 mains=0.2 | 39.92 | 39.92 | met on the schematic |
| THD at 1 kHz read 50 ms after a +0.25 V electrode common-mode step with 200 mVpp of 50 Hz on top | at most -60 | -89.759 | dBc | ss_cold estep=0.25 mains=0.2 | -89.759 | -89.759 | met on the schematic |
| reset pulses after the start-up reset during 2 s of a 16 mVpp differential tone at 1 Hz | at most 0 | 0 |  | tt frequency=1 mains=0 periods=2 tone=0.016 | 0 | 0 | met on the schematic |
| reset pulses after the start-up reset during 0.2 s of a 16 mVpp differential tone at 10 Hz | at most 0 | 0 |  | tt frequency=10 mains=0 periods=2 tone=0.016 | 0 | 0 | met on the schematic |
| reset pulses after the start-up reset during 12 ms of a 16 mVpp differential tone at 5 kHz | at most 0 | 0 |  | tt frequency=5000 mains=0 periods=60 tone=0.016 | 0 | 0 | met on the schematic |
| reset pulses after the start-up reset during 40 ms of 200 mVpp of 50 Hz common mode at the electrodes | at most 0 | 0 |  | tt frequency=50 mains=0.2 periods=2 tone=0 | 0 | 0 | met on the schematic |

Three rows are open and listed in signoff/pending. The tail margin has no figure, because the headroom bench's DC sweep of the sixteen-unit pseudo-resistor does not converge at ss_cold, where the row is set (at tt it gives 192.6 mV). The model's two rows have no figure at ss_cold, where the model bench cannot resolve the pseudo-resistor's current (1.35 and 1.78 dB, and 67.0 and 66.3 dB, at tt and ff_hot). The stretch row on the high-pass corner at tt reads the ac bench, whose operating point at tt comes from its start-up transient with the pseudo-resistors still settling, so it reads 5.8e-5 Hz where the element bench gives 0.0050 Hz. The drawn core alone, in `signoff run signoff/core.toml`, gives an open-loop gain of 93.16, 93.13 and 92.98 dB at tt, ss_cold and ff_hot.

The noise figure adds 4kT Re(Y) of the pseudo-resistor and the open reset switch at each summing node, referred through Cin, to what ngspice reports, because ngspice's BSIM4 gives those devices far less noise than that at zero bias. Where Newton's method finds no operating point (at ss_cold for the pseudo-resistors, and at every corner since the watch closes a loop through the reset timer), the small-signal benches start from 20 ms of start-up transient, which settles every figure but the high-pass corner at ss_cold; doubling it moved the figures by less than 0.03 dB, 0.001 uVrms or 0.7 us (doc/notes/meas-operating-point-transient.md). They print op_transient, the number of operating points that came from it. The noise bench's amplifier deck starts that way at every corner, and its pseudo-resistor term comes from a separate replica deck. The transient benches resolve currents to 1e-15 A and the small-signal benches to 1e-18 A (doc/notes/meas-transient-abstol.md). The recover bench integrates with Gear's method at a maximum step of 5 us, because under the trapezoidal rule its outcome at the watch's reset changed with the time step (doc/notes/meas-recover-integration.md). The headroom bench reads the tail current from the OTA's own supply current, with the tail on and with its gate at VDD (doc/notes/meas-headroom-supply.md).

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). It runs every bench at the three corners and with mismatch, holds each figure to the specification's locked limits in signoff/bioamp.limits.toml and to the project's own rows, and tries the planted faults in tests/faults/. Only a last line of SIGNOFF PASS is signed off. Today signoff/bioamp.toml ends in SIGNOFF OPEN, because the items in signoff/pending are open: start-up from supplies slower than 3 ms with en tied to VDD, the tail margin at ss_cold, whose bench cannot find the sixteen-unit pseudo-resistor's DC drift there, and the model's two rows at ss_cold, where the model bench cannot resolve the sixteen-unit pseudo-resistor's current. signoff runs no antenna rules, so `make antenna` (Magic's antenna check on every drawn cell, part of `make test`) stands in, and a 'tool:' row in signoff/pending says so.

The OTA and the CMFB are drawn by layout/core.py (`make layout`), and signoff/core.toml checks them: DRC in Magic and KLayout, LVS in netgen, capacitance extraction, the open-loop gain of the extracted OTA and a planted layout fault. It ends in SIGNOFF PASS. Every bench of signoff/bioamp.toml simulates these two cells from their extracted layout, and every other block from its schematic. The drawn areas, from signoff's figures in `signoff run signoff/core.toml`, are 43081 um2 for ota and 18720 um2 for cmfb. `make layout-png` draws doc/layout-ota.png and doc/layout-cmfb.png with KLayout's Python module ($PYTHON_EXE), and doc/notes/layout-core.md describes the layout and gives the figures measured on it.

The planted faults are: a CMFB whose sense inputs are swapped (caught by function_typical), the PMOS cascodes' gates taken from the source bias line vbp, which costs the OTA about 6 dB of open-loop gain (a0_db of the model bench falls from 93.2 to 87.0 dB at tt) and leaves the output common mode low after enable (caught by startup_enable), a watch whose 'above' comparator has half its sink, so it trips at rest (caught by no_trip_5khz), and, in signoff/core.toml, an input pair drain taken to the wrong fold node (caught by LVS). tests/test_antenna.py applies tests/faults/cmfb_gate_bus_long.patch, which draws the reset gate buses long again, and requires `make antenna` to fail.

## Model

model/bioamp.va is a Verilog-A model of the whole amplifier with the same pins, compiled by OpenVAF (`make model`, into build/model/bioamp.osdi) and loaded by every simulation through `[spice] osdi` in signoff/bioamp.toml. The model bench (bench/model.py, a command bench) characterises the blocks at each corner from the same netlists that signoff simulates, fits every parameter with bioamp/fit.py, runs the model and the transistors on the same 1 kHz tone and prints thd_error_db (row model_thd), and sweeps the model's input to 1% THD for dr_db (row dynamic_range, stretch). doc/datasheet.md describes what the model holds. `make records` runs the longer records on the model (THD against amplitude and frequency, recovery from an electrode step) with a few transistor points at each corner, and `make plots` draws them with the transistor curves into doc/plots/. The mechanism behind the THD at 1 kHz, and why the model is fitted as it is, are in doc/notes/model-thd-mechanism.md, model-output-stage.md, model-block-sweeps.md and model-abstol.md.

## Using it

The tools are ngspice, OpenVAF, `signoff`, GNU make and Python 3 with the packages in requirements.txt. On a fresh machine, run these two commands in a clone, in this order:

```
bash .ci/run      # installs the Python packages, then runs make test: layout, model, pytest, element benches, signoff run, the pending list
make              # the main job: netlists, layout and model, then every bench at tt with its table
```

The datasheet is doc/datasheet.md.

While designing, `make` runs every bench at tt and prints their tables, `make CORNER=ss_cold` another corner, and `signoff sim signoff/bioamp.toml tran --corner tt` a single bench. Two longer sweeps run outside CI and record failures too: `make crossings` (each block's shortest bench at the crossings of the supply, temperature and passive ranges, doc/notes/crossings.md), `make steps` (gain and THD after an electrode common-mode step, doc/notes/core-cm-step.md). `make tables` sweeps the kit's devices into the gm/ID tables in build/gmid/, which the sizes in spice/ quote. `make netlists` types out the capacitor arrays from sizing/caparray.py.

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block: ota, cmfb, bias, pseudores, resetswitch, reset, watch, capin, capfb, and the top level bioamp |
| bench/ | ngspice testbenches, the shared electrode, reference and load fixture, and the Python command benches (noise, headroom, model, records) |
| bioamp/ | measurement and fitting code (FFT gain and THD, settling, loop gain, noise integration, model fits, plots) and its pytest tests in tests/ |
| model/ | the Verilog-A model |
| sizing/ | gm/ID table sweeps and the capacitor-array generator |
| layout/ | the gdstk script that draws the OTA and CMFB, and the script for their pictures in doc/ |
| signoff/ | the configurations (bioamp, core), the locked limits and the pending list |
| doc/ | datasheet, design review table, the notes on each design failure met so far, and the curves in doc/plots/ |
