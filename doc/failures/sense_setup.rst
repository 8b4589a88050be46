Strobe after the trip point is not enough
=========================================

At ss, 1.0 V and 25 C, code 3 strobed 65 ps after the RBL of column 15 had crossed the sense stage's trip point, and the read of the 0 still returned 1.
At sf the same happened with 118 ps to spare.
The sense latch closes one NOR gate and two inverters after STROBE, and its input SN must by then have moved far enough to win against the latch's feedback.
The lowest passing code is therefore taken from DOUT, and the slow cell's required strobe time is its trip time plus the setup seen at the nominal cell's lowest passing code, which bounds it from above.
The run was a hand run of topsram8/strobe.py's slice deck with the first thermometer legs.
