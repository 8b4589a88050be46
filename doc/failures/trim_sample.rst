Trim on another die than its test
=================================

The production trim runs on the read path, a netlist of its own.
In the first farthest-cell runs of 16 mismatch samples at ss, 1.0 V, 0 C with the trim on the read path, two samples (4 and 13) misread the farthest cell's 0 at the code found, and the run of sample 13 at 25 C misread it one code above the read path's first passing code.
The mismatch models draw each device's deviation in the order of the netlist, so the read path, whose devices come in another order and number, is a different die from the slice that used its code.

A mismatch sample is now trimmed on the slice itself, with its inputs and buffers in the slice decks' own order, and only runs without mismatch trim on the read path (topsram8/trim.py, `trim_top`).
Without mismatch the read path finds the same code as the full slice at every corner (doc/trim_check.rst).
