Read phase longer than the cycle at ss, 85 C
============================================

Reads issued back to back at 100 MHz were lost at ss, 1.08 V, 85 C.
On the slice with the drawn column, the readphase deck (eight back-to-back reads of alternating values after an idle cycle, code 7, 40% clock high) misread 4 of its 8 bits at 85 C and none at 0 C (``signoff sim signoff/topsram8.toml readphase --corner ss --at temp=0,85``, commit c408468).
The first read's phase, from CLKD rising to STRD falling, was 10.88 ns at 85 C and 9.73 ns at 0 C.

Cause
-----

The RCK latch is set by the pulse from the rise of CLKD and reset by STRD, with the reset dominant.
The phase runs through the trimmed delay and the output latch window (STROBE to the rise of STRD), and then all the way back: the latch's reset, the delay line's reset edge and the fall of STRD.
Both of the last two were slow.
Each delay stage was reset in turn by its own 0.3 um pull-up charging its 2 x 1 um gate capacitor, 2.4 ns from RCK falling to STROBE falling at ss, 85 C, and STRD fell through the same three L = 1 um inverters that time its rise, another 2.0 ns.
The next read's set pulse then fell while STRD still held the latch in reset, so the read was set late or, once the pulse had ended, not at all.

Fix
---

Only the rising path of the STRD copy is long-channel now (L = 1.25 um, which keeps the window at its old width once the short devices lighten the chain), and its falling path is short-channel.
Stages 2 to 4 of the delay line also get a 0.6 um pMOS from IN, off while IN is high, so the whole line recovers about one stage delay after RCK falls.
RCK to STROBE at code 7 moved from 2.76 to 2.78 ns at ss, 1.08 V, 85 C, and the window from STROBE to the rise of STRD from 2.51 to 2.56 ns (commit 62a646c).

On commit 62a646c the readphase deck reads all 8 bits right at 0 and 85 C, with a first-read phase of 6.99 and 7.65 ns.
Run outside sign-off with its TRIM sources set to each code (ngspice on the deck that sign-off wrote, nominal devices), every one of the eight reads sets RCK 0.57 to 0.60 ns after its own CLKD at every code, and the phase grows from 6.11 ns at code 0 to 6.99 ns at code 7 at 0 C and from 6.57 to 7.65 ns at 85 C, so the slowest code leaves 2.35 ns of the cycle.
Codes 0 to 3 at 0 C and codes 0 and 1 at 85 C read the stored 0s as 1s there, as they must at ss, since they strobe before the RBL has fallen to the trip point.

Energy and a stop
-----------------

The parallel reset costs energy.
While the reset pMOS of a stage pulls its node up, the stage's own input device is still on until the stage before it has recovered, so the starving legs conduct for a few hundred picoseconds.
On the readphase deck at ss, 1.08 V, 0 C, code 7, the supply delivered 5.62 pC over the eight reads against 5.05 pC with the STRD change alone, about 0.08 pJ a read (ngspice on the deck that sign-off wrote, outside sign-off).
The pattern's energy of a read and a write rose by the same amount, 8% at tt (1.363 pJ in part 1 against 1.261 pJ on commit 7758cff), still well inside the specification's 3 pJ.
A 1.2 um pull-up in stage 1 cut the extra charge by 30% in the same runs, but was not taken, since it would have moved the strobe table again.

The tt part 1 of the pattern on commit 62a646c stopped with 'timestep too small' at 294.3 ns, 4.3 ns after a rising edge, where STRD rose and STRDB fell to reset the latch while the write pulse ended (``signoff sim signoff/topsram8.toml pattern --corner tt --at vdd=1.2 --at period_ns=10 --at part=1,2 -j 2``, eight runs side by side; ngspice straight on its deck with every node saved stopped at the same point).
STRDB had only its devices' capacitance, as the latch's own nodes had before they were given their wire (ff_cold_stop.rst).
With 1 fF of local wire on STRDB (commit ea74b30) the same deck runs through and reads all 104 words right, and part 2 reads all of its words right at 1.322 pJ.
The wire delays the latch's reset and re-arm a little: the readphase deck's first-read phase is 7.11 ns at 0 C and 7.77 ns at 85 C on that commit, still with 0 errors.
