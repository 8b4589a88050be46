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
