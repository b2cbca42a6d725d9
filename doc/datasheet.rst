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
     - asynchronous reset of the sequencer, active low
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
     - clocks 1 to 18
   * - MRST (master reset)
     - phase A of clocks 2 to 17
   * - TX of read k
     - phase B of clock 2 + k
   * - TRACK[k mod 2]
     - phase B of clock 2 + k
   * - SEL[k mod 2]
     - clock 3 + k
   * - CS (bus driven)
     - clocks 3 to 18; read k is on the bus in clock 3 + k
   * - RST of read k
     - from the start of clock 3 + k to the start of phase B of clock (k - 8) mod 40
   * - TEST_EN
     - TEST_REQ registered at clock 20
   * - FRAME
     - clock 3
   * - VALID
     - from the start of clock 3 for 40 clocks, except in void frames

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
about 0.2 V of DET, and holds INT 20 to 30 mV above DET at 1.5 uA (quad_overrange). A pixel far over range
therefore keeps its loop and its DET, and its neighbours read as before.

At the end of a 300 nA window INT sits at 0.67 V at tt, 0.76 V at ss_cold and 0.55 V at ff_hot
(low MIM), from VRST = 1.6 V (quad_efficiency, extracted quad). At tt the tail carries 325 nA,
of which the shunt takes 226 nA, and the loads' bias 20 nA (operating point, schematic quad).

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
     - 66.5
     - 69.6
     - 68.8
     - 63.6
   * - Slave phase margin (degrees)
     - >= 60
     - schematic
     - 82.0
     - 83.1
     - 82.9
     - 82.1
   * - Slave settling, 1 V to 1 mV (ns)
     - <= 200
     - schematic
     - 107.1
     - 128.9
     - 125.1
     - 110.7
   * - Column read error (% of 1 V)
     - <= 5
     - extracted quads
     - 0.67
     - 1.99
     - 0.86
     - 2.45
   * - Column nonlinearity (% of 1 V)
     - <= 1
     - extracted quads
     - 0.49
     - 0.67
     - 0.39
     - 0.42
   * - Power per pixel (uW)
     - <= 1 at tt
     - extracted quads
     - 0.84
     - 
     - 
     - 
   * - Slave wake (ns, stretch)
     - <= 200
     - schematic
     - 68.5
     - 58.0
     - 73.0
     - 78.0
   * - Slave standby (nA, stretch)
     - <= 50
     - schematic
     - 25.3
     - 26.1
     - 31.1
     - 24.6

The column figures come from two frames of the whole column with its sequencer cosimulated in
Icarus, its four quads extracted, and sixteen detector currents from 100 to 300 nA, 13.3 nA apart,
in an order that alternates low and high currents from read to read. "Extracted quads" in the
View column means that every quad is the extracted layout and the other blocks are schematics.
The column bench took 12 to 14 minutes of analysis a corner, four corners at a time on eight
cores. The pixel offset row is judged at tt with 30 fixed-seed samples, and the other corners
were not run with mismatch. In the column the first read of a frame sits 2.9 to 6.7 mV under the
line through the others (worst at ss_cold), which sets most of the nonlinearity.

Power counts VDD times the frame-average current drawn from VDD and from every reference and
bias pin (a sunk current counting as drawn), less the sixteen detector currents. The sequencer's
own power is not included. By the quad's operating point (schematic, tt) the quads take about
0.16 uW a pixel of it, most of that the tail's reserve.

The rows of the crossings configuration (``signoff run signoff/crossings.toml``) hold three cases
found at the crossings of the supply, temperature and capacitor ranges, on the master, the slave
and the extracted quad. The design notes give every figure of ``make crossings``.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Crossing
   * - Master's middle read against the line through its two ends (mV)
     - <= 2
     - 0.19
     - tt_lowv_lowcap
   * - Slave's bus span error between holds 1 V apart at the top of the range (mV)
     - <= 5
     - 4.79
     - ff_hot_lowv
   * - A dark pixel's INT over its 2 us window (mV)
     - <= 5
     - 2.48
     - ff_hot_lowv

No row judges the benches below, so ``signoff run`` does not run them. Their figures come from
``make extra`` (``signoff sim`` at each corner, schematic). The second column gives the target the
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
     - 56.5
     - 61.5
     - 57.2
     - 50.7
   * - Master settling to 1 mV after TX closes (ns)
     - about 100 (phase B)
     - 83.1
     - 118.7
     - 100.7
     - 74.5
   * - Master's middle read against the line through its ends (mV)
     - 
     - 0.18
     - 0.11
     - 0.08
     - 0.58
   * - Line driver break-before-make (ns)
     - at least 1
     - 2.47
     - 3.98
     - 4.00
     - 1.86
   * - Line driver output skew (ps)
     - 
     - 21
     - 53
     - 43
     - 21
   * - Line driver energy per cycle with 50 fF on each output (fJ)
     - 
     - 431
     - 344
     - 347
     - 563

At ss_cold the master is still 2.5 mV from its final level when phase B ends.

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
TEST_EN change, in either direction. A user reads only frames that VALID marks.

**Over range.** A pixel far over full scale (1.5 uA was simulated) keeps its DET at VREF: its
overflow device supplies the current that its capacitor can no longer give, with INT held about
30 mV above DET, and its amplifier branch takes the extra current from the tail's reserve, so its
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

Start-up
--------

After power-up the master, the slave and the pixel loops need time to settle, so the frame that
follows the first RST_N release is void, and VALID marks it so. The column bench starts from an
operating point with every pixel in reset and measures the second frame.

Column waveforms
----------------

.. image:: column_tt.png

The bus and the integration node of read 1 (300 nA) over the last frame of the column bench at
tt (``make column``; extracted quads, master, slave and bias from their schematics).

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
