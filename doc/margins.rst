Hold and write margins of the bit cell
======================================

Both margins are measured on the bit cell schematic at the row supply of 1.0 V, over 200 separate cell instances in one deck.
One run is therefore one mismatch sample of 200 cells, and the post script ``python3 -m topsram8.margins`` prints the mean, the sample sigma and the mean minus six sigma of the 200 cells in mV.
The specification asks at least 100 mV of mean minus six sigma for both margins at every corner.

Hold noise margin
-----------------

``benches/hold.sp`` holds every cell with both wordlines low, WBL and WBLB at vdd, RBL at vdd and SL grounded as in standby.
Each cell sits in a wrapper with one resistor from a sweep source to Q and another to QB.
In the first DC sweep the Q resistor is 500 ohm and the QB resistor 1 Tohm, Q is driven from 0 to vdd in 200 steps, and QB is read.
``alterparam`` and ``reset`` then swap the two resistors and the second sweep drives QB and reads Q.
The run keeps its mismatch draw across the reset, so both curves come from the same devices.

The post script uses the node voltages that ngspice solved, not the source level, so the drop across the 500 ohm resistor does not enter the curves.
It fails the run if a forced node does not span 5% to 95% of vdd or the free node does not fall through vdd/2, which is what a source landing on the wrong node would show.
For each lobe of the butterfly it finds the largest square between the two curves.
Along a line at 45 degrees (QB - Q constant) the sum Q + QB grows by twice the side of a square, so the side is half the largest difference of Q + QB between the two curves.
The hold noise margin of a cell is the side in its smaller lobe, and a lobe that has closed counts as 0.

Write margin
------------

``benches/write.sp`` starts every cell at Q = 1 (a ``.nodeset`` in the wrapper) with WWL and WBLB at vdd.
WBL then ramps from vdd to 0 over 1 us.
Every line of every cell (WBL, WBLB, WWL, RWL, RBL and SL) has its own 500 ohm resistor from its source, so a cell that flips does not disturb the others (failures/write_shared_lines.rst).
RBL and SL are both held low, so the read stack carries no current.
The write margin of a cell is the voltage of its own WBL node where Q first falls through vdd/2, so a higher figure is a cell that is easier to write.
The waveforms are read on a 2.5 ns grid, which is 2.5 mV of WBL, and the crossing is interpolated between grid points.
The post script fails the run if a cell does not hold 1 at the start or never flips.

A DC sweep of WBL gives wrong figures here, because ngspice's fallbacks at a flip reset the states of the other cells (see failures/write_dc_sweep.rst).
The transient uses trapezoidal integration at reltol 1e-4 (failures/write_timestep.rst).
Even so, some samples still stop with "timestep too small" at the flip of a cell, and such a run gives no figure.
With both bitlines high and WWL on at the start, QB sits at about 0.15 V at tt, since the access device (0.3 um) is wider than the pull-down (0.2 um).
The design never raises WWL with both bitlines high, so this state exists only at the top of the ramp.

Results
-------

Every figure below comes from the schematic, at vdd = 1.0 V and the corner's temperature, and the two samples of each corner are seeds 1 and 2.
Each hold row is the run ``signoff sim signoff/topsram8.toml hold --corner C --at vdd=1.0 -j 2 --out build/signoff/margins/hold_C``, and each write row the same command for the bench ``write`` with ``--out build/signoff/margins/write_C``.
CPU is the sum of ngspice's total analysis times in the run's log.

.. list-table:: Hold noise margin, 200 cells a sample
   :header-rows: 1

   * - Corner
     - Temperature
     - Sample
     - Mean, mV
     - Sigma, mV
     - Mean - 6 sigma, mV
     - Lowest cell, mV
     - CPU, s
   * - tt
     - 25 C
     - 1
     - 417.0
     - 7.26
     - 373.4
     - 393.1
     - 42
   * - tt
     - 25 C
     - 2
     - 417.5
     - 7.35
     - 373.4
     - 384.5
     - 42
   * - ss
     - 0 C
     - 1
     - 441.9
     - 6.98
     - 400.0
     - 418.9
     - 86
   * - ss
     - 0 C
     - 2
     - 442.1
     - 7.01
     - 400.0
     - 412.4
     - 96
   * - ff
     - 85 C
     - 1
     - 371.1
     - 8.01
     - 323.1
     - 346.4
     - 12
   * - ff
     - 85 C
     - 2
     - 371.8
     - 8.09
     - 323.3
     - 335.5
     - 13
   * - sf
     - 0 C
     - 1
     - 412.7
     - 8.07
     - 364.2
     - 390.6
     - 58
   * - sf
     - 0 C
     - 2
     - 413.0
     - 8.29
     - 363.3
     - 387.3
     - 38
   * - fs
     - 85 C
     - 1
     - 387.8
     - 9.42
     - 331.3
     - 359.0
     - 18
   * - fs
     - 85 C
     - 2
     - 388.3
     - 9.22
     - 333.0
     - 350.1
     - 15

The hold margin is set by the two cross-coupled inverters (MPU1 with MPD1, MPU2 with MPD2) and is lowest at ff, where the hot, fast devices soften the transfer curves.

.. list-table:: Write margin, 200 cells a sample
   :header-rows: 1

   * - Corner
     - Temperature
     - Sample
     - Mean, mV
     - Sigma, mV
     - Mean - 6 sigma, mV
     - Lowest cell, mV
     - CPU, s
   * - tt
     - 25 C
     - 1
     - 317.1
     - 19.80
     - 198.3
     - 258.0
     - 156
   * - tt
     - 25 C
     - 2
     - 316.9
     - 20.60
     - 193.3
     - 256.1
     - 138
   * - ss
     - 0 C
     - 1
     - no figure
     - 
     - 
     - 
     - 64, stopped at 696 ns
   * - ss
     - 0 C
     - 2
     - 297.0
     - 21.12
     - 170.3
     - 235.8
     - 103
   * - ff
     - 85 C
     - 1
     - 354.7
     - 19.40
     - 238.3
     - 296.7
     - 147
   * - ff
     - 85 C
     - 2
     - 354.4
     - 20.09
     - 233.9
     - 296.0
     - 131
   * - sf
     - 0 C
     - 1
     - 254.0
     - 19.77
     - 135.4
     - 195.0
     - 138
   * - sf
     - 0 C
     - 2
     - 253.7
     - 20.41
     - 131.3
     - 193.9
     - 139
   * - fs
     - 85 C
     - 1
     - 397.7
     - 19.18
     - 282.6
     - 338.7
     - 113
   * - fs
     - 85 C
     - 2
     - 397.6
     - 20.24
     - 276.1
     - 341.6
     - 125

The write margin is set by the access device MA1 against the pull-up MPU1 that holds Q high, and is lowest at sf, where the slow nMOS access meets the fast pMOS pull-up.
Sample 1 at ss stopped with "timestep too small" at 696 ns (about 0.30 V of WBL) and has no figure, so the write_margin row fails at ss until the numerical fault in failures/write_timestep.rst is cleared.
The smallest figure, 131 mV at sf, leaves 31 mV above the specification's 100 mV.
