Stops at the testbench's input buffers
======================================

With the retry ladder gone, a deck that stops with 'timestep too small' is a failure.
Three kinds of deck stopped, each time with ngspice naming a node of the testbench's kit buffers (sg13g2_buf_1, one between each PWL source and its macro pin) as the trouble node:

- `make smoke` (tt, 1.2 V, 100 MHz, macro) at 15.37 ns, trouble with node CLK, 0.07 ns after CLK first fell.
- `make pattern` at tt (both parts, 113 cycles, macro), part 1 at 347.65 ns (trouble with CLK) and part 2 at 117.65 ns (trouble with xbclk.net1), each 0.15 ns after the inputs changed a quarter period before the edge.
- The trim of mismatch sample 2 at ss, 1.0 V (`signoff sim signoff/topsram8.toml column --corner ss --at vdd=1.0 --at period_ns=40 --samples 16`, slice, drawn column), in its first confirmation at 126.44 ns, trouble with node xbtrim0.net1, the inside of TRIM0's buffer, whose input had not moved for 16 ns.

What was run (development runs outside sign-off, on the decks that stopped):

- The smoke deck ran to its end with either half of the latches' initial conditions left out, with 5 or 10 fF on CLK, or with a sg13g2_buf_4 driving CLK, so the stop followed where the time points fell.
- The pattern's part 2 deck, run to 125 ns with every node saved, stopped at the same 117.65 ns; in its last accepted steps the buffers' inputs were switching and the control block's write-pulse delay chain (WD3, L = 1 um) was half-way through a slow edge.
- The same part 2 deck and the part 1 deck to 350 ns, with each source driving its pin directly and the buffers removed, ran past the stops (125 and 350 ns).
- The trim of sample 2 with the buffers kept in the deck, in the same order so that the mismatch models draw the same die, but driving nothing, and each source driving its pin directly, found the same prediction (code 4) as the stopped run and confirmed it (code 5, first passing code 4, 232 s of CPU); the stopped run with the buffers driving the pins was repeated once and stopped at the same 126.44 ns.

Cause: the kit buffers between the sources and the pins, not the macro.
With them in the loop, Newton failed to converge at the buffers' own nodes, even at a buffer whose input was still, while a run of the same die with the pins driven from the sources converged.
The decks of the macro and the slice that ran through show no fault of the macro at those times; which equation of the buffers failed was not traced further.

Fix: the testbench (topsram8/stimulus.py) drives every input pin straight from its PWL source with a 0.3 ns edge, the practice of a macro's characterisation, and the generated decks (droop, leakage, read phase) follow.
The macro's supply VDD still carries its energy alone.
`make smoke` then read all four words right at 22.1 s of CPU a cycle (102 time points a cycle, alone).
The CLK pin's wire to the control block (10 fF, about 50 um of Metal2), which the netlist had left out, went into spice/read_periphery.spice on the way; it did not cure the pattern's stops, but it belongs to the macro and stays.
A mismatch sample of a slice run is a different die from before, since the buffers' 88 devices no longer come first in the netlist.
