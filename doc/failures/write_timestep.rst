Write deck stopped at a flip
============================

With Gear integration the write deck stopped with "Timestep too small ... trouble with node wwl" part way down the WBL ramp, while a cell was flipping.
It happened at reltol 1e-3 (``signoff sim signoff/topsram8.toml write --corner tt --at vdd=1.0``, sample 1, with 256 cells and again with 200) and at reltol 1e-4 (sample 1, 200 cells).
On hand reruns of the saved decks, a 100 fF load on WWL let sample 1 through at reltol 1e-4 but not sample 2 at reltol 1e-3.

Trapezoidal integration at reltol 1e-4 ran both tt samples through, at 128 s and 112 s of CPU, so the write deck sets it with its own ``.option`` line.
Where Gear did finish a sample (with the WWL load, with ``rshunt`` at 1e12, or at tmax 1 ns), its mean flip level agreed with the trapezoidal run of the same sample within 0.8 mV.

The change did not cure the fault.
In the corner runs (``--out build/signoff/margins/write_C``) sample 1 at ss and fs and both samples at sf stopped in the same way.
With RBL held low, sample 2 at sf and at fs still stopped.
Giving every cell its own line resistors (write_shared_lines.rst) let both sf samples through, but sample 1 at ss stopped at 696 ns, this time with the trouble on the Q node of one cell.
The fault is open. ``.option rshunt=1e12`` has not been tried on the present deck.

Trapezoidal integration alone still stopped at ss, sample 1.
With `.option rshunt=1e12` added, which puts 1 Tohm from every node to ground (1 pA at 1 V, far below the cell's leakage), both ss samples ran through (`signoff sim signoff/topsram8.toml write --corner ss --at vdd=1.0 --samples 2`, 172 and 177 mV).
