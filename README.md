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

Figures are from the schematic (no block is drawn yet), simulated by `signoff run
signoff/column.toml` at the corners of the locked limits file; the table is the run's
spec/table.md and is repeated with its conditions in doc/datasheet.rst. Rows not met, and parts not
built yet, are listed in signoff/pending.

| Row | Limit | Worst (schematic) | Where |
|---|---|---|---|
| Injection efficiency | >= 0.99 | 0.9927 | ff_hot, 300 nA |
| Linearity | <= 1% of 1 V | see doc/datasheet.rst | |
| Pixel offset (sigma, 30 samples) | <= 4 mV | 2.39 mV | tt |
| Test mode | <= 2% | 0.89% | ss_cold |
| Slave settling, 1 V to 1 mV | <= 200 ns | 144.9 ns | ss_cold |
| Power per pixel | <= 1 uW | 0.576 uW | tt |
| Injection loop phase margin | >= 45 degrees | 58.8 | ff_hot, 100 nA |
| Master phase margin | >= 60 degrees | 63.8 | ss_cold |
| Slave phase margin | >= 60 degrees | 82.4 | ff_hot |
| Column read error, tt | <= 5% of 1 V | 0.71% | tt |
| Slave wake (stretch) | <= 200 ns | 144.0 ns | ss_cold |
| Slave standby (stretch) | <= 50 nA | 35.3 nA | ss_hot |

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
