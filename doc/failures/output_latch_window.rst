Output latch window too short at 1.0 V
======================================

In the farthest-cell run of mismatch sample 4 at ss, 1.0 V, 0 C (`signoff sim signoff/topsram8.toml column --corner ss --at vdd=1.0 --at period_ns=40 --at temp=0 --samples 16`, drawn column), the read of a stored 1 at code 7 left DOUT3 at the 0 of the write before.
The cell held 1, RBL stayed at the rail and the sense latch gave SO high, but SLAT, which opens the output latches from STROBE until its copy STRD, rose to only 0.34 V.
The window is STROBE less three inverters with L = 0.3 um, and at ss, 1.0 V the pulse from the NOR gate shrank to nothing through the two inverters that drive SLAT into the four output latches.

With the wire of SLAT and SLATB to the four latches added to the cores (12 fF each, 64 um at 0.19 fF/um), the deck benches/pulses.sp found no SLAT pulse at all at ss, 1.0 V, 0 C for the nominal die.
The three inverters of the STROBE copy now have L = 1 um.
SLAT is open for 2.06 ns at ss, 1.0 V, 0 C and 1.10 to 1.37 ns at ff, 1.32 V (about 25 fanout-of-four delays), and the project row set_pulse holds every latch-setting pulse, this one included, to at least three fanout-of-four delays at ff.
The read phase ends 0.6 to 1.5 ns later, since STRD also resets the read clock, and the sense latch's hold before RWL falls and the precharge returns grows by the same time.
