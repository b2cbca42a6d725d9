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

 CLK, RST_N, TEST_REQ -- sequencer -- 40 line drivers -- RST, TX, MRST, TRACK, SEL, CS, CW, TEST_EN
 IBIAS, ITEST -- bias -- PBQ (quad tails), IBIAS line (master and slave), TGATE (test gates)
```

## Results

Every figure below is from the schematic netlists (no block is drawn yet), simulated by the
whole `signoff run signoff/column.toml` at the four corners of the locked limits file (tt,
ss_cold, ss_hot, ff_hot). The run leaves its table in build/signoff/column/spec/table.md, and
doc/datasheet.rst gives every corner. Rows not met, and parts not built yet, are listed in
signoff/pending.

| Row | Limit | Worst (schematic) | Where |
|---|---|---|---|
| Injection efficiency | >= 0.99 | 0.9927 | ff_hot, 300 nA |
| Linearity | <= 1% of 1 V | 0.26% | ff_hot |
| Pixel offset (sigma, 30 samples) | <= 4 mV | 3.08 mV | tt |
| Test mode | <= 2% | 0.89% | ss_cold |
| Slave settling, 1 V to 1 mV | <= 200 ns | 131.9 ns | ss_cold |
| Power per pixel | <= 1 uW | 0.60 uW | tt |
| Injection loop phase margin | >= 45 degrees | 58.8 | ff_hot, 100 nA |
| Master phase margin | >= 60 degrees | 63.3 | ff_hot |
| Slave phase margin | >= 60 degrees | 82.0 | tt |
| Column read error, tt | <= 5% of 1 V | 0.47% | tt |
| Column read error, every corner | <= 5% of 1 V | 1.82% | ff_hot |
| Model against transistors | <= 1% of 1 V | not built | |
| Sequencer bench failures and unknown outputs | 0 | 0 and 0 | Icarus |
| Sequencer slack and routing | >= 0 ns, 0 | not built | |
| Slave wake (stretch) | <= 200 ns | 77.5 ns | ff_hot |
| Slave standby (stretch) | <= 50 nA | 31.1 nA | ss_hot |

## Set-up and use

The project needs ngspice, xschem, Icarus Verilog, GNU make, Python 3 with pytest and matplotlib
(Debian's python3-pytest and python3-matplotlib, which the Makefile installs when they are
missing), the SKY130 kit under `$PDK_ROOT`, and `signoff`, the sign-off command of this
workplace, which judges every row of the specification. Only a run whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending
list.

```
make column     # the column bench at the typical corner, and doc/column_tt.png
make test       # unit tests of the measurements, then signoff run signoff/column.toml
```

`make extra` runs the benches that no row judges (the ITEST regulator's loop, the master's
phase-B step and the line driver) at every corner. CI does not run it.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: pixel (inside quad), quad, bias, master, slave, line_driver |
| spice/ | column.spice, the column as a SPICE subcircuit above the leaf cells |
| rtl/ | sequencer.sv |
| benches/ | ngspice decks, one per bench, the detector model, the sequencer's cosimulation wrapper and bench |
| measure/ | the arithmetic that turns a bench's waveforms into figures |
| tests/ | tests of that arithmetic |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, design notes, plots |
