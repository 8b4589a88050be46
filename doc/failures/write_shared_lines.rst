Cells of the write deck set off by their neighbours
===================================================

In the first transient write deck the 200 cells shared one WWL, RWL, RBL and SL node, each fed through one 500 ohm resistor.
In ``signoff sim signoff/topsram8.toml write --corner tt --at vdd=1.0 --out build/signoff/margins/write_tt`` (sample 1), 86 of the 200 cells fell through vdd/2 on the same 2.5 mV step of WBL, and the mean flip level was 10 mV above that of the same sample with RBL at vdd.

A flipping cell kicks the lines that it shares, through the gate capacitance of its access and read devices, and that kick flipped the cells that were close to their own flip points.
Every line of a cell now has its own 500 ohm resistor from an ideal source, so the cells no longer see each other.
In the rerun at sf, no more than 16 cells of a sample fall on one step, about what a spread of 20 mV over 200 cells gives.
