Pattern misread at fs
=====================

Part 1 of the pattern at fs, 1.08 V, 85 C, 100 MHz with code 4 (found at 1.0 V, 25 C) misread three bits of one read (``make pattern-all``, commit bf6e971, schematic).
In cycle 58 the read of word 7 (row 1, column address 3) returned 7 for 0: bits 0 to 2 (columns 3, 7 and 11) kept the F of the read before, and bit 3 (column 15, the critical column) read right.
The other 103 reads of the part were right.

The same deck, run to cycle 60 and to cycle 28 with the cells, wordlines and bitlines of columns 3 and 15 saved (development runs outside sign-off), shows that the read itself worked and the cell held the wrong value.
Cycle 26 wrote 0 into row 1 of column address 3, and the cells of columns 3 and 15 fell to 0 as they should.
In cycle 27 the write of F into row 2 raised WWL2_3, and in the single time step from 282.29 to 282.51 ns (214 ps, with tmax at 0.25 ns) node Q of the row 1 cell in column 3 went from 0.000 to 0.919 V, while WWL1_3 stayed at 0.000 V throughout the cycle and the row decoder had deselected row 1 (ROWB1 high) 1.4 ns before.
With its wordline at 0 V, nothing connects that node to the bitlines, so the flip is a numerical one, the same kind that trapezoidal integration showed at tt (trapezoidal_cell_flips.rst), here under Gear at reltol 1e-3.
It is not a design fault, but the pattern bench can report one where there is none.

The deck to cycle 28 was run again with a tmax of 0.1 ns in place of 0.25 ns, and the cell held its 0 through cycle 27, for 406 s of CPU against 364 s.
So the flip follows the step size, and the next step is a tmax of 0.1 ns (a hundredth of the period) on the macro and slice runs, costed in doc/cpu.rst and checked on the whole pattern.

The same deck (commit 580e3fd circuits and testbench, first 30 and 40 cycles, development runs with seven to nine runs side by side) was run with each setting below.
Cycles 33 to 39 hold the first seven reads, so the read data, CLK to STROBE and the supply energy of cycles 2 to 40 are compared against Gear at reltol 1e-4.

.. list-table::
   :header-rows: 1

   * - Setting (Gear, reltol 1e-3, KLU unless named)
     - Row 1 cell of column 3
     - Newton iterations, 40 cycles
     - CLK to STROBE against reltol 1e-4
     - Energy against reltol 1e-4
   * - itl4 30 and itl4 10 (default), tmax a fortieth of the period
     - flips in cycle 27 in both
     - 20,610 (30 cycles: 14,168 with either itl4)
     - +1.8%
     - -0.86%
   * - tmax a sixtieth of the period
     - holds
     - 21,640 (+5.0%)
     - +1.8%
     - +0.39%
   * - tmax a hundredth of the period
     - holds
     - 23,345 (+13.3%)
     - +2.3%
     - +0.35%
   * - tmax a fortieth, storage nodes loaded with 0.6 and 0.75 fF of wire
     - holds
     - 20,974 (+1.8%)
     - +1.7%
     - +0.14%
   * - reltol 1e-4, tmax a fortieth
     - holds
     - 47,212
     -
     -

Every run read all seven words right.
itl4 never binds: the iteration counts at 10 and at 30 are equal to the last digit, so itl4 went back to its default.
Both flips seen so far (this one, and the four cells of input_timing.rst) happened in cells of schematic columns, whose storage nodes had no capacitor of their own, so no part of ngspice's step control watched them; the drawn column's cells carry their extracted wire there.
The schematic column now loads each cell's Q and QB with the wire of the drawn cell (0.60 and 0.78 fF extracted, 0.6 and 0.75 fF estimated), which is both the cheaper cure and a truer schematic, and tmax stays at a fortieth of the period.
