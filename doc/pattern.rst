Whole-macro pattern
===================

The pattern bench (topsram8/pattern.py) writes and reads the whole macro on transistors, with the drawn column's extraction as column 15: a production trim at 1.0 V, 25 MHz, 25 C on the read path, then, on the macro at the row's supply and temperature with that code, one part of 113 cycles over the 32 words of one half (part 1: rows 0 to 7, part 2: rows 8 to 15).
A read and a write share every cycle, the reads eight cycles behind the writes.
The checkerboard and its inverse are written column address first, so each word is read after its row-mates and the next row of its columns were written; pixel line A is written row address first; the first 16 words of pixel line B are written while the last reads of line A run (the energy cycles); then one word of each row of the other half is read back, which still holds its inverse checkerboard.
Each part reads 104 words (416 bits), and the energy is the mean supply energy of the eight cycles that read line A while writing line B.
tests/test_pattern.py checks the sequence.
Its twelve runs are the first bench of signoff/topsram8.toml, so CI runs them (doc/cpu.rst); `make pattern` runs the tt parts and `make pattern-all` all twelve, six side by side. The runs below were made one a folder, eight side by side, each by ``signoff sim signoff/topsram8.toml pattern --corner C --at vdd=V --at period_ns=P --at part=N -j 1 --out build/signoff/...`` (the runs of earlier commits, from benches/outside_ci.toml, which held the bench while it ran outside CI).

Runs of commit 9ba5c70
-----------------------------------

The pattern bench steps at most a hundredth of the period, 0.1 ns at 100 MHz; at 25 MHz the 0.25 ns cap of every slice and macro run is the smaller, so those decks are the ones of commit 688e2dc (doc/failures/pattern_function.rst, attempt 2).
Commit a367837 changed only benches/readphase.py, so both commits run the same pattern bench on the same netlists.
The first batch ran the eight parts of tt, ff, sf and fs side by side, then the two ss parts four to eight side by side; a second batch of eight, for the CPU table, ran both ss and both 25 MHz parts beside second runs of other parts, which read the same bits and energy as the first.
The time points are the transient's, rejected ones included; CPU is the whole command's.

.. list-table::
   :header-rows: 1

   * - Condition
     - Part
     - Code
     - Bits wrong
     - Energy
     - CPU (trim and macro)
     - Time points
   * - tt, 1.2 V, 25 C, 100 MHz
     - 1
     - 4
     - 0 of 416
     - 1.168 pJ
     - 2,325 s (trim 109 s); again 2,368 s
     - 19,759
   * - tt, 1.2 V, 25 C, 100 MHz
     - 2
     - 4
     - 0 of 416
     - 1.121 pJ
     - 2,313 s (trim 107 s)
     - 19,768
   * - ss, 1.08 V, 0 C, 100 MHz
     - 1
     - 5
     - 0 of 416
     - 0.895 pJ
     - 1,901 s (trim 88 s) in the second batch; 1,697 s in the first, four to eight side by side
     - 15,896
   * - ss, 1.08 V, 0 C, 100 MHz
     - 2
     - 5
     - 0 of 416
     - 0.857 pJ
     - 1,904 s (trim 87 s); 1,705 s in the first
     - 15,935
   * - ff, 1.32 V, 85 C, 100 MHz
     - 1
     - 4
     - 0 of 416
     - 1.576 pJ
     - 2,474 s (trim 93 s); again 2,591 s
     - 21,234
   * - ff, 1.32 V, 85 C, 100 MHz
     - 2
     - 4
     - 0 of 416
     - 1.521 pJ
     - 2,507 s (trim 101 s)
     - 21,376
   * - sf, 1.08 V, 0 C, 100 MHz
     - 1
     - 5
     - 0 of 416
     - 0.921 pJ
     - 2,113 s (trim 93 s); again 2,155 s
     - 17,223
   * - sf, 1.08 V, 0 C, 100 MHz
     - 2
     - 5
     - 0 of 416
     - 0.886 pJ
     - 2,097 s (trim 90 s)
     - 17,283
   * - fs, 1.08 V, 85 C, 100 MHz
     - 1
     - 4
     - 0 of 416
     - 0.949 pJ
     - 1,935 s (trim 89 s); again 1,992 s
     - 16,874
   * - fs, 1.08 V, 85 C, 100 MHz
     - 2
     - 4
     - 0 of 416
     - 0.912 pJ
     - 1,957 s (trim 93 s)
     - 16,894
   * - ss, 1.0 V, 0 C, 25 MHz
     - 1
     - 5
     - 0 of 416
     - 0.759 pJ
     - 3,136 s (trim 89 s)
     - 29,060
   * - ss, 1.0 V, 0 C, 25 MHz
     - 2
     - 5
     - 0 of 416
     - 0.728 pJ
     - 3,159 s (trim 88 s)
     - 29,072

All twelve runs read every word right, and none stopped: the function, lowv_function and energy rows are met at every corner on these runs.
ff, which had misread 1 and 2 bits, and sf part 1, which had stopped, ran through with steps of at most 0.1 ns; the energy at tt is 1.168 and 1.121 pJ against the 3 pJ limit.
The smaller steps cost 13 to 21% more time points at 100 MHz, but the CPU of a part went from 2,384 to 3,038 s to 1,901 to 2,591 s: these ran eight side by side against eight to ten then, and today's `make smoke` alone costs 14.7 s a cycle against the 22.1 s recorded with the CPU table, so the machine ran faster today (doc/cpu.rst keeps both).

The CI of commit 0ae0798 (a fresh clone, alone on the machine) ran the same twelve parts in signoff/topsram8.toml and read every word right again, with the same codes and energies to the fourth digit (tt 1.168 and 1.121 pJ, ff 1.576 and 1.521, sf 0.921 and 0.886, fs 0.949 and 0.912, ss 0.895 and 0.857, ss at 25 MHz 0.759 and 0.728).
Its parts cost 2,136 to 2,904 s at 100 MHz and 3,472 s at 25 MHz, 527 CPU minutes in all, about 10% over the runs above scaled by that day's `make smoke` (doc/cpu.rst).

Runs of commit 688e2dc
----------------------

Every input pin is driven through 2 kOhm with 10 fF of wire (doc/failures/input_drive.rst), and the runs use Gear at reltol 1e-3 with KLU and steps of at most 0.25 ns.
The time points are the transient's, rejected ones included; CPU is the whole command's, with eight to ten runs side by side.

.. list-table::
   :header-rows: 1

   * - Condition
     - Part
     - Code
     - Bits wrong
     - Energy
     - CPU (trim and macro)
     - Time points
   * - tt, 1.2 V, 25 C, 100 MHz
     - 1
     - 4
     - 0 of 416
     - 1.166 pJ
     - 2,912 s, of which the trim 139 s
     - 17,422
   * - tt, 1.2 V, 25 C, 100 MHz
     - 2
     - 4
     - 0 of 416
     - 1.120 pJ
     - 2,940 s, of which the trim 140 s
     - 17,476
   * - ss, 1.08 V, 0 C, 100 MHz
     - 1
     - 5
     - 0 of 416
     - 0.893 pJ
     - 2,474 s, of which the trim 116 s
     - 15,669
   * - ss, 1.08 V, 0 C, 100 MHz
     - 2
     - 5
     - 0 of 416
     - 0.856 pJ
     - 2,479 s, of which the trim 124 s
     - 15,608
   * - ff, 1.32 V, 85 C, 100 MHz
     - 1
     - 4
     - 1 of 416
     - 1.576 pJ
     - 3,038 s, of which the trim 130 s
     - 17,614
   * - ff, 1.32 V, 85 C, 100 MHz
     - 2
     - 4
     - 2 of 416
     - 1.522 pJ
     - 3,036 s, of which the trim 129 s
     - 17,587
   * - sf, 1.08 V, 0 C, 100 MHz
     - 1
     - 5
     - stopped at 1022.600 ns ('timestep too small', node clk)
     - -
     - -
     - 14,160
   * - sf, 1.08 V, 0 C, 100 MHz
     - 2
     - 5
     - 0 of 416
     - 0.886 pJ
     - 2,664 s, of which the trim 123 s
     - 15,887
   * - fs, 1.08 V, 85 C, 100 MHz
     - 1
     - 4
     - 0 of 416
     - 0.948 pJ
     - 2,395 s, of which the trim 116 s
     - 15,357
   * - fs, 1.08 V, 85 C, 100 MHz
     - 2
     - 4
     - 0 of 416
     - 0.911 pJ
     - 2,384 s, of which the trim 109 s
     - 15,384
   * - ss, 1.0 V, 0 C, 25 MHz
     - 1
     - 5
     - 0 of 416
     - 0.759 pJ
     - 3,834 s, of which the trim 117 s
     - 29,060
   * - ss, 1.0 V, 0 C, 25 MHz
     - 2
     - 5
     - 0 of 416 (run again on commit c446674, which changed only the bench's minutes, after sign-off ended the first run at the old 67 minutes)
     - 0.728 pJ
     - 3,661 s, of which the trim 124 s
     - 29,072

Ten of the twelve runs read every word right.
tt, ss and fs read all 832 bits of both parts right, and so did sf part 2 and both 25 MHz parts; the energy at tt is 1.166 and 1.120 pJ against the 3 pJ limit.
ff misread 1 bit (part 1, cycle 69) and 2 bits (part 2, cycle 111), and sf part 1 stopped at 1,022.6 ns.
Both are found in doc/failures/pattern_function.rst: at ff a closed sense latch flipped in one 133 ps step with no input, a numerical flip; the sf stop fell in the sense evaluation of columns 3 and 7, 2.3 ns after the clock's rising edge.
So the function row stands open at ff and sf; the lowv_function row is met outside CI.

Runs of commit 2bdb0df
----------------------

With the pins driven straight from their sources, nine runs read every word right (tt, ss and fs both parts, sf part 2 and both 25 MHz parts, whose energy was 0.758 and 0.726 pJ), ff part 2 misread 89 bits after held cells flipped in the steps across the input edges, and ff part 1 and sf part 1 stopped inside an input edge (doc/failures/input_drive.rst).

Earlier records
---------------

Before the control block's delay nodes took their 1 fF wires, both tt parts read every word right with 1.146 and 1.099 pJ (2,652 and 2,615 s).
Commit bf6e971 ran the earlier sequence (138 cycles a part) on the schematic column with kit buffers in front of the pins and a rerun of any deck that stopped: the parts that ran through read every word right except fs part 1, which misread 3 bits after a numerical cell flip (doc/failures/pattern_fs.rst), and every stop fell on the kit buffers' nodes (doc/failures/testbench_buffers.rst).
