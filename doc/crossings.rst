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

Back-to-back reads at 100 MHz
-----------------------------

The read phase, from CLKD rising to the fall of STRD, is longest at ss, 1.08 V and 85 C, a crossing that the corners of CI do not hold (their ss is at 0 C).
There it once outlasted the 10 ns cycle, and reads that followed other reads were set late or lost (doc/failures/read_phase_back_to_back.rst).
The runs below are of commit 62a646c, with column 15 as the drawn column's extraction.

The whole macro at ss, 1.08 V, 85 C, 100 MHz reads every word right in both parts of the pattern, whose reads run in almost every cycle, at the code 5 that its trim finds at 1.0 V and 25 C (``signoff sim signoff/topsram8.toml pattern --corner ss --at vdd=1.08 --at period_ns=10 --at temp=85 --at part=1,2 -j 2``):

.. list-table::
   :header-rows: 1

   * - Part
     - Errors
     - Energy of a read and a write
     - CLK to STROBE, mean and largest
   * - 1
     - 0 of 416 bits
     - 1.057 pJ
     - 4.061 and 4.084 ns
   * - 2
     - 0 of 416 bits
     - 1.025 pJ
     - 4.062 and 4.088 ns

The readphase deck (slice, eight back-to-back reads after an idle cycle, code 7, 40% clock high) reads all eight bits right at every corner at both ends of temperature, each at its corner's supply (``signoff sim signoff/topsram8.toml readphase --corner C --at temp=0,85 -j 2``).
Its first read's phase:

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply
     - 0 C
     - 85 C
   * - ss
     - 1.08 V
     - 6.99 ns
     - 7.65 ns
   * - sf
     - 1.08 V
     - 5.55 ns
     - 6.18 ns
   * - fs
     - 1.08 V
     - 5.71 ns
     - 6.32 ns
   * - tt
     - 1.2 V
     - 4.53 ns
     - 5.16 ns
   * - ff
     - 1.32 V
     - 3.30 ns
     - 3.91 ns

With the wire that commit ea74b30 adds on STRDB the phase at ss is 7.11 ns at 0 C and 7.77 ns at 85 C.
Code 7 is the slowest code, so the phase at ss, 85 C leaves 2.2 ns of the cycle at worst; the other codes were run at ss, 0 and 85 C outside sign-off (doc/failures/read_phase_back_to_back.rst).
