Design review
=============

The plan was reviewed before any circuit was drawn. The table keeps each finding with its failing case, the fix that went into the plan, and what covers it today. Most findings are covered by benches that are not written yet, and the table says so.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR1
     - serious
     - A pattern that reads each word one cycle after its own write never sees a later write to the same row, so a half-selecting WWL goes unnoticed.
     - Four row-incremental passes, each pattern written whole before it is read.
     - Not yet. The pattern bench is not written.
   * - DR2
     - serious
     - At ff, 1.32 V the precharge release, the fall of four SLs and the toggle of four WBL pairs on one edge couple 0.5 to 0.7 V into a floating RBL.
     - SLs and write data switch on the clock edge, and the precharge is released from RCK after they settle. RBL coupling to the neighbour's WBLB is in the estimated loads.
     - The circuit has the delayed RCK. The column and droop benches are not written.
   * - DR3
     - serious
     - The 257-cycle pattern on the macro costs 35 to 70 minutes a run.
     - Device and time-point budgets, tmax scaled with the period, CPU measured on a short macro run.
     - doc/cpu.rst (make smoke).
   * - DR4
     - moderate
     - Code 7 sized on the nominal cell saturates with no guard at sf.
     - Code 7 covers the 3-sigma slowest cell of 256 plus a guard step at ss and sf, 0 C, 1.0 V.
     - Not yet. The delay line's range is still open (strobe_tracking in signoff/pending).
   * - DR5
     - moderate
     - STROBE latching the sense stage, dropping RWL and returning the precharge on one edge races the latch.
     - RWL falls and the precharge returns on STRD, a delayed copy of STROBE.
     - In the circuit (ctrl). The latch hold figure of the column bench is not written.
   * - DR6
     - moderate
     - A code change on the edge that launches a read strobes between two codes.
     - One RE-low cycle after each code change.
     - Not yet. The trim controller is not built.
   * - DR7
     - moderate
     - A code register reset to 0 misreads at 1.0 V after every reset.
     - The register resets to 7 and can be loaded with a stored code.
     - Not yet. The trim controller is not built.
   * - DR8
     - moderate
     - The clock and flip-flop energy line was low.
     - 1.1 pJ for the clock and about 20 flip-flops, 2.5 pJ in all.
     - Not yet. The energy figure comes from the pattern bench.

Cases from the second review
----------------------------

1. A die is trimmed once, but the benches found a new code at each temperature. The production trim is at 1.0 V and 0 C, and the pattern and column benches must hold that code at their own supply and temperature. Both benches are still to be written (review_case_1_trim_temperature in signoff/pending).
2. TRIM could change during the last read of a code. The controller must change TRIM only in an RE-low cycle after the last read has been compared, and its model must use the TRIM present during the read. The controller is not built (review_case_2_controller in signoff/pending).
