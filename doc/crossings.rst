Crossings outside CI
====================

CI holds each row at its own corners: access at ss, 1.08 V, 0 C and 85 C, and the farthest cell at ss, 1.0 V, 25 MHz.
The runs below take the column bench (production trim on the slice at 1.0 V, 25 MHz, 25 C, then the row's check with the code held) to the conditions that CI does not reach.
The fast and slow corners are crossed with the other end of temperature, and every corner is run at 1.0 V at both 0 C and 85 C with the code found at 25 C (RC1, R10).
The farthest cell is written and read with both values at 1.0 V, 25 MHz, and at 1.08 V, 100 MHz, the read of the farthest cell is timed (access, strobe margin over the sense trip, and the time from the sense latch closing to the precharge returning).

Every figure is from the schematic with estimated wire loads, at commit bf6e971, run as ``signoff sim signoff/topsram8.toml column --corner C --at vdd=V --at period_ns=P --at temp=T --samples 0``, nominal devices.

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply
     - Clock
     - Temperature
     - Code (found at 25 C)
     - Farthest-cell errors
     - Access
     - Strobe margin
     - Latch hold
   * - sf
     - 1.0 V
     - 25 MHz
     - 0 C
     - 5
     - 0
     -
     -
     -
   * - sf
     - 1.0 V
     - 25 MHz
     - 85 C
     - 5
     - 0
     -
     -
     -
   * - ss
     - 1.0 V
     - 25 MHz
     - 0 C
     - 5
     - 0
     -
     -
     -
   * - ss
     - 1.0 V
     - 25 MHz
     - 85 C
     - 5
     - 0
     -
     -
     -
   * - ff
     - 1.0 V
     - 25 MHz
     - 0 C
     - 4
     - 0
     -
     -
     -
   * - ff
     - 1.0 V
     - 25 MHz
     - 85 C
     - 4
     - 0
     -
     -
     -
   * - tt
     - 1.0 V
     - 25 MHz
     - 0 C
     - 4
     - 0
     -
     -
     -
   * - tt
     - 1.0 V
     - 25 MHz
     - 85 C
     - 4
     - 0
     -
     -
     -
   * - fs
     - 1.0 V
     - 25 MHz
     - 0 C
     - 4
     - 0
     -
     -
     -
   * - fs
     - 1.0 V
     - 25 MHz
     - 85 C
     - 4
     - 0
     -
     -
     -
   * - sf
     - 1.08 V
     - 100 MHz
     - 85 C
     - 5
     - 0
     - 3.23 ns
     - 0.37 ns
     - 0.50 ns
   * - fs
     - 1.08 V
     - 100 MHz
     - 0 C
     - 4
     - 0
     - 2.89 ns
     - 0.11 ns
     - 0.42 ns

Every crossing passes, and DR4's worst case (sf, 1.0 V, 0 C with the code found at 25 C) reads and writes the farthest cell at code 5, two codes below the top.
The smallest strobe margin is at fs, 1.08 V, 0 C: 0.11 ns on a nominal cell, against 0.37 ns at sf, 85 C.
The trim's guard step is what keeps a slow cell readable there, so fs at 0 C is the corner to watch when the drawn column's heavier RBL replaces the estimate, and the reason fs loses margin when cold has not been analysed yet.
