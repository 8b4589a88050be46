Neighbour tracks loaded twice
=============================

Part 1 of the pattern at ss, 1.0 V, 0 C, 25 MHz misread 15 bits on commit 7758cff, every one of them bit 3 at column address 2, which is column 14, the drawn column's left-hand neighbour in the macro (development run ``signoff sim signoff/topsram8.toml pattern --corner ss --at vdd=1.0 --at period_ns=40 --at part=1 -j 1``, code 5, 0.829 pJ, 3,332 s of CPU).
Each failing read expected a discharged RBL and found it still high at the strobe, so column 14 was the slowest column of the macro.
Part 2 misread 9 bits in the same run.

Cause
-----

The drawn column carries its neighbours' bit-line tracks so that its extraction sees the couplings across its edges.
The extraction also gives those tracks loads of their own: 3.45 fF from the left-hand RBL to supplies and word lines, 3.72 and 4.07 fF from WBL and WBLB, and on the right-hand side 17.4 fF from WBL to the drawn column's VSS shield.
In the macro the left-hand tracks are column 14's nets, and column 14 is a schematic column that already carries the full loads of spice/arrays.py, so about 3.7 fF was counted twice on its RBL (about 18% of its wire).
In the slice and the read path the same happened on the write bit lines of the neighbours' stand-in write drivers.

Column 14 had still read right while the schematic sense stages had no wire (commit 9be76b6 and earlier).
Once they were given the drawn column's extracted SN, LN and SO loads (commit 723b057), every schematic column slowed by the same amount.
In the same runs the trim on the read path passed at code 4 at ss, where it had failed before, so the code held fell from 6 to 5, and column 14 fell behind the strobe at code 5 at 0 C.

Fix
---

Column 14 of the macro is ``left_column``, the schematic column less the loads that the extraction gives the drawn column's left-hand tracks, and the stand-in write drivers of the slice and read path take their write bit-line loads less those of the track on their side (spice/arrays.py, TRACKS; commit b637de8).
The couplings between a track and the drawn column's own nets stay, since only the extraction carries them.
