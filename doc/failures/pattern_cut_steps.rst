Cheaper steps for the pattern
=============================

The pattern bench was tried at Gear reltol 3e-3 (from 1e-3), with its 25 MHz parts stepping at a hundredth of their own period, 0.4 ns, instead of the 0.25 ns cap (commit 7abee83).
The screen behind it had been the first 24 cycles of the tt part 2 deck, where reltol 3e-3 took 16% fewer Newton iterations than 1e-3 (doc/cpu.rst).

The ss part 1 at 1.0 V and 25 MHz stopped with 'timestep too small' at 1742.6 ns, 2.6 ns after CLK fell in cycle 43, with trouble named at node clk (development run `signoff sim signoff/topsram8.toml pattern --corner ss --at vdd=1.0 --at period_ns=40 --at part=1`, 1,276 s of CPU to the stop).
The same deck run again with every node saved from 1736 ns stopped at the same time.
Its last three accepted steps, 0.30 and 0.40 ns long, carried the control block's read-clock delay chain through its whole swing: CLKD fell 0.69 V in one step, CLKDB rose 0.52 V, and E1, E2 and E3, the long-channel stages behind CLKD, each moved 0.3 to 0.6 V a step while D2 and WD1 went 90 mV below ground and WD2 77 mV above the 1.0 V supply.
That is the failure of doc/failures/slow_clock_steps.rst again: the chain's nodes need steps of at most 0.25 ns while they switch, and reltol 3e-3 no longer shortens a 0.4 ns step there on its own.

The step alone was then tried: the same part with 0.4 ns steps at reltol 1e-3 (development run on commit 7abee83 with reltol 1e-3) stopped too, at 2342.6 ns, again 2.6 ns after CLK fell and again with trouble named at clk, after 1,793 s of CPU.
So the 0.4 ns step is what the chain cannot take, at either reltol.

Fix: the 25 MHz parts keep the 0.25 ns cap and reltol 1e-3, as in the CI of commit 0ae0798, where both ran through.

Reltol 3e-3 at 100 MHz, with its 0.1 ns steps, was not kept either.
The tt part 1 at 1.2 V ran through at reltol 3e-3 (development run on commit 7abee83, seven to eight runs side by side) and read its 104 words right, with 1.176 pJ against the 1.168 pJ of the same circuit at reltol 1e-3 in the CI of commit 0ae0798, and a CLK to STROBE of 2.261 ns (largest 2.266 ns), for 2,242 s of CPU and 71,859 Newton iterations, about 4% under the 2,335 s of the table in doc/cpu.rst.
The runs that R2's check compares it with, the same part and the ss part 1 at 25 MHz at reltol 1e-4, were ended by sign-off's time-out after 96 minutes, so the check was not made, and the cut stays out.
Those references are run with ngspice straight on their decks, which have no time-out.
A step longer than 0.25 ns through the idle part of a slow cycle would need a short step through the 10 ns after each edge, which ngspice's single tmax cannot give, and was not tried.

On the shielded column the check was made (doc/cpu.rst): reltol 3e-3 read the same data and saved 16 to 27% of the CPU at 100 MHz, but its energy at ff came out 3.1% above reltol 1e-4, against R2's 1%, while reltol 1e-3 stayed within 0.8%. At 25 MHz it stopped with the 0.25 ns steps as well. Reltol stays at 1e-3.

A third try of 0.4 ns steps at 25 MHz came after the sense stage, output latch and flip-flop nodes were given their wire (commit b637de8, reltol 1e-3, ngspice straight on the deck of ``signoff sim signoff/topsram8.toml pattern --corner ss --at vdd=1.0 --at period_ns=40 --at part=1`` with its tran line changed to 0.4 ns).
It stopped sooner than either run above, at 163.4 ns, 3.4 ns after the rising CLK edge of the fourth cycle, with trouble named at re, after 154 s of CPU.
So with one tmax for the whole run the 25 MHz parts keep the 0.25 ns cap; three runs at 0.4 ns have now stopped.
