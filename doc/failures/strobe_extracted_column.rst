Strobe range on the drawn column
================================

The drawn column's RBL carries 19.7 fF of wire and its SL 24.1 fF, against the 9 and 8 fF that the schematic column estimated (`python3 -m topsram8.wiring`).
With the extraction in place of column 15, `make strobe` (reltol 1e-3, delay line of commit 580e3fd) found the RBL trip at 1.0 V and 25 C 0.26 ns later at ss (1.73 against 1.47 ns), and the lowest passing code rose by one to two codes: 5 at tt, ff and fs, 6 at ss and sf.
The 3-sigma slowest cell of 256 then needed code 7 at ss and sf, and at ss and 0 C even code 7 failed it, so the guard step no longer fit.

Every stage's load was raised from a 1.5 by 1 um to a 2 by 1 um gate, which lengthens the line by about a fifth at every code, and the legs were refitted to keep the steps geometric (strobe_top_step_ff.rst).
With reltol 1e-4, `make strobe` now finds the lowest passing code at 1.0 V and 25 C at 3 (tt, ff, fs), 4 (sf) and 5 (ss), and 6 for the 3-sigma slowest cell at ss, 5 at sf; the code found at 25 C plus its guard step passes the nominal cell at 0 C and 85 C at every corner (doc/strobe.rst).
