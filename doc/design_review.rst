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
