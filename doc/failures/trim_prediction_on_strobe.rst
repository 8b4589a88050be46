Trim prediction off by one to three codes
=========================================

The first trim search predicted the code from the STROBE edge: the fastest code whose STROBE rose after the slowest discharging cell's sense node SN had crossed mid-supply.
In the column bench at ss, 0 C (`signoff sim signoff/topsram8.toml column --corner ss --at temp=0 --samples 0`, schematic, first delay line) it predicted code 5, the confirmation passed at 5 and the slowest cell also passed at 4, so the search needed a third slice run to confirm code 4.

The sense latches do not close at STROBE but when SSL falls, one NOR gate and two inverters later.
The second version predicted on the fall of SSL instead.
With the thermometer delay line, `make pattern` at tt then predicted code 0 and needed four confirmations to reach the first passing code 3.
SN crossing mid-supply is too early a sign of the decision: the latch holds a 0 only once its own output SO has moved, and at 1.0 V that takes about 0.2 ns more (doc/failures/sense_setup.rst has the same effect seen from the delay line).

The measurement pass now takes each cell's trip time from the transparent latch's output SO falling through mid-supply, and compares it with the fall of SSL for each code.
