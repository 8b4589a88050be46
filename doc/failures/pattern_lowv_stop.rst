Stop of the 25 MHz part 2 on the shielded column
================================================

Part 2 of the pattern at ss, 1.0 V, 0 C and 25 MHz, the lowv_function row's second run, stopped with 'timestep too small' at 4363.4 ns, 3.4 ns after the rising CLK edge of cycle 108, with trouble named at clk.
It ran at the CI's settings (Gear, reltol 1e-3, KLU, steps of at most 0.25 ns), on commit 8d4e9dd, eight runs side by side: ``signoff sim signoff/topsram8.toml pattern --corner ss --at vdd=1.0 --at period_ns=40 --at part=2 -j 1``.
It took 238,348 Newton iterations for 28,028 time points, against 123,054 for 29,307 in part 1 of the same run, which read all 104 words right, so the solver had been struggling long before the stop.
Both parts ran through in the CI of commit 0ae0798, before the shielded column, the extracted loads on the schematic columns, the flip-flops' new hold and the read clock latch's wire.

At 3.4 ns after the edge the read is under way: the strobe rises 4.7 ns after CLK at code 6.

The same part on the shielded column before that cure (commit a2af453: the column's shield, the extracted loads and edge couplings on the schematic columns and the live write driver on the right-hand tracks, but the earlier flip-flops and no wire on the read clock latch) stopped sooner, at 1161.35 ns, 1.35 ns after a rising CLK edge, where R25's first stop fell, after 50,350 Newton iterations for only 4,337 time points, about 11.6 an accepted point against 4.2 in part 1 above (development run ``signoff sim signoff/topsram8.toml pattern --corner ss --at vdd=1.0 --at period_ns=40 --at part=2 -j 1`` on a checkout of a2af453, 737 s of CPU to the stop).
So the trouble came with the shielded column's netlists, and the latch's wire moved it later in the part without curing it.

The deck of commit 8d4e9dd run again with every node saved from 4340 ns stopped at the same time, 4363.4 ns.
In its last accepted steps, 0.09 to 0.10 ns long, the read of row 3 in column group 1 was starting: PCB1 released the precharge, RWL3 and SSL rose, and in the sense stages of columns 1, 5, 9 and 13 the latch node LN fell 0.26 and then 0.30 V a step while the sense output SO rose 0.37 V in the last one, and the output latches' master nodes (XD0 and XD2, M) followed.
LN, SO and the output latch nodes have only their devices' own capacitance, as the control block's delay nodes and the read clock latch had before they were given their wire (slow_clock_steps.rst, ff_cold_stop.rst).

Fix
---

The sense stage's SN, LN and SO carry the wire that the drawn column's extraction gives them (1.15, 1.61 and 1.22 fF), so the fifteen schematic columns switch them as the drawn one does; the output latch's M, L and LB and the flip-flops' M, MB and S carry 1 fF of local wire each, about 5 um at 0.2 fF/um (xschem/sense.sch, dout.sch, dff.sch; commit 723b057).
The sense stage's wire is left out of the drawn column's LVS netlist (build/lvs/sense.spice, through xschem's lvs_ignore), since the drawn column has its own.

With it, this part ran through at the same settings (commit 7758cff, eight runs side by side, 25 MHz steps still 0.25 ns).
It misread 9 bits, whose columns were not looked at before its run folder was reused; part 1 of the same batch misread 15, all in column 14, from a fault of the netlists that the same wire brought out (neighbour_track_loads.rst).
