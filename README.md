# Biopotential amplifier for SKY130

This IP is the analog front end of a wearable cardiac and muscle-monitoring chip. It is an AC-coupled, capacitive-feedback amplifier with a fully differential output, 40 dB of gain and at most 6 uVrms of input noise, and it drives the chip's SAR converter from one 1.7 V to 1.9 V supply between 0 C and 70 C, with no trim. The input capacitors block the electrodes' DC offset, the capacitor ratio sets the gain, and PMOS pseudo-resistors across the feedback capacitors give the DC path and a high-pass corner of at most 1 Hz at every corner (0.62 Hz at ff_hot, where they conduct most). The OTA is a fully differential, current-scaled folded cascode: each cascode branch carries about a tenth of an input device's current, so nearly all of the current goes into the weak-inversion PMOS input pair, which dominates the noise, while the long NMOS sinks keep the output resistance and the open-loop gain high (93.2 dB at tt on the schematic, from the ota_open bench of `make elements`). A watch (spice/watch.spice) looks at the OTA's gates and runs the reset again by itself when an electrode overload leaves the loop or the input common mode lost, so the outputs come back within about 10 ms instead of seconds to hours.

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
| outp, outn | output | Differential output, common mode VDD/2, for a 10 pF load on each pin |
| iref | input | Reference current, 1 uA into the pin |
| en | input | Enable, active high. Each rising edge runs the reset of the summing nodes, and the watch runs the same reset by itself after an overload. With en tied to VDD the amplifier starts from linear supply ramps of 2 ms or faster to full scale. With a slower or exponentially settling supply, en must rise after the supply has settled (doc/notes/aux-reset-slow-supply.md). |
| vdd, vss | supply | 1.7 V to 1.9 V, and ground |

## Results

The figures below are signoff's own table from `make signoff` (`signoff run signoff/bioamp.toml`) of 2026-12-25 at 21:27 UTC on commit 4fb0046, on the design of this revision. The datasheet, doc/datasheet.md, gives them by corner with the curves and the application notes. The OTA and the CMFB are simulated from their extracted layout (capacitance only) and every other block from its schematic with estimated wire loads between blocks, which signoff's table calls "on the schematic" because part of the circuit is still schematic. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, 0 C, high R and C) and ff_hot (ff, 1.9 V, 70 C, low R and C). Rows with mismatch use 30 fixed seeds. The last six rows are the project's own.

| Row | Limit | Worst | Where | Range | Bench |
|---|---|---|---|---|---|
| Gain, 10 mVpp at 1 kHz, transient, tt alone (dB) | 39.5 to 40.5 | 39.90 | tt | | tran |
| Gain, 10 mVpp at 1 kHz, transient (dB) | 39.5 to 40.5 | 39.89 | ff_hot | 39.89 to 39.91 | tran |
| Midband gain at 1 kHz (dB) | 39.5 to 40.5 | 39.88 | ff_hot | 39.88 to 39.92 | ac |
| Upper -3 dB corner (kHz) | at least 5 | 9.79 | ff_hot | 9.79 to 11.50 | ac |
| THD, 10 mVpp at 1 kHz (dBc) | at most -60 | -85.2 | ff_hot | -89.8 to -85.2 | tran |
| Input noise, 10 Hz to 5 kHz (uVrms) | at most 6 | 4.41 | ff_hot | 3.24 to 4.41 | noise |
| CMRR at 50 Hz, worst of 30 seeds at tt (dB) | at least 50 | 59.5 | tt seed 4 | 59.5 to 71.4 | cmrr |
| Supply current at tt, iref included (uA) | at most 60 | 24.4 | tt | | idd |
| Tail margin, worst of 30 seeds at ss_cold (mV) | at least 0 | 55.5 | ss_cold seed 18 | 55.5 to 73.8 | headroom |
| Differential loop phase margin (deg) | at least 55 | 90.4 | ff_hot | 90.4 to 90.7 | loop_dm |
| Common-mode loop phase margin (deg) | at least 55 | 74.6 | ss_cold | 74.6 to 76.3 | loop_cm |
| Settling after a 2 ms supply ramp, electrodes at 0, VDD/2, VDD (us) | at most 500 | 122 | ss_cold, VDD | 77 to 122 | ramp |
| Settling after enable, electrodes at 0, VDD/2, VDD (us) | at most 200 | 84 | ss_cold, VDD/2 | 69 to 84 | enable |
| High-pass corner at tt (Hz), stretch | at most 1 | 0.012 | tt | | ac |
| Model THD against transistors at 1 kHz (dB) | at most 3 | 1.84 | tt | 1.07 to 1.84 | model |
| Dynamic range on the model (dB), stretch | at least 66 | 66.8 | ff_hot | 66.8 to 75.1 | model |
| THD at 1 kHz, worst of 30 seeds at tt (dBc) | at most -60 | -77.6 | tt seed 15 | -94.1 to -77.6 | tran |
| Gain at 1 kHz, worst of 30 seeds at tt (dB) | 39.5 to 40.5 | 39.90 | tt seed 20 | 39.90 to 39.91 | tran |
| Differential offset after the reset, worst of 30 seeds at tt (mV) | at most 20 | 1.30 | tt seed 21 | 0.01 to 1.30 | tran |
| Output common mode against VDD/2, worst of 30 seeds at tt (mV) | at most 10 | 5.48 | tt seed 10 | 0.07 to 5.48 | tran |
| THD, 10 mVpp at 10 Hz (dBc) | at most -60 | -64.4 | ff_hot | -93.2 to -64.4 | tran10 |
| THD at 10 Hz, worst of 30 seeds at ff_hot (dBc) | at most -60 | **-48.3, missed** | ff_hot seed 17 | -61.6 to -48.3 | tran10 |

The model's figures come from the model bench, which fits the model at each corner and compares its THD with the transistors' on a tone raised over a quarter period (-92.6, -90.1 and -89.9 dBc on transistors against -94.5, -91.2 and -88.4 dBc on the model at tt, ss_cold and ff_hot). Its dynamic range uses the model's own integrated noise (3.20, 2.98 and 3.60 uVrms), which is lower than the noise row's. At ss_cold it rests on an extrapolated swing limit, and the transistors there reach 1% THD between 10 and 20 mVpp against the model's 47.9 mVpp, so the 75.1 dB at ss_cold is not credible (doc/datasheet.md lists where the model does not hold). The THD row at 10 Hz over mismatch is missed and listed in signoff/pending, with start-up from supplies slower than 2 ms with en tied to VDD and THD at 1 kHz over mismatch at the crossing ff, 1.7 V, 70 C (doc/notes/crossings.md). The drawn core alone, in `signoff run signoff/core.toml`, gives an open-loop gain of 93.17, 93.13 and 91.44 dB at tt, ss_cold and ff_hot.

The noise figure adds 4kT Re(Y) of the pseudo-resistor and the open reset switch at each summing node, referred through Cin, to what ngspice reports, because ngspice's BSIM4 gives those devices far less noise than that at zero bias. Where Newton's method finds no operating point (at ss_cold for the pseudo-resistors, and at every corner since the watch closes a loop through the reset timer), the small-signal benches start from 20 ms of start-up transient, which settles every figure but the high-pass corner at ss_cold; doubling it moved the figures by less than 0.03 dB, 0.001 uVrms or 0.7 us (doc/notes/meas-operating-point-transient.md). They print op_transient, the number of operating points that came from it. The noise bench's amplifier deck starts that way at every corner, and its pseudo-resistor term comes from a separate replica deck. The transient benches resolve currents to 1e-15 A and the small-signal benches to 1e-18 A (doc/notes/meas-transient-abstol.md). The headroom bench reads the tail current from the OTA's own supply current, with the tail on and with its gate at VDD (doc/notes/meas-headroom-supply.md).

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
