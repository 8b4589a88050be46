CPU cost and CI length
======================

Every figure below is CPU time of ngspice's analyses (or, for a trim, of its whole libngspice session), taken from the logs of the run named, on the machine that runs CI: 8 cores (AMD EPYC), one thread an ngspice run.
Unless a row says otherwise, each run was made with seven to ten runs side by side on those 8 cores, so no factor for contention is added.
The macro has 3,776 sg13_lv devices and the slice 1,346; column 15 of both is the drawn column's extraction.
Every slice and macro run uses Gear at reltol 1e-3 with KLU and a time step and tmax of a fortieth of the period but at most 0.25 ns (the pattern bench a hundredth since commit 9ba5c70, doc/failures/pattern_function.rst); the inputs have 0.3 ns edges, from sources straight on the pins in the runs before commit 688e2dc and through 2 kOhm with 10 fF of pin wire since (doc/failures/input_drive.rst).

This machine's `make smoke` (tt, 1.2 V, 100 MHz, macro, ten cycles, alone) cost 22.1 s of CPU a cycle (102 time points a cycle) in the session that measured the rows other than the pattern's; an older table is scaled by the ratio of today's smoke to the smoke recorded with it. On the day of the pattern rows of commit 9ba5c70 it cost 14.7 s a cycle alone (101 time points a cycle, commit 9ba5c70).

Measured runs
-------------

.. list-table::
   :header-rows: 1

   * - Bench, condition
     - CPU a run
     - Runs side by side
     - Run
   * - droop, each corner
     - 134 to 172 s, mean 151 s
     - 7 to 8
     - signoff sim signoff/topsram8.toml droop -j 2, with kit buffers in front of the pins
   * - hold, each corner and sample
     - 12 to 96 s, mean 46 s
     - 7 to 9
     - signoff sim ... hold -j 3
   * - write, each corner and sample
     - 123 to 173 s, mean 145 s
     - 7 to 9
     - signoff sim ... write -j 2
   * - leakage, ff
     - 125 s
     - 8
     - signoff sim ... leakage --corner ff, with kit buffers
   * - readphase, ss
     - 35 s
     - 8
     - signoff sim ... readphase --corner ss, with kit buffers
   * - pulses, ff, 0 and 85 C
     - 16 s
     - 2
     - signoff sim ... pulses --corner ff --at temp=0,85
   * - column, ss, 1.08 V, 100 MHz, 0 and 85 C (trim on the read path, access)
     - 212 and 221 s (trim 125 and 136 s with 1 ns steps, access deck 87 and 85 s)
     - 7 to 9
     - signoff sim ... column --corner ss --at temp=0,85 --samples 0, with kit buffers
   * - column, ss, 1.0 V, 25 MHz, 16 mismatch samples (trim on the slice, farthest cell)
     - 223 to 260 s, mean 236 s
     - 8
     - signoff sim ... column --corner ss --at vdd=1.0 --at period_ns=40 --samples 16 -j 8
   * - column, ss, 0.9 V, 10 MHz, 8 mismatch samples (stretch)
     - 241 to 271 s, mean 247 s (trim 179 to 207 s, deck 54 to 64 s)
     - 5 to 7
     - signoff sim ... column --corner ss --at vdd=0.9 --at period_ns=100 --samples 8 -j 8
   * - trim on the read path, 1.0 V, 25 C, 25 MHz, each corner
     - 98 to 128 s
     - 10
     - make trim-check (doc/trim_check.rst)
   * - trim on the slice, same conditions
     - 192 to 235 s
     - 10
     - make trim-check
   * - pattern, one part at 100 MHz, each corner (trim and 113 macro cycles, steps of at most 0.1 ns)
     - tt 2,313 to 2,368 s (mean 2,335 s), ff 2,474 to 2,591 s (2,524 s), sf 2,097 to 2,155 s (2,122 s), fs 1,935 to 1,992 s (1,961 s), ss 1,901 and 1,904 s (1,903 s); the trim 87 to 109 s
     - 8 (ss: its runs of the second batch)
     - the runs of commit 9ba5c70 in doc/pattern.rst, with the second runs of tt, ff, sf and fs parts 1
   * - pattern, one part at ss, 1.0 V, 25 MHz
     - 3,136 and 3,159 s (the trim 89 and 88 s)
     - 8
     - the same runs (second batch)
   * - pattern, the runs of commit 688e2dc (steps of at most 0.25 ns)
     - 100 MHz: 2,384 to 3,038 s, mean 2,702 s over the nine parts that ran through; 25 MHz: 3,834 and 3,661 s
     - 8 to 10
     - doc/pattern.rst
   * - drawn column (signoff/column.toml): DRC, LVS, extraction, rbl row and the layout fault
     - 24 s
     - 1
     - signoff run signoff/column.toml, commit 2f05ad7

The trim check of commit 5cf9cc0, with two trims side by side, took 86 to 122 s a trim on the read path and 178 to 238 s on the slice (doc/trim_check.rst).
Since commit d1b0143 a mismatch die trims on the read path as well (doc/failures/trim_sample.rst).
A development run of the column bench at ss with two samples on that commit (`signoff sim signoff/topsram8.toml column --corner ss --samples 2 -j 2`) cost 121 and 134 s a farthest-cell run at 1.0 V and 135 and 149 s a run at 0.9 V, of which the trims took 82 to 97 s, with two runs side by side; the rows above were measured with the trim on the slice and eight runs side by side.

Solver settings for the functional benches (R14)
------------------------------------------------

The fs part 1 pattern deck of commit 580e3fd, where a cell with its wordline at 0 V had flipped in one 214 ps step, was run to cycle 40 with each setting below (development runs, seven to nine side by side, the quarter-period input timing).
Cycles 33 to 39 hold the first seven reads, so the read data, CLK to STROBE and the supply energy of cycles 2 to 40 are compared against Gear at reltol 1e-4 (R2's check for functional benches: the same data, the strobe within 3%).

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

Every run read all seven words right, and itl4 never binds (equal iteration counts at 10 and 30), so it is back at its default.
The storage-node wire is both the cheapest setting that holds the cell and a truer schematic, so it was kept with tmax at a fortieth of the period (doc/failures/pattern_fs.rst).
Earlier screens on the first 24 cycles of the tt part 2 deck, against reltol 1e-4: reltol 2e-3 saved 12% of the iterations but moved the strobe 3.8% (fails R2's check); 3e-3 saved 16% with the strobe 1.8% and the energy 0.65% off, but reltol stays at 1e-3, where R2's whole-pattern check was made; Gear of first order (maxord 1) cost 2.9 times as much.
Changing the inputs a quarter period before the edge cost 18,154 Newton iterations on those 24 cycles, against 18,952 with the inputs a quarter period after the edge (doc/failures/input_timing.rst).
Since then every step is capped at 0.25 ns, also at 25 MHz (doc/failures/slow_clock_steps.rst).


CI of this landing
------------------

The prediction is, for each bench, its runs times its mean CPU a run measured above with runs side by side, summed, over 8 cores, times 1.2 for packing.
The droop row's planted fault runs the droop deck again at its five corners; the farthest-cell figure is that of the circuits of this commit; the 0.9 V runs were measured before the control block's delay-node wires and the access runs with the kit buffers and 1 ns trim steps.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU a run
     - CPU minutes
   * - droop
     - 5
     - 151 s
     - 12.6
   * - droop, its planted fault
     - 5
     - 151 s
     - 12.6
   * - hold
     - 10
     - 46 s
     - 7.7
   * - write
     - 10
     - 145 s
     - 24.2
   * - leakage
     - 1
     - 125 s
     - 2.1
   * - readphase
     - 1
     - 35 s
     - 0.6
   * - pulses
     - 2
     - 16 s
     - 0.5
   * - column: access, 1.08 V
     - 2
     - 217 s
     - 7.2
   * - column: farthest cell, 1.0 V, 16 samples
     - 16
     - 236 s
     - 62.9
   * - column: 0.9 V (stretch), 8 samples
     - 8
     - 247 s
     - 32.9
   * - drawn column (signoff/column.toml)
     - 1
     - 40 s
     - 0.7
   * - Total
     -
     -
     - 164

That is 164 x 1.2 / 8, about 25 minutes, plus about three minutes for the Python packages, the netlists, the tests and the layout: 28 minutes predicted.
The first CI of commit d69c5ce took 22.8 minutes and failed: the droop and leakage decks included the drawn column's extraction from build/extracted/, which CI does not make, so neither deck ran and the droop fault could catch nothing; the decks now include spice/column.spice, which sign-off replaces by the extraction.
The CI of commit aa320b8 on a fresh clone with an empty HOME took 24.0 minutes (176 CPU minutes of user time), against the 28 predicted, and ended in SIGNOFF OPEN with no deck stopped.
The first CI of commit 5961e22 ran with four development runs of the pattern beside it, twelve processes on 8 cores, and took 36.1 minutes: sign-off ended all 16 farthest-cell runs at their 7 minutes (one die's trim alone took 375 s from start to end) and two hold runs at their 3, so it ended in SIGNOFF FAIL. A bench's minutes hold for runs side by side on 8 cores and no more, so CI was run again with only one pattern run beside it: on a fresh clone with an empty HOME it took 26.4 minutes against the 27 predicted, ended in SIGNOFF OPEN for topsram8 and SIGNOFF PASS for the drawn column, and no deck stopped.

Today's `make smoke` (commit c446674, with four to six other runs side by side) cost 21.0 s of CPU a cycle against the 22.1 s recorded with this table, so the table is scaled by 0.95: 164 CPU minutes become 156, 156 x 1.2 / 8 is 23.4 minutes, and with the three minutes of set-up CI is predicted at 27 minutes for commit c446674 and the documents that follow it.
The input pins' 2 kOhm resistors and 10 fF wires add two linear elements a pin to decks of 1,346 and 3,776 devices, and the smoke's time points a cycle went from 102 to 101.

The pattern bench would have added twelve runs at the cost measured then, ten parts at 100 MHz at the mean of 2,702 s and two at 25 MHz at 3,834 s, 578 CPU minutes, which with the rest came to (156 + 578) x 1.2 / 8 + 3, about 113 minutes of CI, over 100, so the pattern bench stayed out of CI for that landing (doc/failures/pattern_ci_length.rst).

CI with the pattern
-------------------

The pattern's twelve runs as measured in the runs of commit 9ba5c70, eight side by side (the rows above):

.. list-table::
   :header-rows: 1

   * - Pattern runs
     - Runs
     - CPU a run
     - CPU minutes
   * - tt, 100 MHz
     - 2
     - 2,335 s
     - 77.8
   * - ff, 100 MHz
     - 2
     - 2,524 s
     - 84.1
   * - sf, 100 MHz
     - 2
     - 2,122 s
     - 70.7
   * - fs, 100 MHz
     - 2
     - 1,961 s
     - 65.4
   * - ss, 100 MHz
     - 2
     - 1,903 s
     - 63.4
   * - ss, 1.0 V, 25 MHz
     - 2
     - 3,148 s
     - 104.9
   * - Total
     -
     -
     - 466

On the day those pattern runs were measured, `make smoke` alone cost 14.7 s a cycle, so the other benches, the 164 CPU minutes of the table above recorded with 22.1 s a cycle, came to 109 CPU minutes, and CI was predicted at (466 + 109) x 1.2 / 8 + 3, about 89 minutes.
Two checks on that figure: scaled instead by the pattern's own change since commit 688e2dc (about 0.82, at tt, ff and fs), the other benches are 134 CPU minutes and CI about 93 minutes; and the two 25 MHz parts, which may start only when the first eight runs end after 32 to 43 minutes, take 53 minutes each, which ends them at about 96 minutes with the set-up, inside CI's 120.

The prediction for the CI of commit 0ae0798, on the day it ran: `make smoke` alone, four times in a row from the machine's start, cost 21.6, 17.9, 15.3 and 15.1 s a cycle (101 time points a cycle each); the last two agree within 2%, and 15.1 s is taken.
The pattern is then 466 x 15.1 / 14.7 = 479 CPU minutes and the other benches 164 x 15.1 / 22.1 = 112, so CI is predicted at (479 + 112) x 1.2 / 8 + 3, about 92 minutes, under 100.
The critical path: the first eight pattern parts end after 33 to 44 minutes, and the two 25 MHz parts, 54 minutes each, after them, about 101 minutes with the set-up, inside CI's 120.
At the first smoke's 21.6 s a cycle the same sum would be about 129 minutes: the machine's speed on the day decides whether CI fits.

The CI of commit 0ae0798 on a fresh clone with an empty HOME, alone on the machine, took 101 minutes (15:46 to 17:27) against the 92 predicted.
Its twelve pattern parts cost 527 CPU minutes against the 479 predicted (2,136 to 2,904 s a part at 100 MHz, 3,472 s at 25 MHz), and sign-off's spec check took 5,897 s.
The two 25 MHz parts started only when the first parts ended, about 40 minutes in, and ended last, so they set CI's length.
It ended in SIGNOFF OPEN for topsram8, whose only failed items are the seven rows of parts not built yet, and SIGNOFF PASS for the drawn column. No deck stopped, and every pattern part read every word right.

Each bench's ``minutes`` is its slowest run above times 1.5, rounded up: droop 5, hold 3, write 5, leakage 4, pulses 1 and column 7 (its slowest run 271 s, at 0.9 V), and readphase 2, since its run took 39 s from start to end and 1.5 times that is within a second of one minute; the pattern bench carries 96 from its slowest part measured, 3,834 s at 25 MHz in the runs of commit 688e2dc, whose 25 MHz deck is today's (it carried 67 from the tt part, and sign-off ended the second 25 MHz part at that limit).

The droop deck has 13 cycles since commit c2de7fb, with the neighbour and stay-high cases, where the rows above had 10.
At commit e731d5d it cost 179 to 246 s, mean 205 s, one run a corner with six to eight other runs on the machine (doc/droop.rst), and its planted fault 191 s at tt.
Its ten runs in CI (the row and its fault) then come to about 34 CPU minutes where the table above counts 25, which adds about 1.4 minutes to each CI prediction above.
The droop bench's ``minutes`` follows the same rule and is 7, from the ff run's 246 s.

The whole specification
-----------------------

With the model bench (10 runs at the plan's 2.5 CPU minutes, and as many again for its planted fault), the controller's bench and its stock-flow run (about 10 CPU minutes together), the whole specification comes to about 651 CPU minutes at the speed of commit 0ae0798's day, (479 + 112 + 60) x 1.2 / 8 + 3, about 101 minutes of CI on this machine, against the plan's 90 and CI's 100; the pattern is 479 of those minutes, so the model's and controller's benches need room made in the pattern's cycle cost.

Runs of the shielded column, eight side by side
-----------------------------------------------

The design with the shielded 4.4 um column, the extracted loads on every schematic column and the cure of doc/failures/ff_cold_stop.rst (commit 8d4e9dd) was run part by part at the CI's conditions, eight runs side by side, each by ``signoff sim signoff/topsram8.toml pattern --corner C --at vdd=V --at period_ns=P --at part=N -j 1`` (development runs, Gear at reltol 1e-3, KLU).
CPU is the bench's own figure (the trim on the read path and the macro's transient).

.. list-table::
   :header-rows: 1

   * - Part
     - Result
     - Macro: CPU, Newton iterations, time points
     - Trim
   * - tt, 1.2 V, 100 MHz, part 1
     - 0 errors in 104 reads, 1.243 pJ, CLK to STROBE 2.326 ns (largest 2.340), code 4
     - 2,746 s, 92,514, 19,891
     - 124 s
   * - ff, 1.32 V, 85 C, 100 MHz, part 1
     - 0 errors in 104 reads, 1.676 pJ, 1.849 ns (1.857), code 4
     - 2,966 s, 99,362, 21,496
     - 108 s
   * - sf, 1.08 V, 0 C, 100 MHz, part 1
     - 0 errors in 104 reads, 0.983 pJ, 2.969 ns (2.979), code 5
     - 2,383 s, 81,962, 17,258
     - 118 s
   * - fs, 1.08 V, 85 C, 100 MHz, part 2
     - 0 errors in 104 reads, 0.981 pJ, 3.069 ns (3.081), code 4
     - 2,270 s, 76,179, 16,965
     - 119 s
   * - ss, 1.0 V, 0 C, 25 MHz, part 1
     - 0 errors in 104 reads, 0.812 pJ, 4.673 ns (4.708), code 6
     - 3,664 s, 123,054, 29,307
     - 125 s
   * - ss, 1.0 V, 0 C, 25 MHz, part 2
     - stopped with 'timestep too small' at 4363.4 ns, 3.4 ns after a rising CLK edge (doc/failures/pattern_lowv_stop.rst)
     - 3,508 s to the stop, 238,348, 28,028
     - 123 s

`make smoke` on the same design, beside four of those runs, cost 22.4 s a cycle (102 time points a cycle).
The parts cost 18 to 23% more CPU than the table's runs of commit 9ba5c70 at 100 MHz and 16% more at 25 MHz.
Their energies are 6 to 8% above those of commit 0ae0798 (tt 1.243 against 1.168 pJ), from the extracted wire loads that the fifteen schematic columns now carry.

With these runs for the pattern (ss at 100 MHz taken at the table's 1,903 s scaled by the same 20%) and the other benches at the table's figures with the same 20% and the droop deck's new 205 s, CI comes to about 754 CPU minutes, 754 x 1.2 / 8 + 3, about 116 minutes, over the 100 that a prediction may reach.
So the CI of this design was not run: its cycles, time points or steps must be cut first, with R2's check on whole parts, and the stop at ss, 25 MHz must be found, since the lowv_function row would fail on it.

The same tt and ff parts 1 and the sf part 1 and fs part 2 were started again with ngspice straight on their decks at reltol 3e-3, and the tt and ff parts at reltol 1e-4, for R2's check of reltol 3e-3 at 100 MHz (below, where they finished).

.. list-table:: Reltol 3e-3 on the same decks (ngspice straight on the decks of the runs above, eight runs side by side)
   :header-rows: 1

   * - Part
     - Read data
     - Energy against reltol 1e-3
     - CLK to STROBE against reltol 1e-3
     - Macro CPU, Newton iterations, time points
   * - tt, part 1
     - 0 errors in 104 reads
     - 1.251 pJ, +0.6%
     - 2.335 ns, +0.4%
     - 2,135 s (-22%), 70,387, 13,653
   * - ff, part 1
     - 0 errors in 104 reads
     - 1.713 pJ, +2.2%
     - 1.842 ns, -0.4%
     - 2,170 s (-27%), 71,737, 14,312
   * - sf, part 1
     - 0 errors in 104 reads
     - 0.987 pJ, +0.4%
     - 2.964 ns, -0.2%
     - 1,978 s (-17%), 64,068, 13,436
   * - fs, part 2
     - 0 errors in 104 reads
     - 0.983 pJ, +0.2%
     - 3.091 ns, +0.7%
     - 1,896 s (-16%), 60,732, 13,466

At ff the two settings already differ by 2.2% in energy, so at least one of them misses R2's 1% there; the runs at reltol 1e-4 decide which.

The ss part 1 at 25 MHz, whose deck at reltol 1e-3 ran through above, stopped at reltol 3e-3 with its 0.25 ns steps at 680.66 ns, 0.66 ns after a rising CLK edge (trouble named at ra0, 356 s of CPU), so at 25 MHz reltol 3e-3 fails with either step.

R2's references at reltol 1e-4, run the same way (ngspice straight on the decks, 5,421 and 5,652 s of CPU, 193,637 and 201,442 Newton iterations), read the same data, with tt part 1 at 1.246 pJ and 2.301 ns and ff part 1 at 1.662 pJ and 1.824 ns.
Against them reltol 1e-3 is within R2's check (tt -0.2% in energy and +1.1% in CLK to STROBE, ff +0.8% and +1.4%), and reltol 3e-3 is not: its ff energy is 3.1% high (tt +0.4% and +1.5%, ff strobe +1.0%).
So reltol 3e-3 is not kept at 100 MHz either; the sf and fs references had not finished.

Runs of the wired latches, with steps of a fortieth at 100 MHz
---------------------------------------------------------------

The sense stage, the output latch and the flip-flops carry their nodes' wire since commit 723b057 (doc/failures/pattern_lowv_stop.rst), and the pattern then stepped at a fortieth of the period at 100 MHz, 0.25 ns (commit 7758cff); column 14 of the macro lost the loads it carried twice in commit b637de8 (doc/failures/neighbour_track_loads.rst), and mismatch dies trim on the read path since the merge ea3775b (doc/draw_check.rst).
Each part was run by ``signoff sim signoff/topsram8.toml pattern --corner C --at vdd=V --at period_ns=P --at part=N -j 1``, eight to ten runs side by side.
CPU is the bench's own figure, its trim included.

.. list-table::
   :header-rows: 1

   * - Part (commit)
     - Result
     - CPU (trim), Newton iterations, time points
   * - tt, 1.2 V, 100 MHz, part 1 (7758cff)
     - 0 errors in 104 reads, 1.261 pJ, CLK to STROBE 2.324 ns (largest 2.333), code 4
     - 2,599 s (134 s), 87,853, 17,330
   * - ff, 1.32 V, 85 C, 100 MHz, part 1 (7758cff)
     - 0 errors, 1.709 pJ, 1.847 ns (1.855), code 4
     - 2,636 s (117 s), 91,756, 17,915
   * - ss, 1.08 V, 0 C, 100 MHz, part 1 (7758cff)
     - 0 errors, 0.975 pJ, 3.620 ns (3.646), code 5
     - 2,280 s (132 s), 76,734, 15,579
   * - sf, 1.08 V, 0 C, 100 MHz, part 1 (7758cff)
     - 0 errors, 1.000 pJ, 2.969 ns (2.988), code 5
     - 2,186 s (117 s), 80,342, 15,782
   * - fs, 1.08 V, 85 C, 100 MHz, part 2 (b637de8)
     - 0 errors, 0.994 pJ, 3.068 ns (3.082), code 4
     - 1,955 s (82 s), 77,906, 15,986
   * - ss, 1.0 V, 0 C, 25 MHz, part 1 (b637de8)
     - 0 errors, 0.829 pJ, 4.425 ns (4.461), code 5
     - 3,032 s (108 s), 119,669, 29,317
   * - ss, 1.0 V, 0 C, 25 MHz, part 2 (b637de8)
     - 0 errors, 0.802 pJ, 4.425 ns (4.461), code 5
     - 3,031 s (107 s), 119,770, 29,377
   * - ff, 1.32 V, 0 C, 100 MHz, part 1 (7758cff, outside CI)
     - 0 errors, 1.628 pJ, 1.623 ns (1.628), code 4
     - 2,976 s (111 s), 103,869, 19,767

At 100 MHz the fortieth cost 9 to 18% less CPU than the hundredth had on commit 8d4e9dd (tt 2,599 against 2,870 s with the trim, fs 1,955 against 2,389 s), since the truncation error, not tmax, sets most steps.
The 25 MHz parts keep their 0.25 ns steps and cost 3,032 s, where part 2 had stopped after 3,508 s and 238,348 iterations; part 2 now takes the same 119,800 iterations as part 1.

R2's check of the fortieth, against reltol 1e-4 with steps of 0.1 ns on the same decks (ngspice straight on the decks of the tt and ff runs above, commit 7758cff, 4,917 and 5,117 s of CPU, 190,192 and 198,666 Newton iterations):

.. list-table::
   :header-rows: 1

   * - Part
     - Read data
     - Energy, reference and fortieth
     - CLK to STROBE, reference and fortieth
   * - tt, part 1
     - the same, 0 errors
     - 1.267 and 1.261 pJ, -0.5%
     - 2.302 and 2.324 ns, +1.0%
   * - ff, part 1
     - the same, 0 errors
     - 1.687 and 1.709 pJ, +1.26%
     - 1.824 and 1.847 ns, +1.2%

The fortieth holds R2's check at tt and misses its 1% on energy at ff by 0.3%.

Finer steps at ff, straight on the same deck of commit 7758cff at reltol 1e-3, did not close the gap, so the fortieth's share of it is small and the rest comes from reltol 1e-3 at ff on this design:

.. list-table::
   :header-rows: 1

   * - Part, step
     - Energy against reltol 1e-4
     - CLK to STROBE against reltol 1e-4
     - Newton iterations, time points
   * - tt, part 1, a fiftieth (0.2 ns)
     - 1.264 pJ, -0.3%
     - 2.326 ns, +1.0%
     - 87,566, 17,719
   * - ff, part 1, a fortieth (0.25 ns)
     - 1.709 pJ, +1.26%
     - 1.847 ns, +1.2%
     - 91,756, 17,915
   * - ff, part 1, a fiftieth (0.2 ns)
     - 1.705 pJ, +1.06%
     - 1.848 ns, +1.3%
     - 93,804, 18,705
   * - ff, part 1, a sixtieth (0.167 ns)
     - 1.705 pJ, +1.04%
     - 1.849 ns, +1.4%
     - 95,045, 19,195
   * - ff, part 1, a hundredth (0.1 ns), the step before
     - 1.706 pJ, +1.08%
     - 1.850 ns, +1.4%
     - 96,580, 21,323

Every run read the same 104 words right.

The other benches on the merged design (commit ea3775b), each by ``signoff sim signoff/topsram8.toml BENCH`` at its rows' conditions, with six to ten runs on the machine.
For the deck benches the CPU is ngspice's analysis time; for the column bench it is each run's time from start to end, since it runs one process a run.

.. list-table::
   :header-rows: 1

   * - Bench, condition
     - Runs in CI
     - CPU a run
     - CPU minutes
   * - droop, each corner
     - 5
     - 124 to 162 s, mean 147 s
     - 12.3
   * - droop, its planted fault
     - 5
     - 147 s (the same deck)
     - 12.3
   * - hold, each corner and sample
     - 10
     - 46 s (two ngspice runs of 23 s)
     - 7.7
   * - write, each corner and sample
     - 10
     - 103 to 147 s, mean 121 s
     - 20.2
   * - leakage, ff
     - 1
     - 103 s
     - 1.7
   * - readphase, ss
     - 1
     - 30 s
     - 0.5
   * - pulses, ff, 0 and 85 C
     - 2
     - 13 s
     - 0.4
   * - column: access, ss, 1.08 V, 0 and 85 C
     - 2
     - 170 and 184 s
     - 5.9
   * - column: farthest cell, ss, 1.0 V, 16 samples (trim on the read path)
     - 16
     - 123 to 168 s, mean 141 s
     - 37.6
   * - column: 0.9 V (stretch), 8 samples
     - 8
     - 157 to 194 s, mean 174 s
     - 23.2
   * - drawn column (signoff/column.toml)
     - 1
     - 40 s, not run again (the table of the earlier landing above)
     - 0.7
   * - Total
     -
     -
     - 122.5

So at ff no step tried meets R2's 1% on energy at reltol 1e-3 on this design, the hundredth it had included, and the fortieth adds 0.2% to the hundredth's error.
The pattern keeps the hundredth at ff and takes the fortieth only where R2's check holds (commit b2117da).
The references at the other corners, reltol 1e-4 with 0.1 ns steps on the decks of the runs above (ss part 1 and sf part 1 of commit 7758cff, fs part 2 of commit b637de8):

.. list-table::
   :header-rows: 1

   * - Part
     - Read data
     - Energy, reference and fortieth
     - CLK to STROBE, reference and fortieth
   * - ss, 1.08 V, part 1
     - the same, 0 errors
     - 0.979 and 0.975 pJ, -0.4%
     - 3.573 and 3.620 ns, +1.3%
   * - sf, 1.08 V, part 1
     - the same, 0 errors
     - 1.007 and 1.000 pJ, -0.6%
     - 2.936 and 2.969 ns, +1.1%
   * - fs, 1.08 V, part 2
     - the same, 0 errors
     - 0.998 and 0.994 pJ, -0.4%
     - 3.030 and 3.068 ns, +1.3%

With tt, ss, sf and fs the fortieth holds R2's check at every corner where it is kept.
The reference runs cost 4,048 to 5,117 s of CPU each (ss 4,049, sf 4,150, fs 3,767, tt 4,917, ff 5,117).

The prediction for this design
------------------------------

The parts not in the table above were run on commits 5a7e65d and b2117da, with six to eight runs on the machine, by the same command: tt part 2 read all 104 words right at 1.220 pJ for 2,074 s, ss part 2 at 1.08 V for 1,802 s, sf part 2 for 1,901 s and fs part 1 for 1,794 s, all without an error.
The same parts cost up to 20% more with nine or ten runs on the machine (ss part 1 took 2,280 s for as many Newton iterations as part 2), so a condition's two parts are taken at their mean.
The ff parts at a hundredth are taken at part 1's 2,636 s at a fortieth scaled by the Newton iterations of the two steps (96,580 against 91,756), 2,775 s.
ff part 2 at a hundredth, run on commit b2117da with one or two runs on the machine, read all 104 words right at 1.658 pJ for 2,502 s and 96,671 Newton iterations; the estimate is kept, since that run had the machine nearly to itself.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU minutes
   * - pattern, tt, 100 MHz (2,599 and 2,074 s)
     - 2
     - 77.9
   * - pattern, ff, 100 MHz (2,775 s)
     - 2
     - 92.5
   * - pattern, ss, 100 MHz (2,280 and 1,802 s)
     - 2
     - 68.0
   * - pattern, sf, 100 MHz (2,186 and 1,901 s)
     - 2
     - 68.1
   * - pattern, fs, 100 MHz (1,794 and 1,955 s)
     - 2
     - 62.5
   * - pattern, ss, 1.0 V, 25 MHz (3,032 and 3,031 s)
     - 2
     - 101.1
   * - the other benches (table above)
     - 61
     - 122.5
   * - Total
     -
     - 592.6

CI is predicted at 592.6 x 1.2 / 8 + 3, about 92 minutes, under 100 but over the 70 that R27 asks for.
The two 25 MHz parts start first and take about 51 minutes each, so they do not set CI's length.
No CI has run on this design.
With the rest of the specification, the model bench's 10 runs at 3 CPU minutes and as many again for its planted fault and about 10 CPU minutes for the controller's bench and its flow on one core, the sum would be about 663 CPU minutes and CI about 102 minutes, so the pattern still needs room before the model and the controller join it.

The prediction for commit ea74b30
---------------------------------

The CI of commit 8fb9f91 passed in 84 minutes, against the 92 predicted above.
The design of commits 62a646c and ea74b30 (the shorter read phase and STRDB's wire) was then measured again on the machine of this session, each bench by ``signoff sim signoff/topsram8.toml BENCH`` at its rows' conditions, with five to eight runs side by side.
The pattern parts ran eight side by side, on commit 62a646c.
`make smoke` cost 18.8 s a cycle with four other runs on the machine (104 time points a cycle).

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU a run
     - CPU minutes
   * - pattern, tt, 100 MHz
     - 2
     - 2,617 s (part 2; part 1 stopped on commit 62a646c and is taken at part 2's cost)
     - 87.2
   * - pattern, ff, 100 MHz
     - 2
     - 2,737 and 2,790 s
     - 92.1
   * - pattern, sf, 100 MHz
     - 2
     - 2,399 and 2,439 s
     - 80.6
   * - pattern, fs, 100 MHz
     - 2
     - 2,319 and 2,338 s
     - 77.6
   * - pattern, ss, 1.08 V, 0 C, 100 MHz
     - 2
     - not run; the table above's 68.0 CPU minutes times 1.12, today's tt, ff, sf and fs parts against the same table
     - 76.3
   * - pattern, ss, 1.0 V, 25 MHz
     - 2
     - 3,467 and 3,403 s
     - 114.5
   * - droop and its planted fault
     - 10
     - 159 to 181 s, mean 172 s
     - 28.7
   * - hold
     - 10
     - 50 s (two analyses)
     - 8.3
   * - write
     - 10
     - 118 to 156 s, mean 137 s
     - 22.9
   * - leakage
     - 1
     - 116 s
     - 1.9
   * - readphase (read_phase, read_burst at 0 and 85 C)
     - 3
     - 53 s
     - 2.7
   * - pulses
     - 2
     - 15 s (the table above's 13 s times 1.12)
     - 0.5
   * - column: access
     - 2
     - 178 s
     - 5.9
   * - column: farthest cell, 16 samples
     - 16
     - 163 s
     - 43.5
   * - column: 0.9 V, 8 samples
     - 8
     - 195 s (the table above's 174 s times 1.12)
     - 26.0
   * - drawn column (signoff/column.toml)
     - 1
     - 45 s (the table above's 40 s times 1.12)
     - 0.8
   * - Total
     -
     -
     - 669.4

CI is predicted at 669.4 x 1.2 / 8 + 3, about 103 minutes, over the 100 that a prediction may reach.
The same parts cost 0 to 24% more than in the table above (ff the same, fs 24% more), at the same Newton iterations to within 3%, so the difference is the machine's speed on the day and the load beside each run, not the design.
Three cuts were tried on this machine and none was kept: the write deck's ramp at 2 mV/ns (500 ns) stopped with 'timestep too small' at fs, sample 1; the droop deck at reltol 1e-3 moved the ff figure from 87.0 to 78.6 mV; and the droop deck with 0.25 ns steps moved its figures by under 1% but took the same CPU (170 s a run), since its steps are set by the truncation error and not by the largest step.

The CI of commit 5ce5c9c ran on the same machine, on a fresh clone with an empty HOME, alone, and took 89 minutes (23:44 to 01:13) and 685 CPU minutes, against the 103 minutes and 669 CPU minutes predicted.
Its pattern parts cost 2,210 to 2,651 s at 100 MHz (tt 2,426 and 2,416 s, ss 2,210 and 2,211 s) and 3,302 and 3,270 s at 25 MHz, and sign-off's spec check took 5,104 s.
It ended in SIGNOFF PASS for the drawn column and SIGNOFF OPEN for topsram8, whose only failed items are the seven rows of parts not built yet.
