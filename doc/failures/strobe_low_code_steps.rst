Strobe steps short at the fast codes
====================================

The thermometer legs were first sized from a fit of the stage delay to a + b/W (W the total leg width at L=1u), taken on the delay line alone at tt, 1.0 V.
On the slice at 1.0 V and 25 C the steps from code 0 to code 3 came out at 1.092 to 1.104 at ss, tt and fs, below the 10% that the trim needs, while the upper steps were 1.11 to 1.14.
At the widest leg settings the 1.2 um input device of each stage, not the legs, limits the current, so the fit overstated what the large legs gain.
Legs 1 to 3 were widened from 0.79, 0.50 and 0.34 um to 1.2, 0.68 and 0.45 um, with one slice run at tt between (1.05, 0.61 and 0.58 um gave 1.101, 1.098 and 1.153).
The runs were hand runs of topsram8/strobe.py's slice deck, and doc/strobe.rst holds the result.
