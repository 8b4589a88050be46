The pattern bench still does not fit CI
=======================================

The pattern bench has twelve runs: both parts at the five corners at 100 MHz, and both parts at ss, 1.0 V, 25 MHz.
CI is predicted as each bench's runs times its CPU a run, times 1.3 for eight runs side by side, over 8 cores, and must stay under 100 minutes.
On the Sparse solver a part cost about 70 CPU minutes with its trim, which alone would add 137 minutes, so the bench ran outside CI.

Three cuts were tried on the macro, each on development decks at tt, 1.2 V, 100 MHz, code 4, schematic:

- KLU in place of the Sparse solver cut a 31-cycle deck from 878 to 591 s of CPU, and its matrix factor time fell from 197 to 35 s. The data read the same, and the supply energy came out 0.7% lower. Taken.
- A larger tmax (1 ns instead of 0.25 ns) under Gear took 5% fewer accepted points and more rejected ones, for 583 s against 591 s. The macro's 110 to 120 time points a read-and-write cycle follow its edges: the clock, the registers, four delay inverters, the read clock, the wordline, the sense stage, the four strobe stages and the write pulse. Not taken.
- Trapezoidal integration cost about 20% less than Gear, but flipped unselected cells in one part and stopped in the other (trapezoidal_cell_flips.rst). Not taken.

The testbench's output flip-flops are now their D-pin capacitance, which takes 136 devices out of every slice and macro run.
With these cuts a part cost 2,690 to 3,344 s with its trim where the macro ran through at its first attempt (ss and ff; the macro at ss 2,449 s, 15,509 time points), and 4,610 to 5,376 s where it stopped at the CLK buffer and ran again (tt and ff); these are the runs of doc/pattern.rst (`make pattern-all`, commit bf6e971, eight runs side by side).
Twelve runs at the mean of those six, 66 CPU minutes, are about 129 minutes of CI on their own, and even with no stop they would be about 97, against 46 for all the benches now in CI.
The analysis is that the cost is set by the device count and the events of each cycle: 3,776 PSP devices at about 6 us an evaluation, 5 to 6 Newton iterations a point and about 115 points a cycle give 15 to 19 s a cycle, and a part has 138 cycles that the four passes and the check of the other half need.
So the pattern bench stays out of CI for this landing, and its twelve runs are made outside CI and recorded in doc/pattern.rst.

The sequence of the plan's revision (a read and a write in every cycle, 113 cycles a part) and the trim on the read path cut a part at tt to 2,615 and 2,652 s of CPU with its trim (`make pattern`, doc/pattern.rst), 44 CPU minutes, with no stop and no rerun.
A macro cycle costs about 22.5 s there, against 22.1 s for `make smoke` alone on the same machine, so the cycle itself is no cheaper: 3,776 PSP devices, about 155 time points and 810 Newton iterations a cycle.
Twelve such parts are about 530 CPU minutes, 80 minutes of CI at 8 cores and 1.2 for packing, on top of the benches already in CI, so the landing would pass 100 minutes (doc/cpu.rst), and the pattern bench stays out of CI once more.

The runs of commit 9ba5c70 (doc/pattern.rst), eight side by side with steps of at most 0.1 ns at 100 MHz, cost 1,901 to 2,591 s a part at 100 MHz and 3,136 and 3,159 s at 25 MHz, 466 CPU minutes for the twelve, on a day when `make smoke` alone cost 14.7 s a cycle against the 22.1 s recorded with the CPU table.
With the other benches scaled by that smoke, CI is predicted at about 89 minutes (doc/cpu.rst), under 100, so the pattern bench is now the first bench of signoff/topsram8.toml.

The CI of commit 0ae0798 took 101 minutes against the 92 predicted, one minute over the 100 that a prediction may reach.
The pattern cost 527 CPU minutes there, 10% over its scaled figure, and the prediction's factor of 1.2 for packing misses the order of the runs.
Sign-off starts the runs in the order of the rows, so the two 25 MHz parts (58 minutes each) start only when the first eight parts end, about 40 minutes in, and they end last.
That critical path, not the CPU sum, sets CI's length, and doc/cpu.rst's check of it had given about 101 minutes.
The fix is not made yet. The 25 MHz parts' cost (their 0.25 ns step cap binds through the idle part of every 40 ns cycle) or the pattern's cost a cycle has to come down before the model's and controller's benches join CI.
