Design notes
============

Each entry is a failure met while designing the column, with its cause and the fix taken. Figures
come from the schematic, simulated with ``signoff sim signoff/column.toml BENCH --corner C`` unless
an entry says otherwise.

Injection efficiency sign
-------------------------

The bench table of the column plan defines efficiency as 1 minus the charge into the detector's
10 Mohm and 1 pF over the detector's charge, while the locked limits define it as the charge into
the pixel over the detector's charge. The pixel supplies the detector current plus whatever flows
from DET into the shunt resistor and capacitor, so the two differ in sign. With the plan's sign a
DET that sags during the window read as an efficiency above 1 (1.0105 where a 0 V source in series
with Mint counted 0.989). quad_efficiency follows the locked definition:
1 + (charge from DET into the shunt R and C) / (iph x 2 us). The figure of 0.75 in review finding
R1 reads 1.25 with this sign; the finding itself stands.

Quad efficiency margin
----------------------

The first quad read efficiency 0.9916 at 100 nA at tt and exactly 0.9900 at ff_hot and 300 nA.
DET sagged by 2 to 4 mV while INT fell, through Mint's drain sensitivity and its gate-drain
coupling from INT into AMP, and the 1 pF detector capacitance turned each millivolt into 0.5% of the
charge at 100 nA. Longer injection devices did not help. The fix was a cascode under each pixel's
branch load (nfet_01v8_lvt W=2 L=0.5, with a matching one over the reference diode) and a
regular-Vt Mint (W=1 L=4). Efficiency rose to 0.9927 at the worst point (ff_hot, 300 nA), where INT
ends near 0.37 V and Mint keeps only about 0.12 V of drain.

Compensation capacitor at ss_cold
---------------------------------

A PMOS capacitor to VDD on AMP dropped out of inversion at ss_cold and the injection loop's margin
fell to 43.7 degrees. An nfet_01v8_lvt capacitor to VSS (W = L = 6.5, about 0.26 pF) keeps its
value across the corners.

Test-mode accuracy
------------------

With ITEST running into a plain diode, test mode read 4.2% low at tt. About 2.8% was lost in the
tester's 100 Mohm source resistance, because the diode held the pin at 0.56 V, and about 2.2% was
mirror error between the diode's drain at 0.56 V and each test NMOS's drain at DET = 0.25 V. The
bias block now holds the ITEST pin at VREF with a PMOS-input stage that drives the gate of a copy of
the test NMOS, so the reference sees the pixel's own drain voltage. A 2.3 pF MIM across that device
compensates the loop into the TGATE line. Test mode now reads within 0.9% at every corner.

Test-mode entry is slow
-----------------------

An unbonded pixel carries no current before test mode, so its AMP sits low, and when TGATE rises
the test NMOS pulls DET down while AMP climbs back. With the landed bias block the unbonded pixel
read 100% off in the first window after TEST_EN (2.5 us later) and 45% off 10.5 us later, at tt
(a deck that stepped TEST_EN before a window, schematic). Two things were slow. Closing the test
gate switch shared the charge of sixteen 32 um2 test gates (about 4.3 pF) with the regulator's
2.3 pF Miller capacitor, so TGATE fell to 0.05 V and the regulator, slewing at 43 mV/us, took
about 4.5 us to restore it. AMP then climbed about 0.5 V at 80 to 110 mV/us, because the four
pixel branches shared a fixed tail.

The test NMOS and its reference are now W=2 L=4 (about 1.1 pF of gates on the line), the
regulator's tail is three bias units and its Miller capacitor about 1.1 pF (phase margin 50.7
degrees at ff_hot against 68 before). The quad's regulated tail (below) feeds the unbonded
branches from its reserve. Test mode now reads within 1% of normal mode 8 us after TEST_EN at
every corner, and the first window after entry opens 2.5 us after TEST_EN, too early at every
corner, so VALID marks one void frame after each TEST_EN change and after RST_N (VOID_FRAMES = 1).
test_mode measures the first frame that VALID marks.

Slave input reset in the select gap
-----------------------------------

The first slave reset its inverting input to its output while both SEL lines were low. That
reset also closed for about 1 ns in every break-before-make gap between SEL0 and SEL1 and left 30 to
40 mV of the previous read in the next one. The reset and the bias refresh now follow CS_B, so they
act only while the bus is released (clocks 19 to 2).

Slave current, slewing and wake
-------------------------------

The first slave, a two-stage Miller amplifier with a quasi-floating-gate class-AB output, drew
8.1 uA against a share of 5.5 uA, settled in 190 ns at tt only because the hold flip kicks the
inverting input by the whole step and the first stage slews, took 858 ns to wake because its
floating output gate sat at VSS in sleep, and kept 16 to 21 mV of the previous read at ss. It was
replaced by a one-stage current-mirror amplifier whose load is the bus, with an NMOS and a PMOS
booster driven from the inverting input through 0.1 pF each, their gates reset while the bus is
off. It draws 3.5 uA, settles in 108 to 118 ns and wakes in 62 to 132 ns.

Slave read memory
-----------------

The one-stage slave then kept 2.2 to 2.4 mV of the previous read at every corner. The boosters'
gate-drain capacitance coupled the bus back into the inverting input outside the hold capacitor
(halving the boosters halved the error). A cascode with its gate on VCOL between each booster and
the output keeps the bus off the booster gates, and memory_mv fell to 0.14 to 0.53 mV.

Probe placement in the master
-----------------------------

With the Miller capacitor on the MOUT side of the loop probe, the broken loop had an unstable
open-loop pole and Tian's method printed a margin of 390 degrees. The capacitor sits on the
amplifier side of the probe, so the whole feedback and load are on the loop side.

Master settling in phase B
--------------------------

The first master, a Miller two-stage amplifier at 5 uA, crossed unity at 4.5 MHz in phase B and
was still 24 to 74 mV from its final value at the end of phase B (master_step, all corners). It was
rebuilt around a weak-inversion input pair (six tail units), a short output PMOS so that the
output node's capacitance stays small next to a 50 fF Miller capacitor, a class-AB output NMOS whose
gate level comes from its own 100 nA branch, and a tail boost taken from a copy of the output
current. It settles to 1 mV in 77 to 92 ns at 5.5 to 6.8 uA. In phase B the output gate floats,
so master_loop ties it to its reset level through 1 Gohm for the operating point; without that the
AC analysis found the gate at a leakage-defined level and a wrong loop.

Column bench run time
---------------------

The column bench (about 1,000 transistors with its forty line drivers, 16.45 us with the sequencer
cosimulated in Icarus) took 461 s of analysis at tt, 427 s at ss_cold, 392 s at ss_hot and 463 s
at ff_hot in the first whole run, four benches at a time on eight cores, and 494, 481, 456 and
512 s in the last one, with the bias and slave changes below. The whole sign-off run took about
9 minutes. With the transient step capped
at 2 ns it read 0.71% read error and 0.747% nonlinearity at tt against 0.67% and 0.757% with the
cap at 10 ns, which took about 40% less time, so the bench caps the step at 10 ns.

With the four quads extracted (about 740 fF of wiring capacitance each) the bench took 12 to 14
minutes of analysis a corner, then 9.3 to 9.7 minutes, four corners at a time on eight cores,
and about 5 to 6 minutes at one corner alone. A whole ``bash .ci/run`` on a clean
clone with an empty HOME, with the three configurations and the unit tests, took 10.9 minutes on
eight cores and 70.3 CPU-minutes (``/usr/bin/time``) before the master was rebuilt. With the
rebuilt master and the new line drivers the column bench took 17.8 to 18.9 minutes of analysis a
corner while the master's three poly resistors were on the xhigh poly, whose model is slow, and
the whole CI run took 21.5 minutes (commit ce474ef). On the high-resistance poly the column bench
takes 14.5 to 15.5 minutes a corner and the whole CI run took 17.9 minutes on eight cores and
112.4 CPU-minutes (commit 9336eef), about an hour on two cores. The bench's time-out is 30
minutes. The quad's own benches stay under a minute, and test_mode, which
cosimulates the sequencer for 24 us with five quads, takes about 1.5 minutes.

Bias kick at wake and sleep
---------------------------

The first whole run showed the pixels of one frame integrating unevenly: at tt read 0 integrated
4% less than its current and reads 9 to 15 up to 2% less, so nonlinearity reached 1.09% at ff_hot.
A run with DET, TAIL, NREF, PBQ and the IBIAS net saved showed the cause. When CW rises the master
and slave connect their mirrors to the IBIAS net, which was also their gate line, and kick it by
+14 mV. The bias block mirrors that node into the PMOS diode, so PBQ fell by 10 mV and recovered
over about 3 us, and the same happened the other way when CW fell. Every DET of a quad followed with
a slow common-mode drift of 6 to 12 mV, and a DET that moves during a window moves charge through
the detector's 1 pF (6 mV is 3% of the 200 fC of a 100 nA pixel).

Slave and master accuracy at ss_cold
------------------------------------

At ss_cold the column read 3.88% low at worst (limit 5%). In the same run COL sat at 0.943 V in
phase B against VCOL = 0.95 V, the master's output ended 9.5 to 15 mV below its ideal level, and
the bus was 16 to 28 mV below the master's output, rising with the level: about -5 mV of offset and
2% of gain error in the slave, whose one-stage amplifier has little loop gain at ss_cold.

Slave offset after wake
-----------------------

With the master and slave corrected on their own benches, the column at ss_cold still read 33 to
42 mV low. A run with the slave's nodes saved showed the master's output within about 3 mV of its
ideal level, and the slave's inverting input settling at 0.916 to 0.922 V instead of VCOL through
every read of the frame, so the slave carried about -29 mV of offset in the column but not on
slave_step. The column puts the slave to sleep every frame and wakes it only two clocks before the
first read, while slave_step kept it awake.

The slave's PMOS refresh switch at ss_cold
------------------------------------------

The cause of that offset was a refresh switch. While the bus is released the slave copies its
mirror gates onto the booster gates, and the PMOS booster's gate was refreshed from DB (about
0.515 V at ss_cold) through a PMOS alone, whose gate at VSS gave it about 0.5 V of drive, so it did
not conduct. During sleep DB rose to about 0.79 V and the booster gate followed, and after wake it
stayed there for the whole frame. An NMOS on CS_B in parallel makes the switch a transmission gate.
slave_step now follows the frame (asleep for 22 clocks, awake two clocks before the bus is taken,
sixteen reads in one CS window) and reads within 2.3 mV at every corner.

Master and slave kicks on the quads' bias
-----------------------------------------

The master and slave now take their mirror gates from NB, a unit NMOS diode of their own fed by a
mirrored 100 nA, and PBQ is joined to its PMOS diode through an always-on long device (W=0.42
L=10, about 0.3 Mohm at tt) with about 1 pF on the line. PBQ now stays within 0.01 mV when CW
steps. The extra branch costs 100 nA.

Column start-up
---------------

At the operating point every cosimulated output is 0, so the pixels were not in reset, their INT
nodes fell to about -0.4 V, their DETs collapsed to about 0.05 V, and after start-up the quads rang
with a period of about 8 us, well into the measured second frame (read 0 integrated 4% less than
its current and the nonlinearity read 1.12 to 1.57%). The sequencer's cosimulation wrapper now
sends the reset lines inverted and their bridge swaps its levels back, so the operating point
starts with every pixel in reset, as the sequencer itself holds them from RST_N. The DETs then start
at 0.2495 V. A chip at power-up still needs that settling time, with RST_N held low, before its
first frame is good.

Loop probes in the schematics
-----------------------------

Each feedback loop that a stability bench breaks carries a 0 V source named Vprobe in its
schematic (the pixel, the master, the slave and the bias block's ITEST regulator), so that Tian's
method can inject on both sides of a high-impedance break. The source is a short in every other
bench. It is an ideal element, so the drawn cells will need a layout-side view without it before
LVS.

The pixel has lost its probe because the quad is to be drawn. The injection_loop bench
(benches/injection_loop.py) breaks each loop in its own copy of the quad's netlist, written by
measure/split.py, which finds every NMOS finger with its gate on xN_AMP and its diffusions on DETN
and xN_INT, moves those gates onto a new net xN_LOOP, and joins that net to xN_AMP through a 0 V
source Vloop (+ on xN_LOOP). A schematic quad is first flattened with the extraction's names
(x1/AMP becomes x1_AMP), so the same bench runs unchanged on the extracted layout.

Bench guards and stand-ins
--------------------------

A bench whose block is dead must not print a passing figure. quad_offset prints 1 V of offset
unless both DETs sit within 20 mV of VREF, quad_efficiency prints an efficiency of 0 and test_mode
an error of 100% unless the bonded pixel integrates within 30% of iph x 2 us on 0.6 pF, slave_step
prints a settling time of 1 ms unless every swap moves the bus by more than 0.9 V, and slave_wake
prints a wake time of 1 ms unless the bus returns within 20 mV of its held 1.2 V. The guards changed
no figure of the working circuit at tt.

The quad benches hold COL with VCOL through 100 ohm and 45 fF of wire, where the column has the
master, and slave_step drives MOUT from a 100 ohm source where the column has the master. Both
stand-ins act only outside the windows that those benches measure, and the column bench runs every
block with its real neighbours.

Output range at low supply
--------------------------

With VCOL at 0.95 V and VRST at 1.5 V the 300 nA read with low MIM must reach about 1.58 V at the
master's output and on the bus. At the crossings of 1.62 V with low capacitors, and at ff and
70 C with 1.62 V, master_step read 19.0 mV and slave_step 19.5 to 31.4 mV off their held levels
at the top of the range (``signoff sim signoff/crossings.toml master_step slave_step --at
vcol=0.95 --at vhigh=1.58``, schematic). The output range is now 0.26 V to 1.44 V at most (VCOL
0.93 V, VRST 1.6 V; 1.37 V at the top in the column with the drawn pixel, below), and the master and slave benches step between the ends of the specified range
(100 nA with high MIM, 300 nA with low MIM). The crossings configuration holds two figures that
clipping moves and offset or gain do not: the master's middle read (200 nA) against the line
through its two end reads, within 2 mV, and the slave's bus span between holds 1 V apart at the
top of the range, within 5 mV because its flip-around gain is one by construction. With the old
range the master's figure read 8.0 mV at ff_hot_lowv. Now they read 0.19 mV and 4.8 mV at worst.

A bright pixel takes the tail
-----------------------------

quad_overrange puts one pixel at 1.5 uA, read after one neighbour and before two, with the windows
four clocks apart. The figures in this entry come from the quad's schematic while it was being
designed; the final ones, on the extracted quad, are in the datasheet. On the landed quad its neighbours read efficiencies of 0.975 to 1.098 and its
INT fell to -0.49 V at ss_cold. Once INT reached DET, Mint left saturation, DET fell and the
bright branch took most of the shared tail, and at its reset Mint pulled DET up by 0.2 V and its
branch let go of the tail. Each time the other branches' currents moved by tens of percent while
NREF, on about 0.7 pF of load gates, followed over a microsecond, so every neighbour's DET moved
by several millivolts inside its window.

An overflow NMOS from VDD into INT now keeps INT above DET. Its gate first sat on AMP
(a copy of Mint), which cost 0.3% of efficiency at ff_hot and 300 nA through its gate capacitance
to the falling INT, so its gate moved to VCL, a line from a replica in the bias block (an NMOS
diode on VREF fed by 100 nA). That fixed INT but not the neighbours (0.984 to 1.038 with the gate on AMP, 0.989 to 1.031 on
VCL). The cause
was the shared tail itself, so the quad's tail is now held by a loop: a shunt NMOS on TAIL whose
gate is the reference branch's drain takes whatever the branches leave of six bias units, and
every load, the reference branch's included, mirrors a fixed bias. A branch that draws more takes
it from the shunt's reserve and the tail voltage stays put. With four units the reserve ran out
and the neighbours read 0.992 to 1.011, with six they read 0.993 to 1.007. The loop had 15
degrees of phase margin alone, and a 5 um x 5 um MIM capacitor from TAIL to the shunt's gate
brings it to 61 degrees (injection_loop prints tail_pm_deg). A per-branch current limit was
estimated first and not built: a series device that limits a branch to 1.5 times its
share, biased in its linear region, cuts the branch's transconductance by about 60%, more than the
efficiency margin allows.

The overflow device sets how high VRST must sit. Its leakage at the end of a 300 nA window with low
MIM cost 14.8 mV of INT at ff_hot with VRST at 1.5 V, and 4.3 mV with VRST at 1.6 V, against a
clamp that let the neighbours fall to 0.985 when it sat 0.15 V lower.

The transfer gate at 1.62 V
---------------------------

With VRST at 1.6 V the transfer gate's low-Vt PMOS (L=0.35) has its source 20 mV under its gate
while the pixel integrates, and at ff and 70 C with 1.62 V it leaked about 24 nA from INT to COL
(quad_efficiency at 1 pA, schematic):
a dark pixel's INT fell 80 mV in its 2 us window (16 mV with VRST at 1.5 V). A regular-Vt PMOS
stopped the leak but was too weak to finish the transfer at ss_cold (48.6 mV short on
master_step), and an NMOS alone was weaker still. The PMOS is now low-Vt with L=1 and W=2.8, the
same on-resistance with less leakage: the dark pixel's INT moves 3.2 mV at ff_hot_lowv on the
schematic and 2.5 mV on the extracted quad. The
crossings configuration keeps this as the row dark_pixel_leakage. The master benches stand in for
the pixel's transfer gate with their own devices, which now follow the pixel's.

Crossings
---------

Each block's shortest bench was run once at the four crossings of the crossings configuration
with ``make crossings`` (5.5 minutes on eight cores): ss_cold_lowcap (ss, 1.62 V, 0 C, low
capacitors and resistors), tt_lowv_lowcap (tt, 1.62 V, 27 C, low), ff_hot_lowv (ff, 1.62 V, 70 C,
high) and ss_cold_highv (ss, 1.98 V, 0 C, high). The quad is the extracted layout, the other
blocks their schematics. The figure is the worst over the bench's currents where it has several.
Before the fixes above, the output range failed at three crossings and the transfer gate leaked
at ff_hot_lowv; nothing else failed.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_lowcap
     - tt_lowv_lowcap
     - ff_hot_lowv
     - ss_cold_highv
   * - Injection efficiency, 100 to 300 nA
     - 0.9950
     - 0.9949
     - 0.9957
     - 0.9961
   * - Dark pixel's INT drift over 2 us (mV)
     - 2.0
     - 2.0
     - 2.5
     - 1.7
   * - Injection loop / tail loop phase margin (degrees)
     - 67.9 / 60.2
     - 67.6 / 60.8
     - 66.8 / 66.1
     - 67.3 / 65.0
   * - Test-mode error in the first frame that VALID marks (%)
     - 0.81
     - 0.86
     - 0.80
     - 0.77
   * - Master settling (ns) / middle read against the ends (mV)
     - 92.1 / 0.12
     - 61.1 / 0.19
     - 79.7 / 0.11
     - 95.9 / 0.11
   * - Master phase margin (degrees)
     - 64.7
     - 63.2
     - 68.2
     - 67.3
   * - Slave settling (ns) / span error (mV) / memory (mV)
     - 136.7 / 2.79 / 0.32
     - 120.5 / 2.28 / 0.01
     - 106.5 / 4.79 / 1.68
     - 99.7 / 0.16 / 0.38
   * - Slave phase margin (degrees)
     - 83.6
     - 83.1
     - 82.7
     - 81.5
   * - ITEST regulator phase margin (degrees)
     - 58.9
     - 55.7
     - 54.9
     - 60.3
   * - Line driver break-before-make (ns)
     - 3.92
     - 2.96
     - 2.29
     - 2.06

Mismatch beyond CI
------------------

``make mismatch`` runs quad_offset with a second draw of 30 samples and quad_efficiency with 30
samples at 100 nA, tt, on the extracted quad. The offset sigma is 3.15 mV with the draw that CI
uses and 2.73 mV with the second one. Over the 120 pixels of the efficiency run the least
efficiency is 0.9887 and one pixel's efficiency has a sigma of 0.0027 about a mean near 0.9955.
The untrimmed offset of DET against DCOM (sigma 2.8 mV in that run) drives current through the
detector's 10 Mohm, 0.28% of a 100 nA signal for each sigma, so about 2% of the pixels of an
array read below 0.99 at 100 nA. The efficiency row is judged without mismatch and is met.

Recovery from over range
------------------------

``make recovery`` steps a pixel from 1.5 uA back to 200 nA in the middle of its window, when its
INT is held by the overflow device, and compares its reads with a neighbour at 200 nA in the same
quad. The first full frame after the step reads within 1.3% of 1 V at every corner (worst at tt),
the second within 0.01%, so the pixel reads within the function row from the first frame whose
window opens after its current has returned.

Probes inside the extracted quad
--------------------------------

signoff renames a probe of a net inside a cell, such as v(xdut.x1.int), to the extracted name
where the cell is instantiated by the deck itself, but not where it sits inside the column
subcircuit. The column bench therefore probes the extracted names (v(xcol.xq0.x1_int)) and needs
the layout, which every configuration now gives the quad.

The drawn pixel's integration node
----------------------------------

The extracted quad carries about 41 fF of wiring on each INT (31 fF of it to VSS, 5.8 fF to its
own DET under the detector contact) besides the 0.6 pF MIM, so each pixel's charge landed on a
master feedback capacitor sized for the MIM alone and the column read 8% high at ff_hot: read
error 5.05% of 1 V (``signoff sim signoff/column.toml column --corner ff_hot``, extracted quad).
Ca is now 17.8 um square, the MIM plus that wiring, and the master benches give their stand-in
pixel the same 41 fF. The wiring does not follow the MIM's corners, so the ratio moves by about
0.7% between high and low capacitors. The column then read 2.45% at ff_hot and 0.67% at tt.

First read of a frame
---------------------

In the landed column the first two reads of each frame sat under the line through the others,
read 0 by 2.9 mV (tt) to 6.7 mV (ss_cold), while read 0's INT swing was short by only 0.66 mV at
tt, so most of it came from the readout. Six changes were made, one attempt each,
and the figure first_read_mv (the larger residual of reads 0 and 1 from the line through reads 2
to 15, bus against current) was held by a project row at 2 mV. Every figure below is from
``signoff sim signoff/column.toml column``, extracted quads.

1. The slave's reset switch opened on the edge that selected read 0, which left about 2 mV of its
   charge in that read only (master_wake, with two stand-in pixels). CS and SEL now start in
   clock 2 on hold 1, which still holds read 15 of the previous frame, so read 0 reaches the bus
   by a swap of holds with CS already closed, as every other read does. With the master's sleep
   mended (see Master wake) and CW a clock earlier, first_read_mv read 6.52 mV at tt: read 0 4.8
   and read 1 6.5 mV under the line.
2. COL's drop in the quad ran 0.5 um beside the reset rows of pixels 1 and 3 (2.1 fF each in the
   extraction), and the reset releases of reads 10 and 11, both pixels 3, fall on the transfers of
   reads 0 and 1, so each put about 4 fC on Ca. Once master_wake loaded COL with those rows it
   showed the shortfall too (5.2 mV at tt). The band of drops in layout/quad.tcl now has VDD next
   to the row lines and COL two places down. COL's coupling to every row line fell under 0.3 fF,
   its largest is now 13.4 fF to VRST, and DRC and LVS of the quad pass. first_read_mv read
   2.31 mV at tt.
3. The master now sleeps and wakes in reset with COL held at VCOL (see Master wake). first_read_mv
   read 2.09 mV at tt, 5.20 mV at ss_cold, 5.22 mV at ss_hot and 5.04 mV at ff_hot.
4. In that run the INT swings of reads 0 and 1 sat within 0.7 mV of the line, but the master's
   outputs for reads 0 and 1 were about 2 mV further from VCOL than the line through the later
   reads predicts (ss_cold, with MOUT, COL, NB and the slave's nodes saved). In the first 10 ns of
   each transfer the hold's top plate, joined to MOUT by TRACK, pulled MOUT toward the read that the
   hold last carried, two reads earlier, and the master's settling left part of that step at the
   end of phase B. For reads 0 and 1 the holds last carried reads 14 and 15 of the previous frame,
   far from their own levels, while every later read follows a read 26.7 nA away. The
   master_wake bench had missed it, because its stand-in pixels repeat two fixed levels. TRACK now
   holds its hold on MOUT for the whole clock of its read, so the hold is reset with the master in
   phase A. first_read_mv read 0.66 mV at tt, 2.74 mV at ss_cold, 2.25 mV at ss_hot and 3.90 mV at
   ff_hot.
5. The same memory had moved into phase A, where the master, with COL held against the switch to
   VCOL, did not take up the whole step of a hold at the slow and hot corners (MOUT ended phase A
   4 mV off VCOL at ss_hot in a copy of master_wake with its nodes saved). The hold on COL and the
   reset gate divide the error that the reset loop sees, so the reset gate is now twice as wide
   (W=3 read 2.55 against 2.51 mV at ff_hot, in copies of the column's netlist). first_read_mv
   read 0.90 mV at tt, 2.76 mV at ss_cold, 1.88 mV at ss_hot and 2.40 mV at ff_hot in the last
   whole run, and the row stays on the pending list with that figure.

6. The master was rebuilt (see The master's reset without the hold): COL is held only while it
   sleeps, the reset loop alone sets COL in phase A, and the master and slave draw their tails
   from lines of their own (NBM and NBS). In the whole run of ``signoff run
   signoff/column.toml`` that followed, first_read_mv read 0.43 mV at tt, 4.71 mV at ss_cold,
   2.66 mV at ss_hot and 0.96 mV at ff_hot, and 0.48, 4.34, 2.61 and 1.00 mV in the CI run of
   commit 9336eef, after the master's resistors moved to the high-resistance poly. At the two slow corners the reads lean toward
   mid-range by up to 17 mV, most for reads 0 and 1 (100 and 300 nA), and the lean shrinks read
   by read as the currents close in, so it is not a gain error alone: at 1.62 V the transfer
   gate, the master and the slave each end their clocks shorter for a larger step. More phase-B
   tail in the master (16 and 20 units) moved master_step's end of phase B by 1 to 2 mV only, so
   the master's own speed is not what limits it.

After the fifth change what remained was that memory at ss_cold and ff_hot, and a drift of about
3 mV over the frame at ff_hot while NB settled after the wake. With NB's old 0.6 pF the column at
ff_hot read 3.35 mV and with three times NB's bias current 5.55 mV, so neither was kept. After the
sixth, ff_hot reads 1.00 mV and the slow corners carry the row, which stays on the pending list.
Nonlinearity over all sixteen reads is 0.04% (tt) to 0.34% (ss_cold) in the CI run.

Master wake
-----------

While CW was low the master's output gate G2 floated on its class-AB capacitor, and X was pulled
to VDD. At the second CW rise of the landed column (tt) G2 sat at 1.14 V, so the output NMOS
conducted at once, MOUT fell from 1.13 to 0.59 V and COL from 1.10 to 0.68 V within 4 ns, and at
the first it sat near 0 V and COL stayed 0.27 V high until the first reset. The bench master_wake
now holds the master as the frame does: the sequencer cosimulated in Icarus drives CW, MRST,
TRACK, SEL and CS through line drivers, the slave and the bias block share NB with it, the master
sleeps 4.2 us, two stand-in pixels transfer on the TX lines of the even and of the odd reads, and
COL carries 40 fF of wire and each quad's extracted neighbours (13.4 fF to VRST, 2.6 fF to TGATE,
the rest to quiet nets). Its figure col_wake_mv is COL's largest excursion from VCOL in the 200 ns
after CW rises. Because COL is held while the master resets, the bench prints 1000 unless the
second frame's reads span the stand-ins' levels within 10%, so a master that cannot drive its
output fails the row. On the landed master it read 313 mV at tt.

- Switches in the supply paths of the first stage's loads (W=1) and of the output PMOS (W=8), and
  the existing ones under the tail and the output NMOS, stop every current in sleep and leave X,
  D and G2 where they were. col_wake_mv fell to 14.6 mV at tt but read 54.7 mV at ff_hot, where
  the leakage of the standard-Vt PMOS switches drifted X and OUT over the 4.2 us.
- High-Vt PMOS switches brought ff_hot to 34.6 mV. What remained was a 5 ns spike when the tail
  switch closed: the pair's common source had floated up to 0.68 V in sleep, and its fall, with
  NS and the output PMOS's source stepping back to their rails, dipped X by 40 mV and G2 by 20 mV,
  so the output sourced for a few nanoseconds.
- Slowing the tail's turn-on (an RC on its switch's gate, 1 Mohm and 30 fF in a copy of the
  netlist) read 237 mV, because the output stage ran without its first stage. A slower CW edge at
  the master (300 kohm) read 23.9 mV, a later enable of the output stage alone 25.8 mV, a
  longer tail switch 41 to 53 mV, and the output switches on the drain side 30.4 mV. None of these
  was kept.
- The column showed what the bench had missed: in sleep COL floated, and the four releases of
  pixel 1's reset row (2.1 fF each to COL before the layout change) lifted it 65 mV, which the
  master took back when it woke. A switch now holds COL at VCOL.

The fix kept is to let the master sleep and wake in reset. MRST is asserted whenever no pixel
transfers (all of the frame but phase B of clocks 2 to 17), a transmission gate on MRST (W=1 each)
holds COL at VCOL meanwhile, and the class-AB bias branch (QP and VQ, 300 nA) stays on so that G2's
refresh level is ready at wake. The master then wakes into a reset loop whose input is pinned, and
settles before COL is let go at the start of phase B of clock 2. col_wake_mv read 9.3 mV at tt,
8.7 mV at ss_cold, 10.9 mV at ss_hot and 10.6 mV at ff_hot in the last whole run (schematic
master, slave and bias). With COL held in phase A, the master's offset reaches Ca scaled by the
ratio of the reset and hold switches, which moved master_step's reads by 0.2 to 1.7 mV, the same
at every level.

The power per pixel at tt rose from 0.838 to 0.952 uW (``make power``, extracted quads, on the
landed column and on this one): the master from 3.44 to 4.99 uW and the slave from 2.94 to
3.10 uW a column. A clock more of CW accounts for about 0.19 uW of the master's and 0.16 uW of the
slave's, and the bias branch in sleep for about 0.28 uW (0.30 uA asleep, in a copy of
master_wake with the master on its own supply). In that copy the master draws 5.55 uA while awake
against 5.72 uA for the landed master, so the rest of its rise, about 1 uW, is not explained by
these runs.

The master's and slave's tail switches also kicked NB by about 15 mV when CW rose. NB now carries
1.8 pF (an NMOS capacitor of 300 um2 in the bias block, three times the old one), which brought the
kick to 7 mV. A capacitor from CW_B to NB that cancels it was tried (10 fF: 5.8 mV, 20 fF: 22.6 mV
the other way) and not kept, because its balance depends on the tails' levels.

Master phase margin with the column's COL load
----------------------------------------------

With COL loaded by the column's 165 fF instead of 60 fF, master_loop's phase A fell to 59.2
degrees at tt and 58.6 at ff_hot (limit 60). A larger Miller capacitor (6.5 um square: 64.5 to
66.4 degrees) slowed the master's settling in phase B by up to 20 ns and left 4.5 mV at the end of
phase B at ss_hot. A 20 kohm poly resistor (res_high_po_0p35, L=20) in series with the Miller
capacitor adds a zero and gives 65.7 degrees at ff_hot without slowing phase B.

In phase B the bench sets the floating feedback's DC level through a resistor across Ca. With the
hold switch on COL, tens of picoamperes of junction leakage at ss_hot put 0.55 V across the 10 Gohm
that was used, and the loop's operating point was lost. The resistor is now 1 Gohm, whose pole
(about 250 Hz) stays far below the loop's frequencies.

slave_wake in the frame
-----------------------

slave_wake slept the slave 1.1 us and raised CW together with SEL and CS. It now sleeps 4.2 us
as the frame does and raises CW two clocks before SEL0 and CS. wake_ns is the time from CW rising
until the slave's output, in reset, stays within 1 mV of its level before CS, provided that the
bus then reads the held level within 1 mV of the read before the sleep. The slave's own pedestal
of 2.0 to 2.8 mV at 1.2 V is common to both reads, so the bus is compared with the earlier read
and not with the held 1.2 V. wake_ns reads 60 to 104 ns and standby_na 8.8 to 10.9 nA.

Model of the pixel's release and overflow
-----------------------------------------

The first parameters of the column model took INT's starting level 20 ns after the reset switch
opened and its capacitance from there to the end of the window, and the model ended 4 mV (100 nA)
to 12 mV (300 nA) above the extracted quad at tt, 1.2% of full swing at 300 nA. Two things were
missing. The detector current flows through the reset switch until it opens, so INT starts
23.6 kohm times the current under VRST (7 mV at 300 nA), and 20 ns of integration had been counted
into the release step. The model now starts each pixel at VRST - R_RESET i + DV_RELEASE, with
R_RESET from the reset levels of four pixels at 0, 50, 250 and 350 nA and DV_RELEASE from the dark
one, and takes Cint from the whole window at 250 nA.

An exponential overflow law fitted at 0.45 and 1.5 uA gave 56 mV a decade of e, because the
overflow NMOS runs in moderate inversion there, and predicted 23 nA through it at INT = 0.51 V,
where the quad passes far less. The model now uses the device's own law with its source at INT,
I = I_SPEC ln^2(1 + exp((V_PINCH - V_INT) / 2 U_T)), with U_T at the corner's temperature, and
INT at 350 nA and 2 us comes within 2.5 mV of the quad. model_match then read 0.038% at tt and
0.143% at ff_hot (``signoff sim signoff/column.toml model_match``, extracted quad, master and slave
from their schematics).

The integration first stepped through every window with backward Euler and Newton iterations, and
the sequencer bench took 52 s in Icarus against 13 s before the column model joined it. A window
whose overflow current never reaches a millionth of its detector current is now a straight ramp,
and the bench's own clock stops once its frames are read: 17 s.

The model's bus is straight over 100 to 300 nA to 0.015% (``make records``), while the column on
transistors bows by up to 0.42%. The model does not carry the offset of the first reads described
above, so its linearity is the ideal column's, and the model is compared with the transistors on
INT alone.

A fault in Ca that model_match cannot see
-----------------------------------------

model_match compares INT at the end of the window, which Ca does not reach. With Ca drawn at half
its area (the planted fault master_feedback_cap) the model's GAIN_MASTER went from 1.001 to 1.808
at tt and model_match still read 0.038%, because the model follows whatever master it is derived
from. The fault is caught by the row function_typical instead: the column read 34.2% of full swing
off at tt, against 0.67% without it (``signoff sim signoff/column.toml column --corner tt`` on a
patched copy, extracted quads).

Sequencer synthesis time
------------------------

The first pass of the sequencer through the stock flow took 11.7 minutes, 5.5 of them in
synthesis at up to 5.6 GB of memory. The release count of each read, (c + 40 + 8 - k) mod 40,
became a 32-bit modulo in each of its 48 uses, because subtracting the integer k widened the
dividend. It is now a 7-bit sum less one or two frames, and the flow takes 5.6 minutes with the
same figures within 0.03 ns of slack (``make flow``: setup 8.54 ns, hold 0.081 ns, no routing
violation). The sequencer bench passed before and after the change.

The column at a crossing
------------------------

The whole column was run once at ff, 1.62 V, 70 C with high resistors and capacitors, a crossing
that no CI corner holds (``make column_crossing``, extracted quads). It read 0.97% read error,
0.20% nonlinearity, 1.83 mV on reads 0 and 1 and 0.959 uW a pixel, all within the rows.

Slave current
-------------

The slave drew 3.66 uA while awake at tt and 3.84 uA at ff_hot, 3.10 uW and 3.71 uW a column
(``make power``, and the same copy of the column at ff_hot), against a share of 2.6 uW at tt and
3.0 uW at ff_hot. Its tail of ten bias units set every branch, as the table below gives (slave_wake
between 300 and 390 ns, with the devices' currents saved). The boosters give the most gm for their
current, because one idle current serves both of them, while the gm of the mirror path costs the
tail, the fold and the output mirror.

.. list-table::
   :header-rows: 1

   * - Branch, awake at tt (uA)
     - Ten tail units
     - Seven tail units
   * - Tail, both input branches
     - 1.08
     - 0.76
   * - Fold (Mfold into Mdiode_n)
     - 0.55
     - 0.39
   * - Output mirror (Mout_p into Mout_n)
     - 1.05
     - 0.74
   * - Boosters at idle (Mboost_p into Mboost_n)
     - 0.98
     - 0.71
   * - Total
     - 3.66
     - 2.60

A tail of seven units settled within the row once the input pair had three units a side, which
keeps the pair in weak inversion, but then woke in 100 to 171 ns, little inside the 200 ns row. In
sleep DN fell to about 0.32 V and DB rose to about 0.99 V (ss_hot), and the booster gates followed
them through the refresh switches. At wake the fold and the input branches had to bring the 0.1 pF
booster capacitors back with a few hundred nanoamperes. A switch on CW now stands in each refresh
path (Mcw_refresh_n, and Mcw_refresh_p with Mcw_refresh_pn), so the booster gates keep their
levels through the sleep and only DN and DB themselves move at wake.

The slave now draws 2.60 uA while awake at tt and 2.72 uA at ff_hot, 2.26 uW and 2.70 uW a column.
It settles in 128 to 140 ns at the four corners and in 117 to 149 ns at the crossings
(ss_cold_lowcap the slowest), wakes in 41 to 68 ns and draws 2.4 to 3.0 nA asleep, and its phase
margin is 79.6 to 80.5 degrees. memory_mv reads 0.10 to 0.46 mV at the corners and 0.19 to
0.84 mV at the crossings, where ff_hot_lowv read 1.42 mV before, and the span error at the top of
the range is 3.83 mV at worst (ff_hot_lowv). The slowest step is the rise to 1.44 V at ss, where
the PMOS booster has little headroom under its cascode.

In the copy of the column that ``make power`` runs, the change moved first_read_mv from 0.80 to
1.11 mV at tt and from 2.86 to 3.11 mV at ff_hot. Reads 1 and 3 moved most, the later reads by
about 0.2 mV either way. With the slave on an NB line of its own in the column bench (an ideal
100 nA into a unit diode, with an NMOS capacitor as large as the bias block's), first_read_mv at
ff_hot read 4.27 mV before the change and 4.41 mV after it.

Line driver leakage at ff_hot
-----------------------------

The 42 line drivers drew 2.30 uW a column at tt and 5.86 uW at ff_hot (the column_power bench at
each corner), and most of the rise at ff_hot was leakage. At ff, 1.98 V and 70 C the kit's
pfet_01v8 at L = 0.15 um leaks 29 nA for W = 1 um and 2 nA for W = 0.42 um, against 0.03 nA for a
pfet_01v8_hvt of 1 um. Each driver held one of its 1 um output PMOS off in either state, so the
line driver bench read 32 nA with IN low and 37 nA with IN high. The bench now prints both and
takes the worse as leakage_na. The nfet_01v8 leaks under 0.03 nA at L = 0.15 um at that corner, so
the NMOS keep their length.

Every PMOS of the driver is now hvt. The output PMOS are drawn as two fingers, because the model's
drive for fingers of about 0.65 um follows the NMOS across the corners more closely than that of
one 1.3 um finger. Their widths hold the output skew within 1 ps of its former value at ss_cold and
ss_cold_highv and below it elsewhere.

The closing delay came from a pfet_01v8 with L = 3 um charging the gate of a 2 um stack NMOS, about
17 fF switched each cycle. A thick-oxide pfet_g5v0d10v5 with L = 2.5 um now charges late, whose
capacitance is mostly the 1 um gate of the PMOS that holds enable_b up until late rises, and the
stack NMOS is at minimum length. For the same slow current the thick-oxide device has about a fifth
of the gate capacitance of a pfet_01v8. It needs its own thick-oxide region when the driver is
drawn. The input inverter is at L = 0.3 um, which cuts its through current while IN ramps.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt before
     - tt now
     - ff_hot before
     - ff_hot now
   * - Leakage, worse of IN high and IN low (nA)
     - 0.96
     - 0.05
     - 37.3
     - 0.39
   * - Energy per cycle above the loads' 2 x 50 fF x Vdd^2 (fJ)
     - 107
     - 73
     - 171
     - 100
   * - Break-before-make (ns)
     - 2.47
     - 2.16
     - 1.86
     - 1.36
   * - Opening delay (ns)
     - 0.57
     - 0.68
     - 0.39
     - 0.49
   * - 42 line drivers in column_power (uW)
     - 2.30
     - 1.91
     - 5.86
     - 2.48

The 0.39 nA at ff_hot comes from the node between the two series NMOS that pull enable_b down.
Late kicks it below ground as it falls, and it is still recovering 60 ns later. The static
figure is under 0.1 nA. At ff, 1.98 V and 0 C, which no configuration holds, the
break-before-make is 1.32 ns.

The master's reset without the hold
-----------------------------------

The landed master held COL at VCOL through a transmission gate on MRST, so the gate stayed on
while the awake master reset, and the reset gate then joined the amplifier's output to a node
that the switch held. In a copy of master_wake with the master's VCOL port on its own 0 V source,
0.90 uA (tt) and 1.84 uA (ff_hot) flowed through that port on average while the master was awake.
The sequencer now drives the hold on its own line, COL_HOLD, through a line driver: it is
asserted from clock 19, where CW falls, through clock 0 and lets go at the start of clock 1, a
clock after the master wakes and a clock before the first transfer. The sequencer bench checks it
in every phase of the frame, that it is high whenever CW is low and low in every clock with a
transfer, and its level at reset.

With the hold open in phase A, the landed compensation gave 61.7 degrees at tt and 57.4 at ff_hot
(master_loop, locked row 60). master_loop, master_step and noise_master now leave the hold open
while the master is awake; master_step holds COL for its first 2 ns, as the frame does until a
clock before read 0. Every figure in this entry is from ``signoff sim signoff/column.toml
master_loop master_step noise_master`` at the four corners, schematic, unless it says otherwise.

Four topologies were tried before the one kept:

1. The landed two-stage amplifier with the class-AB bias halved, nine output fingers, an input
   pair of 8 um2 a device and a Miller capacitor of 0.12 pF. The tail boost taken from a copy of
   the output PMOS current latched at ss_cold and ss_hot (48 uA, MOUT at the rail), and at tt the
   master needed 282 ns to settle.
2. The Miller capacitor returned through a cascode's source on the first stage's X side (indirect
   compensation), no boosts, twelve tail units: 2.85 uA and 47.8 degrees at tt, and 1105 uV held,
   most of it the cascode gate line's noise carried to MOUT through the capacitor. With that line
   filtered (a 100 um2 NMOS capacitor) the master held 628 uV at tt and the margin rose to 66.8
   degrees, but it ended phase B 37 mV short, slewing at 9 V/us.
3. The output-copy boost back, and then the same boost from an AC-coupled copy of X. The first
   latched again at the slow corners; the second kept the speed but bowed 2.5 to 3.7 mV.
4. Part of the tail switched in for phase B only, and G2 floating through every awake clock,
   refreshed only while COL is held. The middle read sat within 0.15 mV of its ends, but G2 fell
   far under VQ at ff_hot when the hold joined MOUT (0.21 V against 0.48 V), and phase A read 38
   degrees there.

The kept design has the cascode-compensated first stage of attempt 2 and the split tail of
attempt 4. In phase A the G2 refresh switch joins G2 to a decoupled VQ through a 0.3 Mohm poly
resistor, and that resistor with the 0.1 pF coupling capacitor gives the unity-gain reset loop a
zero; with VQ undecoupled the refresh let each read's hold step move VQ, whose 30 ns recovery
left 2.0 mV of the read before last in master_step's bow at ss_hot. The first-stage loads are 2 um
long, so the master's offset in reset is a few millivolts and COL stays near VCOL when the hold
lets go, switches on CW cut the cascodes from X and D in sleep (without them the cascodes pulled X
from 0.9 to 0.61 V over the sleep, and the output kicked COL by 75 mV at wake), and the output
PMOS is 0.35 um long, so X idles low enough to swing up at 1.62 V.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - Phase A margin, hold open (degrees)
     - 70.3
     - 75.3
     - 76.4
     - 62.0
   * - Phase B margin (degrees)
     - 86.4
     - 96.6
     - 96.6
     - 79.3
   * - Middle read against its ends (master_bow_mv)
     - 0.35
     - 0.65
     - 0.60
     - 0.72
   * - End of phase B against 300 ns later (mV)
     - 0.65
     - 6.2
     - 5.5
     - 0.70
   * - Held noise, phase B (uV rms)
     - 550
     - 347
     - 440
     - 740

At the crossings master_loop reads 66.3 to 75.2 degrees and master_step bows 0.24 to 0.59 mV
(``signoff sim signoff/crossings.toml master_loop master_step``). The table's figures are from the
CI run of commit 9336eef, with the poly resistors of the last attempt below.

Master wake with the hold released
----------------------------------

master_wake's row now takes COL's largest excursion from VCOL from CW's rise, through the hold's
release, to the start of clock 2, where TRACK joins read 0's hold to MOUT. The bench also prints,
unjudged, COL through the hold's step in phase A of clock 2 (col_swap_mv, 59 to 103 mV at the four
corners, taken up within the clock) and COL as the reset gate opens for read 0 (col_transfer_mv,
0.05 to 0.81 mV). A window that ran to read 0's transfer would take that step, which no master can
avoid while the hold carries read 14 of the last frame. Attempts, each at the four corners
(``signoff sim signoff/column.toml master_wake``, schematic master, slave and bias):

1. Hold of W=1 um: 53 to 100 mV to the transfer; the output stage kicked COL through the reset
   gate at CW's rise, and the hold could not hold it at 1.62 V.
2. Hold of W=4 um: 43 mV at tt to clock 2, the largest part the kick at CW's rise. The cascodes
   had pulled X to 0.61 V in sleep; switches on CW between the cascodes and X and D brought it to
   18 to 34 mV.
3. Hold of low-Vt devices, W=8 L=0.35, and a reset gate of one unit, which no longer fights a
   hold: 14.8 and 16.6 mV at tt and ss_cold, then 26 mV at ff_hot once the master's offset in
   reset (13 mV there) moved COL as the hold let go.
4. First-stage loads 2 um long and 0.3 Mohm in the hold's gate lines: 10.8 to 15.8 mV, kept. The
   resistors were first drawn on the xhigh poly, whose model in ngspice loses its temperature
   coefficient and is slow, and are now on the high-resistance poly (0.25 Mohm each, and G2's
   refresh resistor as three segments in series).

With those resistors the row reads 10.8 to 16.0 mV in the CI run of commit 9336eef. The master's
supply current, printed by the same bench, is 5.33 uA awake and 0.14 uA asleep at tt, and 5.64
and 0.14 uA at ff_hot.

The master's held noise
-----------------------

noise_master set phase B's level through a noiseless 10 Gohm, where leakage put MOUT at 1.47 V and
the bench read 624 uV at tt; it now uses 100 Mohm, as master_loop does, and prints 1 V of held
noise unless COL and MOUT sit within 10 mV of VCOL (level_off_mv, 0.39 to 1.04 mV now). Ca's charge
gain is taken at 100 kHz, inside the band, because the 100 Mohm path's pole (about 2.5 kHz) put the
1 kHz figure at 1719 fF. On the landed master the bench read 760 uV at tt and 903 uV at ff_hot, and
the project row holds it at 400 uV at every corner.

The held noise is the first stage's noise over the closed-loop band of phase B, about
kT gamma / (beta Cc) with beta near 0.45, so at a fixed band it falls only as the input pair's
current rises. Four designs were run (``signoff sim signoff/column.toml noise_master``):

1. The landed master with the hold open: 760 uV at tt, 903 uV at ff_hot.
2. Cascode compensation with an unfiltered cascode gate line: 1105 uV at tt, the line's noise
   reaching MOUT through the Miller capacitor. Filtered: 628 uV at tt.
3. A 0.2 pF Miller capacitor with 27 tail units in phase A and 12 more in phase B: 482 uV at tt and
   642 uV at ff_hot, but 3.6 uA of static current in phase A and a frame-average master current
   that the power row at ff_hot could not carry.
4. The design kept, with 0.19 pF and 14 units in phase A: 550 uV at tt, 347 uV at ss_cold,
   440 uV at ss_hot and 740 uV at ff_hot.

Between the third and fourth designs 0.9 uA of tail in phase A bought about 70 uV at tt and
100 uV at ff_hot, so the next 100 uV at ff_hot would cost about 1 uA more of tail while awake,
about 0.9 uW a column at ff_hot, with a Miller capacitor about 1.3 times larger to keep the band.
Power comes first, and the row stays on the pending list with 740 uV at ff_hot. The input pair and
the loads are 8 um2 each, so flicker is no longer the larger part. At ff_hot the low-capacitor
corner shrinks the Miller capacitor and 70 C raises kT, which is why that corner is the worst.

Bias lines of the master and slave
----------------------------------

The bias block now gives the master NBM and the slave NBS, each a unit NMOS diode fed with 100 nA
from the PMOS unit, so neither block's tail switch kicks the other's line; NBM carries 1.2 pF and
NBS 0.6 pF. A first cut fed each line with 50 nA into a diode half as wide. The kit's narrow-width
effect then gave 1.9 times the unit current in every W=2 device on that line, and the master drew
10.8 uA while awake in master_wake, so both diodes are full units, at 100 nA more.

The master's class-AB bias stack (VCAS above VQ) is now fed from the quads' PMOS line PBQ through
one PMOS unit of W=2 L=3, about 136 nA, instead of a PMOS diode and an NMOS unit of its own, which
saves 117 nA in every clock of the frame.

Power by branch
---------------

The blocks' power comes from ``make power`` at tt and ff_hot (the column bench with each group of
blocks on its own supply, extracted quads): 12.99 uW a column at tt (0.812 uW a pixel) and
15.52 uW at ff_hot (0.970 uW a pixel). The branches come from the operating points of master_loop
(phase A and B) and of the bias block in master_wake, slave_wake's saved device currents, and the
line driver bench. The master and slave are awake 19 of the 40 clocks.

.. list-table::
   :header-rows: 1

   * - Block and branch
     - tt
     - ff_hot
   * - Master, tail in every awake phase (14 units and the G2 boost)
     - 1.62 uA
     - 1.66 uA
   * - Master, tail in phase B only (12 units, 16 half-clocks of the 19 awake clocks)
     - 1.29 uA, 0.54 uA over the awake time
     - 1.31 uA, 0.55 uA
   * - Master, output stage idle
     - 1.54 uA
     - 1.65 uA
   * - Master, VCAS and VQ stack (awake and asleep)
     - 0.136 uA
     - 0.137 uA
   * - Master, static total over the frame
     - 1.90 uA, 3.41 uW
     - 1.96 uA, 3.88 uW
   * - Master, make power
     - 3.89 uW
     - 4.84 uW
   * - Slave, awake (tail 0.76, fold 0.39, output mirror 0.74, boosters 0.71 uA at tt)
     - 2.60 uA, 2.22 uW
     - 2.72 uA, 2.56 uW
   * - Slave, make power
     - 2.23 uW
     - 2.65 uW
   * - Bias block: PD, NBM, NBS and VCL units (98 nA each) and the ITEST regulator (166 nA)
     - 0.559 uA, 1.01 uW
     - 0.60 uA
   * - Bias block, make power
     - 1.01 uW
     - 1.18 uW
   * - 43 line drivers (loads' C V^2, internal energy 73 fJ a cycle at tt, leakage under 0.1 nA)
     - 1.92 uW
     - 2.50 uW
   * - Four quads (unchanged)
     - 3.51 uW
     - 4.11 uW
   * - VRST, VREF, VCOL and IBIAS pins
     - 0.43 uW
     - 0.24 uW

The master's remainder over its static branches, 0.48 uW at tt and 0.96 uW at ff_hot, is the
charge that its output stage moves into the hold capacitor and Ca at each transfer and at each
hold's step in phase A, about 0.7 pF a step over the column's swings of 0.1 to 0.5 V (about
3 pC a frame at tt, 0.7 uW), and the slewing current of its class-AB stage; no other branch of the
master is left unaccounted. The slave's and the bias block's figures agree with their branches
within 0.02 uW at tt. Asleep, the master draws 0.14 uA (the VCAS and VQ stack) and the slave
2.4 nA. The ITEST regulator idles at 166 nA in normal mode, the largest branch of the bias block
that no row needs outside test mode.
