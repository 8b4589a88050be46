CPU cost and CI length
======================

Every figure below is CPU time of ngspice's analyses, summed from the logs of the run named, on the schematic.
Most runs were made with eight to thirteen ngspice processes on the 8 cores, so they are higher than a run alone would be.
The macro has 3,776 sg13_lv devices and the slice 1,346, and each testbench adds 24 kit input buffers and four kit flip-flop loads.

Measured runs
-------------

.. list-table::
   :header-rows: 1

   * - Bench, condition
     - CPU a run
     - Budget a run
     - Run
   * - pattern, one part, tt, 1.2 V, 100 MHz, macro alone
     - 2,900 s (139 cycles, 19,270 time points, 105,000 iterations)
     - 35 min with its trim
     - first pattern run, first circuits, Gear at reltol 1e-3 with KLU
   * - pattern, one part, tt, 1.0 V, 25 MHz, macro alone
     - about 2,950 s (1,123 s for the first 53 cycles before the stop of doc/failures/pwl_rounding.rst)
     - 40 min with its trim
     - same run
   * - trim search, tt
     - 217 s in two slice runs (first circuits); 945 s in five slice runs (present circuits, the prediction of the time missed by three codes)
     - 2.5 min
     - make pattern
   * - column, ss, 1.08 V, 0 C (trim and access)
     - 588 s: three trim runs and the access run
     - 4 min
     - signoff sim signoff/topsram8.toml column --corner ss --at temp=0 --samples 0, first circuits
   * - column, ss, 1.0 V, 40 ns (trim and farthest cell)
     - 750 to 1,100 s for the trim alone: each slice run 260 to 440 s
     - 4 min
     - first CI run of the present circuits (stopped)
   * - droop, each corner
     - 167 to 233 s
     - 0.5 to 2 min
     - first CI run of the present circuits
   * - hold, each corner and sample
     - 12 to 96 s
     - 0.5 to 2 min
     - signoff sim ... hold, doc/margins.rst
   * - write, each corner and sample
     - 131 to 211 s
     - 0.5 to 2 min
     - signoff sim ... write, doc/margins.rst and the runs of this landing
   * - leakage, ff
     - 105 to 250 s
     - 0.5 to 2 min
     - signoff sim ... leakage --corner ff
   * - readphase, ss
     - about 40 s
     -
     - signoff sim ... readphase --corner ss

Two settings of this landing raised the slice's cost.
The testbench caps tmax at 0.25 ns, also at 40 ns, because some mismatch samples stopped at a clock edge with 1 ns (doc/failures/slice_klu.rst), and the idle 35 ns of a 25 MHz cycle now take about 140 time points instead of 35.
The trim's prediction still missed by one to three codes on the present circuits, so a trim took three to five slice runs instead of two.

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
   * - Total
     -
     -
     - 75

That is 75 x 1.3 / 8, about 12 minutes, plus a minute for the netlists and the tests.
The pattern and column benches would add 12 x 58 and 26 x 20 CPU minutes at the costs measured, about 190 minutes of CI on their own, so both stay out of CI for this landing.
They run from benches/outside_ci.toml by ``make pattern`` and ``make column``, and their rows stand in signoff/pending.
Each bench's ``minutes`` is its slowest run above times 1.3 for runs side by side and 1.5 for margin, rounded up: droop 8, hold 4, write 7, leakage 9 and readphase 2.
The pattern bench carries 130 (its 25 MHz part with a five-run trim, about 65 CPU minutes) and the column bench 60 (about 25 CPU minutes).
The CI of this landing (`.ci/run` on a fresh clone, empty HOME, with one hand pattern run still on the machine) took 7.0 and 7.9 minutes in two runs, against the 13 predicted.

The whole specification
-----------------------

At the costs measured, the whole specification would need about 1,440 CPU minutes: the pattern 700, the column 520, the model 50 (10 runs at its 5-minute budget), the short decks 75, the planted faults 75 (the droop fault's five runs, an LVS, a controller run and ten model runs), the controller's bench and flow 10, and the drawn column's configuration about 10.
That is about 234 minutes of CI, 2.3 times too long.
What must still be cut, in order:

- the slice's cost a run, by keeping tmax at a quarter of the period's idle time and curing the clock-edge stop instead of capping tmax;
- the trim, by a prediction that confirms in one slice run (the first run of every trim reads the latch output against SSL leaving the rail, which still missed at ss and tt);
- the macro's 139 time points a 10 ns cycle, against 96 in the first short runs;
- trapezoidal integration for the pattern, about 15% fewer iterations, once the whole typical pattern has been compared against Gear at reltol 1e-4 as R2 requires;
- the testbench's flip-flop loads on the outputs that a run does not read.
