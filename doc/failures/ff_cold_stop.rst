Pattern stop at ff, 1.32 V, 0 C
===============================

What failed
-----------

In design review row R25, two-port traffic on the whole macro at ff, 1.32 V, 0 C stopped with 'timestep too small' within 25 cycles: at 241.4 ns with steps of at most a fortieth of the period (trouble with node RA2, 1.4 ns after a clock edge) and at 197.7 ns with steps of at most a hundredth (trouble with node CLK, while the inputs switched).
The same traffic reads right at ff, 1.32 V, 85 C and at fs, 1.08 V, 85 C.
The locked ff corner is hot, so no CI run sees fast and cold.

Both named nodes are input pins behind 2 kOhm and 10 fF (input_drive.rst).
ngspice names the first node, in netlist order, that failed its convergence test, and the pins are the first nodes of the deck.
A pin moves with the gates behind it between Newton iterations, and near 0 V its tolerance is 1 uV (vntol), so a pin fails along with any busy node and the name says little about where the trouble starts.

What was run
------------

Development runs of the pattern's part 1 deck at ff, 1.32 V, 0 C, 100 MHz, code 4 (the production trim, first passing code 3), one at a time or two side by side.
The short decks are the bench's own deck cut after a number of cycles; those looked into saved every node over their last cycles.

.. list-table::
   :header-rows: 1

   * - Circuit (commit)
     - Deck
     - Result
     - CPU
   * - 7abee83
     - ``signoff sim signoff/topsram8.toml pattern --corner ff -j 1 --out build/dev/repro --at vdd=1.32 --at period_ns=10 --at part=1 --at temp=0`` (reltol 3e-3, steps of at most 0.1 ns)
     - no stop in about 31 cycles (by the short decks' rate), then stopped by hand to free the core
     - trim 120 s, macro 696 s
   * - 7abee83
     - 20 cycles, reltol 1e-3, steps of at most 0.1 ns (a hundredth)
     - ran through 200 ns, past 197.7 ns
     - 548 s
   * - 7abee83
     - 25 cycles, reltol 1e-3, steps of at most 0.25 ns (a fortieth)
     - ran through 250 ns, past 241.4 ns
     - 650 s
   * - 523785e (flip-flop change below)
     - the bench, as in the first row (build/dev/ffcold_fix)
     - 'timestep too small' at 141.365 ns, trouble with node clk, last step tried 1.25e-22 s after 1,414 iterations on that time point
     - trim 113 s, macro 323 s
   * - 523785e
     - 15 cycles, the bench's settings
     - the same stop at 141.365 ns
     - 315 s
   * - c5b530d (latch wire below)
     - 15 cycles, the bench's settings
     - ran through 150 ns
     - 324 s

So the stops of R25 did not repeat on commit 7abee83, either under the bench as it stands or with either step rule of R25's runs at reltol 1e-3; they follow where the time points fall, as the earlier stops did (slice_klu.rst).
A stop of the same kind came back once the flip-flops changed, which moved every time point.

Cause
-----

The stop at 141.365 ns falls 1.365 ns after the clock edge, the moment of R25's RA2 stop (1.4 ns).
On the short deck, CLKD rose 0.85 ns after the edge and pulled the set node SETB of the read clock latch low; the latch set RCK at 1.0 ns, and the set pulse ended at 1.2 ns, when SETB rose again and overshot the supply to 1.336 V.
From then on the latch holds RCK through its own loop, two cross-coupled NAND gates (RS and RCKB), whose nodes had no capacitor of their own: only the gate and junction capacitance of minimum devices.
In the same steps the stack node K3 of the RS gate floated up from 0.25 to 0.84 V, while the read wordline, a write wordline and the strobe delay line switched.
Newton did not converge at any step size down to 1e-22 s, so the trouble did not shrink with the step, and 1 fF on the latch's two nodes and its set node alone carried the deck past the stop.
That is the evidence for the cause: one deck that stopped and, with the wire, ran through.

The set pulse is narrowest at ff and 0 C (8.3 FO4, the set_pulse row), so the loop is left to regenerate on its own soonest and fastest there.

R25's other stop, at 197.7 ns, falls 0.2 ns into an input edge with CLK low, outside the read clock latch's events.
It did not repeat on any deck here, and its cause is not known.

The input flip-flops were the first suspect.
Their hold gates were clocked inverters, whose middle nodes float while the latch is open.
On the decks of commit 7abee83 these nodes sat anywhere from 0.24 to 1.14 V, held by leakage alone, and the clocks kicked them 0.22 V below ground and 0.16 V above the supply (F1, F2, G1, G2 of the 18 flip-flops, 188 to 200 ns and 234 to 250 ns).
Making each hold gate an inverter and a transmission gate (commit 523785e) removed those floating nodes but did not cure the stop: it moved the stop to 141.365 ns.

Fix
---

The read clock latch's nodes RS and RCKB and its set node SETB each carry their local wire, 1 fF (about 5 um at 0.2 fF/um), as the control block's delay nodes already did (slow_clock_steps.rst); see xschem/ctrl.sch.
The flip-flops keep their inverter and transmission gate hold, since no node of their loops floats any more.

With both, the short deck that had stopped ran through, and part 1 of the pattern at ff, 1.32 V, 0 C ran through its 113 cycles (below).
One run that passes does not prove the stop gone, since a stop of this kind follows the time points; it shows that this deck, which stopped, now runs.

Runs with the fix
-----------------

Both runs were made on commit c5b530d, side by side, each by ``signoff sim signoff/topsram8.toml pattern --corner C -j 1 --out build/dev/NAME --at vdd=V --at period_ns=10 --at part=1 [--at temp=0]``, with the drawn column's extraction as column 15 and the other columns schematic.
On that commit the bench ran both transients through and printed errors, reads and energy, then failed on its CLK to STROBE lookup (the wrdata file names v(clk) as clk).
Commit a4258cc fixes the lookup; the strobe figures below were taken from the same runs' waveform files with the bench's own strobe_ns.

.. list-table::
   :header-rows: 1

   * - Condition
     - Code
     - Errors
     - Reads
     - Energy
     - CLK to STROBE, mean and largest
     - Time points
     - CPU (trim, ngspice)
   * - ff, 1.32 V, 0 C, 100 MHz, part 1
     - 4
     - 0 of 416 bits
     - 104
     - 1.542 pJ
     - 1.620 and 1.641 ns
     - 14,720 (748 rejected), 74,598 iterations
     - 137 s, 2,439 s
   * - tt, 1.2 V, 25 C, 100 MHz, part 1
     - 4
     - 0 of 416 bits
     - 104
     - 1.185 pJ
     - 2.334 and 2.347 ns
     - 13,709 (151 rejected), 70,820 iterations
     - 134 s, 2,389 s

At tt, part 1 read every word right as in doc/pattern.rst (commit 9ba5c70: 0 of 416, 1.168 pJ), and the energy is 1.5% higher.
Those runs used reltol 1e-3, and this one the bench's reltol 3e-3 (commit 7abee83), so the two changes are not separated by these runs; three 1 fF nodes switching once a read cycle add about 4 fJ at 1.2 V, 0.4% of the energy.
doc/pattern.rst has no CLK to STROBE figure to compare with.

On the shielded column
----------------------

The same part at ff, 1.32 V, 0 C, run again on the design that merges this fix with the shielded 4.4 um column (commit 8d4e9dd, the bench at reltol 1e-3 again, eight runs side by side), stopped with 'timestep too small' at 347.7 ns, 2.7 ns after CLK fell in cycle 34, with trouble named at clk, after 62,790 Newton iterations and 948 s of CPU (development run ``signoff sim signoff/topsram8.toml pattern --corner ff --at vdd=1.32 --at period_ns=10 --at part=1 --at temp=0 -j 1 --out build/dev/m_ff0``).
The deck run again with every node saved from 338 ns stopped at the same time.
Its stop falls 0.2 ns into the input edge at 347.5 ns, with CLK low, where R25's second stop (197.7 ns) also fell: DIN0 to DIN3 were falling and RA0 and WA0 rising through their 2 kOhm, and the masters of the flip-flops behind them (M, then MB) were following, in steps of 0.04 to 0.07 ns.
Over the saved window, stack nodes of the column decoders' NAND gates (K21, K22) went 0.33 V below ground and WD1 of the control block 0.2 V above the 1.32 V supply.
Which equation failed was not traced further.

The fix above therefore did not cure fast and cold: the stop inside an input edge is still there, and R25 stays open.

What it changes elsewhere
-------------------------

Both changes sit in leaf cells that every level uses: the flip-flop (xschem/dff.sch) in the registers of the macro and the slice and in the read path's registers, and the control block (xschem/ctrl.sch) in the read periphery of the macro, the slice and the read path.
So the pattern, column, droop, leakage, read-phase and pulses benches and the trim search all run the changed cells.
The trim found the same code on the read path before and after (4, first passing code 3).
The set_pulse row reads 8.21 FO4 at ff, 0 C and 9.41 FO4 at 85 C on commit c5b530d (``signoff sim signoff/topsram8.toml pulses --corner ff --at temp=0,85``, schematic periphery, 15 and 21 s), against 8.3 FO4 at 0 C in the CI of commit 5961e22, with 3 FO4 the least allowed.
The read-phase row at ss reads 0 errors on the same commit (``signoff sim signoff/topsram8.toml readphase --corner ss``, 36 s).
The column, droop and leakage benches were not run again on these commits.

With the flip-flops' and latches' wire
--------------------------------------

The masters that followed the input edge at the stop have their wire since commit 723b057: 1 fF each on the flip-flops' M, MB and S, with the output latch's nodes and the sense stage's SN, LN and SO (pattern_lowv_stop.rst).
On commit 7758cff, with the pattern's steps at a fortieth of the period (0.25 ns), part 1 at ff, 1.32 V, 0 C ran through its 113 cycles (development run ``signoff sim signoff/topsram8.toml pattern --corner ff --at vdd=1.32 --at period_ns=10 --at part=1 --at temp=0 -j 1``, eight to nine runs side by side).

.. list-table::
   :header-rows: 1

   * - Condition
     - Code
     - Errors
     - Energy
     - CLK to STROBE, mean and largest
     - Time points
     - CPU (trim, ngspice)
   * - ff, 1.32 V, 0 C, 100 MHz, part 1
     - 4 (first passing 3)
     - 0 of 416 bits
     - 1.628 pJ
     - 1.623 and 1.628 ns
     - 19,767 (4,779 rejected), 103,869 iterations
     - 111 s, 2,863 s

As before, one run that passes shows that this deck runs; it does not prove that no time point of another deck can stop.
