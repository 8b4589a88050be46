Read phase ended by the clock, binary strobe legs
=================================================

The first control block made RCK as CLK delayed AND REQ, so the read wordline, the precharge release and the sense latch window all ended when CLK fell.
A clock high time shorter than the RCK delay plus the strobe delay would close the sense latch and drop RWL before STROBE, and the read would be timed by the clock instead of the trim code.
RCK is now the output of a latch in ctrl.
The rise of CLKD sets it through a pulse of three L=0.5u inverters gated by REQ, and STRD resets it, so the read phase runs from the clock edge to the delayed strobe copy whatever the clock high time, and it cannot start again while CLK is still high.

The same landing had a delay line with three binary-weighted legs beside a fixed leg.
Its current was linear in the code, so its steps could not be geometric.
A slice run outside sign-off (old ctrl and delay line, 1.0 V, 25 C, 40 ns, the measurement of topsram8/strobe.py) gave:

====== ======================= ======================= =========
corner code 0 to code 7, ns    step ratios             trip, ns
====== ======================= ======================= =========
tt     1.52 to 2.10            1.037 to 1.068          1.11
ss     1.88 to 2.54            1.020 to 1.064          1.51
ff     1.22 to 1.70            1.030 to 1.082          0.84
sf     1.54 to 2.15            1.027 to 1.087          1.13
fs     1.50 to 2.10            1.030 to 1.090          1.13
====== ======================= ======================= =========

Every code passed at every corner, so code 0 passed at ff and the trim could not tell a fast part from a slow one.
The line now has a thermometer decode of TRIM and seven legs sized for 12.5% steps, and code 0 lies below the ff trip time (doc/strobe.rst).

The readphase bench (ss, 1.08 V, 0 C, code 7, 4 ns of clock high in 10 ns) was also run by hand with the old ctrl and the new delay line.
It read both values correctly (errors = 0), because code 7 at ss and 1.08 V ends well inside 4 ns of RCK.
The row therefore shows the new read phase working, but at 40% it does not separate the two designs; the old ctrl was not run at shorter clock high times.
