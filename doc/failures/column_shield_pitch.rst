Shield beside the RBL riser and the column pitch
================================================

At 4.0 um pitch the drawn column's RBL riser stood 0.22 um from the right neighbour's WBL with nothing between them, which gave 3.37 fF, 17% of the RBL, from a line that a write driver pulls down full swing (R33).
The cell's right-hand Metal2 tracks (WBLB, VSS, SL and the riser) already sit at the 0.41 um minimum pitch up to the cell's edge, so a VSS track between the riser and the next WBL did not fit inside 4.0 um.

Mirroring alternate columns, so that an RBL faces an RBL, was looked at and not taken.
The two risers would stand 0.19 um apart, below the 0.21 um Metal2 spacing, and on the other edge the two WBL access devices would face each other with their diffusions 0.15 um apart and their WWL poly of different column groups overlapping.
That needs about 0.21 um more pitch as well, and it leaves a neighbour's RBL, which discharges whenever its own group is read, beside ours.

The pitch is now 4.4 um and a VSS track runs at x = 4.215 um over the whole column (commit 7d8b80d).
The RBL's coupling to the neighbour's WBL fell to 0.19 fF and the droop deck's new neighbour case reads 6.7 mV at ff (doc/droop.rst).
The price is area: the bit cell is 13.2 um2 against the plan's 12 um2, and the column 306.5 um2 against 300 um2.
To come back under 300 um2 at this pitch, the periphery would have to lose 1.5 um of its 21.66 um height.
