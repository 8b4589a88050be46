Strobe delay line
=================

The strobe delay line has four current-starved stages.
Each stage has a 1.2 um input device, an always-on leg of 0.58 um at L=1u, and seven legs that a thermometer decode of TRIM switches off one by one as the code rises (legs of 1.2, 0.68 and 0.45 um at L=1u, then 0.49, 0.37, 0.28 and 0.23 um at L=2u).
The legs are sized so that each code is about 12.5% slower than the one below.
Only the nMOS side is starved, so the line tracks the nMOS read stack across the corners.

Measured delays
---------------

The figures below come from the schematic, on the slice (column 15 with the other columns as loads), from RCK rising to STROBE rising, with Gear at reltol 1e-3, a 40 ns period at 1.0 V and 10 ns at the corner's own supply.
They are from the slice runs of topsram8/strobe.py (``make strobe``) with the final legs.
That run stopped at ff, 1.32 V before it wrote its table, so sf and fs and ff at 1.32 V have no figures with the final legs yet, and strobe_tracking stays in signoff/pending.
The trip time is the RBL of the farthest cell reaching the sense stage's trip point, from RCK.

.. list-table::
   :header-rows: 1

   * - Corner, supply, temperature
     - Code 0 to code 7, ns
     - Step ratios
     - RBL trip, ns
     - Lowest passing code
   * - tt, 1.0 V, 25 C
     - 0.873 to 1.971
     - 1.115 to 1.135
     - 1.105
     - 3
   * - ss, 1.0 V, 25 C
     - 1.092 to 2.420
     - 1.116 to 1.131
     - 1.469
     - 4
   * - ff, 1.0 V, 25 C
     - 0.692 to 1.599
     - 1.118 to 1.140
     - 0.826
     - 3
   * - tt, 1.2 V, 25 C
     - 0.579 to 1.349
     - 1.123 to 1.139
     - 0.687
     - 2
   * - ss, 1.08 V, 25 C
     - 0.889 to 2.012
     - 1.113 to 1.137
     - 1.156
     - 4
   * - ss, 1.0 V, 0 C and 85 C
     - 1.079 to 2.305, 1.131 to 2.673
     - 1.108 to 1.118, 1.126 to 1.135
     - 1.495, 1.426
     - 5, 3
   * - tt, 1.0 V, 0 C and 85 C
     - 0.858 to 1.909, 0.901 to 2.148
     -
     - 1.120, 1.075
     - 4, 2
   * - ff, 1.0 V, 0 C and 85 C
     - 0.682 to 1.551, 0.719 to 1.768
     - up to 1.156 at 85 C
     - 0.841, 0.814
     - 3, 2

Every step lies within 10 to 15% at tt, ss and ff at 1.0 V and 25 C and at tt and ss at their own supplies, except the step from code 6 to code 7 at ff, 85 C (15.6%).
With the earlier leg sizes sf and fs gave steps of 1.099 to 1.132 and 1.095 to 1.136, and lowest passing codes of 4 and 3.

Range against the column
------------------------

The read current of the cell has a sigma of 6.11% at ss, 5.75% at sf, 5.43% at tt, 5.10% at fs and 4.80% at ff, from 200 separate read stacks in one mismatch sample (seed 11, 1.0 V, 25 C, drain at VDD, topsram8/strobe.py).
The slowest of 256 cells is about 3 sigma slow.
At ss its trip comes at 1.60 ns, and with the setup that the nominal cell needs at its lowest passing code it needs code 5, so the code stays at most 6 as the trim's guard step requires.
At ff code 0 fails, so the lowest passing code is at least 1 there.
The code found at 25 C plus its guard passes at 0 C and 85 C at tt, ss and ff; at ss, 0 C the guarded code 5 is exactly the code needed there, with no step to spare.
