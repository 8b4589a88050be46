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
The slice's trims without mismatch at tt and ss (`python3 -m topsram8.trim --top slice`) gave the same trip and close times to 0.01 ps on commit 7758cff, before the new order, and in the trim check of commit 5cf9cc0.
The testbench has no kit device of its own, so the trim's deck on the read path and the column bench's deck on the slice draw alike up to the read path's last device.
`make draw-check` shows all 812 devices drawing the same four values in both decks for two samples at every corner (doc/draw_check.rst), and tests/test_draws.py checks that the read path's devices are the first part of the slice's.
Every trim, mismatch samples included, runs on the read path again.
On the same die the two netlists still need not agree: `make trim-check` found the same code on both for 9 of 10 samples, and one code less on the read path for ss sample 1, as at the tt and ss process corners, where the slowest cell trips within 46 ps of the close of the lower code (doc/trim_check.rst).
A development run of the column bench at ss with two samples on commit d1b0143 (`signoff sim signoff/topsram8.toml column --corner ss --samples 2 -j 2`, the drawn column's extraction) trimmed both samples on the read path to code 6, with the same confirmations as the trim check, and read the farthest cell right at 1.0 V, 0 C.
At 0.9 V sample 1 misread one bit at that code, the stretch row's known failure (doc/failures/column_0v9.rst); its trim on the slice gives code 7, which was not tried there.
