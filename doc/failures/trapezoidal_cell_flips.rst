Trapezoidal integration flipped unselected cells
================================================

To bring the pattern bench into CI, part 2 of the tt pattern (1.2 V, 100 MHz, code 4, schematic) was run with trapezoidal integration, KLU and a tmax of 1 ns.
It cost 2,316 s of CPU against about 2,600 s for Gear, but misread two words, 37 and 45 (cycles 42 and 44), each as F for 0.
A run of the same deck to cycle 13 with the cell nodes saved showed why.
At the write of word 45 (row 11, column address 1) in cycle 12, the cells of rows 8 and 13 in column 1 fell from 1 to 0 in the same time step as row 11, about 2.03 ns after the clock edge, although their write wordlines never left 0 V.
No current path can do that, so the flips are a numerical artefact of the method.
Part 1 with trapezoidal integration stopped with 'timestep too small' at 335.2 ns, and a 37-cycle deck stopped at 35.6 ns, both on the internal node of the CLK input buffer, which rang by about 5 mV from step to step just before the stop.

Trapezoidal integration is no longer the first retry of a stopped deck.
A deck that stops is run again with Gear on a 0.8 times finer grid, and only then with trapezoidal integration, and the bench says so on its error output.
The benches run Gear at reltol 1e-3 with KLU. On a 31-cycle macro deck at tt (development runs side by side, outside sign-off) it read the same data as the Sparse solver, with the supply energy 0.7% lower, in 591 s of CPU against 878 s.
