.. written by topsram8/trimcheck.py (make trim-check), do not edit

Read-path trim against the full slice
=====================================

The production trim runs on the read path (spice/readpath.spice). Here the same search,
one ngspice session each, runs on the read path and on the full slice at every process
corner at the trim's conditions (1.0 V, 25 C, 25 MHz), with the drawn column's extraction
and the project's solver options. CPU is the whole trim, model load included, with ten
trims side by side.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code, read path
     - Code, slice
     - First passing (path, slice)
     - Predicted (path, slice)
     - CPU s (path, slice)
   * - tt
     - 4
     - 4
     - 3, 3
     - 4, 4
     - 128, 235
   * - ss
     - 5
     - 5
     - 4, 4
     - 4, 5
     - 104, 226
   * - ff
     - 4
     - 4
     - 3, 3
     - 3, 3
     - 103, 197
   * - sf
     - 5
     - 5
     - 4, 4
     - 4, 4
     - 111, 203
   * - fs
     - 4
     - 4
     - 3, 3
     - 3, 3
     - 98, 192

The read path finds the same code as the full slice at every corner.
