Lobiq readout column
====================

Lobiq reads one column of sixteen infrared detector pixels on SKY130. The pixels are grouped in
four quads. Each quad shares one five-branch differential amplifier between its four pixels (one
reference branch on VREF and one branch per pixel), which holds every detector at VREF by driving
the gate of the pixel's injection transistor, so the detector current is integrated on the
pixel's 0.6 pF MIM capacitor with little loss to the detector's own shunt. At the end of its 2 us
window each pixel's charge is moved onto the charge-sensitive master, sampled on one of two hold
capacitors, and driven onto the 0.6 pF bus by the slave, which flips the hold capacitor into its
own feedback. One pixel is read per clock at 5 MHz, and the master and slave sleep while no pixel
is read.

The quad is drawn and every figure that involves it comes from its extracted layout, with the
wiring capacitance that signoff extracts. The master, the slave, the bias block and the line
drivers are simulated from their schematics. Unless a figure says otherwise it comes from the
whole ``signoff run signoff/column.toml`` at the corners of the locked limits file: tt (1.8 V,
27 C), ss_cold (1.62 V, 0 C), ss_hot (1.62 V, 70 C) and ff_hot (1.98 V, 70 C), with resistors and
capacitors high at ss and low at ff. The run leaves the full table in
build/signoff/column/spec/table.md.

Block diagram
-------------

::

                     four quads, each a 2 x 2 tile of pixels around one shared amplifier
     DET[k] --+--> Mint --> INT (Cint) --TX--+
              |    ^                          |
     VREF ----+-> amplifier (5 branches)     COL --> master (Ca) --MOUT--> slave --CS--> BUS (0.6 pF)
     VRST --RST--> INT                        |     |                       |  (two hold capacitors,
     ITEST --> bias block --> TGATE, PBQ, VCL,      VCOL                    |   TRACK and SEL)
     IBIAS --/                NBM, NBS                                      |
     CLK, RST_N, TEST_REQ --> sequencer --> 43 line drivers --> RST, TX, MRST, TRACK, SEL, CS, CW,
                                                                COL_HOLD, TEST_EN, FRAME, VALID

The sequencer is synthesised logic on VDDD. Each of its outputs reaches the column through a line
driver that makes the true and complement levels with break-before-make edges.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - analog supply, 1.62 to 1.98 V
   * - VDDD
     - supply
     - sequencer supply
   * - DET0 .. DET15
     - analog in
     - detector contacts, indexed by read order; read k is pixel k div 4 of quad k mod 4
   * - DCOM
     - analog
     - detector common, biased at VREF's voltage
   * - BUS
     - analog out
     - column output, 0.6 pF bus, driven while CS is asserted
   * - IBIAS
     - current in
     - 100 nA bias reference
   * - ITEST
     - current in
     - test current, mirrored 1:1 into each pixel in test mode; the pin is held at VREF
   * - VREF
     - reference
     - 0.25 V, detector bias; also sinks the 100 nA of the overflow replica in the bias block
   * - VRST
     - reference
     - 1.60 V, pixel reset level; sources the detector current while a pixel is in reset
   * - VCOL
     - reference
     - 0.93 V, master and slave reference (low impedance)
   * - CLK
     - digital in
     - 5 MHz bench clock
   * - RST_N
     - digital in
     - asynchronous reset of the sequencer, active low; after power-up held low for at least
       35 us once the supply is at its level (Start-up)
   * - TEST_REQ
     - digital in
     - test-mode request, taken at clock 20 of a frame
   * - FRAME
     - digital out
     - asserted in clock 3 of every frame, while the bus holds read 0
   * - VALID
     - digital out
     - asserted for a frame whose sixteen reads are good, set at the start of clock 3

Frame
-----

A frame is 40 clocks of 200 ns. Phase A is the first half of a clock and phase B the second.
After RST_N is released the sequencer synchronises it in two clocks and starts its counter at
clock 20 with every pixel in reset, so the first frame is whole.

.. list-table::
   :header-rows: 1

   * - Signal
     - Asserted
   * - CW (master and slave awake)
     - clocks 0 to 18
   * - COL_HOLD (COL held at VCOL)
     - clocks 19 to 39 and 0
   * - MRST (master reset)
     - always, except phase B of clocks 2 to 17
   * - TX of read k
     - phase B of clock 2 + k
   * - TRACK[k mod 2]
     - clock 2 + k
   * - SEL[k mod 2]
     - clock 3 + k, and SEL[1] in clock 2
   * - CS (bus driven)
     - clocks 2 to 18; read k is on the bus in clock 3 + k
   * - RST of read k
     - from the start of clock 3 + k to the start of phase B of clock (k - 8) mod 40
   * - TEST_EN
     - TEST_REQ registered at clock 20
   * - FRAME
     - clock 3
   * - VALID
     - from the start of clock 3 for 40 clocks, except in void frames

.. image:: timing.png

One frame of the sequencer with TEST_REQ raised in clock 8 (``make timing_png``: Icarus, RTL).
TEST_EN follows at clock 20, and the next frame is void.

In clock 2 the slave drives the bus with hold 1, which still holds read 15 of the previous frame,
so that read 0 reaches the bus by a swap of holds with CS already closed, as every later read does.
The bus is valid only in clocks 3 to 18. Each hold joins MOUT for the whole clock of its read, so
it is reset with the master in phase A and every transfer starts from the same hold charge, not
from the read that the hold carried two clocks before.

Each pixel integrates for exactly 10 clocks (2 us). The bus holds

    V(BUS) = VCOL + (Cint / Ca)(VCOL - VRST) + Iph Tw / Ca

with Tw the window plus the 100 ns transfer and Cint the whole capacitance of the drawn pixel's INT
(its 0.6 pF MIM and about 41 fF of wiring), which Ca matches. The bus spans 0.26 V (dark) to
1.23 V at 300 nA at tt and 1.37 V at ff_hot with low MIM (column bench), so the top read stays
0.25 V under the lowest supply. The master and slave benches step to 1.44 V, which leaves room
for a pixel whose INT carries less wiring.

FRAME marks the clock in which the bus holds read 0. VALID changes only at the start of that clock
and then holds for the whole frame, so it qualifies the sixteen reads on the bus in clocks 3 to 18.
It is deasserted in reset and until the first clock 3, and for the first VOID_FRAMES frames after
RST_N is released or TEST_EN changes. A TEST_EN change at clock 20 voids the frames from the next
clock 3, 23 clocks later. The number of void frames is the sequencer parameter VOID_FRAMES (0 to
3), which is 1: after TEST_EN rises the first window opens 2.5 us later, too early at every
corner, and the window of the next frame opens 10.5 us later, when an unbonded pixel has settled
at every corner (see Test mode).

Quad
----

Each pixel branch of the amplifier is a PMOS input (pfet_01v8_hvt, 16 um2) with its gate on DET
and an NMOS load with a cascode, and the reference branch is the same with its gate on VREF. The
quad's tail is held by a loop: a shunt NMOS on TAIL, whose gate is the reference branch's output,
takes what the five branches leave of six bias units. Every load mirrors a
fixed bias of about 20 nA, so the reference branch carries exactly that current and TAIL sits at
VREF plus one input's source-gate voltage. A pixel branch that draws more, because its DET is far
below VREF, takes the extra current from the shunt's reserve, and the tail voltage, and with it
every other branch, stays where it was. A 25 um2 MIM capacitor from TAIL to the shunt's gate keeps
the loop stable (tail_pm_deg, at least 61 degrees).

Each pixel also has an overflow NMOS from VDD into INT. Its gate is the line VCL from the bias
block, where a replica diode on VREF sets it, so the device conducts little until INT comes within
about 0.2 V of DET. A pixel far over range lets its DET fall below VREF, while its overflow device
keeps INT above DET and its neighbours read as before (quad_overrange).

At the end of a 300 nA window INT sits at 0.67 V at tt, 0.76 V at ss_cold and 0.55 V at ff_hot
(low MIM), from VRST = 1.6 V (quad_efficiency, extracted quad). At tt the tail carries 325 nA,
of which the shunt takes 226 nA, and the loads' bias 20 nA (operating point, schematic quad).

Master and slave
----------------

The master is a two-stage amplifier with an NMOS input pair in weak inversion, cascodes on the
pair's drains, and a Miller capacitor of about 0.19 pF that returns from the output to the source
of the cascode on the X side. Its class-AB output NMOS gate G2 rides on a 0.1 pF capacitor from the
first stage's output X and is refreshed in every reset through 0.3 Mohm from a decoupled bias
level VQ, which with the capacitor gives the reset loop a zero. Fourteen tail units run whenever
the master is awake and twelve more only in phase B, where the transfer needs the speed. Ca, from
COL to MOUT, is one MIM square sized to the drawn pixel's whole INT capacitance, Cint with its
wiring.

The master sleeps and wakes in reset. While CW is low, switches in the supply paths of the first
stage and of both output devices stop their currents and cut the cascodes from X and D, so X, D
and G2 stay near their working levels, and the VCAS and VQ stack stays on (0.14 uA). The
sequencer's COL_HOLD line holds COL at VCOL through a low-Vt transmission gate from clock 19
through clock 0, and lets go at the start of clock 1, a clock after CW rises and a clock before
the first transfer, so the awake master's reset loop alone sets COL. COL stays within 10.8 to
16.0 mV of VCOL from CW's rise to the start of clock 2 (master_wake, schematic master, slave and
bias). The master draws 5.33 uA awake and 0.14 uA asleep at tt, and 5.64 and 0.14 uA at ff_hot,
in the same bench.

The slave holds each read on one of two hold capacitors and flips it into its own feedback, so its
inverting input stays at VCOL. The master and slave take their tails from bias lines of their own,
NBM and NBS, so neither one's tail switch kicks the other's bias. It sleeps with the master and is in reset, a follower of VCOL,
until CS closes in clock 2. While CW is low, switches stop its tail and boosters and open the
refresh paths of the booster gates, which keep their working levels through the sleep.

Performance
-----------

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - View
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - Injection efficiency, least of 100 / 200 / 300 nA
     - >= 0.99
     - extracted quad
     - 0.9955
     - 0.9960
     - 0.9958
     - 0.9948
   * - Injection loop phase margin, least (degrees)
     - >= 45
     - extracted quad
     - 67.3
     - 67.8
     - 66.3
     - 66.4
   * - Tail loop phase margin, least (degrees)
     - >= 45
     - extracted quad
     - 63.4
     - 65.0
     - 66.0
     - 61.5
   * - Pixel offset sigma, 30 samples (mV)
     - <= 4
     - extracted quad
     - 3.15
     - not run
     - not run
     - not run
   * - Test-mode error at 200 nA, first frame that VALID marks (%)
     - <= 2
     - extracted quads, schematic bias
     - 0.84
     - 0.72
     - 0.76
     - 0.87
   * - Neighbours' least efficiency, one pixel at 1.5 uA
     - >= 0.99
     - extracted quad
     - 0.9938
     - 0.9944
     - 0.9945
     - 0.9934
   * - Lowest INT of the pixel at 1.5 uA (V)
     - >= 0
     - extracted quad
     - 0.270
     - 0.273
     - 0.280
     - 0.267
   * - Master phase margin, lesser of two phases (degrees)
     - >= 60
     - schematic
     - 70.3
     - 75.3
     - 76.4
     - 62.0
   * - Slave phase margin (degrees)
     - >= 60
     - schematic
     - 80.0
     - 79.8
     - 80.0
     - 80.4
   * - Slave settling, 1 V to 1 mV (ns)
     - <= 200
     - schematic
     - 128.1
     - 139.9
     - 139.1
     - 139.7
   * - Column read error (% of 1 V)
     - <= 5
     - extracted quads
     - 0.45
     - 1.78
     - 1.80
     - 1.28
   * - Column nonlinearity (% of 1 V)
     - <= 1
     - extracted quads
     - 0.04
     - 0.34
     - 0.19
     - 0.15
   * - Power per pixel (uW)
     - <= 1 (tt: specification; every corner: project row)
     - extracted quads
     - 0.81
     - 0.68
     - 0.72
     - 0.97
   * - Slave wake (ns, stretch)
     - <= 200
     - schematic
     - 41.2
     - 67.8
     - 42.3
     - 60.2
   * - Slave standby (nA, stretch)
     - <= 50
     - schematic
     - 2.4
     - 2.4
     - 2.7
     - 3.0
   * - COL's excursion from VCOL from CW's rise to the start of clock 2 (mV, project row)
     - <= 20
     - schematic master, slave, bias
     - 10.8
     - 13.6
     - 14.3
     - 16.0
   * - Reads 0 and 1 against the line through reads 2 to 15 (mV, project row, pending)
     - <= 2
     - extracted quads
     - 0.48
     - 4.34
     - 2.61
     - 1.00
   * - Master's middle read against the line through its ends (mV, project row)
     - <= 2
     - schematic
     - 0.35
     - 0.65
     - 0.60
     - 0.72
   * - Master's held noise in phase B (uV rms, project row, pending)
     - <= 400
     - schematic
     - 550
     - 347
     - 440
     - 740
   * - Model against transistors, INT at the end of the window (% of 1 V)
     - <= 1
     - model against the extracted quad
     - 0.038
     - 0.045
     - 0.028
     - 0.143

The logic rows have no corner. The sequencer's self-checking bench (Icarus, RTL, with the column
model; ``signoff run``) found no failure and no unknown output, and the sequencer's flow figures
are under Power below.

The column figures come from two frames of the whole column with its sequencer cosimulated in
Icarus, its four quads extracted, and sixteen detector currents from 100 to 300 nA, 13.3 nA apart,
in an order that alternates low and high currents from read to read. "Extracted quads" in the
View column means that every quad is the extracted layout and the other blocks are schematics.
The column bench took 14.5 to 15.5 minutes of analysis a corner in the CI run behind these
figures (commit 9336eef), four corners at a time on eight cores. The pixel offset row is judged at tt with 30 fixed-seed samples, and the
other corners were not run with mismatch.

At the two slow corners the bus leans toward mid-range for the brightest and dimmest reads, by up
to 17 mV for reads 0 and 1 (100 and 300 nA), so reads 0 and 1 sit up to 4.34 mV (ss_cold) off the
line through the later reads, and the project row first_read (at most 2 mV) is not met and stands
on the pending list with the figures above. Over all sixteen reads the nonlinearity is 0.34% at
worst. The whole column at ff, 1.62 V, 70 C, a crossing that no CI corner holds, read 0.97% read
error, 0.20% nonlinearity and 1.83 mV on reads 0 and 1 (``make column_crossing``, extracted quads)
before the master was rebuilt; it was not rerun.

The rows of the crossings configuration (``signoff run signoff/crossings.toml``) hold three cases
found at the crossings of the supply, temperature and capacitor ranges, on the master, the slave
and the extracted quad, with their figures from ``signoff run signoff/crossings.toml`` after the
master's rebuild. The design notes give the
figures of ``make crossings`` from before the master's sleep was reworked; it was not rerun.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Crossing
   * - Master's middle read against the line through its two ends (mV)
     - <= 2
     - 0.59
     - ss_cold_lowcap
   * - Slave's bus span error between holds 1 V apart at the top of the range (mV)
     - <= 5
     - 3.83
     - ff_hot_lowv
   * - A dark pixel's INT over its 2 us window (mV)
     - <= 5
     - 2.48
     - ff_hot_lowv

No row judges the figures below. They come from ``make extra`` (``signoff sim`` at each corner,
schematic); master_step's bow is the project row master_bow above. The second column gives the target the
design was held to.

.. list-table::
   :header-rows: 1

   * - Figure
     - Target
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - ITEST regulator phase margin, least of 100 / 200 / 300 nA (degrees)
     - 50 or more
     - 56.4
     - 61.4
     - 57.2
     - 50.6
   * - Master settling to 1 mV after TX closes (ns)
     - about 100 (phase B)
     - 90.3
     - 125.1
     - 106.3
     - 81.5
   * - Line driver break-before-make (ns)
     - at least 1
     - 2.16
     - 3.92
     - 3.60
     - 1.36
   * - Line driver output skew (ps)
     - 
     - 10
     - 53
     - 39
     - 19
   * - Line driver energy per cycle with 50 fF on each output (fJ)
     - 
     - 397
     - 319
     - 321
     - 492
   * - Line driver leakage, worse of IN high and IN low (nA)
     - 4 or less
     - 0.05
     - 0.02
     - 0.03
     - 0.39

The master's settling figure is from before its rebuild; the rebuilt master ends phase B 0.65 mV
(tt) to 6.2 mV (ss_cold) from its level 300 ns later (master_step, schematic). The master's
benches load COL with 165 fF, as the column does.

Efficiency against current
--------------------------

.. image:: efficiency.png

Injection efficiency of the extracted quad, least of its four pixels, from 50 to 350 nA at each
corner (``make efficiency_png``). It is lowest at ff_hot, where it falls at both ends of the
range: at 50 nA the fixed loss at DET weighs most, and at 350 nA INT ends near the overflow
device's knee.

Modes
-----

**Test mode.** With TEST_EN asserted, each pixel's test NMOS sinks a copy of ITEST from its DET
node, so an unbonded pixel integrates as a bonded one would at the same current. An unbonded
pixel idles with its amplifier output about 0.5 V below its level at 200 nA. After TEST_EN rises,
the test gate line charges in a few microseconds and the regulated tail's reserve lifts the
amplifier outputs, and test mode reads within 1% of normal mode 8 us after TEST_EN at every
corner. The first window after TEST_EN opens 2.5 us after it and reads wrong, so that frame is
void. The test-mode row is measured in the first frame that VALID marks, whose first window opens
10.5 us after TEST_EN.

**Void frames.** VALID is low for one frame after RST_N is released and for one frame after each
TEST_EN change, in either direction. A user reads only frames that VALID marks. After power-up
this holds only if RST_N was held low as Start-up asks: released sooner after a fast ramp, it
lets VALID mark frames that read wrong.

**Over range.** A pixel far over full scale (1.5 uA was simulated) lets its DET fall below VREF,
while its overflow device supplies the current that its capacitor can no longer give and keeps
INT above DET, and its amplifier branch takes the extra current from the tail's reserve, so its
neighbours in the quad read as before (efficiency at least 0.9934). Once its current returns to
200 nA, the pixel reads within 1.3% of 1 V in the first frame whose window opens after the return
and within 0.01% in the next one (``make recovery``, extracted quad).

Mismatch
--------

.. list-table::
   :header-rows: 1

   * - Figure (tt, extracted quad, 30 samples)
     - Value
     - Run
   * - Offset sigma between two pixels of a quad, draw used by CI
     - 3.15 mV
     - signoff run signoff/column.toml
   * - Offset sigma, second draw
     - 2.73 mV
     - make mismatch
   * - Injection efficiency at 100 nA, least of 120 pixels
     - 0.9887
     - make mismatch
   * - Injection efficiency at 100 nA, sigma of one pixel
     - 0.0027
     - make mismatch

The offsets are untrimmed. The offset of DET against DCOM drives current through the detector's
10 Mohm, so it sets the efficiency of the worst pixels of an array: each millivolt costs 0.1% at
100 nA, and about 2% of the pixels read below 0.99 at 100 nA.

``make mismatch``, ``make efficiency_png`` and ``make recovery`` ran on the quad before COL's drop
was moved away from the reset rows and were not rerun. The quad's rows in the last whole run
(efficiency, offset with the CI draw, over range, loop margins) read the same as before the move.

Power
-----

Power counts VDD times the frame-average current drawn from VDD and from every reference and
bias pin (a sunk current counting as drawn), less the sixteen detector currents. The breakdown
comes from a copy of the column bench in which each group of blocks draws from its own 0 V source
off VDD (``make power`` at tt and ff_hot, extracted quads, the other blocks from their
schematics); its totals, 0.812 and 0.970 uW a pixel, are the column bench's to 0.03%. The design
notes (Power by branch) give each block's current by branch, awake and asleep.

.. list-table::
   :header-rows: 1

   * - Part (one column)
     - tt (uW)
     - ff_hot (uW)
   * - Four quads
     - 3.51
     - 4.11
   * - Master
     - 3.89
     - 4.84
   * - Slave
     - 2.23
     - 2.65
   * - Bias block
     - 1.01
     - 1.18
   * - 43 line drivers
     - 1.92
     - 2.50
   * - VRST, less the sixteen detector currents (3.2 uA)
     - 0.04
     - -0.15
   * - VREF, VCOL, IBIAS, ITEST
     - 0.39
     - 0.39
   * - Total
     - 12.99 (0.812 a pixel)
     - 15.52 (0.970 a pixel)

The master draws 5.33 uA awake and 0.14 uA asleep at tt (master_wake), of which its static
branches are 3.84 uA awake; the rest is the charge that it moves into the hold capacitor and Ca at
each transfer and hold step. The slave draws 2.60 uA awake and 2.4 nA asleep. At ff_hot the VRST
line's net figure is negative: less the sixteen detector currents, it takes back more charge than
it gives. This run did not trace which branch returns it.

VRST supplies the detector current for the 29.5 clocks a frame that a pixel rests in reset, and
recharges each Cint from VCOL to VRST after its transfer. While a pixel integrates, its detector
draws on Cint, and that charge returns through the master's output and Ca at the transfer, so the
detector currents come out of the VRST and master lines together.

The sequencer serves every column of an array, so its power is listed apart. It goes through the
kit's stock OpenROAD flow (sky130hd) by flow/run.sh, with the slow (ss, 1.60 V, 100 C) and fast
(ff, 1.95 V, -40 C) corners and a 5% derate (``make flow``; the bench sequencer_flow of the
column configuration).

.. list-table::
   :header-rows: 1

   * - Sequencer, routed
     - Value
   * - Design area after routing
     - 6126 um2 at 37% utilisation (574 cells and 69 flip-flops after synthesis), from the flow run before the COL_HOLD output was added
   * - Worst setup slack, 5 MHz
     - 8.51 ns
   * - Worst hold slack
     - 0.079 ns
   * - Routing violations (DRC and antenna)
     - 0
   * - Power at 5 MHz, fast corner
     - 43.4 uW

The power is the flow's own report at OpenSTA's default activity, 0.1 transitions a clock on the
inputs, which makes it an estimate. Flip-flops and the clock tree take about 99% of it.

Noise
-----

ngspice has no periodic noise analysis and its devices are silent in transient, so the read noise
below is an estimate from small-signal .noise runs, referred to the charge on INT contribution by
contribution (``make noise``; extracted quad, master and slave from their schematics). The reset
of INT is kT times Cint, with Cint taken from the admittance of the held node. The quad's noise
current into INT is weighted by the 2 us integration, |sin(pi f T) / (pi f)|^2. The master's
contribution is the voltage held on the hold capacitor in phase B, and the slave's the bus voltage
while it reads a hold capacitor, each integrated from 1 Hz over the sweep, where the block's own
loop limits it, and referred to INT through Ca. The detector's own shunt is listed apart, and the
photocurrent's shot noise (about 1580 electrons at 200 nA) is signal noise and is not included.

.. list-table::
   :header-rows: 1

   * - Contribution (electrons rms at INT)
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - Reset of INT (kTC)
     - 322
     - 325
     - 364
     - 324
   * - Injection amplifier and Mint over the window
     - 1929
     - 1851
     - 2034
     - 2035
   * - Detector's 10 Mohm shunt (bench model)
     - 263
     - 250
     - 281
     - 281
   * - Master reset, phase A
     - 472
     - 595
     - 685
     - 388
   * - Master and hold capacitor, phase B
     - 2214
     - 1575
     - 1995
     - 2624
   * - Slave on the bus
     - 1002
     - 1090
     - 1212
     - 954
   * - Total, root sum of squares
     - 3166
     - 2760
     - 3204
     - 3503

The table is from ``make noise`` before the master's poly resistors moved to the high-resistance
poly; noise_master reads the same held noise in the CI run of commit 9336eef. The master in phase
B holds 550 uV rms at tt (740 uV at ff_hot) and still leads, followed by the
shared amplifier, of whose noise 93% lies below 1 MHz, inside the injection loop's band. The
master's held noise is its first stage's noise over the closed-loop band of phase B (10.4 MHz at
tt), which the Miller capacitor sets, and not the kT/C of its 0.35 pF hold capacitor, about
110 uV. Its project row (at most 400 uV) is not met at tt, ss_hot and ff_hot and stands on the
pending list; the design notes give what more current would buy. At a conversion gain of about
0.25 uV per electron, 3500 electrons are about 0.9 mV rms on the bus.

Model
-----

The column's real-number model (model/column.sv, SystemVerilog, Icarus) instantiates the
sequencer itself, so the model and the logic share one frame. Each pixel starts its window from
the level its reset switch leaves,

    V_INT(0) = VRST - R_RESET Iph + DV_RELEASE,

and integrates the charge that leaves its detector, less what the overflow device supplies,

    CINT dV_INT/dt = -((1 - LOSS) Iph - I_LOST) + I_SPEC ln^2(1 + exp((V_PINCH - V_INT) / 2 U_T)),

with U_T = kT/q at the corner. As TX opens, the master holds
VCOL + GAIN_MASTER (VCOL - V_W) + OFFSET_MASTER, where V_W is INT carried on to the TX opening at
the same current (the Tw / Tint term), clipped at MASTER_MAX, and the slave drives
VCOL + GAIN_SLAVE (V_hold - VCOL) + OFFSET_SLAVE onto the bus, clipped at BUS_MAX, settling with
TAU_SLAVE from the SEL edge. In test mode each pixel adds TEST_GAIN times ITEST, which settles with
TAU_TEST after TEST_EN rises. TEST_GAIN (1, as designed) and TAU_TEST (1.4 us) are design values,
not derived per corner. TAU_TEST is an estimate under the 1.7 us that the test-mode entry allows,
since test mode reads within 1% of normal mode 8 us after TEST_EN at every corner (see Modes).

The bench model_match derives the other parameters at each corner from block runs through the
corner's models: the extracted quad at 50, 250, 0 and 350 nA (reset levels, release step, losses
at DET, Cint), the extracted quad at 450 nA and 1.5 uA over a 4 us window (the overflow device),
the master's step bench (gain and offset, and its top with INT at 0 V) and the slave's step bench
(gain, offset, settling, and its top with a hold at VDD). It then runs the model and the extracted
quad at 100, 200 and 300 nA and compares INT at the end of the window. The parameters below come
from ``make records``, which runs model_match at the four corners.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - CINT (fF)
     - 643.1
     - 720.0
     - 720.2
     - 570.9
   * - R_RESET (kohm)
     - 23.57
     - 24.95
     - 24.98
     - 22.08
   * - DV_RELEASE (mV)
     - 1.92
     - 1.60
     - 1.74
     - 2.35
   * - LOSS (%)
     - 0.397
     - 0.334
     - 0.344
     - 0.584
   * - I_LOST (pA)
     - 95.3
     - 94.2
     - 106.3
     - 50.1
   * - I_SPEC (nA)
     - 259.9
     - 224.1
     - 296.5
     - 315.6
   * - V_PINCH (V)
     - 0.3995
     - 0.4011
     - 0.4167
     - 0.3992
   * - GAIN_MASTER
     - 1.0003
     - 0.9931
     - 0.9933
     - 1.0070
   * - OFFSET_MASTER (mV)
     - 4.03
     - 0.50
     - 4.93
     - 12.51
   * - MASTER_MAX (V)
     - 1.782
     - 1.605
     - 1.605
     - 1.867
   * - GAIN_SLAVE
     - 0.9989
     - 0.9973
     - 0.9971
     - 0.9995
   * - OFFSET_SLAVE (mV)
     - 1.42
     - 0.72
     - 0.21
     - 1.44
   * - BUS_MAX (V)
     - 1.762
     - 1.584
     - 1.579
     - 1.925
   * - TAU_SLAVE (ns)
     - 16.6
     - 19.2
     - 18.8
     - 17.1
   * - INT at 300 nA, model / extracted quad (V)
     - 0.6659 / 0.6656
     - 0.7639 / 0.7634
     - 0.7643 / 0.7641
     - 0.5513 / 0.5516
   * - model_match error (% of 1 V)
     - 0.038
     - 0.045
     - 0.028
     - 0.143

.. image:: transfer.png

The model's bus against detector current at each corner (``make records``), with the column
bench's sixteen reads at tt on transistors (doc/plot_transfer.py), both from before the master was
rebuilt; ``make records`` and the plot were not rerun after it. model_match in the CI run of the
rebuilt column (commit 9336eef) reads 0.038% (tt) to 0.143% (ff_hot).

The records below run on the model with each corner's parameters (``make records``). The transfer
curve steps from 0 to 450 nA by 5 nA. The long run is a hundred frames from RST_N with unbonded
pixels in test mode for frames 50 to 74, and each read is compared with the same read in the
settled frames of its mode.

.. list-table::
   :header-rows: 1

   * - Record (model)
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - Slope of the bus (mV/nA)
     - 3.273
     - 2.903
     - 2.903
     - 3.702
   * - Bus, dark (V)
     - 0.264
     - 0.266
     - 0.270
     - 0.267
   * - Nonlinearity over 100 to 300 nA (% of 1 V)
     - 0.000
     - 0.000
     - 0.000
     - 0.015
   * - Bus 1% of 1 V under the line from (nA)
     - 390
     - 435
     - 425
     - 340
   * - Highest bus, at 450 nA (V)
     - 1.585
     - 1.545
     - 1.534
     - 1.606
   * - Void frame after TEST_EN rises, worst read off its settled level (mV)
     - 58.8
     - 52.2
     - 52.2
     - 66.4
   * - First valid frame after it (mV)
     - 0.2
     - 0.2
     - 0.2
     - 0.2

The model's bus is straighter than the column's on transistors, because it does not carry the
first reads' offset (see Performance). Over range, the bus leaves the line where INT reaches
the overflow device's knee, at 340 nA at ff_hot with its low MIM. In the model the void frames
after RST_N and after TEST_EN falls read as settled, and only the frame after TEST_EN rises reads
wrong, by up to 66.4 mV at ff_hot; VALID marks all three void.

Start-up
--------

After power-up, hold RST_N low for at least 35 us from the moment that VDD, VDDD, the references
and IBIAS reach their levels. PBQ is tied to VDD by its decoupling capacitor, so it rises with the
supply and comes down only through the bias block's 100 nA; until it has settled, the quad tails
and the master's stack are starved. If RST_N is released sooner after a fast ramp, frames that
VALID marks read wrong.

The hold comes from the column bench's deck started from a 1 us ramp of every supply, reference
and bias with no operating point (``make powerup``: extracted quads, the other blocks from their
schematics, the sequencer's outputs bridges at their full levels from time 0). It runs at ss_hot:
the same deck held in reset to 48 us at the four corners while designing brought PBQ within
2 mV of its level 28.2 to 31.5 us after the ramp, slowest at ss_hot, and within 1 mV after 30.9
to 33.9 us, with ss_hot and ss_cold alike. At ss_hot PBQ comes within 1 mV 33.9 us after the
ramp. With RST_N released 35.15 us after the ramp, VALID marks frames 2 and 3 after the release
and not frame 1, and frames 1, 2 and 3 read within 0.20, 0.24 and 0.22 mV of frame 4, read by
read. Released 0.35 us after the ramp (``signoff sim signoff/column.toml column_powerup --corner
ss_hot --at hold=0.25u``), frames 2 and 3 are marked too and read up to 816 and 1030 mV away
from frame 4. The column bench itself starts from an operating point with every pixel in reset
and measures the second frame.

Column waveforms
----------------

.. image:: column_tt.png

The bus and the integration node of read 1 (300 nA) over the last frame of the column bench at
tt in the CI run of commit 9336eef (doc/plot_column.py; extracted quads, master, slave and bias from their
schematics). In clock 2 the bus carries read 15 of the previous frame, and read 0 follows.

Layout of the quad
------------------

The quad is drawn in Magic with the kit's own device generators (``make layout``). It is a 2 x 2
tile at the 30 um pixel pitch, 60 um x 60 um (3600 um2), and quads abut along the column so that
the shared lines run on from tile to tile. Every pixel sits in its own quarter as the mirror image
of pixel 1 (top left), so the four pixels are drawn alike and reach the shared amplifier over
paths of nearly equal length. A pixel's 0.6 pF capacitor fills the outer corner of its quarter
(19 um x 17.6 um of metal 3), its transistors lie beneath the capacitor, and its reset and
transfer switches sit at the outer edge under the row lines. The pitch is set by that capacitor
and by the central column, which carries the shared lines and the amplifier between the four
capacitors.

.. list-table::
   :header-rows: 1

   * - Lines
     - Layer
     - Place
   * - VDD, VSS, COL, VRST, VREF, TGATE, PBQ, VCL
     - metal 4
     - central column (x = 22.0 to 32.8 um), from the bottom edge to the top edge
   * - RST_Bn, TXn, TX_Bn
     - metal 3
     - from the left edge to the right edge, pixels 1 and 2 along the top edge, pixels 3 and 4
       along the bottom edge
   * - DETn
     - metal 5
     - 10 um x 10 um contact in pixel n's quarter, beside the horizontal centre line

The five input PMOS (each pixel's Min and the reference branch's Mref) are split into two
W = 2 um units in two rows of seven columns at the centre, which share their sources (TAIL) on
the centre line. The lower row is the point image of the upper one. The cascodes and loads (each
pixel's Mcas and Mload, the reference branch's Mcassink and Msink, and the NREF diode Mcasref and
Mdiode) are split into four W = 0.5 um units, each cascode stacked on its load, in a row of
fourteen columns above the input rows and its mirror image below them. Every pixel branch thus
has its centroid on that of the reference branch, at the centre of the quad. Dummies close each
row and are tied to TAIL (PMOS) or VSS (NMOS). Mbias lies in the central column above the
amplifier and Mtail below it, and Mshunt and Cmx lie beside the amplifier on the left.

.. list-table::
   :header-rows: 1

   * - Row
     - Units from left to right
   * - Input PMOS, upper row
     - D 1 3 R 4 2 D
   * - Input PMOS, lower row
     - D 2 4 R 3 1 D
   * - Cascodes and loads, both rows
     - D N 1 3 4 2 R R 2 4 3 1 N D

Here n is pixel n's branch, R the reference branch, N the NREF diode and D a dummy. Space is left
for more devices under each capacitor, beside the switches, in the central column beside Mbias
and Mtail, and beside the amplifier on the right.

``signoff run signoff/quad.toml`` finds no DRC error in the kit's KLayout deck or in Magic's
full rules, matches the layout with the schematic netlist in LVS, and extracts 736.1 fF of wiring
capacitance. The injection efficiency of the extracted quad in that run, least of the four pixels,
is below. With the schematic netlist the same bench reads 0.9963 at tt and 100 nA
(``signoff sim signoff/quad.toml quad_efficiency --corner tt --schematic``).

.. list-table::
   :header-rows: 1

   * - Photocurrent
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - 100 nA
     - 0.9955
     - 0.9960
     - 0.9958
     - 0.9948
   * - 200 nA
     - 0.9961
     - 0.9965
     - 0.9964
     - 0.9955
   * - 300 nA
     - 0.9961
     - 0.9965
     - 0.9964
     - 0.9953

.. image:: quad_layout.png

The drawn quad (``make layout_png``). Metal 3 and above are drawn as outlines.
