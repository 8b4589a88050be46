Top strobe step too wide at ff
==============================

`make strobe` (20 slice runs on the schematic column) measured every step of the delay line between 10.5 and 15.0%, except the step from code 6 to 7 at ff: 15.6% at 1.0 V, 85 C and 15.7% at 1.32 V, 25 C, against 10 to 15%.
Code 7 leaves only the always-on leg, so the last step is the ratio of that leg plus leg 7 to the leg alone, and at ff leg 7 carries relatively more current than at tt or ss.

The fix came with the resizing for the drawn column (strobe_extracted_column.rst).
The legs were fitted on a bench of the delay line alone at eight conditions (tt, ff and ss at 1.0 V and 0, 25 and 85 C, tt at 1.2 V, ff at 1.32 V), with the midrange of each step's ratio over the conditions brought to 12.5%: leg 1 went from 1.2 to 0.755 um, leg 7 from 0.23 to 0.205 um, and the others by 10 to 30%.
On the slice, with the drawn column's extraction, every step at all 20 conditions of `make strobe` now lies between 11.3 and 14.2% (doc/strobe.rst).
