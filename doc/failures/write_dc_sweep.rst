Write margin from a DC sweep
============================

The first write deck swept WBL down in a DC sweep, with each cell started at Q = 1 by a ``.nodeset`` inside its wrapper.
In ``signoff sim signoff/topsram8.toml write --corner tt --at vdd=1.0`` (256 cells, sample 1), 242 of the 256 cells fell through vdd/2 at the same sweep point, WBL = 0.3625 V.

Newton does not converge across the flip of a cell, since the solution jumps from one branch to the other.
ngspice then falls back to gmin stepping and source stepping, and both solve the whole circuit afresh, so every cell that had not flipped yet settled in whatever state the stepping left it in.
Raising itl2 to 1000 cut the fallbacks on a 32-cell copy but did not remove them.

The deck now ramps WBL down in a transient at 1 mV/ns at 1.0 V, through each cell's own 500 ohm resistor, and reads each cell's WBL node where Q crosses vdd/2.
On the 32-cell copy (tt, seed 3) the mean flip level moved by 1.1 mV between a 200 ns and a 1000 ns ramp, so the ramp is slow enough.
The hold deck is not affected, because one node of every cell is forced and each sweep point has a single solution.
