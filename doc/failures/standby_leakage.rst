Standby leakage above the stretch limit
=======================================

The leakage bench (``signoff sim signoff/topsram8.toml leakage --corner ff``, schematic) gives 5.07 nA a bit at ff, 1.32 V, 85 C, against the specification's stretch limit of 1 nA.

A hand run of one bit cell at the same corner (ideal sources on its pins, deck not kept in the project) splits the current of a cell as follows.

.. list-table::
   :header-rows: 1

   * - Path
     - Q = 0
     - Q = 1
   * - cross-coupled inverters (cell VDD)
     - 1.22 nA
     - 1.69 nA
   * - read stack, RBL at VDD, SL grounded
     - 0.53 nA
     - 0.14 nA
   * - read stack, SL at 0.85 V
     - 0.00 nA
     - 0.00 nA
   * - write access devices, WBL held opposite to Q
     - 0.00 nA
     - 0.53 nA

The cells alone draw about 2 nA a bit, and the periphery (wordline drivers, decoders, registers, delay line and the 16 column peripheries) about 3 nA a bit more.
The minimum-size sg13_lv inverters of the cell are already past 1 nA at this corner, so grounding fewer SLs in standby would save only the read-stack share (about 0.3 nA a bit).

No fix has been made.
Closing the row would take longer-channel cell and periphery devices or a lower standby supply, and both change the cell's area, its read current and the trim.
The row is a stretch row and gates nothing.
