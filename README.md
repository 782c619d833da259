# Biopotential amplifier for SKY130

This IP is the analog front end of a wearable cardiac and muscle-monitoring chip. It is an AC-coupled, capacitive-feedback amplifier with a fully differential output, 40 dB of gain and at most 6 uVrms of input noise, and it drives the chip's SAR converter from one 1.7 V to 1.9 V supply between 0 C and 70 C, with no trim. The input capacitors block the electrodes' DC offset, the capacitor ratio sets the gain, and PMOS pseudo-resistors across the feedback capacitors give the DC path and a high-pass corner well below 1 Hz. The OTA is a fully differential, current-scaled folded cascode: each cascode branch carries about a tenth of an input device's current, so nearly all of the current goes into the weak-inversion PMOS input pair, which dominates the noise, while the long NMOS sinks keep the output resistance and the open-loop gain high (93.2 dB at tt on the schematic, from the ota_open bench of `make elements`).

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
| inp, inn | input | Electrode inputs, AC-coupled, DC level anywhere from 0 V to VDD |
| outp, outn | output | Differential output, common mode VDD/2, for a 10 pF load on each pin |
| iref | input | Reference current, 1 uA into the pin |
| en | input | Enable, active high. Each rising edge runs the reset of the summing nodes. With en tied to VDD the amplifier starts from linear supply ramps of 2 ms or faster to full scale. With a slower or exponentially settling supply, en must rise after the supply has settled (doc/notes/aux-reset-slow-supply.md). |
| vdd, vss | supply | 1.7 V to 1.9 V, and ground |

## Results

Every figure below comes from the schematic (hand-written SPICE with estimated wire loads, no layout yet), from the run `signoff run signoff/bioamp.toml` of 2026-12-25 on this revision, read from its build/signoff/bioamp/spec/values.csv. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, 0 C, high R and C) and ff_hot (ff, 1.9 V, 70 C, low R and C). Rows with mismatch use 30 fixed seeds.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Gain, 10 mVpp at 1 kHz, transient (dB) | 39.5 to 40.5 | 39.91 | 39.91 | 39.89 | tran |
| Midband gain at 1 kHz (dB) | 39.5 to 40.5 | 39.90 | 39.93 | 39.89 | ac |
| Upper -3 dB corner (kHz) | at least 5 | 11.1 | 11.9 | 10.1 | ac |
| THD, 10 mVpp at 1 kHz (dBc) | at most -60 | -89.6 | -90.7 | -85.0 | tran |
| Input noise, 10 Hz to 5 kHz (uVrms) | at most 6 | 3.66 | 3.20 | 4.37 | noise |
| CMRR at 50 Hz, worst of 30 samples (dB) | at least 50 | 59.1 | | | cmrr |
| Supply current, iref included (uA) | at most 60 | 21.6 | | | idd |
| Tail margin, worst of 30 samples (mV) | at least 0 | | 16.6 | | headroom |
| Differential loop phase margin (deg) | at least 55 | 90.6 | 90.9 | 90.5 | loop_dm |
| Common-mode loop phase margin (deg) | at least 55 | 76.6 | 76.1 | 76.3 | loop_cm |
| Settling after a 2 ms supply ramp, worst electrode level (us) | at most 500 | 95 | 123 | 77 | ramp |
| Settling after enable, worst electrode level (us) | at most 200 | 73 | 81 | 67 | enable |
| High-pass corner (Hz), stretch | at most 1 | 0.012 | | | ac |
| Model THD against transistors (dB) | at most 3 | not built | | | model |
| Dynamic range on the model (dB), stretch | at least 66 | not built | | | model |

The noise figure adds 4kT Re(Y) of the pseudo-resistor and the open reset switch at each summing node, referred through Cin, to what ngspice reports, because ngspice's BSIM4 gives those devices far less noise than that at zero bias. At ss_cold Newton's method finds no operating point for the pseudo-resistors, so the small-signal benches there start from 500 us of start-up transient, which leaves the stacks' inner nodes unsettled. The noise bench's amplifier deck starts that way at every corner, and its pseudo-resistor term comes from a separate replica deck. The gain, bandwidth, phase margins and noise hardly depend on them, but the high-pass corner does, so it is printed at every corner and judged at tt only, as the specification sets it.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). It runs every bench at the three corners and with mismatch, holds each figure to the specification's locked limits in signoff/bioamp.limits.toml and to the project's own rows, and tries the planted faults in tests/faults/. Only a last line of SIGNOFF PASS is signed off. Today signoff/bioamp.toml ends in SIGNOFF OPEN, because the items in signoff/pending are open: the Verilog-A model with its row and its fault, the datasheet, THD at 10 Hz over mismatch at ff_hot, THD at 1 kHz over mismatch at ff, 1.7 V, 70 C, and start-up from supplies slower than 2 ms with en tied to VDD.

The OTA and the CMFB are drawn by layout/core.py (`make layout`), and signoff/core.toml checks them: DRC in Magic and KLayout, LVS in netgen, capacitance extraction, the open-loop gain of the extracted OTA and a planted layout fault. It ends in SIGNOFF PASS. Every bench of signoff/bioamp.toml simulates these two cells from their extracted layout, and every other block from its schematic. The drawn areas, from signoff's figures in `signoff run signoff/core.toml`, are 36169 um2 for ota and 13615 um2 for cmfb. `make layout-png` draws doc/layout-ota.png and doc/layout-cmfb.png with KLayout's Python module ($PYTHON_EXE), and doc/notes/layout-core.md describes the layout and gives the figures measured on it.

## Using it

The tools are ngspice, `signoff`, GNU make and Python 3 with the packages in requirements.txt. On a fresh machine these two commands do all the set-up and checking:

```
bash .ci/run      # installs the Python packages, then runs make test
make test         # layout, pytest, element benches at every corner, signoff run, the pending list
```

While designing, `make` runs every bench at tt and prints their tables, `make CORNER=ss_cold` another corner, and `signoff sim signoff/bioamp.toml tran --corner tt` a single bench. Three longer sweeps run outside CI and record failures too: `make crossings` (each block's shortest bench at the crossings of the supply, temperature and passive ranges, doc/notes/crossings.md), `make steps` (gain and THD after an electrode common-mode step, doc/notes/core-cm-step.md)  `make tables` sweeps the kit's devices into the gm/ID tables in build/gmid/, which the sizes in spice/ quote. `make netlists` types out the capacitor arrays from sizing/caparray.py.

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block: ota, cmfb, bias, pseudores, resetswitch, reset, capin, capfb, and the top level bioamp |
| bench/ | ngspice testbenches, the shared electrode, reference and load fixture, and the Python command benches (noise, headroom) |
| bioamp/ | measurement code (FFT gain and THD, settling, loop gain, noise integration) and its pytest tests in tests/ |
| sizing/ | gm/ID table sweeps and the capacitor-array generator |
| layout/ | the gdstk script that draws the OTA and CMFB, and the script for their pictures in doc/ |
| signoff/ | the configurations (bioamp, core), the locked limits and the pending list |
| doc/ | design review table and the notes on each design failure met so far |
