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
the test NMOS pulls DET and AMP falls to about 0.2 V. AMP climbs back at 60 to 75 mV/us (20 nA into
about 0.35 pF), and TGATE itself takes about 7 us at ss_hot to charge the sixteen gates. A scratch
run with TEST_EN rising 10 us before the window still read 1.5% off at tt and 6.6 to 35% at the other
corners. The test_mode bench measures the settled state with TEST_EN held. This is open: the first
test frame after entry is wrong, and either the sequencer must register TEST_EN earlier or the
first test frame must be discarded.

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
