Farthest cell at 0.9 V
======================

The stretch row column_0v9 (the farthest cell's write and read of both values at 0.9 V, 10 MHz, ss, 0 C, 8 mismatch samples) was run once outside CI on the schematic, with the code found by the production trim at 1.0 V, 25 C (`signoff sim benches/outside_ci.toml column --corner ss --at vdd=0.9 --at period_ns=100 --samples 8`, commit bd2ce00).
Samples 6 and 7 each misread one bit, and so did the run without mismatch; samples 1 to 4 and 8 passed; sample 5 stopped with 'timestep too small' on the clock buffer (the stop of slice_klu.rst, which its deck no longer meets with the inputs moved to a quarter period before the edge).
The failing reads are all the read of a 0: both writes land (Q follows), but at code 5 the sense output had not started to fall when SSLB rose 2.90 ns after RCK.
At 0.9 V and 0 C the slow nMOS read stack, with its gate 0.9 V over a threshold near 0.5 V, loses more current than the starved delay line loses speed, so the code found at 1.0 V no longer covers the farthest cell.
The row is a stretch goal and gates nothing; it stays in signoff/pending with these figures.
A fix needs either more delay in the line's top codes at low supply or a read stack with more current at 0.9 V, and belongs to the closing of the corners.

In CI of commit abb7735 (KLU, the output flip-flops as their D-pin capacitance) samples 5 and 7 of 8 misread one bit each, both at code 5; samples 1 to 4, 6 and 8 read right at codes 5 and 6.

On the drawn column's extraction, whose RBL carries 19.7 fF against the 9 fF estimated, the same row misread the farthest cell by one bit in 6 of its 8 samples in the CI of commit aa320b8 (codes 6 and 7 found at 1.0 V); it stays a stretch row that gates nothing.
