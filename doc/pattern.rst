Whole-macro pattern outside CI
==============================

The pattern bench writes and reads the whole macro on transistors: a production trim on the slice at 1.0 V, 25 MHz, 25 C, then, on the macro at the row's supply and temperature with that code, the four row-incremental passes over the 32 words of one half (part 1: rows 0 to 7, part 2: rows 8 to 15) and a read of one word in each row of the other half.
Each part reads 104 words (416 bits), and the energy is the mean supply energy of the cycles that read pixel line A while writing line B.
Its twelve runs do not fit CI (doc/failures/pattern_ci_length.rst), so they are made by ``make pattern-all``, which is ``signoff sim benches/outside_ci.toml pattern -j 6``.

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
Those flip-flops also loaded CLK with their clock pins (about 11 fF), which the D-pin capacitors leave out, so putting that load back on CLK is the first thing to try against the stops.

The energy row is specified at tt, 1.2 V, 25 C, where both parts come to about 1.04 pJ against the 3 pJ limit and the plan's 2.5 pJ budget.
The codes follow the trim at 25 C: 4 at tt and ff and 5 at ss and sf, each the first passing code plus one guard step.
