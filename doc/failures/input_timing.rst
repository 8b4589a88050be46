Pattern misread with a quarter period of setup
==============================================

To move the input changes away from CLK's falling edge (slice_klu.rst), the testbench was changed once to switch every input a quarter period before the edge that samples it, 2.5 ns at 100 MHz.
`make pattern` at tt, 1.2 V (commit 30f5940) then misread 16 bits in part 2: all four bits of four reads, the first read after the 32 write-only cycles (cycle 33, word 32 read as F for 0) and the read after it (cycle 34, word 36 read as 0, the previous word's value), the first read-only cycle at the end (cycle 130, word 0) and cycle 134 (word 16).
The same part with the inputs on the falling edge (commit c9bdcfb) read all 104 words right.
Each failing read is of column address 0, and two of them show the data of the read before, as if the read had not happened or its output latch had not opened.
The run saved only DOUT and the supply current, so the cause is not found.
It matters for the macro itself: a user may change the inputs at any time outside the flip-flops' setup and hold window, and 2.5 ns is far outside it, so a read that depends on when its inputs arrive within the cycle is a design fault to find, not a matter of the testbench.
The testbench went back to inputs on the falling edge, the fault stands in signoff/pending, and the next run to find it is a slice or macro run of these cycles with the read clock, the column selects and the output latch saved.

A trapezoidal run of part 2 later misread two words with the same signature (F read for 0, the value of the word read before), and there the cause was found: cells of unselected rows fell from 1 to 0 in the same time step as the written row, with their wordlines at 0 V, which no current path can do (trapezoidal_cell_flips.rst).
The quarter-period run used Gear on the Sparse solver, so the same kind of numerical flip is possible there, but it is not shown.
