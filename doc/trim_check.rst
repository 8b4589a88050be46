.. written by topsram8/trimcheck.py (make trim-check), do not edit

Read-path trim against the full slice
=====================================

The production trim runs on the read path (spice/readpath.spice). Here the same search,
one ngspice session each, runs on the read path and on the full slice at the trim's
conditions (1.0 V, 25 C, 25 MHz), with the drawn column's extraction and the project's
solver options: at every process corner, and for mismatch samples at every corner of the
lock with the header that sign-off writes for them. The slice lists the read path's devices
first, in the same order, so a sample is the same die on both (doc/draw_check.rst).
These are the figures of `python3 -m topsram8.trimcheck --jobs 2 --samples 2` on commit 5cf9cc0, with 2 trims
side by side. CPU is the whole trim, model load included.

Process corners
---------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Code, read path
     - Code, slice
     - First passing (path, slice)
     - Predicted (path, slice)
     - Close after the slowest trip at the lower first passing code, ps (path, slice)
     - CPU s (path, slice)
   * - tt
     - 4
     - 5
     - 3, 4
     - 3, 3
     - 9, 11
     - 94, 238
   * - ss
     - 5
     - 6
     - 4, 5
     - 5, 5
     - -39, -46
     - 122, 219
   * - ff
     - 4
     - 4
     - 3, 3
     - 3, 3
     - 87, 100
     - 92, 192
   * - sf
     - 5
     - 5
     - 4, 4
     - 4, 4
     - 101, 65
     - 88, 178
   * - fs
     - 4
     - 4
     - 3, 3
     - 3, 3
     - 72, 57
     - 88, 180

The read path and the full slice differ at tt, ss.
There the latches close within 46 ps of the slowest cell's trip at the lower first passing code on both netlists, so the reads that confirm that code can go either way.

Mismatch samples
----------------

.. list-table::
   :header-rows: 1

   * - Corner and sample
     - Code, read path
     - Code, slice
     - First passing (path, slice)
     - Predicted (path, slice)
     - Close after the slowest trip at the lower first passing code, ps (path, slice)
     - CPU s (path, slice)
   * - tt, sample 1
     - 5
     - 5
     - 4, 4
     - 4, 4
     - 38, 34
     - 103, 208
   * - tt, sample 2
     - 5
     - 5
     - 4, 4
     - 4, 4
     - 129, 140
     - 106, 191
   * - ss, sample 1
     - 6
     - 7
     - 5, 6
     - 6, 6
     - -46, -36
     - 113, 237
   * - ss, sample 2
     - 6
     - 6
     - 5, 5
     - 5, 5
     - 135, 154
     - 92, 199
   * - ff, sample 1
     - 4
     - 4
     - 3, 3
     - 3, 3
     - 19, 30
     - 87, 189
   * - ff, sample 2
     - 4
     - 4
     - 3, 3
     - 3, 3
     - 64, 89
     - 91, 183
   * - sf, sample 1
     - 6
     - 6
     - 5, 5
     - 5, 5
     - 112, 129
     - 93, 179
   * - sf, sample 2
     - 5
     - 5
     - 4, 4
     - 4, 4
     - 50, 74
     - 91, 181
   * - fs, sample 1
     - 5
     - 5
     - 4, 4
     - 4, 4
     - 106, 126
     - 91, 180
   * - fs, sample 2
     - 4
     - 4
     - 3, 3
     - 3, 3
     - 25, 37
     - 86, 179

The read path and the full slice differ at ss sample 1.
There the latches close within 46 ps of the slowest cell's trip at the lower first passing code on both netlists, so the reads that confirm that code can go either way.
