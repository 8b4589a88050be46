CPU cost of a macro cycle
=========================

The macro has 3,776 sg13_lv devices: 2,048 in the cells, 544 in the column periphery, 520 in the wordline drivers and output stages, and 664 in the registers, control, delay line and decoders.
The testbench adds 24 kit input buffers and four kit flip-flops as output loads.

``make smoke`` runs ten cycles of the whole macro at tt, 1.2 V, 100 MHz with Gear integration at reltol 1e-3 (four writes, four reads, two idle cycles) and prints what it cost.

.. list-table::
   :header-rows: 1

   * - Run
     - Errors
     - CPU a cycle
     - Time points a cycle
   * - make smoke, schematic, tt
     - 0 of 16 bits
     - 18.0 s
     - 96

The CPU figure includes the model load and the operating point, about 12 s of the 180 s.
A hand comparison on a seven-cycle version of the same run (deck not kept in the project) gave 88 s with trapezoidal integration, 102 s with Gear at reltol 1e-3 and 109 s with Gear at reltol 2e-3, so the choice of method moves the cost by less than 20%.
Nearly all of the time is device evaluation (93 of 103 s in the matrix load), at about 6 iterations a time point.

At 15 to 17 s a cycle, the 257 cycles of the pattern cost 65 to 75 minutes a run, before the trim search.
Six pattern runs would take the whole CI budget of 90 minutes on 8 cores, so the pattern bench needs fewer iterations a time point or fewer devices before it can run at every corner.
