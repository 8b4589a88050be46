Stops of the 25 MHz trims
=========================

With the pins driven straight from their sources (testbench_buffers.rst), `signoff sim signoff/topsram8.toml column --corner ss --at vdd=1.0 --at period_ns=40 --samples 16` (slice, drawn column) still stopped in 2 of 16 mismatch samples, both in the production trim on the slice: sample 8 in its measurement at 366.78 ns and sample 12 in its first confirmation at 52.37 ns, each with 'timestep too small' and trouble with node xdut.ckb, the clock of the input flip-flops.
The other 14 samples read the farthest cell right at their codes.

Time step
---------

The same two dies, from the same netlists and seeds (development runs outside sign-off):

- as they were (KLU, Gear at reltol 1e-3, time step and tmax 1 ns, a fortieth of the 40 ns period), they stopped again at the same times;
- with the Sparse solver in place of KLU they stopped at the same times, to the last digit, so the solver is not the cause;
- with tmax 0.4 ns both ran through, for 190 and 193 s of CPU with eight runs side by side, against 177 to 215 s for the trims of the other samples at 1 ns.

A step of 1 ns is also too coarse for the timing: in the same 16-sample run the nominal die's trim on the read path found code 6 with 1 ns steps and code 5 with 0.4 ns.

With tmax capped at 0.4 ns the 16-sample run (same command) read the farthest cell right in 15 samples, but sample 4 stopped in its trim's measurement at 125.87 ns, 5.9 ns after a rising clock edge, again with trouble at xdut.ckb.

Slow edges, long steps
----------------------

The trim of sample 4, run again with every node saved up to its stop, shows what moved in its last accepted steps: STRD, the end of the STROBE copy that resets the read clock latch and closes the output latches, and WD6, the end of the write-pulse delay chain, were both rising at once.
Each is the output of a long-channel inverter (L = 1 um, 0.3 and 0.15 um wide) driving minimum-length logic, and each first fell to -0.11 and -0.15 V as its input's edge coupled through the long gate, then rose over about a nanosecond.
The stop of sample 2's trim with the kit buffers (testbench_buffers.rst) came at the same point of its read, 6.4 ns after the edge, with STRD rising from -0.11 V.

Tried: two minimum-length inverters after each chain (MS6 and MS7 after the STROBE copy, MW9 and MW10 after the write-pulse chain), as the read clock's own delay chain already has.
In the 16-sample run with them, sample 2 stopped at 291.47 ns, 11.5 ns after its edge, as the STROBE copy fell: its L = 1 um output S4 overshot to 1.11 V and fell 0.89 V in one 0.40 ns step, and the solver failed on the next.
Through those edges the accepted steps stayed at 0.24 to 0.40 ns, next to tmax, so it was tmax, not the error control, that set the step there.
The inverters were taken out again.

So the time step and tmax of every slice and macro transient are a fortieth of the period but never more than 0.25 ns, the figure that the 100 MHz runs always had (topsram8/stimulus.py, `time_step`).
The same 16-sample run then read the farthest cell right in all 16 samples with no stop (codes 6, and 7 in sample 4), and both runs without mismatch at 0 and 85 C with code 5; a slice trim cost 205 to 228 s of CPU with six runs side by side, against 177 to 215 s at 1 ns.

That was not the end of it: in `make trim-check` the trim on the full slice at sf without mismatch stopped at 621.91 ns, 1.9 ns after CLK fell (where two stops of slice_klu.rst also fell), with 0.25 ns steps.
The same deck (development runs, the same netlists) stopped at the same time again, ran through with tmax 0.1 ns (code 5, 237 s of CPU), and ran through with tmax 0.25 ns once each node of the control block's long-channel delay chains (S2, S3, STRD, WD1 to WD6, E1 to E3) carried 1 fF to VSS (code 5, 177 s).

Every stop looked at with its nodes saved came as one of those chains switched. Those nodes had no capacitance but the devices' own, and each sits between a long gate, whose input edge couples onto it, and a small driver; with a linear capacitance on them the solver followed them at the same steps. Which equation failed was not traced further.
In the drawn block each is a few micrometres of wire, as the bit cell's storage nodes are (pattern_fs.rst).

Fix: the control block's schematic gives each of those twelve nodes its local wire, 1 fF (about 5 um at 0.2 fF/um), and the 0.25 ns cap on the step stays.
With both, `make trim-check` ran its ten trims through (doc/trim_check.rst), and the 16-sample run read the farthest cell right in every sample with no stop (codes 6, and 7 in one sample), at 223 to 260 s of CPU a run with eight side by side.
