# Lobiq

Lobiq is one readout column of an infrared focal-plane array on SKY130. It reads sixteen detector
pixels, grouped in four quads that each share one buffered-direct-injection amplifier between
their four pixels (quad-share BDI), into a charge-sensitive master amplifier and a slave that
drives a 0.6 pF output bus, one pixel a clock at 5 MHz. The design aims at under 1 uW per pixel
with injection efficiency above 0.99. Every analog block is transistors on the SKY130 kit, and a
synthesisable SystemVerilog sequencer drives the switches through transistor line drivers.

```
 DCOM --detector--+-- Mint --+-- INT --TX--+                   +--TRACK0-- hold 0 --+
 (at VREF)        |   gate   | Cint 0.6 pF |                   |                    +--SEL-- slave --CS-- BUS
 10 Mohm, 1 pF   DET  AMP    +--RST-- VRST +-- COL -- master --+--TRACK1-- hold 1 --+  (flip-around)  0.6 pF
                  +-- test NMOS (ITEST mirror)  (Ca, MRST)
                  +-- branch of the quad's five-branch amplifier (reference branch on VREF)

 CLK, RST_N, TEST_REQ -- sequencer -- 43 line drivers -- RST, TX, MRST, TRACK, SEL, CS, CW, COL_HOLD,
                                                            TEST_EN, FRAME and VALID (pins)
 IBIAS, ITEST -- bias -- PBQ (quad tails), NBM (master), NBS (slave), TGATE (test gates), VCL (overflow)
```

## Results

The quad is drawn in Magic and every figure that involves it comes from its extracted layout. The
master, slave, bias block and line drivers are simulated from their schematics. The figures come
from the whole `signoff run signoff/column.toml` at the four corners of the locked limits file
(tt, ss_cold, ss_hot, ff_hot), which leaves its table in build/signoff/column/spec/table.md;
doc/datasheet.rst gives every corner. Rows not met, and parts not built yet, are listed in
signoff/pending, which holds two project rows: reads 0 and 1 of a frame against the line through
the other reads (first_read, at most 2 mV), at 4.34 mV at worst after six recorded attempts, and
the master's held noise (master_noise, at most 400 uV), at 740 uV at worst after four. Every row
of the specification is met.

| Row | Limit | Worst | View | Where |
|---|---|---|---|---|
| Injection efficiency | >= 0.99 | 0.9948 | extracted quad | ff_hot, 100 nA |
| Linearity | <= 1% of 1 V | 0.34% | extracted quads | ss_cold |
| Pixel offset (sigma, 30 samples) | <= 4 mV | 3.15 mV | extracted quad | tt |
| Test mode, first frame that VALID marks | <= 2% | 0.87% | extracted quads | ff_hot |
| Slave settling, 1 V to 1 mV | <= 200 ns | 139.9 ns | schematic | ss_cold |
| Power per pixel | <= 1 uW | 0.81 uW | extracted quads | tt |
| Injection loop phase margin | >= 45 degrees | 66.3 | extracted quad | ss_hot, 100 nA |
| Master phase margin | >= 60 degrees | 62.0 | schematic | ff_hot |
| Slave phase margin | >= 60 degrees | 79.8 | schematic | ss_cold |
| Column read error, tt | <= 5% of 1 V | 0.45% | extracted quads | tt |
| Column read error, every corner | <= 5% of 1 V | 1.80% | extracted quads | ss_hot |
| Model against transistors | <= 1% of 1 V | 0.143% | model against extracted quad | ff_hot |
| Sequencer bench failures and unknown outputs | 0 | 0 and 0 | RTL and column model in Icarus | |
| Sequencer setup and hold slack, 5% derate | >= 0 ns | 8.51 ns, 0.079 ns | routed (stock flow, sky130hd) | slow and fast |
| Sequencer routing violations | 0 | 0 | routed (stock flow, sky130hd) | |
| Slave wake (stretch) | <= 200 ns | 67.8 ns | schematic | ss_cold |
| Slave standby (stretch) | <= 50 nA | 3.0 nA | schematic | ff_hot |

The project holds rows of its own as well. In signoff/column.toml: the column draws 0.970 uW a
pixel at worst over the four corners (ff_hot, limit 1 uW, extracted quads), the neighbours of a
pixel at 1.5 uA read an efficiency of 0.9934 at least (limit 0.99), that pixel's INT stays at
0.267 V or above (limit 0 V), and the loop that holds the quad's tail has 61.5 degrees of phase
margin at least (limit 45), all on the extracted quad. COL stays within 16.0 mV of VCOL from CW's
rise, through the COL hold's release, to the start of clock 2 (limit 20 mV, master_wake,
schematic master, slave and bias), the master's middle read sits within 0.72 mV of the line
through its ends (limit 2 mV, master_step, schematic), reads 0 and 1 sit up to 4.34 mV off the
line through the other reads (limit 2 mV, pending), and the master holds 740 uV rms of noise in
phase B at ff_hot (limit 400 uV, noise_master, schematic, pending). signoff/crossings.toml holds
three cases found at the crossings of the supply, temperature and capacitor ranges (its own
corners), and signoff/quad.toml the quad's DRC, LVS and its efficiency row on the extracted layout
(60 um x 60 um at a 30 um pixel pitch). The power is 12.99 uW a column at tt and 15.52 uW at
ff_hot (`make power`): quads 3.51 and 4.11, master 3.89 and 4.84, slave 2.23 and 2.65, bias block
1.01 and 1.18, 43 line drivers 1.92 and 2.50, and the reference and bias pins the rest.

The column's real-number model (model/column.sv) takes its parameters from block runs at each
corner in the bench model_match, and the sequencer's power (43.4 uW at 5 MHz, fast corner, from
the flow's report) is listed apart from the column's, because one sequencer serves a whole
array. The read noise is estimated from .noise runs at about 3500 electrons rms at INT (ff_hot,
`make noise`), an estimate because ngspice has no periodic noise analysis. Planted faults, each
caught: a slave cascode gate on the wrong net (slave_settling), Ca drawn at half its area, which
nearly doubles the model's master gain (master_bow on master_step), VALID raised a frame early
(logic_bench), and a broken strap in the quad's layout (LVS).

## Set-up and use

The project needs ngspice, xschem, Icarus Verilog, Magic, OpenROAD with OpenROAD-flow-scripts in
`$FLOW_HOME` (and the Yosys it uses), GNU make, Python 3 with pytest and matplotlib
(Debian's python3-pytest and python3-matplotlib, which the Makefile installs when they are
missing), the SKY130 kit under `$PDK_ROOT`, and `signoff`, the sign-off command of this
workplace, which judges every row of the specification. Only a run whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending
list.

```
make column     # the column bench at the typical corner, and doc/column_tt.png
make test       # unit tests, then signoff run on signoff/column.toml, quad.toml and crossings.toml
```

The quad's layout is built by `make layout` (Magic, into build/layout) before any bench that holds
a quad. CI runs `bash .ci/run`, which installs what it needs, runs `make test` and prints its own
CPU time. A whole CI run on a clean clone with an empty HOME took 17.9 minutes on eight cores and
112.4 CPU-minutes (`/usr/bin/time`, commit 9336eef), of which the rows of column.toml took
15.7 minutes, the column bench 14.5 to 15.5 of them, and the planted faults 47 s; quad.toml and
crossings.toml ended in `SIGNOFF PASS` and column.toml in `SIGNOFF OPEN`, whose only open items
are the two pending rows. On two cores it would take about an hour.
Targets outside CI, each with its results in doc/design_notes.rst or doc/datasheet.rst:

| Target | Runs |
|---|---|
| `make extra` | the ITEST regulator's loop, the master's phase-B step and the line driver at every corner |
| `make crossings` | each block's shortest bench at the four crossings of signoff/crossings.toml |
| `make column_crossing` | the whole column at ff, 1.62 V, 70 C |
| `make mismatch` | the offset with a second draw of 30 samples, the efficiency spread at 100 nA |
| `make recovery` | a pixel back at 200 nA after 1.5 uA, read in the two frames after |
| `make powerup` | the column from a 1 us ramp of its supplies with no operating point, RST_N held 35 us, at ss_hot |
| `make layout_png` | doc/quad_layout.png from the drawn quad |
| `make flow` | the sequencer through the stock OpenROAD flow (also in CI, as the bench sequencer_flow) |
| `make records` | model_match at every corner, then the model's transfer curve from 0 to 450 nA and a hundred frames with a mode change |
| `make power` | the column's power by block at tt and ff_hot |
| `make noise` | the read-noise estimate from .noise runs at every corner |
| `make timing_png`, `make efficiency_png`, `make transfer_png` | the datasheet's timing diagram, efficiency against current and transfer curve (after `make records` and `make column`) |

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: pixel (inside quad), quad, bias, master, slave, line_driver |
| layout/ | quad.tcl, the Magic script that draws the quad |
| spice/ | column.spice, the column as a SPICE subcircuit above the leaf cells |
| rtl/ | sequencer.sv |
| model/ | column.sv, the real-number model of the column, which instantiates the sequencer |
| flow/ | the sequencer's configuration, constraints and script for the stock OpenROAD flow |
| benches/ | ngspice decks, one per bench, the detector model, the sequencer's cosimulation wrapper and bench |
| measure/ | the arithmetic that turns a bench's waveforms and reports into figures, the model's parameters, and the split of the quad's loops |
| tests/ | tests of that arithmetic and of the loop split, the planted faults (tests/faults) |
| signoff/ | the sign-off configurations (column, quad, crossings), the locked limits and the pending list |
| doc/ | datasheet, design review, design notes, plots |
