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

Every figure below is from the schematic netlists (no block is drawn yet), simulated with
``signoff run signoff/column.toml`` at the corners of the locked limits file: tt (1.8 V, 27 C),
ss_cold (1.62 V, 0 C), ss_hot (1.62 V, 70 C) and ff_hot (1.98 V, 70 C), with resistors and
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
     - 0.25 V, detector bias (gates only)
   * - VRST
     - reference
     - 1.50 V, pixel reset level; sources the detector current while a pixel is in reset
   * - VCOL
     - reference
     - 0.95 V, master and slave reference (low impedance)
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

with Cint = Ca (equal MIM capacitors) and Tw the window plus the 100 ns transfer, so the bus spans
about 0.40 V (dark) to 1.45 V (300 nA) at tt.

FRAME marks the clock in which the bus holds read 0. VALID changes only at the start of that clock
and then holds for the whole frame, so it qualifies the sixteen reads on the bus in clocks 3 to 18.
It is deasserted in reset and until the first clock 3, and for the first VOID_FRAMES frames after
RST_N is released or TEST_EN changes. A TEST_EN change at clock 20 voids the frames from the next
clock 3, 23 clocks later. The number of void frames is set from the worst corner by the sequencer
parameter VOID_FRAMES, now 1, which can be 0 to 3.

Performance
-----------

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - Injection efficiency, least of 100 / 200 / 300 nA
     - >= 0.99
     - 0.9952
     - 0.9959
     - 0.9958
     - 0.9927
   * - Injection loop phase margin, least (degrees)
     - >= 45
     - 60.3
     - 61.1
     - 59.5
     - 58.8
   * - Pixel offset sigma, 30 samples (mV)
     - <= 4
     - 3.08
     - not run
     - not run
     - not run
   * - Test-mode error at 200 nA (%)
     - <= 2
     - 0.84
     - 0.89
     - 0.88
     - 0.78
   * - Master phase margin, lesser of two phases (degrees)
     - >= 60
     - 66.3
     - 69.4
     - 68.6
     - 63.3
   * - Slave phase margin (degrees)
     - >= 60
     - 82.0
     - 83.1
     - 82.9
     - 82.1
   * - Slave settling, 1 V to 1 mV (ns)
     - <= 200
     - 106.7
     - 131.9
     - 125.7
     - 109.9
   * - Column read error (% of 1 V)
     - <= 5
     - 0.47
     - 0.85
     - 0.56
     - 1.82
   * - Column nonlinearity (% of 1 V)
     - <= 1
     - 0.17
     - 0.23
     - 0.15
     - 0.26
   * - Power per pixel (uW)
     - <= 1 at tt
     - 0.60
     - 0.46
     - 0.49
     - 0.94
   * - Slave wake (ns, stretch)
     - <= 200
     - 67.9
     - 58.0
     - 72.5
     - 77.5
   * - Slave standby (nA, stretch)
     - <= 50
     - 25.3
     - 26.1
     - 31.1
     - 24.6

These figures come from the whole ``signoff run signoff/column.toml``. The pixel offset row is
judged at tt with 30 fixed-seed samples; the other corners were not run with mismatch. The column
figures come from two frames of the whole column with its sequencer cosimulated in Icarus, with
sixteen detector currents from 100 to 300 nA, 13.3 nA apart, in an order that alternates low and
high currents from read to read. Each corner of the column bench took 456 to 512 s of analysis
with four corners at a time on eight cores.

Power counts VDD times the frame-average current drawn from VDD and from every reference and
bias pin (a sunk current counting as drawn), less the sixteen detector currents. The sequencer's
own power is not included.

No row of the locked limits judges the benches below, so ``signoff run`` does not run them. Their
figures come from ``make extra`` (``signoff sim`` at each corner, schematic). The second column gives
the target the design was held to.

.. list-table::
   :header-rows: 1

   * - Figure
     - Target
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - ITEST regulator phase margin, least of 100 / 200 / 300 nA (degrees)
     - 56.2 at ff_hot
     - 60.1
     - 63.9
     - 62.5
     - 56.2
   * - Master settling to 1 mV after TX closes (ns)
     - under 100 (phase B)
     - 79.9
     - 87.9
     - 96.7
     - 70.1
   * - Master output against its ideal level (mV, worse of 0.5 and 1.5 V)
     - 
     - 2.1
     - 2.8
     - 0.9
     - 2.9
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

Test mode
---------

With TEST_EN asserted, each pixel's test NMOS sinks a copy of ITEST from its DET node, so an
unbonded pixel integrates as a bonded one would at the same current. The figure above is the
settled state. After TEST_EN rises, an unbonded pixel's amplifier output must climb from its
idle level, which takes longer than one frame, so the first test frame after entry reads wrong
and must be discarded.

Start-up
--------

After power-up the master, the slave and the pixel loops need time to settle, so the frame that
follows the first RST_N release is not valid. In the column bench, which starts from an operating
point with every pixel in reset, the first frame read up to 0.64 V away from the second, and the
second frame is the one measured.

Column waveforms
----------------

.. image:: column_tt.png

The bus and the integration node of read 1 (300 nA) over the last frame of the column bench at
tt (``make column``; schematic).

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
