Trim prediction one code slow
=============================

The first trim search predicted the code from the STROBE edge: the fastest code whose STROBE rose after the slowest discharging cell's sense node had tripped.
In the column bench at ss, 0 C (`signoff sim signoff/topsram8.toml column --corner ss --at temp=0 --samples 0`, schematic) it predicted code 5, the confirmation passed at 5 and the slowest cell also passed at 4, so the search needed a third slice run to confirm code 4 (first passing code 4, trimmed code 5).

The sense latches do not close at STROBE but when SSL falls, which is STROBE through the NOR and two inverters of the control block.
At 1.0 V that is about three gate delays of extra time, larger than the gap between the slowest trip and code 4's STROBE.

The measurement pass now records the fall of SSL for every code and predicts on it, so the prediction is the code that the latches actually allow.
