CPU cost and CI length
======================

Every figure below is CPU time of ngspice's analyses, summed from the logs of the run named, on the schematic.
The runs were made with five to ten ngspice processes on the 8 cores, so they are higher than a run alone would be.
The macro has 3,776 sg13_lv devices and the slice 1,346, and each testbench adds 24 kit input buffers and four kit flip-flop loads.

Measured runs
-------------

.. list-table::
   :header-rows: 1

   * - Bench, condition
     - CPU a run
     - Budget a run
     - Run
   * - pattern, one part, tt, 1.2 V, 100 MHz
     - 4,124 s: the trim 294 s, the macro 3,830 s (138 cycles, 18,728 time points, 105,031 iterations)
     - 35 min with its trim
     - make pattern, part 2, commit c9bdcfb
   * - pattern, one part, tt, 1.0 V, 25 MHz
     - not measured on the present circuits; the first circuits took about 2,950 s of macro with a 1 ns tmax
     - 40 min with its trim
     - first pattern run, first circuits
   * - trim search, tt and ss, 1.0 V, 25 C
     - 299 s and 344 s in two slice runs of 16 and 18 cycles; 500 s where a second confirmation is needed
     - 2.5 min
     - trim.production_trim alone, commit c9bdcfb; the column runs below
   * - column, ss, 1.08 V, 0 C and 85 C (trim and access)
     - 423 s and 417 s
     - 4 min
     - make column, commit 30f5940
   * - column, ss, 1.0 V, 40 ns (trim and farthest cell), 16 samples and 0 C, 85 C
     - 371 to 769 s, mean 510 s
     - 4 min
     - signoff sim benches/outside_ci.toml column --corner ss --at vdd=1.0 --at period_ns=40, commit c9bdcfb
   * - column, ss, 0.9 V, 100 ns (trim and farthest cell), 8 samples and 0 C, 85 C
     - 368 to 642 s, mean 482 s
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

The slice's cost fell since the last table: the trim's prediction now confirms in one slice run in most cases (doc/failures/trim_prediction_on_strobe.rst), and tmax at 40 ns is back to 1 ns, since the 0.25 ns cap did not prevent the clock-edge stops (doc/failures/slice_klu.rst).
A deck that stops is rerun from its start, with trapezoidal integration and then on a finer grid, so a stopped run costs two or three times the figures above.

CI of this landing
------------------

The prediction is runs times CPU a run, times 1.3 for eight runs side by side, over 8 cores.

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
     - 423 s
     - 14
   * - column: farthest cell, 1.0 V
     - 16
     - 510 s
     - 136
   * - column: 0.9 V (stretch)
     - 8
     - 482 s
     - 64
   * - Total
     -
     -
     - 289

That is 289 x 1.3 / 8, about 47 minutes, plus a minute for the netlists and the tests.
The pattern bench would add 12 runs of about 70 CPU minutes, another 137 minutes of CI, so it stays out of CI for this landing.
It runs from benches/outside_ci.toml by ``make pattern``, and its rows stand in signoff/pending.
Each bench's ``minutes`` is its slowest run above times 1.3 for runs side by side and 1.5 for margin, rounded up: droop 8, hold 4, write 7, leakage 9, readphase 2 and column 33 (the access runs of commit 5bd3a8b took 17 CPU minutes before the trim predicted in one run).
The pattern bench carries 130.

The whole specification
-----------------------

At the costs measured, the whole specification would need about 1,370 CPU minutes: the pattern 840 (12 runs of 70), the column 214, the model 50 (10 runs at its 5-minute budget), the short decks 75, the planted faults 75 (the droop fault's five runs, an LVS, a controller run and ten model runs), the controller's bench and flow 10, and the drawn column's configuration about 10.
That is about 223 minutes of CI, 2.2 times too long.
What must still be cut, in order:

- the macro's 136 time points a 10 ns cycle, against 96 in the first short runs, and its stops, each of which reruns a part from the start;
- trapezoidal integration for the pattern, once the whole typical pattern has been compared against Gear at reltol 1e-4 as R2 requires; that comparison was started on part 1 and stopped at the clock-edge stop, so it has no result yet;
- the testbench's flip-flop loads, whose D pins a capacitor of 1.55 fF (the kit's figure) would stand in for;
- the trim's second confirmation, by a prediction that allows for the close's spread from one read to the next.
