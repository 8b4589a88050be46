Pattern misread with a quarter period of setup
==============================================

To move the input changes away from CLK's falling edge (slice_klu.rst), the testbench was changed once to switch every input a quarter period before the edge that samples it, 2.5 ns at 100 MHz.
`make pattern` at tt, 1.2 V (commit 30f5940) then misread 16 bits in part 2, all four bits of four reads of column address 0: cycle 33 (word 32 read as F for 0), cycle 34 (word 36 read as 0 for F), cycle 130 (word 0) and cycle 134 (word 16).
The same part with the inputs on the falling edge read all 104 words right, so the benches went back to that timing and the fault stood open.

Cause
-----

The run was made again with the testbench of commit 30f5940 (Sparse solver, kit flip-flops as output loads, inputs a quarter period before the edge) on the same circuits, with the read clock, its set pulse (SETB), RS, the wordlines, the column selects and precharge of column address 0, SLAT, the output latch and four cells of column 0 saved.
It misread exactly the same 16 bits.
The reads themselves worked: RCK, RWL8, PCB0 and SLAT all switched in cycle 33 as in every other read, and RBL0 stayed high because the cell held 1.

The cells had been written right in cycles 1 and 2 and were lost in cycle 3.
In the single 134 ps time step from 41.93 to 42.06 ns, while WWL10_0 rose for the write of word 40, the cells of column 0 in rows 0, 4 and 9 fell from 1.2 to 0.1 V and the cell of row 8 rose from 0 to 1.0 V, with their own wordlines at 0.00 V throughout.
With its wordline at 0 V no current path reaches a cell's storage nodes, so this is a numerical flip of the kind seen with trapezoidal integration (trapezoidal_cell_flips.rst) and at fs (pattern_fs.rst), not a design fault.
Those four cells are exactly the four words that misread later.

The same part on the testbench of commit 580e3fd (KLU, the output flip-flops as their D-pin capacitance), with the same quarter-period timing, read all 104 words right, and the first 36 cycles of the half-period timing on that testbench stopped with 'timestep too small' on the CLK buffer at 355 ns.
Both are development runs of the tt part 2 deck outside sign-off, on the schematic.

The read clock's set pulse was checked against the rule that every latch-setting pulse is at least three fanout-of-four delays wide at ff, 1.32 V.
The deck benches/pulses.sp (project row set_pulse) measures SETB low for 280 ps at 0 C and 341 ps at 85 C against a fanout-of-four delay of 44 and 46 ps, 6.4 and 7.4 delays, and the write pulse for 1.9 to 2.4 ns.
So the set pulse is not the cause. Since the control block's delay nodes took their 1 fF wires (slow_clock_steps.rst), the pulse is 8.3 and 9.5 delays (CI of commit aa320b8).

Fix
---

Every bench changes its inputs a quarter period before the edge that samples them, away from both clock edges.
Changing them a quarter period after the rising edge instead, while CLK is high and the flip-flops' masters are shut, cost more: on the first 24 cycles of the tt pattern's part 2 it took 18,952 Newton iterations against 18,154, with the same data.
Each cell's storage nodes now carry their wire capacitance in the schematic column, which cured the same flip at fs at no more than 2% of CPU (pattern_fs.rst).

The same search for narrow pulses found one that was too narrow: the output latches' window at 1.0 V (output_latch_window.rst).
