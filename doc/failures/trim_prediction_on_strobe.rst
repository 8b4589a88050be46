Trim prediction off by one to three codes
=========================================

The first trim search predicted the code from the STROBE edge: the fastest code whose STROBE rose after the slowest discharging cell's sense node SN had crossed mid-supply.
In the column bench at ss, 0 C (`signoff sim signoff/topsram8.toml column --corner ss --at temp=0 --samples 0`, schematic, first delay line) it predicted code 5, the confirmation passed at 5 and the slowest cell also passed at 4, so the search needed a third slice run to confirm code 4.

The sense latches do not close at STROBE but when SSL falls, one NOR gate and two inverters later.
The second version predicted on the fall of SSL instead.
With the thermometer delay line, `make pattern` at tt then predicted code 0 and needed four confirmations to reach the first passing code 3.
SN crossing mid-supply is too early a sign of the decision: the latch holds a 0 only once its own output SO has moved, and at 1.0 V that takes about 0.2 ns more (doc/failures/sense_setup.rst has the same effect seen from the delay line).

The measurement pass now takes each cell's trip time from the transparent latch's output SO falling through mid-supply, and compares it with the fall of SSL for each code.

With SO as the trip, the same tt run still predicted code 0: SO fell through mid-supply at 1.42 to 1.44 ns after RCK, SSL crossed mid-supply at 1.53 ns at code 0 and 1.76 ns at code 2, and codes 0 to 2 still read the 0 cells as 1.
SSL takes about 0.6 ns to fall across its 16 transmission gates and the global wire, and the latches stop following their inputs as soon as it leaves the rail.
The close is now taken where SSL falls through 90% of the supply, which puts code 2 at 1.41 ns (fails) and code 3 at 1.70 ns (passes) in that run.
The slow SSL edge itself costs access time and is a candidate for a stronger driver.

With the close at 90% of SSL the trim still predicted code 2 where code 3 was the first to pass at tt (the `make pattern` trim), and code 2 where code 4 was first at ss, 0 C and 85 C (the `make column` trims), so every trim needed two or three confirmations.
A confirmation deck of the ss trim at code 3, rerun with the sense stage's nodes saved, showed why.
The latch node LN follows SN through a transmission gate, and a rising SN reaches LN only through its pMOS, since the nMOS stops a threshold short of the rail (LN reached 0.55 V at 1.0 V).
SSLB, which gates that pMOS and the latch's feedback nMOS, is one inverter ahead of SSL: it left ground 0.46 ns before SSL fell through 90%, turned the pMOS off and the feedback on, and pulled LN back to 0 while SSL was still high.
The latch therefore decides as SSLB rises, not as SSL falls.

The measurement pass now takes the close where SSLB rises through 20% of the supply, and the trip where SO has fallen through 70% (LN at the threshold of the output inverter).
Run alone on the slice with nominal models at the trim's conditions (trim.production_trim, 1.0 V, 25 C, 40 ns), it predicted code 3 at tt (slowest trip 1.396 ns, code 3 closing at 1.421 ns) and code 4 at ss (1.921 ns against 1.959 ns), and each prediction was confirmed in one run, with the slowest cell failing at the code below.
The skew between SSL and SSLB is a matter for the sense stage's review, not for the trim.

In the farthest-cell runs with mismatch (`signoff sim benches/outside_ci.toml column --corner ss --at vdd=1.0 --at period_ns=40`, samples 1 to 7), the prediction was the first passing code in five samples, but in samples 2 and 5 the predicted code 4 failed, and in samples 1, 3 and 4 the slowest cell still read right at the code below, so the search needed a second slice run in all five.
The measurement pass had read the discharging cells one after another, each while the column's write bitlines rewrote a 0, whereas the confirmation reads each of them while the previous word's 1 is rewritten.
The measurement pass now reads the rows in the confirmation's order, the cells that hold 1 at codes 0 to 7 and the discharging cells at code 7, so both runs see the same writes.
Rerun alone on the slice (trim.production_trim), sample 1 then confirmed code 4 in one run, with its slowest cell failing at code 3.
Sample 2 still needed a second run: in its confirmation the close of code 4 moved from 1.944 to 1.991 ns from one read to the next, and its two slowest cells (trips of 1.927 and 1.950 ns) fell inside that spread, while the measurement pass had seen code 4 close at 1.986 ns.
