KLU stopped the slice at ss
===========================

With the self-timed ctrl and the thermometer delay line, the column bench at ss (`signoff sim signoff/topsram8.toml column --corner ss`, schematic, Gear at reltol 1e-3 with `option klu`) stopped in 9 of its first 11 runs.
Each stop was 'timestep too small' on the clock input net BCLK within the first 60 ns, in the trim's measurement or confirmation runs at 1.0 V, after an operating point that reported a singular matrix.
The same confirmation deck with the Sparse solver ran to the end in 208 s of CPU, about what the KLU runs had cost before.

The slice and macro runs of the trim, column and pattern benches now use the Sparse solver.
make strobe had met the same failure at ff, 0 C (slice_op_klu.rst).

On the Sparse solver, 2 of the first 6 mismatch samples of the farthest-cell runs (ss, 1.0 V, 40 ns) still stopped with 'timestep too small', on CLK about 2 ns after a falling clock edge, or at the operating point.
A rerun of the stopped confirmation deck of sample 4 to 200 ns failed the same way with itl4 raised to 100, and ran through with `option rshunt=1e12` or with trapezoidal integration.
The configuration's common options now hold `rshunt=1e12`, 1 Tohm from every node to ground (1 pA at 1 V), so Gear at reltol 1e-3 stays.
At 1.32 V it adds at most 1.3 pA a node to the supply current, about 1% of the leakage figure.

The shunt did not carry every sample: samples 1 and 3 of the same runs stopped again, each about 2.2 ns after CLK fell at 260 ns, where CLKD falls at ss and 1.0 V.
The measurement deck of sample 3, rerun to 300 ns, ran through with trapezoidal integration (108 s) and with Gear at a tmax of 0.25 ns instead of 1 ns (135 s).
The testbench now caps tmax at 0.25 ns, the value the 100 MHz runs already used, and keeps Gear.

At a tmax of 0.25 ns, sample 4 of the farthest-cell runs still stopped, 0.5 ns after CLK fell at 500 ns, in the first CI run of this design.
A slice or macro run (trim, column, pattern and make strobe) that stops with 'timestep too small' is now run once more with trapezoidal integration, which carried every stopped deck tried so far, and the bench says so on its error output.
A second stop fails the bench.

Every stop reported trouble with node BCLK, the input of the kit buffer that drives CLK, between 0.4 and 2.2 ns after CLK fell.
BCLK was fed from the PWL source through the testbench's 500 ohm source resistor, so with the buffer's input capacitance it formed a node of about 1 ps that nothing else loads.
The stopped measurement deck of sample 3 (stopped at 262.6 ns with a 1 ns tmax) and the stopped confirmation deck of sample 1 (262.6 ns) both ran to their ends with the same 1 ns tmax, Gear and reltol 1e-3 once each PWL source drove its buffer's input directly, in 159 s and 192 s of CPU; the deck of sample 3 with the resistor still stopped at the same time.
The testbench now has no source resistors, since the buffers themselves shape the edges the macro sees, and tmax is again a fortieth of the period (1 ns at 40 ns).
The trapezoidal retry stays as a guard, and the bench still reports it when it is used.

The direct drive did not carry every deck either.
In `make pattern` at tt on the new testbench, part 1 stopped under Gear at 505.1 ns and again with the trapezoidal retry at 135.6 ns, each time with trouble at the internal node of the CLK buffer, and two farthest-cell samples at ss stopped the same way (trapezoidal retry carried both).
With every node saved up to the stop of sample 10 (220.85 ns), the last accepted step was 0.14 ns long, and in it the master of the WA2 input flip-flop swung from 0.70 to 0.08 V: the testbench changed every input on CLK's falling edge, so each cycle the masters opened and their inputs moved in the same fraction of a nanosecond.
The same deck ran through with the inputs moved 2 ns later, as it also did with a stronger CLK buffer or first-order Gear, so the stop depends on where the time points fall, and no one node is at fault.
Moving the inputs to a quarter period before their edge ran every stopped deck tried through, but it misread bits of the pattern (input_timing.rst), so the testbench keeps them on the falling edge.
Instead, a deck that stops under Gear is run again with trapezoidal integration, and if that stops too, with Gear at 0.8 times the step and tmax: the stopped farthest-cell deck of sample 5 at 0.9 V (gear at 410.8 ns, trapezoidal at 60.9 ns) ran through at a tmax of 2 ns instead of 2.5 ns.
Each retry reruns the deck from the start, and the bench says so on its error output.

KLU came back once the source resistors were gone and the shunt was in place.
The 17 column runs of commit bf6e971 with KLU (five at ss, 1.0 V, 25 MHz, among them three mismatch samples, and the twelve crossings of doc/crossings.rst) ran through with no stop, and a trim costs 250 to 320 s of CPU with it, against 300 to 500 s with the Sparse solver.

The retry ladder is gone, and the kit buffers with it: every stop listed here named a node of the testbench's input buffers, and a die that stopped with them ran through with its pins driven straight from the sources (testbench_buffers.rst).
