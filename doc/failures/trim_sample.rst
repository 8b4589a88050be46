Trim on another die than its test
=================================

The production trim runs on the read path, a netlist of its own.
In the first farthest-cell runs of 16 mismatch samples at ss, 1.0 V, 0 C with the trim on the read path, two samples (4 and 13) misread the farthest cell's 0 at the code found, and the run of sample 13 at 25 C misread it one code above the read path's first passing code.
The kit's mismatch models draw w, l, delvto and factuo of every MOS with agauss, one device after another in the order in which ngspice expands the deck.
The slice began with its register block, whose write flip-flops stand between the read flip-flops, and its core interleaved the write rows with the read wordline drivers, so the read path's devices took other draws there.
At ss, sample 1, only the first 16 of the read path's 812 devices (the RE flip-flop) drew the same values on both netlists.

For a while a mismatch sample was trimmed on the slice itself, at 192 to 235 CPU s a trim against 98 to 128 s on the read path (doc/cpu.rst).

The slice now lists the read path's devices first, in the read path's own order, and its write path after them: the read flip-flops, the read periphery, then the core with the read wordline drivers, column 15, the neighbours' write drivers and the output latches, and only then the core's write rows, the write periphery and the write flip-flops (spice/slice.spice, spice/arrays.py).
No device, net, size or wire load changed, and the macro keeps its order.
The testbench has no kit device of its own, so the trim's deck on the read path and the column bench's deck on the slice draw alike up to the read path's last device.
`make draw-check` shows all 812 devices drawing the same four values in both decks for two samples at every corner (doc/draw_check.rst), and tests/test_draws.py checks that the read path's devices are the first part of the slice's.
Every trim, mismatch samples included, runs on the read path again, and `make trim-check` compares it with the slice (doc/trim_check.rst).
