Strobe and read stack drifting apart with temperature
=====================================================

A die is trimmed once, at 1.0 V, 25 MHz and 25 C, and must then read at 0 C and 85 C with that code.
In `make strobe` of commit 9ba5c70 (extracted column, 1.0 V) the strobe delay grew by 7% at code 0 and 14% at code 7 from 0 to 85 C, while the RBL of column 15 reached the sense trip 3 to 5% sooner.
The lowest passing code at 0 C was therefore one above the 25 C code at tt, ss and fs (4, 5 and 4 against 3, 4 and 3), so the trimmed code, the lowest passing code plus one guard step, had no guard left when cold.
At ss the 3-sigma slow cell needed code 6 at 0 C, exactly its trimmed code.
The sense stage also tripped at only 0.45 to 0.54 VDD at 1.0 V (0.446 V at fs, 0 C), so the RBL had to fall half the supply before the latch could see it.

Cause
-----

The starving legs were long-channel nMOS (L = 1 and 2 um).
At 1.0 V their current is set by the mobility, which falls with temperature, while the cell's read stack (two 0.3 by 0.13 um nMOS in series) sits near its zero-temperature-coefficient point, where the falling threshold slightly wins.
The two ends of the comparison thus moved apart by 10 to 19% over the range, more than one 12% step.

The sense inverter's pMOS sees only 0.4 V of gate drive at a trip of 0.6 VDD, which is near its threshold at fs and 0 C.
A development sweep of the inverter alone showed that resizing cannot fix it: with a 1.2 um pMOS the trip at fs, 0 C was 0.47 VDD over the 0.15 by 0.26 um nMOS and only 0.51 VDD over a 0.15 by 2 um one.

Fix
---

Every leg is now a series stack of the cell's read device (L = 0.13 um), with the enable on the top device and the others on VDD.
The base stack and legs 1 to 4 are pairs of 0.77, 0.98, 0.65, 0.46 and 0.34 um; legs 5, 6 and 7 are stacks of three, four and five devices of 0.37 to 0.38 um.
Widths below 0.3 um were avoided: in SG13G2 an nMOS pair of 0.15 um carries as much current as a pair of 0.25 um (narrow-width effect), so such legs neither scale with their width nor follow the cell's 0.3 um devices.
Because short legs carry more current, each stage's load went from a 2 by 1 um to a 4 by 1 um gate, its input nMOS from 1.2 to 2 um and its restoring inverter from 0.3/0.15 to 0.6/0.3 um, which keeps the line at 0.82 to 3.06 ns over the trim conditions (1.0 V, every corner and temperature).
The widths were fitted on a development deck of the delay line alone (20 conditions, Gear, reltol 1e-4), which gave steps of 10.7 to 13.5% and a change in delay of -2% (code 0) to -6% (code 7) from 0 to 85 C at tt.

The sense nMOS (now 0.15 by 0.13 um) stands on a diode-connected nMOS of 0.15 by 0.26 um and the pMOS is 1.2 um wide, so the trip is near two nMOS gate-source voltages and hardly moves with temperature: 0.64 to 0.76 VDD at 1.0 V over every corner and temperature (doc/strobe.rst).
The drawn column follows (the sense block is 0.74 um taller, the column's own area 281.6 um2), and `signoff run signoff/column.toml` passes DRC, LVS and its row (RBL discharge to the sense trip 0.80 ns at ss, 1.08 V, against 0.88 ns before).
The keeper stays as drawn: it only has to hold the RBL above a trip that is now higher, and the droop bench checks the stay-high read.

The higher trip is reached sooner, but the sense node then rises through a pMOS with only 0.25 to 0.35 V of gate drive, so the latch needs more time after the trip (0.25 to 0.70 ns against 0.19 to 0.50 ns before).
The lowest passing codes at 25 C therefore stay where they were, within one code.

Result
------

`python3 -m topsram8.strobe --jobs 2` (what `make strobe` runs, two slice runs side by side) on commit dac2864, extracted column, 1.0 V, wrote doc/strobe.rst.
From 0 to 85 C at tt the strobe now shortens by 2% at code 0 and 6% at code 7, and the RBL trip comes 5% sooner.
Every step at all 20 conditions lies between 11.1 and 13.9%.
The lowest passing codes at 0, 25 and 85 C, before (commit 9ba5c70) and now:

.. list-table::
   :header-rows: 1

   * - Corner
     - Nominal cell, before
     - Nominal cell, now
     - 3-sigma slow cell, before
     - 3-sigma slow cell, now
   * - tt
     - 4, 3, 2
     - 3, 3, 3
     - 5, 4, 3
     - 4, 4, 4
   * - ss
     - 5, 4, 3
     - 4, 4, 3
     - 6, 5, 4
     - 5, 5, 4
   * - ff
     - 3, 3, 2
     - 2, 2, 2
     - 4, 4, 3
     - 3, 3, 3
   * - sf
     - 4, 4, 3
     - 3, 3, 3
     - 5, 5, 4
     - 4, 4, 4
   * - fs
     - 4, 3, 2
     - 3, 3, 3
     - 5, 4, 3
     - 4, 4, 4

At every corner the code at 0 C and at 85 C is at most the code at 25 C, for the nominal and the slow cell, so the guard step of the trim survives both ends of temperature.
The temperature goal was met at the first attempt.

Still open after this attempt
-----------------------------

The column bench on the extracted column (development runs of ``signoff sim signoff/topsram8.toml column --corner C --at vdd=1.08 --at period_ns=10 --at temp=T --samples 0``, nominal devices, the code of the production trim) found three faults that the strobe table cannot see, since it only reads a 0.

* With the 4 um stage loads the 0.3 um pull-ups of the starved stages took about 6 ns to reset the line at ss, 1.08 V, 0 C, so STROBE was still high at the next clock edge and the read of the next cycle never started. With 1 um pull-ups STROBE falls again about 4 ns after it rises at ss, 1.08 V, 0 C. The strobe table above was run before that change; with it the production trim at ss found code 4 where the table gives 5.
* The stay-high read after a read of a 0 in the same column fails at ss, 1.08 V, 0 C and 85 C (1 error in the access cycles of each). After the precharge returns, SN must fall through the sense nMOS and the diode, and the diode conducts only below its threshold once SN is under about 0.8 V, so SN is still at 0.4 V 15 ns later and the latch opens onto it. A reset of SN while the latch is closed and the RBL is high (two series nMOS from SN to VSS, gated by SSLB and RBL) should cure it without a fight with the sense pMOS, but it has not been drawn or run.
* The strobe margin at fs, 1.08 V, 0 C is 0.10 ns against the 0.5 ns wanted, because SN rises through a pMOS with little gate drive at the higher trip.

The trim search also predicts code 7 at every corner with this sense stage (its prediction waits for the sense output to fall below 0.7 VDD, which now comes after the latch has already resolved), so every trim confirms five or six codes and costs 209 to 295 CPU s against the plan's 2.5 CPU minutes. One column run at fs, 1.08 V, 0 C (before the pull-up change) did not finish within the bench's 7 minutes.

Where it stands
---------------

The column bench's access rows at ss would fail on this design, so the stacked legs and the sense stage on a diode were taken out of the design again, and it keeps the long-channel legs and the sense inverter of commit 9ba5c70 (doc/strobe.rst is that commit's table).
R31 and R32 stay open with this attempt recorded: the next attempt is the reset of SN, redrawn with the stacked legs and their 1 um pull-ups, then the strobe table, the column bench at ss and fs, 1.08 V, 0 and 85 C, and the trim's prediction on the new sense output.
