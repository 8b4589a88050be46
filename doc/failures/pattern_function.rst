Pattern errors at ff and a stop at sf
=====================================

The function row asks for 0 bits wrong in both parts at every corner.
This note keeps its attempts; each names the commit, the change and the figure before and after.

Attempt 1: pins driven through a buffer's resistance (commit 688e2dc)
----------------------------------------------------------------------

Before (commit 2bdb0df, pins straight from their sources): ff part 2 misread 89 of 416 bits after held cells flipped in the steps across the input edges; ff part 1 stopped at 657.675 ns and sf part 1 at 167.627 ns, both inside an input edge (input_drive.rst).

Change: each input pin is driven through 2 kOhm with 10 fF of wire.

After (doc/pattern.rst, commit 688e2dc): no run stopped or flipped a cell at an input edge any more, and ten of the twelve runs read every word right, but ff part 1 misread 1 bit, ff part 2 misread 2 bits, and sf part 1 stopped at 1,022.6 ns.

What failed at ff
-----------------

Part 1 misread bit 0 of word 28 (row 7, column address 0, column 0) in cycle 69, 1 for 0.
The same deck, run again to 706 ns with that cell, its bitlines, wordlines, sense output and the control signals saved (development run build/dev/ff1err, commit 688e2dc netlists, 1,680 s of CPU), shows:

- the cell was written 0 in cycle 62 and held 0 through cycle 69;
- in cycle 69 RWL7 rose at 701.3 ns, RBL0 fell to 0 V by 701.9 ns and the sense output SO0 fell to 0, as it should;
- STROBE rose at 702.0 ns, SSL fell by 702.4 ns, so the sense latch closed on the right value, and SLAT opened the output latch;
- in the one step from 703.467 to 703.600 ns (133 ps) SO0 went from 0.000 to 1.047 V with SSL at 0 V and RBL0 at 0 V, while nothing drove the closed latch; the step fell where the read clock's reset began (RCK fell from 703.6 ns);
- the output latch was still open, so DOUT0 followed to 1.32 V, and SLAT closed on it at 703.9 ns.

A closed latch whose input and clocks stand still cannot change, so this is a numerical flip of the sense latch, the kind the cells showed in pattern_fs.rst and input_drive.rst: the latch's nodes hold a few fC, and ngspice's step control allows each capacitor an error of at least its charge tolerance, 10 fC, more than their whole charge, so it does not watch them, and the Newton steps of a busy step settled the latch on its other root.
Part 2 misread bits 1 and 2 of word 27 (row 6, column address 3, columns 7 and 11) in its read-back of the other half, which was not saved.

What failed at sf
-----------------

Part 1 stopped at 1,022.6 ns with 'timestep too small', trouble with node clk, 2.3 ns after CLK rose, in cycle 102.
The same deck run again to 1,023 ns with every node saved (build/dev/sf1stop, 2,309 s) stopped at the same time.
In its last eight steps (1,022.03 to 1,022.60 ns) the nodes that moved most were those of a normal read: RBL3 and RBL7 falling from 1.08 to 0.21 V, the sense nodes SN and LN of columns 3 and 7 rising with them, the delay line's fourth stage and the write wordline WWL4_0 rising; the clock pin itself stood at 1.08 V.
No node had left its rails or its expected course, so the stop is not a visible circuit fault; where ngspice's Newton lost its way is not yet known.

Probes for the next attempt
---------------------------

Three development runs with the same netlists tested the step control (commit 688e2dc netlists):

- the ff part 1 deck to 706 ns with tmax 0.1 ns, a hundredth of the period, in place of 0.25 ns (build/dev/ff1err_t100): the sense latch of column 0 held its 0 through the read clock's reset and DOUT0 read 0 in cycle 69, with 13,043 time points and 61,412 Newton iterations against 10,741 and 56,625 at 0.25 ns (+21% and +8.5%; its CPU time is not compared, since a CI ran beside it);
- the sf part 1 deck to 1,023 ns with tmax 0.1 ns (build/dev/sf1stop_t100) and the ff deck with the Sparse solver in place of KLU (build/dev/ff1err_sparse) were stopped unfinished, to leave the machine to CI.

So the next attempt is a tmax of a hundredth of the period on the pattern bench, over all twelve parts, with the sf part 1 stop checked on it first.

Attempt 2: steps of at most a hundredth of the period (commit 9ba5c70)
-----------------------------------------------------------------------

Before (commit 688e2dc, steps of at most a fortieth of the period, 0.25 ns): ff part 1 misread 1 bit and part 2 2 bits after the closed sense latch flipped, and sf part 1 stopped at 1,022.6 ns.

Change: the pattern bench alone steps at most a hundredth of the period, 0.1 ns at 100 MHz (topsram8/pattern.py, TMAX_SHARE).
At 25 MHz a hundredth is 0.4 ns, over the 0.25 ns cap that every slice and macro run keeps, so the 25 MHz decks are the same as before.
The other benches keep a fortieth: their decks are a few cycles long, and none has flipped or stopped at it.
This setting passed R2's check for functional benches on the fs part 1 deck to cycle 40 (doc/cpu.rst): the same read data as reltol 1e-4, CLK to STROBE 2.3% off, the energy 0.35%.

After (doc/pattern.rst, runs of commit 9ba5c70, eight side by side, the two ss parts four to eight): all ten parts at 100 MHz read all 104 words right and none stopped.
ff read 0 of 416 bits wrong in each part (1 and 2 before), with 21,234 and 21,376 time points against 17,614 and 17,587 and 7% more Newton iterations;
sf part 1 ran through its 113 cycles where it had stopped in cycle 102, and read every word right; its 17,223 time points and 81,981 iterations are fewer than the 147,746 iterations of the run that stopped.
The energy moved by at most 0.1% at tt and ff (1.168 and 1.121 pJ at tt against 1.166 and 1.120).
So the function row is met at every corner, outside CI, on the runs of this commit; the stop at sf is gone with the smaller steps, so it followed the step control and not the circuit, and its cause inside the solver is still not known.
