Unselected read-bitline droop and standby leakage
=================================================

The precharge of an unselected column is never released, so its RBL is held at VDD by the precharge PMOS while the four selected columns are read.
Its SL sits at VDD - Vth, so a cell on the active row that holds 0 has almost no gate drive on its read stack.
What can still pull the RBL down is a cell on the active row before the SL has risen (the first read after standby or after the column was selected), and the write bitlines, which couple into the RBL through the wire.
When a column becomes selected, its SL falls from VDD - Vth to ground and pulls the RBL down through their coupling while the precharge still holds it.

Droop bench
-----------

``benches/droop.sp`` runs the slice at TRIM = 7 and 100 MHz.
It is written by ``python3 -m topsram8.decks``, which also writes ``benches/leakage.sp``.
Column 15 is the drawn column's extraction.
Every cell of column 15 holds 0 (set by ``.ic``) except row 6, so a read of row 5 discharges that column whenever it is selected.
Row 5 is read and row 9 is written.

The slice has column 15's neighbours as write drivers of their own: column 14 (group 2) on the left and, on the right, a stand-in for an inner column's neighbour (group 0, on bit 3's data, named column 16).
Their RBLs are tied to VDD, as an unselected column's RBL is held.
A write to group 0 therefore moves WBL16, the track that faced the RBL riser before the shield (R33).

.. list-table::
   :header-rows: 1

   * - Cycle
     - Read (row, column address)
     - Write (row, column address, data)
     - Case measured
   * - 0
     - RE low
     -
     -
   * - 1
     - 5, 0
     -
     - standby (first read after RE low)
   * - 2 to 4
     - 5, 0
     -
     - steady
   * - 5
     - 5, 3 (column 15 selected)
     - 9, 0, 0xF (WBL16 rises)
     -
   * - 6
     - 5, 0
     -
     - column (first read after column 15 was selected)
   * - 7
     - 5, 0
     - 9, 3, 0xF
     -
   * - 8
     - 5, 0
     - 9, 3, 0x0
     - write (WBL15 falls in the read cycle)
   * - 9
     - 5, 0
     - 9, 0, 0x0
     - neighbour (WBL16 falls in an unselected read)
   * - 10
     - 5, 0
     - 9, 0, 0xF
     -
   * - 11
     - 6, 3 (column 15 selected, its cell holds 1)
     - 9, 0, 0x0
     - stay_high (WBL16 falls while column 15 must stay high)
   * - 12
     - RE low
     -
     -

Each case's figure is the largest fall of RBL15 below VDD from the clock edge that starts its first cycle to the edge after its last.
The deck prints ``droop_steady_mv``, ``droop_standby_mv``, ``droop_column_mv``, ``droop_write_mv``, ``droop_neighbour_mv``, ``droop_stay_high_mv`` and the worst of them as ``droop_mv``, which the specification holds to at most 150 mV at every corner.
The plan budgets 50 mV for steady reads and 100 mV for the first read after standby, after a column change or under a write.
The stay_high case is a read of column 15 itself, so it also takes the column change into column 15, and its figure is set by that (see below).
The deck runs with Gear integration at reltol 1e-4 and KLU, with tmax 0.1 ns.

Results
-------

Every figure below comes from the slice at commit e731d5d, with column 15 as the drawn column's extraction (4.4 um pitch with the shield) and the other columns as schematic columns with the extracted wire loads.
The runs are ``signoff sim signoff/topsram8.toml droop --corner X -j 1 --out build/dev/droop_X``, one at a time.
CPU is ngspice's total analysis time, with six to eight other runs on the machine's 8 cores.
The last row gives the plan's budget for each case and the specification's limit for ``droop_mv``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Steady
     - Standby
     - Column
     - Write
     - Neighbour
     - Stay high
     - droop_mv
     - CPU
   * - tt, 1.2 V, 25 C
     - 6.2 mV
     - 6.3 mV
     - 6.3 mV
     - 6.3 mV
     - 6.2 mV
     - 74.5 mV
     - 74.5 mV
     - 190 s
   * - ss, 1.08 V, 0 C
     - 5.1 mV
     - 5.1 mV
     - 5.1 mV
     - 5.1 mV
     - 5.1 mV
     - 55.7 mV
     - 55.7 mV
     - 210 s
   * - ff, 1.32 V, 85 C
     - 6.8 mV
     - 6.8 mV
     - 6.7 mV
     - 6.8 mV
     - 6.7 mV
     - 87.5 mV
     - 87.5 mV
     - 246 s
   * - sf, 1.08 V, 0 C
     - 4.6 mV
     - 4.6 mV
     - 4.6 mV
     - 4.6 mV
     - 4.6 mV
     - 53.2 mV
     - 53.2 mV
     - 179 s
   * - fs, 1.08 V, 85 C
     - 6.0 mV
     - 5.9 mV
     - 5.9 mV
     - 5.9 mV
     - 5.9 mV
     - 72.3 mV
     - 72.3 mV
     - 200 s
   * - Budget
     - 50 mV
     - 100 mV
     - 100 mV
     - 100 mV
     - 100 mV
     - 100 mV
     - 150 mV
     -

The stay_high case sets the figure at every corner, 53.2 to 87.5 mV, within the plan's 100 mV for a first read after a column change and the specification's 150 mV.
Its fall is a dip at the clock edge where column 15 becomes selected, while the precharge still holds RBL15, and it comes from the column change rather than from the neighbour's write.
We showed this at ff, where the dip is largest, with a second run of the deck that also saved SL15, WBL16, PCB3, STROBE and RWL6 and wrote them out with ``wrdata`` (``build/dev/droop_ff_diag``, the same printed figures as the ff run).
SL15 falls from 1.009 V to ground, from 90% to 10% in 0.10 ns (120.81 to 120.91 ns), and couples into RBL15 through their 5.35 fF.
WBL16 falls at the same moment (its midpoint at 120.76 ns) but reaches RBL15 through only 0.19 fF, so by charge it carries about 4% of the dip (0.25 fC against 5.4 fC).
The dip bottoms out at 120.89 ns, and the precharge has RBL15 back at 1.332 V when PCB3 releases it and RWL6 rises (121.31 ns).
From there to STROBE (122.45 ns) RBL15 stays between 1.328 and 1.340 V, so the cell that holds 1 reads high with the whole margin.

The five unselected cases read 4.6 to 6.8 mV, within 0.2 mV of each other at each corner and far inside the plan's 50 mV and 100 mV.
In the neighbour case WBL16 falls full swing during an unselected read and the figure stays at the steady one (6.7 mV at ff), where a short deck with the unshielded riser had given 77 mV at ff (R33).
The write case also reads the steady figure, since the drawn column has 0.04 fF from RBL to its own WBL.
Before the shield, the CI of commit 5961e22 gave 4.6 to 6.8 mV over the five corners for the first four cases on the extracted column, and earlier runs on the schematic column, with an estimated 1 fF from RBL to its own WBL, had given 19 to 28 mV in the write case.

Planted fault
-------------

``tests/faults/droop_column_select.patch`` swaps the true and complement outputs of the read and precharge column decoders, so every unselected group has its SL grounded and its precharge released.
On a copy with the patch applied, ``signoff sim signoff/topsram8.toml droop --corner tt -j 1`` (commit e731d5d, 191 s of CPU) gives 1,218 to 1,225 mV in every case and ``droop_mv`` = 1,225 mV, so the row fails against its 150 mV.

Leakage bench
-------------

``benches/leakage.sp`` runs the whole macro with a checkerboard set in every cell by ``.ic``, RE and WE low.
Two idle clock edges load RE and WE low into the registers, so that every SL is grounded and no register is left at its power-up state, and then the clock stops low.
A running clock would add the registers' clock power, which is not leakage.
The input buffers and output loads have their own supply, so the current read is that of the macro's VDD alone.
The mean over 100 to 150 ns, divided by 256, is printed as ``na_per_bit``, and the mean over 60 to 100 ns as ``na_per_bit_early`` to show that it has settled.

.. list-table::
   :header-rows: 1

   * - Corner
     - na_per_bit
     - na_per_bit_early
     - CPU
   * - ff, 1.32 V, 85 C
     - 5.07 nA
     - 5.07 nA
     - 250 s

The figure comes from the schematic, run by ``signoff sim signoff/topsram8.toml leakage --corner ff``.
It misses the specification's stretch limit of 1 nA a bit (doc/failures/standby_leakage.rst).
