Design review
=============

The plan was reviewed before any circuit was drawn, and again after the first landing and after its revision.
Each finding keeps its failing case, the fix, and the test or run that covers it today.
Findings whose test comes with a later part say so.

.. list-table::
   :header-rows: 1
   :widths: 6 10 30 27 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR1
     - serious
     - A pattern that reads each word one cycle after its own write never sees a later write to the same row, so a half-selecting WWL goes unnoticed.
     - Four row-incremental passes, each pattern written whole before it is read.
     - The pattern bench (topsram8/pattern.py), run by make pattern at tt; its sequence is tested in tests/test_pattern.py.
   * - DR2
     - serious
     - At ff, 1.32 V the precharge release, the fall of four SLs and the toggle of four WBL pairs on one edge couple 0.5 to 0.7 V into a floating RBL.
     - SLs and write data switch on the clock edge, and the precharge is released from RCK after they settle. The trim's reads rewrite the checkerboard into the word read before.
     - Column bench (make column) stay-high read after a column change under a write that toggles WBL15 (failures); droop deck in CI; trim search reads. The neighbour's WBLB is not in the slice, so that aggressor waits for the drawn column.
   * - DR3
     - serious
     - The 257-cycle pattern on the macro costs 35 to 70 minutes a run.
     - Device and time-point budgets, tmax scaled with the period, each pattern condition split in two parts.
     - doc/cpu.rst. With KLU and the 113-cycle sequence a part costs 32 to 53 CPU minutes eight side by side, and the twelve run in CI (doc/failures/pattern_ci_length.rst, doc/pattern.rst).
   * - DR4
     - moderate
     - Code 7 sized on the nominal cell saturates with no guard at sf.
     - Code 7 covers the 3-sigma slowest cell of 256 plus a guard step at ss and sf, 0 C, 1.0 V.
     - doc/strobe.rst from make strobe, with the 3-sigma read current; doc/crossings.rst (sf, 1.0 V, 0 C and 85 C with the code found at 25 C: code 5, no errors).
   * - DR5
     - moderate
     - STROBE latching the sense stage, dropping RWL and returning the precharge on one edge races the latch.
     - RWL falls and the precharge returns on STRD, a delayed copy of STROBE.
     - Column bench (make column), latch_hold_ns: 0.51 ns at ss, 1.08 V, 0 C on the first circuits.
   * - DR6
     - moderate
     - A code change on the edge that launches a read strobes between two codes.
     - One RE-low cycle after each code change.
     - The trim search changes TRIM only in an RE-low cycle. The controller is not built yet.
   * - DR7
     - moderate
     - A code register reset to 0 misreads at 1.0 V after every reset.
     - The register resets to 7 and can be loaded with a stored code.
     - Not yet. The trim controller is not built.
   * - DR8
     - moderate
     - The clock and flip-flop energy line was low.
     - 1.1 pJ for the clock and about 20 flip-flops, 2.5 pJ in all.
     - Pattern bench, energy_pj, at tt from make pattern.
   * - RC1
     - serious
     - A die is trimmed once, but each bench found its own code at its own temperature, so a code found hot and used cold could lose its guard.
     - Production trim at 1.0 V, 25 MHz and 25 C on the slice; every bench holds that code at its own supply and temperature.
     - topsram8/trim.py, shared by the pattern and column benches, which print the code and the trim temperature.
   * - RC2
     - serious
     - TRIM changed on the edge that samples the last read at the old code, so that read ran at the new code.
     - TRIM changes only in an RE-low cycle after the last read at the old code has been compared; the model uses the TRIM present during each read.
     - The trim search follows the rule. The controller and the model are not built yet.
   * - R1
     - serious
     - A macro cycle costs 16 to 18 s of CPU, so one 257-cycle pattern run outlives a CI of 120 minutes.
     - Two parts a pattern condition, CPU measured for every bench, CI predicted before it runs.
     - doc/cpu.rst.
   * - R2
     - serious
     - abstol 1e-9, vntol 1e-4 and chgtol 1e-13 flipped a held cell at a clock edge.
     - Times and margins within 1% of reltol 1e-4; cheaper settings for functional benches only after a whole-pattern check.
     - Access, latch hold and droop run at reltol 1e-4. The trim and the pattern keep Gear at reltol 1e-3 with KLU. The whole typical pattern (both parts, tt, code 4, development decks of the testbench before bf6e971) read the same data under Gear at reltol 1e-3 and at 1e-4, with the energy 0.25 and 0.26% apart and CLK to STROBE at most 2.15% apart over every read. Trapezoidal integration failed the check (doc/failures/trapezoidal_cell_flips.rst) and is not used.
   * - R3
     - serious
     - The strobe line spans a ratio of 1.4 with steps of 3 to 7%, so a guard step is a different margin at each code and code 7 cannot cover sf at 1.0 V.
     - Thermometer decode and seven geometric legs, 10 to 15% a step.
     - doc/strobe.rst from make strobe (20 slice runs): steps of 10.5 to 15.7%, lowest passing code 3 or 4 at 1.0 V and 25 C, 5 for the 3-sigma slow cell at ss and sf. Two steps at ff (code 6 to 7) exceed 15%, so strobe_tracking stays in signoff/pending. doc/failures/read_phase_and_binary_legs.rst.
   * - R4
     - moderate
     - The read phase also ended when CLK fell, so a short clock high time closed the latch before STROBE.
     - RCK is a latch set by CLK's rise and reset by STRD.
     - Row read_phase of signoff/topsram8.toml (readphase deck, ss, 1.08 V, code 7, 40% clock high).
   * - R5
     - moderate
     - A trim sweep of 32 slice cycles a code costs over 200 CPU minutes in CI.
     - Predict the code from one measurement pass, confirm it on every cell and on the slowest cell at the code below.
     - topsram8/trim.py and tests/test_trim.py; its cost is in doc/cpu.rst. The prediction (doc/failures/trim_prediction_on_strobe.rst) confirmed in one slice run at tt and ss without mismatch and in most mismatch samples at ss; where a cell's trip falls within the cycle-to-cycle spread of the close (about 50 ps), the search takes a second run.
   * - R6
     - minor
     - The RBL coupling estimates carry no reason.
     - Each wire load states its length and spacing.
     - Comments in spice/arrays.py (which writes spice/schematic_column.spice) and in spice/read_periphery.spice and spice/write_periphery.spice.
   * - R7
     - serious
     - The CPU table left out the runs side by side, the trims of the pattern parts and most of the column and model work.
     - Budgets a run, each column run does only what its row needs, CI predicted with the 28%, pattern out of CI where it does not fit.
     - doc/cpu.rst; column bench splits its work by supply.
   * - R8
     - serious
     - Planted faults that cannot fail (a strobe leg moves model and transistors alike; a footer fault cannot move a clamped RBL).
     - Model fault where the block runs do not look; droop fault that releases the precharge and grounds the SL.
     - The droop fault (tests/faults/droop_column_select.patch, the read and precharge column decoders' outputs swapped) raised the droop to 1,424 mV at ff on signoff sim and is a [[fault]] of signoff/topsram8.toml. The model fault comes with the model.
   * - R9
     - serious
     - A lone drawn column drops the coupling to the next column's WBLB.
     - Draw the neighbours' tracks at true pitch and tie them in the slice and macro.
     - layout/column.tcl draws the neighbours' WBL, WBLB and RBL tracks at true pitch on both sides, and the extraction gives RBL 3.4 fF to the right neighbour's WBL and 0.6 fF to each neighbour's RBL (doc/column_layout.rst). The slice and the macro do not simulate the extracted column yet (column_layout in signoff/pending).
   * - R10
     - serious
     - The model's trim used block figures at the row's corner while the transistors trim at 1.0 V and 25 C.
     - The model trims on block figures at the trim's conditions.
     - The transistors' half: doc/crossings.rst runs every corner at 1.0 V at 0 C and 85 C with the code found at 25 C, sf at 0 C included. The model is not built.
   * - R11
     - moderate
     - KLU in [spice] breaks the model's .noise.
     - KLU stays out of [spice]; transient decks add it themselves.
     - signoff/topsram8.toml [spice]; every transient deck and command bench sets KLU itself (topsram8/bench.py), except make strobe, which uses Sparse where KLU failed an operating point (doc/failures/slice_op_klu.rst).
   * - R12
     - serious
     - The pattern did not fit CI: a part of 138 cycles cost 45 to 90 CPU minutes with its reruns.
     - A read and a write share every cycle (113 cycles a part, reads eight cycles behind the writes); no reruns; the trim moves to the read path; every bench costed in doc/cpu.rst.
     - tests/test_pattern.py checks the sequence; doc/cpu.rst costs it. Measured eight side by side on commit 9ba5c70, a part costs 32 to 43 CPU minutes at 100 MHz and 53 at 25 MHz (doc/pattern.rst); CI with the pattern is predicted at about 89 minutes (doc/cpu.rst), so the pattern bench is the first bench of signoff/topsram8.toml.
   * - R13
     - serious
     - With inputs a quarter period before the edge, the tt pattern misread 16 bits of part 2.
     - Cause found on a rerun with the read clock, its set pulse, wordlines, column selects, SLAT and four cells saved: four cells of column 0 flipped in one 134 ps step with their wordlines at 0 V, a numerical flip (doc/failures/input_timing.rst). Every bench now changes its inputs a quarter period before the sampling edge; each cell's storage nodes carry their wire.
     - The set pulse is 8.3 and 9.5 fanout-of-four delays at ff, 1.32 V, 0 and 85 C (row set_pulse, benches/pulses.sp, CI of commit aa320b8; 6.4 and 7.4 before the control block's delay nodes took their 1 fF wires); the same part on today's testbench read all 104 words right (development run, doc/failures/input_timing.rst). The setup and hold run for the datasheet comes with the datasheet.
   * - R14
     - serious
     - A cell with its wordline at 0 V flipped in one 214 ps step at fs; itl4 was 30.
     - itl4 back to its default (it never binds); each schematic cell's Q and QB carry 0.6 and 0.75 fF of wire, which held the cell at +1.8% iterations, cheaper than a tmax of a sixtieth (+5.0%) or a hundredth (+13.3%) of the period; no retry ladder, a stop is a failure.
     - The comparison on the fs part 1 deck in doc/cpu.rst and doc/failures/pattern_fs.rst. The stops found on the way were cured in the bench and the circuit: the pins are driven from their sources without kit buffers (doc/failures/testbench_buffers.rst), every step is at most 0.25 ns, and the control block's long-channel delay nodes carry their 1 fF of wire (doc/failures/slow_clock_steps.rst); the 16 farthest-cell samples, the trim check at every corner and the tt pattern ran through with no stop. The twelve pattern runs of commit 2bdb0df stopped twice and flipped held cells inside input edges, cured by driving each pin through 2 kOhm with its wire (doc/failures/input_drive.rst); those of commit 688e2dc read every word right in ten parts, but a closed sense latch flipped numerically at ff and sf part 1 stopped 2.3 ns after a clock edge; with the pattern bench's steps at most a hundredth of the period (commit 9ba5c70, +13 to 21% time points) all ten parts at 100 MHz read every word right with no stop (doc/failures/pattern_function.rst, attempt 2; doc/pattern.rst).
   * - R15
     - serious
     - The trim codes, access, strobe range and droop were sized on a bitline two and a half times too light.
     - The drawn column is column 15 of the slice, the read path and the macro in every run of signoff/topsram8.toml; the delay line's stage loads went from 1.5 to 2 um and its legs were refitted (doc/failures/strobe_extracted_column.rst).
     - access, droop and farthest_cell in CI on the extraction; make strobe on the extraction (doc/strobe.rst); the column bench prints the extracted RBL, SL, WBL and WBLB loads beside their estimates.
   * - R16
     - moderate
     - The CI prediction counted contention twice.
     - CI = runs times CPU measured side by side, over 8 cores, times 1.2.
     - doc/cpu.rst.
   * - R17
     - minor
     - The column's two areas were not told apart, and its picture showed no device.
     - The README gives the drawn cell's box (with the neighbours' tracks) and the column's own pitch times height; doc/column_detail.png shows two bit cells and the sense stage.
     - README.md; layout/png.py.
   * - R18
     - minor
     - The strobe's top step at ff was 15.6 to 15.7%.
     - Legs refitted with the heavier stage load.
     - doc/strobe.rst (make strobe of commit 9ba5c70): steps of 11.2 to 14.1% at all 20 conditions, 14.1% at most at ff, 1.32 V.
   * - R19
     - serious
     - Budgets below the measured figures.
     - Each bench's measured CPU beside its budget.
     - doc/cpu.rst.
   * - R20
     - serious
     - A trim that reads each discharging cell at a different code sees no trip at a fast code, and slice cycles cost 6 to 8 s under Gear.
     - Trips at code 7, latch closes at codes 0 to 7, then the slowest cell at the code and the code below, in one ngspice session through libngspice (topsram8/session.py), on the read path (spice/readpath.spice) for runs without mismatch; a mismatch sample trims on the slice, since the read path draws another die (doc/failures/trim_sample.rst).
     - tests/test_trim.py, tests/test_session.py; doc/trim_check.rst (make trim-check): the read path finds the slice's code at every corner.
   * - R21
     - serious
     - The model's strobe sigma from 200 whole lines costs nine macros.
     - One stage at one code, combined and scaled.
     - Not yet: the model is not built (error_model in signoff/pending).
   * - R22
     - serious
     - Row-incremental patterns read a word before its row-mates are written, so a half-selecting write goes unseen.
     - The checkerboard and its inverse step the column address first; line A stays row-incremental.
     - tests/test_pattern.py (row-mates and the next row of the columns written before each checkerboard read).
   * - R23
     - serious
     - The drawn column's 51 ports did not fit the array's 45-port instances.
     - Only column 15 takes the drawn column (spice/column.spice, its LVS schematic); the others are schematic_column with estimated loads; left tracks tie to column 14 in the macro, right tracks to VSS; in the slice and read path a neighbouring write driver drives the left write bitlines.
     - `signoff validate signoff/topsram8.toml`; spice/arrays.py writes the cores; every slice and macro run.
   * - R24
     - serious
     - One commit's CI took 31 minutes on one machine and 63 on another.
     - CI predicted on the machine that runs it from CPU measured there side by side, or the table scaled by today's make smoke.
     - doc/cpu.rst with this machine's make smoke.
   * - R25
     - serious
     - Two-port traffic on the macro at ff, 1.32 V, 0 C stopped with 'timestep too small' within 25 cycles, once 1.4 ns after a clock edge and once inside an input edge, and no CI run sees fast and cold.
     - The first stop did not repeat on its own circuit; a change of the flip-flops brought a stop back at the same point of the cycle, 1.365 ns after the edge, where the read clock latch holds RCK on its own loop after a set pulse that is narrowest at ff and 0 C. Its nodes RS and RCKB and its set node SETB carry their local wire, 1 fF each, and the flip-flops hold through an inverter and a transmission gate, so no node of their loops floats. The stop inside an input edge came back on the shielded column; the flip-flops' master and slave nodes now carry their local wire as well (doc/failures/ff_cold_stop.rst).
     - Part 1 at ff, 1.32 V, 0 C, outside CI: on the shielded column it stopped again at reltol 1e-3, 0.2 ns into an input edge with CLK low, where the flip-flops' masters followed the edge. With 1 fF of local wire on the flip-flops' M, MB and S and on the sense and output latch nodes it ran through on commit 7758cff and read all 416 bits right (1.628 pJ, doc/failures/ff_cold_stop.rst).
   * - R26
     - serious
     - The model's runs would cost two to three times their budget: every run of its rows is a mismatch die, which trims on the full slice (190 to 235 CPU s), then reads the slice's access at reltol 1e-4, then runs block decks at two conditions.
     - One model run is timed with eight side by side before the rest; the slice is loaded once for the trim and the access; each condition's block instances share one deck; the datasheet's sweeps run outside CI; mismatch dies trim on the read path once it draws the slice's die.
     - In part: the model is not built (error_model in signoff/pending). The slice lists the read path's devices first and in its order, so all 812 of them draw the same values on both netlists for two samples at every corner (doc/draw_check.rst, tests/test_draws.py), and mismatch dies trim on the read path. Its codes match the slice's for 9 of those 10 samples and at three of five process corners; the others differ by one code where the slowest trip falls within 46 ps of a code's close (doc/trim_check.rst). On the merged design (commit ea3775b) the farthest-cell row read right in all 16 samples at ss, 1.0 V, with the trim on the read path, at 123 to 168 s a run against 223 to 260 s with the trim on the slice (doc/cpu.rst).
   * - R27
     - serious
     - The CI of commit 0ae0798 took 101 minutes, and the rest of the specification adds about 100 CPU minutes; the two 25 MHz parts started about 40 minutes in and set CI's length.
     - The 25 MHz parts start first (the lock's row order). Tried: steps of a hundredth of the period at 25 MHz, which stopped in three runs (doc/failures/pattern_cut_steps.rst); reltol 3e-3, whose ff energy is 3.1% off reltol 1e-4, outside R2's 1%; steps of a fortieth at 100 MHz once the sense, output latch and flip-flop nodes carry their wire, kept at tt, ss, sf and fs, where R2's check holds, while ff keeps the hundredth (no step tried there meets the 1% on energy); mismatch dies trim on the read path (R26) (doc/cpu.rst).
     - Not yet: CI is predicted at about 92 minutes on commit b2117da (doc/cpu.rst), inside 100 but over the 70 wanted, and no CI has run on this design.
   * - R28
     - serious
     - The model's access leaves out the periphery (about 2.7 ns of the 4.56 ns at ss, 1.08 V), and the planted fault of the plan sits in a block the model must measure, so it could not fail its row.
     - Block decks for CLK to RCK, STROBE to SSLB, RCK to RWL at 90%, the sense latch's setup and SLAT to DOUT at both conditions; the model fault goes where no block deck looks (TRIM0 and TRIM2 swapped on the delay line's instance).
     - Not yet: the model and its fault are not built (error_model, fault_circuit_model in signoff/pending).
   * - R29
     - serious
     - The boundary between the trim controller and the macro is timed nowhere, and one output delay for setup and hold lets flow_hold pass whatever the macro needs.
     - The slice's setup and hold at ss and ff go into the flow's constraints (output delay maximum the setup, minimum minus the hold), with one slice run whose inputs change a fast flip-flop's clock-to-output delay after CLK.
     - Not yet: the controller and its flow are not built (trim_controller in signoff/pending).
   * - R30
     - serious
     - A die that fails at every code returns 7 from the transistors' trim and 7 with FAIL from the controller, so a signed or clipped trim_error_steps can pass it.
     - trim_error_steps is a magnitude, and a FAIL on one side only counts as 8 steps, with unit tests for either order and a missing input.
     - Not yet: the model is not built (trim_code in signoff/pending).
   * - R31
     - serious
     - The strobe delay grew 7 to 14% from 0 to 85 C at 1.0 V (long-channel starving legs) while the RBL reached the sense trip 3 to 5% sooner, so the lowest passing code at 0 C was one above the 25 C code at tt, ss and fs, and the trimmed code had no guard step left when cold; at ss the 3-sigma slow cell needed code 6 at 0 C, its trimmed code.
     - Attempt 1: every starving leg a series stack of the bit cell's read device, with R32's sense stage. In `make strobe` of commit dac2864 the guard step then survived 0 and 85 C at every corner for the nominal and the slow cell, but the column bench misread and the attempt was taken out again (doc/failures/strobe_temperature.rst).
     - Not yet: the design keeps the legs of commit 9ba5c70 (doc/strobe.rst).
   * - R32
     - moderate
     - The sense stage tripped at 0.45 to 0.54 VDD at 1.0 V (0.446 V at fs, 0 C), since at that supply the pMOS threshold cancels the width skew, and no resizing of the inverter alone lifted it above 0.51 VDD.
     - Attempt 1: the sense nMOS on a diode-connected nMOS, a trip of 0.64 to 0.76 VDD. The diode left SN at 0.4 V after a read of a 0, so the stay-high read that followed misread at ss, 1.08 V, 0 and 85 C, and the strobe margin at fs, 1.08 V, 0 C was 0.10 ns. A reset of SN while the latch is closed is the next attempt (doc/failures/strobe_temperature.rst).
     - Not yet.
   * - R33
     - serious
     - The drawn column's RBL riser ran 0.22 um from the right neighbour's WBL with nothing between them (3.37 fF, 17% of the RBL), and every netlist tied that WBL to VSS, so no bench moved it. Driven full swing at ff, 1.32 V, 85 C it gave 77 mV of droop against the reported 4.6 to 6.8 mV.
     - The column pitch went from 4.0 to 4.4 um for a VSS track between the riser and the next WBL, which leaves 0.19 fF of coupling (doc/failures/column_shield_pitch.rst). The schematic columns carry the drawn column's extracted loads and edge couplings, a group-0 write driver drives the right-hand tracks in the slice and read path, and the droop deck adds that WBL falling during an unselected read and during a stay-high read.
     - signoff/column.toml (DRC, LVS, the layout fault); droop at every corner: the neighbour case reads 4.6 to 6.8 mV and the stay-high read, whose column change sets the figure, 53 to 88 mV (doc/droop.rst, runs of commit e731d5d on the extracted column); access at ss, 1.08 V: 4.56 ns at 0 C and 4.98 ns at 85 C.
   * - R34
     - serious
     - At ss, 1.08 V, 85 C the read phase at code 7 outlasted the cycle, and back-to-back reads were lost.
     - Parallel delay line reset and a fast STRD fall.
     - Row read_burst at ss, 0 and 85 C.
