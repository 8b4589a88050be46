Top strobe step too wide at ff
==============================

`make strobe` (20 slice runs, doc/strobe.rst) measured every step of the delay line between 10.5 and 15.0%, except the step from code 6 to 7 at ff: 15.6% at 1.0 V, 85 C and 15.7% at 1.32 V, 25 C, against 10 to 15%.
Code 7 leaves only the always-on leg (0.58 um at L=1u), so the last step is the ratio of that leg plus leg 7 (0.23 um at L=2u) to the leg alone, and at ff leg 7 carries relatively more current than at tt (13.5%) or ss (12.3%).
Narrowing leg 7 by about 7% (0.23 to 0.21 um) would bring ff to about 14.5% and keep ss above 11%, and it moves codes 4 and below by about 1%.
It is not changed yet, since every pattern, column and trim figure of this landing was taken with the present legs; strobe_tracking stays in signoff/pending until the corners are closed.
