Input edges lost past one microsecond
=====================================

The first pattern runs (`make pattern` and the 25 MHz condition at tt, schematic) wrote the PWL times of the testbench with four significant digits.
Past 1 us a time such as 5000.3 ns was written as 5000 ns, so every 0.3 ns input edge became a vertical step, and ngspice warned of non-increasing PWL points.
At 100 MHz the run still read back all 104 words of each part, but at 25 MHz and 1.0 V the step on RA0 stopped the transient at 2.12 us with 'timestep too small'.

The testbench now writes PWL times with four decimals in ns, and a test checks that an edge past 1 us keeps its width.
