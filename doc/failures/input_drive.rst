Pins driven straight from their sources
=======================================

What failed
-----------

``make pattern-all`` on commit 2bdb0df (pins driven straight from their PWL sources, Gear at reltol 1e-3 with KLU, steps of at most 0.25 ns) ran nine of its twelve runs through with every word right, and failed three:

- ff, 1.32 V, 85 C, part 1: 'timestep too small' at 657.675 ns, trouble with node ``xdut.ckb``;
- sf, 1.08 V, 0 C, part 1: 'timestep too small' at 167.627 ns, trouble with node ``xdut.ck``;
- ff, 1.32 V, 85 C, part 2: 89 of 416 bits wrong, the first in cycle 16 (word 39 read as E for 0).

Cause
-----

Both stops fall inside an input edge: the inputs ramp from 657.5 to 657.8 ns and from 167.5 to 167.8 ns, while CLK is low and the flip-flops' masters are open.
The same sf deck, run again to 170 ns outside sign-off, stopped at the same time point.

The ff part 2 deck, run again to 175 ns with the cells of row 9 saved (development run build/dev/ffp2), shows that the read was right and the cells were wrong: the row 9 cells of columns 3 and 7, written 0 in cycle 8, went back to 1 in the one step from 117.575 to 117.800 ns, across the input edge of 117.5 to 117.8 ns.
Their write wordline WWL9_3 stayed at 0 V, WBL3 at 0 V and WBLB3 at 1.32 V, so nothing connects the cell to a line that could flip it: the flip is numerical, the kind of doc/failures/pattern_fs.rst.
The drawn column's cell of the same row held its 0.

An ideal source on a pin forces that node in the step where the twenty input edges fall; the Newton steps that follow settle some weakly held nodes on their other root.

Fix
---

Each input pin is now driven through 2 kOhm, the output resistance of the kit's sg13g2_buf_2 (its typical Liberty adds 1.40 ns a pF, ln 2 times 2 kOhm), and carries 10 fF of pin wire; the clock pin's wire was already in spice/read_periphery.spice (topsram8/stimulus.py, DRIVE_OHM and PIN_WIRE_FF).

With it, the sf part 1 deck ran through 170 ns (development run build/dev/sfstopB, 1,579 time points), the ff part 2 deck ran to 175 ns with the row 9 cells of columns 3, 7 and 15 holding their 0 (build/dev/ffp2R, 1,840 time points against 1,824), and the ff part 1 deck ran through 665 ns, past its stop, with its first 56 reads right (build/dev/ffp1R, 1,669 s of CPU).
A charge tolerance of 1e-16 C in place of ngspice's 1e-14, so that step control would watch the cells' 1 fC storage charges, was started on the same ff deck (build/dev/ffp2Q) and stopped after 12 CPU minutes without reaching 175 ns, twice the time of the runs above, so it was not pursued.
