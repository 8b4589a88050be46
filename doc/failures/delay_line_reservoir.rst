Delay line that ignored its code
================================

The first delay line starved each stage with nMOS legs of L=6u between the input device and VSS.
At tt, 1.2 V its delay was 0.24 ns at every code.
The legs' channel and junction charge on the shared source node was far larger than the stage load, so the stage output fell by charge sharing before the legs set any current.

Moving the legs between the stage output and the input device turned the problem around: at rest the legs held that charge at VDD, their gate capacitance loaded the output, and code 0 became the slowest (1.50 ns against 1.25 ns at code 7).

The legs are now back at the source side but short (L=1u, widths 0.9, 0.15, 0.3 and 0.6 um), the input device is 0.6 um wide, and each starved output carries a 2 x 1 um nMOS gate capacitor.
A hand run of the delay line alone (tt, 1.2 V, 5 fF load, deck not kept in the project) gives 1.04 ns at code 0, 1.15 ns at code 3 and 1.46 ns at code 7.
That range is still too narrow for eight steps of 8 to 15%, and the line has not yet been checked against the read path at 1.0 V, so the item stays open.
