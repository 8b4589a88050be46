CPU cost and CI length
======================

Every figure below is CPU time of ngspice's analyses, summed from the logs of the run named, on the schematic.
The runs were made with six to eight ngspice processes on the 8 cores, so they are higher than a run alone would be.
The macro has 3,776 sg13_lv devices and the slice 1,346, and each testbench adds 24 kit input buffers and four D-pin capacitors.
Every slice and macro run uses Gear at reltol 1e-3 with KLU from commit bf6e971; the Sparse solver cost about half as much again (doc/failures/pattern_ci_length.rst).

Measured runs
-------------

.. list-table::
   :header-rows: 1

   * - Bench, condition
     - CPU a run
     - Budget a run
     - Run
   * - pattern, one part, 100 MHz
     - 2,690 to 3,344 s where the macro ran through at its first attempt (ss, 1.08 V: the trim 263 s, the macro 2,449 s, 138 cycles, 15,509 time points, 92,254 iterations); 4,610 to 5,376 s where it stopped and ran again (tt, ff)
     - 35 min with its trim
     - signoff sim benches/outside_ci.toml pattern, commit bf6e971
   * - pattern, every run
     - doc/pattern.rst
     - 35 min (40 at 25 MHz)
     - the same run
   * - trim search, 1.0 V, 25 C, 25 MHz
     - 235 to 470 s: the measurement 115 to 147 s, each confirmation 120 to 185 s, and a second confirmation in 7 of 17 trims
     - 2.5 min
     - the column runs below
   * - column, 1.08 V, 100 MHz (trim and access)
     - 374 s (fs, 0 C) and 511 s (sf, 85 C), of which the access run 80 to 82 s
     - 4 min
     - crossings of doc/crossings.rst, commit bf6e971
   * - column, 1.0 V, 25 MHz (trim and farthest cell)
     - 288 to 498 s, mean 385 s, over 15 runs of which 3 mismatch samples
     - 4 min
     - crossings and signoff sim ... column --corner ss --at vdd=1.0 --at period_ns=40 --samples 3
   * - column, ss, 0.9 V, 100 ns (trim and farthest cell), 8 samples
     - 368 to 642 s, mean 482 s, on the Sparse solver
     - 4 min
     - signoff sim ... --at vdd=0.9 --at period_ns=100 --samples 8, commit bd2ce00
   * - droop, each corner
     - 167 to 233 s
     - 0.5 to 2 min
     - CI of commit 5bd3a8b
   * - hold, each corner and sample
     - 12 to 96 s
     - 0.5 to 2 min
     - signoff sim ... hold, doc/margins.rst
   * - write, each corner and sample
     - 131 to 211 s
     - 0.5 to 2 min
     - signoff sim ... write, doc/margins.rst
   * - leakage, ff
     - 105 to 250 s
     - 0.5 to 2 min
     - signoff sim ... leakage --corner ff
   * - readphase, ss
     - about 40 s
     -
     - signoff sim ... readphase --corner ss
   * - drawn column (signoff/column.toml): DRC, LVS, extraction, rbl row and the layout fault
     - 24 s
     - 
     - signoff run signoff/column.toml, commit 2f05ad7

A deck that stops is rerun from its start, first with Gear on a finer grid and then with trapezoidal integration, so a stopped run costs up to three times its macro figure.
None of the column runs in this table stopped, and four of the first eight pattern parts did.

CI of this landing
------------------

The prediction is runs times CPU a run, times 1.3 for eight runs side by side, over 8 cores.
The droop row's planted fault reruns the droop deck at its five corners.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU a run
     - CPU minutes
   * - droop
     - 5
     - 233 s
     - 19
   * - droop fault
     - 5
     - 233 s
     - 19
   * - hold
     - 10
     - 96 s
     - 16
   * - write
     - 10
     - 211 s
     - 35
   * - leakage
     - 1
     - 250 s
     - 4
   * - readphase
     - 1
     - 60 s
     - 1
   * - column: access
     - 2
     - 511 s
     - 17
   * - column: farthest cell, 1.0 V
     - 16
     - 400 s
     - 107
   * - column: 0.9 V (stretch)
     - 8
     - 482 s
     - 64
   * - drawn column
     - 1
     - 24 s
     - 0.4
   * - Total
     -
     -
     - 283

That is 283 x 1.3 / 8, about 46 minutes, plus two minutes for the netlists, the layout and the tests.
The CI of commit abb7735 on a fresh clone with an empty HOME took 32 minutes and 216 CPU minutes, with four pattern runs at the lowest priority beside it.
The pattern bench would add 12 runs of 45 to 90 CPU minutes, about 66 on average with its reruns, another 129 minutes of CI, so it stays out of CI for this landing (doc/failures/pattern_ci_length.rst).
It runs from benches/outside_ci.toml by ``make pattern`` (tt) and ``make pattern-all`` (all twelve runs), and its rows stand in signoff/pending with the figures of doc/pattern.rst.
Each bench's ``minutes`` is its slowest run above times 1.3 for runs side by side and 1.5 for margin, rounded up: droop 8, hold 4, write 7, leakage 9, readphase 2 and column 33.
The pattern bench carries 130.

The whole specification
-----------------------

At the costs measured, the whole specification would need about 1,200 CPU minutes: the pattern 795 (12 runs of 66), the column 190, the model 50 (10 runs at its 5-minute budget), the short decks 75, the planted faults 75 (the droop fault's five runs, an LVS, a controller run and ten model runs), the controller's bench and flow 10, and the drawn column's configuration under a minute.
That is about 195 minutes of CI, twice too long.
The pattern is most of it, and a part cannot cost much less than now: the cost follows the device count and the events of each of its 138 cycles (doc/failures/pattern_ci_length.rst).
