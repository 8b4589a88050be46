Whole-macro pattern outside CI
==============================

The pattern bench (topsram8/pattern.py) writes and reads the whole macro on transistors, with the drawn column's extraction as column 15: a production trim at 1.0 V, 25 MHz, 25 C on the read path, then, on the macro at the row's supply and temperature with that code, one part of 113 cycles over the 32 words of one half (part 1: rows 0 to 7, part 2: rows 8 to 15).
A read and a write share every cycle, the reads eight cycles behind the writes.
The checkerboard and its inverse are written column address first, so each word is read after its row-mates and the next row of its columns were written; pixel line A is written row address first; the first 16 words of pixel line B are written while the last reads of line A run (the energy cycles); then one word of each row of the other half is read back, which still holds its inverse checkerboard.
Each part reads 104 words (416 bits), and the energy is the mean supply energy of the eight cycles that read line A while writing line B.
tests/test_pattern.py checks the sequence.
Its twelve runs do not fit CI (doc/cpu.rst), so they are made by ``make pattern`` (tt) and ``make pattern-all`` (``signoff sim benches/outside_ci.toml pattern -j 6``).

Runs of this design
-------------------

The table is `make pattern` (``signoff sim benches/outside_ci.toml pattern --corner tt --at vdd=1.2 --at period_ns=10 --at part=1,2``) on this design before the control block's long-channel delay nodes took their 1 fF wires (doc/failures/slow_clock_steps.rst), with the drawn column's extraction, the pins driven straight from their sources and Gear at reltol 1e-3 with KLU, seven to nine runs side by side.
Both parts ran through at their first attempt, with no retry.
Their trims ran on the read path at 40 ns with 1 ns steps, before the 0.25 ns cap on every step (doc/failures/slow_clock_steps.rst); the macro runs at 100 MHz had 0.25 ns steps, as now.

.. list-table::
   :header-rows: 1

   * - Condition
     - Part
     - Code
     - Bits wrong
     - Energy
     - CPU (trim and macro)
     - Macro time points
   * - tt, 1.2 V, 25 C, 100 MHz
     - 1
     - 4
     - 0 of 416
     - 1.146 pJ
     - 2,652 s, of which the trim 101 s
     - 17,449 (154 a cycle), 91,751 iterations
   * - tt, 1.2 V, 25 C, 100 MHz
     - 2
     - 4
     - 0 of 416
     - 1.099 pJ
     - 2,615 s, of which the trim 111 s
     - 17,548 (155 a cycle), 91,767 iterations

The other ten runs (ss, ff, sf and fs at 100 MHz, and ss at 1.0 V, 25 MHz) were not made on this design; ``make pattern-all`` makes them.

Runs of commit bf6e971
----------------------

These runs used the earlier sequence (four row-incremental passes, 138 cycles a part), the schematic column with estimated wire loads, the trim on the slice, kit buffers in front of the pins and a retry of any deck that stopped.

The table is the run of commit bf6e971 on the schematic with estimated wire loads, Gear at reltol 1e-3 with KLU, six runs side by side.
A run that stopped with 'timestep too small' was rerun from its start, first with Gear on a 0.8 times finer grid and then with trapezoidal integration; every stop was on the internal node of the testbench's CLK buffer (xbclk.net1), 0.2 to 0.6 ns after CLK started to fall.

.. list-table::
   :header-rows: 1

   * - Condition
     - Part
     - Code
     - Bits wrong
     - Energy
     - CPU
     - Attempts
   * - tt, 1.2 V, 25 C, 100 MHz
     - 1
     - 4
     - 0 of 416
     - 1.051 pJ
     - 4,610 s
     - stopped at 725.6 ns, ran through on the finer grid
   * - tt, 1.2 V, 25 C, 100 MHz
     - 2
     - 4
     - 0 of 416
     - 1.027 pJ
     - 5,112 s
     - stopped at 355.2 ns and, on the finer grid, at 825.2 ns; ran through with trapezoidal integration
   * - ss, 1.08 V, 0 C, 100 MHz
     - 1
     - 5
     - 0 of 416
     - 0.808 pJ
     - 2,690 s
     - first
   * - ss, 1.08 V, 0 C, 100 MHz
     - 2
     - 5
     - 0 of 416
     - 0.785 pJ
     - 2,727 s
     - first
   * - ff, 1.32 V, 85 C, 100 MHz
     - 1
     - 4
     - 0 of 416
     - 1.406 pJ
     - 5,376 s
     - stopped at 905.2 ns, ran through on the finer grid
   * - ff, 1.32 V, 85 C, 100 MHz
     - 2
     - 4
     - 0 of 416
     - 1.371 pJ
     - 3,344 s
     - first
   * - sf, 1.08 V, 0 C, 100 MHz
     - 1
     - not finished when this record was committed
     -
     -
     -
     - stopped at 812.4 ns and, on the finer grid, at 1,175.5 ns; running with trapezoidal integration
   * - sf, 1.08 V, 0 C, 100 MHz
     - 2
     - 5
     - 0 of 416
     - 0.810 pJ
     - 3,106 s
     - first
   * - fs, 1.08 V, 85 C, 100 MHz
     - 1
     - 4
     - 3 of 416, in the read of cycle 58, after a numerical flip of a cell (doc/failures/pattern_fs.rst)
     - 0.854 pJ
     - 2,614 s
     - first
   * - fs, 1.08 V, 85 C, 100 MHz
     - 2
     - 4
     - 0 of 416
     - 0.832 pJ
     - 2,457 s
     - first
   * - ss, 1.0 V, 0 C, 25 MHz
     - 1
     - not finished when this record was committed
     -
     -
     -
     - stopped at 5,180.8 ns; running on the finer grid
   * - ss, 1.0 V, 0 C, 25 MHz
     - 2
     - not finished when this record was committed
     -
     -
     -
     - stopped at 1,340.8 ns on both Gear attempts; running with trapezoidal integration

Four of the first eight parts stopped at the CLK buffer, and so did every run at 25 MHz and part 1 at sf twice, while the four whole-pattern decks at tt with the kit flip-flops as output loads (the R2 check of doc/design_review.rst) ran through.
Those stops all named nodes of the testbench's kit input buffers, which the benches no longer use (doc/failures/testbench_buffers.rst).

On that commit the energy at tt came to about 1.04 pJ in both parts; the new sequence's energy cycles, on the drawn column, give 1.10 and 1.15 pJ, against the 3 pJ limit and the plan's 2.5 pJ budget.
