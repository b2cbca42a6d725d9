Design review of the column plan
================================

The column plan was reviewed before design work against the specification and its locked
limits. Each finding below is a failing case worked through the plan, the fix taken into the
design, and the bench or run that covers it. Where that bench is still to come, the row says
which later work carries it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 25 23

   * - #
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
   * - R1
     - With the detector returned to VSS and DET held at 0.25 V, the 10 Mohm drew 25 nA, so
       quad_efficiency read 0.75 at 100 nA with a perfect loop, and the unbonded test pixel
       read 11% low.
     - Blocks injection efficiency and test mode
     - The column has the pin DCOM, biased at VREF's voltage. Every bench returns its
       detectors to DCOM, so the resistor carries only the loop's offset.
     - quad_efficiency at 100, 200 and 300 nA; test_mode at 200 nA at every corner; the
       column bench returns all sixteen detectors to DCOM.
   * - R2
     - The bus was compared with the INT swing before transfer, but the detector keeps drawing
       from COL while TX is closed: a perfect circuit read 4.9% at 300 nA.
     - Blocks function at ff_hot
     - The reference scales the INT swing by Tw / Tint, both taken from the bench's own RST
       and TX edges (measure/column.py).
     - tests/test_column.py: a synthetic 300 nA read with Cint = Ca = 0.534 pF reads 0.0%, and
       the same read without the transfer term reads its 5.6%. The column bench at every corner.
   * - R3
     - Two currents only (100 and 300 nA) hide a bow, since a least-squares line passes
       through both group means, and a residual over the line's span eased the row.
     - Breaks the linearity bench
     - Sixteen distinct currents 13.3 nA apart, consecutive reads alternating low and high;
       residual in % of 1 V.
     - tests/test_column.py: a 2% bow reads 2%, fewer than three distinct currents are
       refused. The column bench.
   * - R4
     - offset_mv printed as an absolute value makes the sigma judged about the mean 0.60 of
       the true one.
     - Breaks the pixel offset bench
     - quad_offset prints offset_mv signed.
     - The 30-sample quad_offset run.
   * - R5
     - A slave that follows a switched hold capacitor shares charge with its input node and
       keeps 2 to 4% of the previous read.
     - Blocks linearity
     - The slave flips the selected hold capacitor into its own feedback, so its inverting
       input stays at VCOL, with a fixed common mode of 0.95 V.
     - slave_step prints memory_mv (a read after the other level against a repeated read).
   * - R6
     - TEST_EN changed at clock 0, inside open windows, and the first frame after RST_N was
       short.
     - Half a frame wrong after each mode change
     - TEST_REQ is registered at clock 20, when no window is open. After RST_N the counter
       starts at clock 20 with every pixel in reset.
     - benches/sequencer_tb.sv (the sequencer_bench rows) checks that TEST_EN moves only in clocks
       18 to 31 and that the first frame after reset is whole. A column run that switches mode
       between frames is later work; the analog entry into test mode takes more than a frame (see
       the design notes).
   * - R7
     - The master and slave were budgeted at 4 uA each, below what their slewing needs, and
       the drivers and the pedestal recharge through VRST were left out.
     - Costs power margin
     - Re-budgeted: master about 5 uA and slave about 5.5 uA while CW is high, CW shortened to
       clocks 1 to 18, 13.2 uW in all.
     - power_per_pixel_uw of the column bench at tt (0.60 uW); master_step prints the master's
       settling and current, slave_wake the slave's current, at every corner.
   * - R8
     - Branch devices of 10 um2 give an offset sigma of 3.6 to 3.8 mV, so one fixed seed of 30
       samples reads over 4 mV with a probability of 18 to 31%.
     - Costs pixel offset margin
     - Every branch device of the quad's amplifier is at least 16 um2.
     - The 30-sample quad_offset run; a second seed outside CI is later work.
   * - R9
     - The column bench holds about 600 devices with its forty line drivers, not 350.
     - Costs CI time
     - Budget of 10 minutes a corner; the bench reports its own run time.
     - The column bench's run time, recorded in the design notes.

Second round
------------

The plan was reviewed again after the first whole column, with the column run at the crossings
of the supply, temperature and capacitor ranges and with one pixel far over range. Two more cases
were filed from a reading of the plan. Every case below held when it was simulated.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 25 23

   * - #
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
   * - R10
     - At 1.62 V with low MIM the 300 nA read must reach about 1.58 V, 40 mV under VDD, and the
       master and slave clip there. No CI corner combines 1.62 V with low capacitors.
     - Blocks linearity inside the specified ranges
     - The output range is 0.26 to 1.44 V: VCOL is 0.93 V and VRST 1.6 V, so the top read
       stays 0.18 V under the lowest supply.
     - Rows master_top_of_range and slave_top_of_range of the crossings configuration, on the
       span error of master_step and slave_step at the four crossings.
   * - R11
     - One pixel at 1.5 uA took the shared tail from its neighbours (efficiency 0.921 at
       ss_cold) and pulled its INT to -0.49 V.
     - Blocks the neighbours' rows
     - The quad's tail is regulated: a shunt on TAIL, driven by the reference branch, holds the
       tail voltage and keeps a reserve of current for a branch that draws more, and the loads
       mirror a fixed bias. An overflow device from VDD into INT, with its gate on a replica
       bias, keeps INT above DET.
     - Rows overrange_neighbours (at least 0.99) and overrange_int_floor (at least 0 V) of the
       column configuration, on quad_overrange at every corner; the loop that holds TAIL by
       the row tail_phase_margin.
   * - R12
     - A railed AMP recovers at 60 to 85 mV/us whatever the branch current, so test-mode entry
       takes more than a frame and a bright pixel loses part of its next read.
     - Sets the void frames
     - The regulated tail's reserve feeds the branches whose DET is far low, the test gate line
       is smaller and its regulator faster, and VALID marks one void frame after RST_N and after
       every TEST_EN change. The overflow device keeps a bright pixel's AMP from railing.
     - test_mode in the first frame that VALID marks; quad_recovery (``make recovery``) reads
       the bright pixel in the frames after its current returns to 200 nA.
   * - R13
     - A quad bench that opens all four windows together never sees the bright pixel's reset
       inside its neighbours' windows.
     - Breaks the over-range bench
     - quad_overrange opens the windows four clocks apart as the frame does, with the bright
       pixel read after one neighbour and before two.
     - quad_overrange.
   * - R14
     - The quad's own configuration lists only the quad, but quad_efficiency took PBQ from the
       bias block.
     - Blocks the quad configuration
     - The quad benches bias PBQ and VCL from diodes in the deck, as the bias block does.
     - The injection_efficiency row of the quad configuration, on the extracted quad.
   * - R15
     - Once the quad is drawn, a fault planted in its schematic reaches no simulation.
     - Breaks the faults check
     - The circuit fault is planted in the slave, which is still simulated from its schematic,
       and the layout fault in the layout script.
     - The faults check: slave_cascode_gate fails slave_settling, layout_tx_strap fails lvs.
   * - R16
     - A 0 V probe inside the pixel is refused by LVS.
     - Breaks injection_loop once drawn
     - The probes left the quad's schematic. A command bench breaks each loop at the gate of
       Mint, and the tail loop at the reference input's drain, in a copy of the netlist.
     - injection_loop with tests of the split (tests/test_split.py).
   * - C1
     - Filed case: at 1.62 V, MIM 11% low and 300 nA the output must reach 1.58 V, and no run
       showed the clipping (the case of R10).
     - Blocks linearity
     - As R10.
     - As R10. With the old levels the crossings run read 19 mV on the master and 20 to 31 mV
       on the slave at the top of the range.
   * - C2
     - Filed case: the first frame after TEST_EN rises reads good unbonded pixels as dead,
       while a test_mode bench that starts settled passes.
     - Costs a frame after each mode change
     - As R12. The first frame after TEST_EN is void and VALID marks it.
     - test_mode switches an unbonded quad from a settled off state and measures the first
       frame that VALID marks. With the landed test gate regulator the unbonded pixel read 100%
       off in the first frame after entry and 45% off in the second.

Two more cases were found while the crossings were run, and are kept in the crossings
configuration: the transfer gate's PMOS leaking from INT to COL where VRST is close to VDD
(row dark_pixel_leakage), and the master and slave benches' stand-in switches, which followed the
pixel's own transfer gate once it changed (see the design notes).

Third round
-----------

The landed column, with its drawn quad, model and flow, was read side by side with its benches
and short decks were re-run, hunting faults that no row showed because a block was judged on a
bench that did not hold it as the frame does. The fourth round read the revised plan and the work
that follows it. Rows marked open are carried by that later work, which names them.

.. list-table::
   :header-rows: 1
   :widths: 5 33 10 30 22

   * - #
     - Failing case
     - Status
     - Fix in the design
     - Covered by
   * - R17
     - The detector pads sit off the 30 um grid (centres alternate 15.4 and 44.6 um apart along
       the column) and have no passivation opening.
     - Open
     - Pads centred on their pixels under an opening, with the next layout work.
     -
   * - R18
     - The master's output gate floated while CW was low, so at wake COL fell 0.42 V or sat
       0.27 V above VCOL until the first MRST, and COL's wiring crosses every quad's bias lines.
     - Closed
     - The master sleeps and wakes in reset. MRST is asserted whenever no pixel transfers, a
       transmission gate on MRST holds COL at VCOL meanwhile, switches in the supply paths of
       the first stage and the output devices stop their currents, so X, D and G2 keep their
       levels, and the class-AB bias branch stays on. CW rises in clock 0, two clocks before
       the first transfer.
     - Row master_wake (COL's largest excursion in the clock after CW rises, at most 20 mV) on
       the bench master_wake at every corner, which sleeps the master 4.2 us as the frame does,
       with the sequencer, the slave and the bias block, and COL loaded with the quads'
       extracted neighbours.
   * - R19
     - The first read's shortfall was in the readout: read 0's bus sat 3.8 mV (tt) to 8.6 mV
       (ss_cold) under the line through the other reads while its INT swing was 0.66 mV under.
     - Pending
     - Three causes were found and removed. COL's drop in the quad ran beside the reset rows of
       pixels 1 and 3 (2.1 fF each), and the releases of reads 10 and 11 fall on the transfers
       of reads 0 and 1; the VDD drop now lies between them. The slave's reset switch opened
       on the edge that selected read 0; CS and SEL now start in clock 2 on the other hold, so
       read 0 reaches the bus by a swap of holds like every other read. Each hold now joins MOUT
       for the whole clock of its read, so no transfer starts from the read that its hold carried
       before (for reads 0 and 1, reads 14 and 15 of the previous frame), and the master's reset
       gate is twice as wide, so the reset loop takes up the hold's step in phase A. NB carries
       1.8 pF, which halves the tail switches' kick at wake.
     - Row first_read (reads 0 and 1 against the line through reads 2 to 15, at most 2 mV) on
       the column bench at every corner: 0.90 mV at tt and up to 2.76 mV at ss_cold after five
       attempts, so the row stands on the pending list (design notes, First read of a frame).
   * - R20
     - master_step, master_loop and noise_master loaded COL with 60 fF, the schematics and the
       lines between blocks carried no wire load, and slave_wake slept 1.1 us and raised CW
       with SEL and CS.
     - Closed
     - COL carries 165 fF on those benches. The master, slave and bias schematics carry
       estimated wire loads, and spice/column.spice loads PBQ, VCL, TGATE, NB and MOUT.
       slave_wake sleeps 4.2 us and raises CW two clocks before SEL and CS. With COL at 165 fF
       the master's phase A fell to 58.6 degrees at ff_hot, so a 20 kohm poly resistor now sits
       in series with its Miller capacitor.
     - master_step, master_loop, slave_wake at every corner; the column at ff, 1.62 V, 70 C
       (``make column_crossing``), recorded in the design notes.
   * - R21
     - Nothing compares the model's bus with the transistors, and it is 8.8 to 23.8 mV off.
     - Open
     - With the model's bus comparison in the next work.
     -
   * - R22
     - The void frame after TEST_EN reads high on transistors, while the model and the
       datasheet say low.
     - Open
     - With test-mode entry in the next work.
     -
   * - R23
     - The fault master_feedback_cap reran the 14.5-minute column bench.
     - Closed
     - The fault fails the project row master_bow (master_step's middle read against the line
       through its two ends, at most 2 mV), which prints 1000 when the master's output span is
       not its input span within 10%.
     - The faults check; the whole CI run's time, recorded in the README and design notes.
   * - R24
     - Ca drawn as Cint's MIM square with the same wiring would read a gain of about 1.07.
     - Open
     - With the master's layout.
     -
   * - R25
     - Faults that patch only a drawn block's schematic change no figure.
     - Open
     - With the master's and slave's layout.
     -
   * - R26
     - A bus comparison fitted on the run that judges it cannot fail.
     - Open
     - With the model's bus comparison.
     -
   * - R27
     - Redrawn schematics that label only their ports rename the nets that benches probe.
     - Open
     - With the redrawn schematics.
     -
   * - R28
     - A pad centred on its pixel lies over Cint, and no metal is free for a shield.
     - Open
     - With the pads.
     -

Lesser notes of the third round:

- COL beside the reset rows of pixels 1 and 3: moved (R19). The largest coupling of COL in the
  extracted quad is now 13.4 fF to VRST; to every row line it is under 0.3 fF.
- Neighbouring loops coupling through their exit joins (AMP1 to AMP3, 5.0 fF): not changed. The
  injection loop's phase margin and the quad's offset are judged on the extracted quad and hold.
- Unequal metal over the load rows' gates: not changed, for the same reason, and left to the
  layout work on the pads.
- NREF, a 2 Mohm diode stack without decoupling: not changed. With COL held at VCOL through the
  sleep and the wake, the wake no longer reaches it through COL.
- The injection loop bench runs with every pixel in reset: not changed. The column bench carries
  every loop through whole windows.
- The quad's shunt idles 72% of its tail: not changed. The reserve is what feeds an over-range
  branch and an unbonded pixel at test-mode entry.
- The noise paragraph of the datasheet now names what sets the master's held noise.

Fourth round
------------

The fifth and sixth rounds of the plan's review found the faults below in the landed master and
in the plan for its rebuild. Each is now closed or pending with the run that covers it; the
figures come from the CI run of commit 9336eef after the rebuild
(schematic master, slave, bias and line drivers, extracted quads) unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 33 10 30 22

   * - #
     - Failing case
     - Status
     - Fix in the design
     - Covered by
   * - R29
     - The COL hold ran on MRST, so the awake master drove COL against it (0.90 uA at tt).
     - Closed
     - The sequencer's COL_HOLD line holds COL from clock 19 through clock 0 and lets go at the
       start of clock 1; the reset loop alone sets COL while the master is awake.
     - The sequencer bench (every phase, high whenever CW is low, low in every clock with a
       transfer, reset level); master_wake at every corner.
   * - R30
     - Power rose to 0.952 uW a pixel at tt and 1.397 uW at ff_hot with nothing holding it.
     - Closed
     - Master, line drivers and slave rebuilt for current; every block explained by branch.
     - Row power_every_corner: 0.812 uW at tt, 0.970 uW at ff_hot; ``make power`` at tt and
       ff_hot (design notes, Power by branch).
   * - R31
     - The line drivers leaked 2.5 times their tt figure at ff_hot.
     - Closed
     - Every PMOS of the driver is high Vt and the delay device is thick oxide.
     - The line driver bench at every corner (break-before-make 1.36 ns at ff_hot); 2.50 uW for
       43 drivers at ff_hot in ``make power``.
   * - R32
     - The master held 778 uV in phase B.
     - Pending
     - A cascode-compensated first stage with a 0.19 pF Miller capacitor and 8 um2 devices.
     - Row master_noise: 550 uV at tt, 740 uV at ff_hot after four attempts, on the pending list.
   * - R33
     - master_wake read the hold rather than the master's wake.
     - Closed
     - The window runs from CW's rise through the hold's release to the start of clock 2.
     - Row master_wake: 10.8 to 16.0 mV at the four corners.
   * - R34
     - The master's and slave's tails shared NB and kicked it at each CW edge.
     - Closed
     - NBM for the master and NBS for the slave, each a full unit diode.
     - The column's first_read and linearity at ff_hot (1.00 mV and 0.15%).
   * - R35
     - ``make column`` stopped on a clean clone for want of the quad's layout.
     - Closed
     - The column target builds the layout.
     - tests/test_make.py: ``make -n column`` in a fresh copy draws the quad before the bench,
       and fails the check once the step is taken out.
   * - R36
     - With the hold open, phase A read 57.4 degrees at ff_hot.
     - Closed
     - A zero from G2's refresh resistor and its coupling capacitor, and a tail of which 12 units
       run in phase B only; the benches leave the hold open while awake.
     - Locked row master_phase_margin: 62.0 degrees at ff_hot, 66.3 at worst at the crossings.
   * - R37
     - A wake window to the transfer takes read 0's transfer, and a release from CW alone leaves
       COL unheld at wake.
     - Closed
     - The hold lets go on its own sequencer edge at the start of clock 1; the window ends at
       the start of clock 2.
     - master_wake; the sequencer bench.
   * - R38
     - Half of the held noise was flicker of 1 um2 devices.
     - Closed
     - The input pair and the loads are 8 um2 each.
     - noise_master at every corner (design notes, The master's held noise).
   * - R39
     - noise_master's 10 Gohm let leakage move MOUT, and Ca was read at 1 kHz.
     - Closed
     - 100 Mohm, a guard that prints 1 V unless COL and MOUT sit within 10 mV of VCOL, and Ca's
       charge gain at 100 kHz.
     - tests/test_noise.py: a known charge gain inside the band, the guard failing both ways,
       garbled and missing levels failing.
   * - R40
     - The 1.0 uW row at ff_hot was out of reach with the master's landed current.
     - Closed
     - Master 4.84 uW, line drivers 2.50 uW and slave 2.65 uW a column at ff_hot.
     - Row power_every_corner at every corner.
   * - R41
     - After a fast supply ramp PBQ takes 33.9 us to settle within 1 mV; RST_N released
       sooner let VALID mark frames that read wrong.
     - Closed
     - The datasheet holds RST_N low 35 us after power-up.
     - ``make powerup`` at ss_hot.
